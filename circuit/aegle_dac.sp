* AEGLE calibration DAC: two-level rppd string, 54 devices (drive path 2 x 54 + 2 x 4 + 8 = 124)

* The logic decodes the 7-bit code k into one-hot selects, so the DAC needs no switch tree.
* Coarse segment c = k / 8 turns on s[c] and s[c+1], and the fine tap is t[k % 8] in even
* segments and t[8 - k % 8] in odd ones, since the fine string is turned end for end on every
* other segment. With en low the foot switch leaves the string at vdd with no current whatever the
* selects, and the output switch is open. vdd_dig only keeps the loop's common port order.
.subckt aegle_dac vdd vss vdd_dig en s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 t0 t1 t2 t3 t4 t5 t6 t7 t8 out

* coarse string
* The codes span 20 to 70% of vdd in steps of vdd/256, which covers vcb 25 to 60% and vcd 25 to 50%
* with 5% to spare at each end. Boosted NMOS switches still pass 0.57 V at slow, and a wider range
* would need transmission gates. 120 kohm in all keeps the string under 10 uA at fast.
xrtop vdd n16 vss rppd w=0.5u l=69.12u b=0      $ 9.6 units
xrc15 n16 n15 vss rppd w=0.5u l=7.2u b=0      $ 3.75 kohm unit
xrc14 n15 n14 vss rppd w=0.5u l=7.2u b=0
xrc13 n14 n13 vss rppd w=0.5u l=7.2u b=0
xrc12 n13 n12 vss rppd w=0.5u l=7.2u b=0
xrc11 n12 n11 vss rppd w=0.5u l=7.2u b=0
xrc10 n11 n10 vss rppd w=0.5u l=7.2u b=0
xrc9 n10 n9 vss rppd w=0.5u l=7.2u b=0
xrc8 n9 n8 vss rppd w=0.5u l=7.2u b=0
xrc7 n8 n7 vss rppd w=0.5u l=7.2u b=0
xrc6 n7 n6 vss rppd w=0.5u l=7.2u b=0
xrc5 n6 n5 vss rppd w=0.5u l=7.2u b=0
xrc4 n5 n4 vss rppd w=0.5u l=7.2u b=0
xrc3 n4 n3 vss rppd w=0.5u l=7.2u b=0
xrc2 n3 n2 vss rppd w=0.5u l=7.2u b=0
xrc1 n2 n1 vss rppd w=0.5u l=7.2u b=0
xrc0 n1 n0 vss rppd w=0.5u l=7.2u b=0
xrbot n0 foot vss rppd w=0.5u l=46.08u b=0     $ 6.4 units
xmfoot foot en vss vss sg13_lv_nmos w=2u l=0.13u   $ a few hundred ohm at 0 V, so it barely moves the range

* coarse switches
* Gates at vdd_dig levels. L of 0.5 um has the lowest threshold, so they pass the top of the range
* at slow. They carry the fine string's current, and their drop shortens the fine span and widens
* the step across a segment boundary. The upper nodes get wider switches, where the gate drive is
* least, which holds that step near 2 LSB (vdd/128) at every corner.
xms0 n0 s0 fa vss sg13_lv_nmos w=6u l=0.5u
xms1 n1 s1 fb vss sg13_lv_nmos w=6u l=0.5u
xms2 n2 s2 fa vss sg13_lv_nmos w=6u l=0.5u
xms3 n3 s3 fb vss sg13_lv_nmos w=6u l=0.5u
xms4 n4 s4 fa vss sg13_lv_nmos w=6u l=0.5u
xms5 n5 s5 fb vss sg13_lv_nmos w=6u l=0.5u
xms6 n6 s6 fa vss sg13_lv_nmos w=6u l=0.5u
xms7 n7 s7 fb vss sg13_lv_nmos w=6u l=0.5u
xms8 n8 s8 fa vss sg13_lv_nmos w=12u l=0.5u     $ from 45% of vdd
xms9 n9 s9 fb vss sg13_lv_nmos w=12u l=0.5u
xms10 n10 s10 fa vss sg13_lv_nmos w=12u l=0.5u
xms11 n11 s11 fb vss sg13_lv_nmos w=12u l=0.5u
xms12 n12 s12 fa vss sg13_lv_nmos w=20u l=0.5u   $ from 57% of vdd
xms13 n13 s13 fb vss sg13_lv_nmos w=20u l=0.5u
xms14 n14 s14 fa vss sg13_lv_nmos w=20u l=0.5u
xms15 n15 s15 fb vss sg13_lv_nmos w=20u l=0.5u
xms16 n16 s16 fa vss sg13_lv_nmos w=20u l=0.5u

* fine string
* Its unit equals the coarse one, so the loaded segment keeps 8/9 of its span and the step across
* a segment boundary is about 2 LSB. The code order holds whatever the resistors: the last code
* of a segment lies below that segment's top node, which lies lower still than the same node with
* the segment above it loaded instead, and that node is the next code.
xrf0 fa f1 vss rppd w=0.5u l=7.2u b=0
xrf1 f1 f2 vss rppd w=0.5u l=7.2u b=0
xrf2 f2 f3 vss rppd w=0.5u l=7.2u b=0
xrf3 f3 f4 vss rppd w=0.5u l=7.2u b=0
xrf4 f4 f5 vss rppd w=0.5u l=7.2u b=0
xrf5 f5 f6 vss rppd w=0.5u l=7.2u b=0
xrf6 f6 f7 vss rppd w=0.5u l=7.2u b=0
xrf7 f7 fb vss rppd w=0.5u l=7.2u b=0

* fine taps
xmt0 fa t0 bus vss sg13_lv_nmos w=4u l=0.5u   $ 4.5 kohm at 0.57 V at slow, small beside the string
xmt1 f1 t1 bus vss sg13_lv_nmos w=4u l=0.5u
xmt2 f2 t2 bus vss sg13_lv_nmos w=4u l=0.5u
xmt3 f3 t3 bus vss sg13_lv_nmos w=4u l=0.5u
xmt4 f4 t4 bus vss sg13_lv_nmos w=4u l=0.5u
xmt5 f5 t5 bus vss sg13_lv_nmos w=4u l=0.5u
xmt6 f6 t6 bus vss sg13_lv_nmos w=4u l=0.5u
xmt7 f7 t7 bus vss sg13_lv_nmos w=4u l=0.5u
xmt8 fb t8 bus vss sg13_lv_nmos w=4u l=0.5u

* output switch
* A boosted NMOS: 1.2 kohm at 0.57 V at slow_hot, and off for any pin voltage with en low. It is no
* wider, to keep its leak into the table-mode pin low at fast.
xmout bus en out vss sg13_lv_nmos w=8u l=0.5u
.ends aegle_dac
