* Misquad tap switches and clamps, typical corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include switches_ron_body.sp
.end
