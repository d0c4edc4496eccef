* run at slow, 1.62 V, -40 C
.param MC_MM_SWITCH=0
