* AEGLE table-mode pin switch, 4 devices
.subckt aegle_switch vdd vss vdd_dig en a b

* gate drive
* en_n is made on vdd_dig, so in the on state the NMOS gate sits at vdd_dig and the PMOS gate at 0.
* Off, the PMOS gate at vdd_dig is at or above any pin voltage, so it only turns the PMOS harder off.
xmpi en_n en vdd_dig vdd_dig sg13_lv_pmos w=0.5u l=0.13u
xmni en_n en vss vss sg13_lv_nmos w=0.3u l=0.13u

* transmission gate
* Near 0.58 V at slow both halves are weak (the NMOS has 0.5 V of gate-source voltage, the PMOS is
* near its threshold), and these widths hold that point to 1.15 kohm. L of 0.5 um gives the NMOS its
* lowest threshold, and the PMOS is best at minimum length. The NMOS is no wider because that low
* threshold leaks about 20 nA/um at fast.
xmn a en b vss sg13_lv_nmos w=8u l=0.5u
xmp a en_n b vdd sg13_lv_pmos w=16u l=0.13u
.ends aegle_switch
