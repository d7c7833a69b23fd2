* AEGLE calibration logic held: the outputs of rtl/aegle_cal_fsm.sv and its DAC selects with cal_en low,
* for the table-mode benches. Each output drives its level through 1 kohm, about a small standard cell's.
.subckt aegle_logic vss vdd_dig clk rst_n cal_en cal_start dec_dig
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 sd16
+ td0 td1 td2 td3 td4 td5 td6 td7 td8
+ det_en sel_p sel_n sel_x sample latch cal_done pin_en

* both codes at mid-scale, 64: segment 8 and its first tap
rsb0 sb0 vss 1k
rsb1 sb1 vss 1k
rsb2 sb2 vss 1k
rsb3 sb3 vss 1k
rsb4 sb4 vss 1k
rsb5 sb5 vss 1k
rsb6 sb6 vss 1k
rsb7 sb7 vss 1k
rsb8 sb8 vdd_dig 1k
rsb9 sb9 vdd_dig 1k
rsb10 sb10 vss 1k
rsb11 sb11 vss 1k
rsb12 sb12 vss 1k
rsb13 sb13 vss 1k
rsb14 sb14 vss 1k
rsb15 sb15 vss 1k
rsb16 sb16 vss 1k
rtb0 tb0 vdd_dig 1k
rtb1 tb1 vss 1k
rtb2 tb2 vss 1k
rtb3 tb3 vss 1k
rtb4 tb4 vss 1k
rtb5 tb5 vss 1k
rtb6 tb6 vss 1k
rtb7 tb7 vss 1k
rtb8 tb8 vss 1k
rsd0 sd0 vss 1k
rsd1 sd1 vss 1k
rsd2 sd2 vss 1k
rsd3 sd3 vss 1k
rsd4 sd4 vss 1k
rsd5 sd5 vss 1k
rsd6 sd6 vss 1k
rsd7 sd7 vss 1k
rsd8 sd8 vdd_dig 1k
rsd9 sd9 vdd_dig 1k
rsd10 sd10 vss 1k
rsd11 sd11 vss 1k
rsd12 sd12 vss 1k
rsd13 sd13 vss 1k
rsd14 sd14 vss 1k
rsd15 sd15 vss 1k
rsd16 sd16 vss 1k
rtd0 td0 vdd_dig 1k
rtd1 td1 vss 1k
rtd2 td2 vss 1k
rtd3 td3 vss 1k
rtd4 td4 vss 1k
rtd5 td5 vss 1k
rtd6 td6 vss 1k
rtd7 td7 vss 1k
rtd8 td8 vss 1k

* sense path off, pins on
rdet_en det_en vss 1k
rsel_p sel_p vss 1k
rsel_n sel_n vss 1k
rsel_x sel_x vss 1k
rsample sample vss 1k
rlatch latch vss 1k
rcal_done cal_done vss 1k
rpin_en pin_en vdd_dig 1k
.ends aegle_logic
