* AEGLE level shifter down, from the vdd_dig logic into the vdd domain, 4 devices

* Two inverters on vdd. A high input (up to 1.32 V) only turns the first PMOS harder off and stays
* under the 1.65 V gate rating, so no static current flows at either input level.
.subckt aegle_shifter_down vdd vss in out
xmp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp2 out mid vdd vdd sg13_lv_pmos w=1u l=0.13u      $ 0.4 ns into 10 fF at slow
xmn2 out mid vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends aegle_shifter_down
