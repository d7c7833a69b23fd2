* AEGLE top level
.subckt aegle vdd vss vdd_dig rf_in lp vcb vcd clk rst_n cal_en cal_start cal_done lo_p lo_n lo2x lsigma=0
xbias vdd vss lp vgb vgd aegle_bias
xcore vss rf_in gm gate vgb vgd lo_p lo_n lo2x aegle_core
xtuning vdd vss vcb_t vcd_t lo_p lo_n lo2x aegle_tuning
xwires vss gm gate lo_p lo_n lo2x aegle_wires

* inductors, outside the drawn core
xlg gm gate aegle_inductor l=15n f=2.4g sigma={lsigma}
xld vdd lo_n aegle_inductor l=4.5n f=2.4g sigma={lsigma}
xls lo_p vss aegle_inductor l=4.8n f=2.4g sigma={lsigma}   $ 6.7% over L_D, the larger part of the offset, and 6.7% more swing on lo_p for the same current
xlr vdd lo2x aegle_inductor l=3.3n f=4.8g sigma={lsigma}

* table mode: the pins reach the tuning network
xpin_b vdd vss vdd_dig pin_en vcb vcb_t aegle_switch
xpin_d vdd vss vdd_dig pin_en vcd vcd_t aegle_switch

* calibrated mode: the loop sets the tuning network's inputs
xdetector vdd vss lo_p lo_n lo2x sel_p sel_n det_en det_b det_x aegle_detector
xcomparator vdd vss det_b det_x sel_x sample latch det_en dec aegle_comparator
xdecision vdd vdd_dig vss dec dec_dig aegle_shifter_up
xdac_b vdd vss vdd_dig cal_en
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 vcb_t aegle_dac
xdac_d vdd vss vdd_dig cal_en
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 sd16
+ td0 td1 td2 td3 td4 td5 td6 td7 td8 vcd_t aegle_dac

* The logic's simulation view is the bench's own: the calibration bench runs the RTL in Icarus, and
* the table-mode benches hold the logic's outputs as they stand with cal_en low.
xlogic vss vdd_dig clk rst_n cal_en cal_start dec_dig
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 sd16
+ td0 td1 td2 td3 td4 td5 td6 td7 td8
+ det_en sel_p sel_n sel_x sample latch cal_done pin_en aegle_logic
.ends aegle
