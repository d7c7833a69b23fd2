* AEGLE core: balun and doubler, the drawn block
.include aegle_balun.sp
.include aegle_doubler.sp

.subckt aegle_core vss rf_in gm gate vgb vgd lo_p lo_n lo2x
xbalun vss rf_in gm gate vgb lo_p lo_n aegle_balun
xdoubler vss vgd lo_p lo_n lo2x aegle_doubler
.ends aegle_core
