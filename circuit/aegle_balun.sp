* AEGLE active filter balun
.subckt aegle_balun vss rf_in gm gate vgb lo_p lo_n

* input DC block and L-match shunt
* 2 pF keeps the divider's DC level off the gate and adds only 33 ohm in series with L_G
xcblock rf_in gm cap_cmim w=36.5u l=36.5u
* 0.3 pF with L_G = 15 nH and Cgs resonates at 2.4 GHz, a voltage step-up of about 2.7
xcmatch gate vss cap_cmim w=14.1u l=14.1u
* 30 kohm is over 100 times the gate node's reactance, so the match is not loaded
xrbias vgb gate vss rppd w=0.5u l=57.7u b=0

* balun device
* narrow, so Cgd feedthrough stays a fixed fraction of the channel current over corners
xm1 lo_n gate lo_p vss sg13_lv_nmos w=20u l=0.13u ng=4

* drain tank capacitor, 6 units of 108 fF
xcd1 lo_n vss cap_cmim w=8.4u l=8.4u
xcd2 lo_n vss cap_cmim w=8.4u l=8.4u
xcd3 lo_n vss cap_cmim w=8.4u l=8.4u
*xcd4 lo_n vss cap_cmim w=8.4u l=8.4u
*xcd5 lo_n vss cap_cmim w=8.4u l=8.4u
xcd6 lo_n vss cap_cmim w=8.4u l=8.4u

* source tank capacitor, the same 6 units
xcs1 lo_p vss cap_cmim w=8.4u l=8.4u
xcs2 lo_p vss cap_cmim w=8.4u l=8.4u
xcs3 lo_p vss cap_cmim w=8.4u l=8.4u
*xcs4 lo_p vss cap_cmim w=8.4u l=8.4u
*xcs5 lo_p vss cap_cmim w=8.4u l=8.4u
xcs6 lo_p vss cap_cmim w=8.4u l=8.4u

* source tank offset
* Detunes the source tank below the drain tank so that its phase cancels the Cgd and Cgs
* feedthrough. Sized a little under the smallest need over the corners (under-correction).
xcoffset lo_p vss cap_cmim w=3.47u l=3.47u
.ends aegle_balun
