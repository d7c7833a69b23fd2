* AEGLE level shifter up, from the vdd domain into the vdd_dig logic, 8 devices

* Cross-coupled PMOS on vdd_dig. The pull-downs see only vdd on their gates (0.81 V against 1.32 V
* at the widest split), so they are wide and the cross pair long and narrow; the pair then sets the
* slower edge, under 1 ns at slow, and no static current flows once it has flipped.
.subckt aegle_shifter_up vdd vdd_dig vss in out
xmpi in_n in vdd vdd sg13_lv_pmos w=1u l=0.13u
xmni in_n in vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn1 left in vss vss sg13_lv_nmos w=2u l=0.13u
xmn2 right in_n vss vss sg13_lv_nmos w=2u l=0.13u
xmp1 left right vdd_dig vdd_dig sg13_lv_pmos w=0.3u l=0.5u
xmp2 right left vdd_dig vdd_dig sg13_lv_pmos w=0.3u l=0.5u
xmpo out left vdd_dig vdd_dig sg13_lv_pmos w=1u l=0.13u
xmno out left vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends aegle_shifter_up
