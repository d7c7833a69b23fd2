* AEGLE active filter balun
.subckt aegle_balun vss rf_in gm gate vgb lo_p lo_n

* gate network
xcblock rf_in gm cap_cmim w=36.5u l=36.5u      $ 2 pF DC block, 33 ohm in series with L_G
xcmatch gate vss cap_cmim w=13.6u l=13.6u      $ 0.28 pF with the gate's 14 fF of wiring; with L_G = 15 nH a step-up of about 2.9
xrbias vgb gate vss rppd w=0.5u l=57.7u b=0    $ 30 kohm, over 100 times the gate node's reactance

* balun device
xm1 lo_n gate lo_p vss sg13_lv_nmos w=20u l=0.13u ng=4   $ narrow, so Cgd feedthrough is small against the channel current

* tank capacitors, 4 equal units of 95 fF a side
xcd1 lo_n vss cap_cmim w=7.95u l=7.95u           $ unit, the varactors supply the rest of the 0.93 pF
xcd2 lo_n vss cap_cmim w=7.95u l=7.95u
xcd3 lo_n vss cap_cmim w=7.95u l=7.95u
xcd4 lo_n vss cap_cmim w=7.95u l=7.95u
xcs1 lo_p vss cap_cmim w=7.95u l=7.95u
xcs2 lo_p vss cap_cmim w=7.95u l=7.95u
xcs3 lo_p vss cap_cmim w=7.95u l=7.95u
xcs4 lo_p vss cap_cmim w=7.95u l=7.95u

.ends aegle_balun
