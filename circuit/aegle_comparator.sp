* AEGLE comparator of the calibration loop, 28 kit devices (MOS)

* Controls come at vdd_dig levels. They drive NMOS gates directly, since a high level above vdd only
* turns an NMOS harder on, and the PMOS gates with their sources at vdd through inverters on vdd.
.subckt aegle_comparator vdd vss det_b det_x sel_x sample latch en dec

* input select
xmpsel sel_x_n sel_x vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmnsel sel_x_n sel_x vss vss sg13_lv_nmos w=0.3u l=0.13u
xswb det_b sel_x_n live vss sg13_lv_nmos w=4u l=1u          $ gate at vdd only, so long for its low threshold (5 to 10 kohm at every corner)
xswx det_x sel_x live vss sg13_lv_nmos w=1u l=0.13u

* sample and hold
* No dummy on the switch. Its pedestal pulls the held side down against the latch's kick, which favours
* the held side, and with a half-size dummy the sum came to -0.75 mV at typical and -1.25 mV at slow.
* What remains has the same sign in both orders of a comparison, so it cancels in the mean of two searches.
xswh live sample held vss sg13_lv_nmos w=0.3u l=0.13u
xchold held vss cap_cmim w=11.5u l=11.5u                      $ 200 fF, 0.14 mV of kT/C
xclive live vss cap_cmim w=11.5u l=11.5u                      $ the same on the live side, so the latch kicks both alike

* clocks
xmpen en_n en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmnen en_n en vss vss sg13_lv_nmos w=0.3u l=0.13u
xmplat latch_n latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmnlat latch_n latch vss vss sg13_lv_nmos w=0.3u l=0.13u

* StrongARM latch with a PMOS pair, since the readings sit 0.45 to 0.48 V below vdd at every corner
* The tail is not clocked. In a first NMOS-input version a clocked tail swung by 0.46 V at each decision
* and kicked 13 mV into the held input, so we let the pair draw a few uA through the resets instead.
xmtail tail en_n vdd vdd sg13_lv_pmos w=4u l=0.13u
xmin1 side_1 held tail vdd sg13_lv_pmos w=4u l=1u            $ long for a lower threshold and a small offset
xmin2 side_2 live tail vdd sg13_lv_pmos w=4u l=1u
xmx1 out_n out_p side_1 vdd sg13_lv_pmos w=1u l=0.5u           $ the cross pairs are long for lower thresholds, to regenerate at slow
xmx2 out_p out_n side_2 vdd sg13_lv_pmos w=1u l=0.5u
xmn1 out_n out_p vss vss sg13_lv_nmos w=1u l=0.5u
xmn2 out_p out_n vss vss sg13_lv_nmos w=1u l=0.5u
xmr1 side_1 latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmr2 side_2 latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmr3 out_n latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmr4 out_p latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* output latch, NOR pair, keeps dec through the reset
xmq1 q_top out_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xmq2 dec dec_n q_top vdd sg13_lv_pmos w=1u l=0.13u
xmq3 dec out_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmq4 dec dec_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmq5 qn_top out_p vdd vdd sg13_lv_pmos w=1u l=0.13u
xmq6 dec_n dec qn_top vdd sg13_lv_pmos w=1u l=0.13u
xmq7 dec_n out_p vss vss sg13_lv_nmos w=0.3u l=0.13u
xmq8 dec_n dec vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends aegle_comparator
