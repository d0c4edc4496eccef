* misquad_vdba: one VDBA cell, transconductor, CMFB and output followers
.include misquad_ota.sp
.include misquad_cmfb.sp
.include misquad_follower.sp
* cmc and cmc_ota are joined at the level above, so a CM loop-break source can
* sit between them outside the cell. The cell is drawn, and its extraction
* carries the wiring capacitance, so no estimated wire load stands here.
.subckt misquad_vdba inp inn zp zn wp wn cmc cmc_ota vbn vbnt vbcn vbp vbcp vzref en en_b clamp VDD VSS

xota inp inn zp zn cmc_ota vbnt vbcn vbp vbcp VDD VSS misquad_ota
xcmfb wp wn vzref cmc clamp vbn vbcn vbp vbcp en en_b VDD VSS misquad_cmfb
xfol zp zn wp wn vbn VDD VSS misquad_follower

.ends misquad_vdba
