* AEGLE top level
.subckt aegle vdd vss rf_in lp vcb vcd lo_p lo_n lo2x lsigma=0
xbias vdd vss lp vgb vgd aegle_bias
xcore vss rf_in gm gate vgb vgd lo_p lo_n lo2x aegle_core
xtuning vss vcb vcd lo_p lo_n lo2x aegle_tuning
xwires vss gm gate lo_p lo_n lo2x aegle_wires

* inductors, outside the drawn core
xlg gm gate aegle_inductor l=15n f=2.4g sigma={lsigma}
xld vdd lo_n aegle_inductor l=4.5n f=2.4g sigma={lsigma}
xls lo_p vss aegle_inductor l=4.7n f=2.4g sigma={lsigma}   $ 4.5% over L_D, so lo_p matches lo_n where the phase error is least
xlr vdd lo2x aegle_inductor l=3.3n f=4.8g sigma={lsigma}
.ends aegle
