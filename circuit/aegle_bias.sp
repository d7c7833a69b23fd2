* AEGLE bias
.subckt aegle_bias vdd vss lp vgb vgd

* beta multiplier
xmn1 vgn vgn vss vss sg13_lv_nmos w=10u l=5u          $ unit, long for a 0.2 V threshold, weak inversion at 1 uA
xmn2a vgp vgn degen vss sg13_lv_nmos w=10u l=5u       $ eight units make K = 8
xmn2b vgp vgn degen vss sg13_lv_nmos w=10u l=5u
xmn2c vgp vgn degen vss sg13_lv_nmos w=10u l=5u
xmn2d vgp vgn degen vss sg13_lv_nmos w=10u l=5u
xmn2e vgp vgn degen vss sg13_lv_nmos w=10u l=5u
xmn2f vgp vgn degen vss sg13_lv_nmos w=10u l=5u
xmn2g vgp vgn degen vss sg13_lv_nmos w=10u l=5u
xmn2h vgp vgn degen vss sg13_lv_nmos w=10u l=5u
xrs degen vss vss rppd w=0.5u l=49u b=2               $ 75 kohm sets 1 uA a unit at tt, 27 C
xmp1 vgn vgp vdd vdd sg13_lv_pmos w=10u l=2u          $ W/L = 5 holds Vsg to 0.45 V at ss, -20 C
xmp2 vgp vgp vdd vdd sg13_lv_pmos w=10u l=2u          $ PMOS unit, same as every mirror leg

* start-up
xmsu1 pull_a vss vdd vdd sg13_lv_pmos w=0.15u l=10u   $ three in series keep the pull-up near 0.1 uA
xmsu2 pull_b vss pull_a vdd sg13_lv_pmos w=0.15u l=10u
xmsu3 start vss pull_b vdd sg13_lv_pmos w=0.15u l=10u
xmsu4 start vgn vss vss sg13_lv_nmos w=10u l=5u       $ copy of xmn1, sinks about 1 uA and beats the pull-up
xmsu5 vgp start vgn vss sg13_lv_nmos w=1u l=1u        $ injects while the loop is off, Vgs near -0.2 V once it runs

* mode switch
xmip full lp vdd vdd sg13_lv_pmos w=0.5u l=0.5u       $ static inverter, no load but gates
xmin full lp vss vss sg13_lv_nmos w=0.5u l=0.5u
xmtp vgp lp vgp_switched vdd sg13_lv_pmos w=1u l=1u   $ pass gate carries no DC current, 1 um long for low leakage
xmtn vgp full vgp_switched vss sg13_lv_nmos w=1u l=1u
xmoff vgp_switched full vdd vdd sg13_lv_pmos w=0.5u l=1u   $ parks the switched legs at vdd in low power

* balun replica
xmpb1 vgb_replica vgp vdd vdd sg13_lv_pmos w=10u l=2u   $ ten units give 10 uA, the vgb density knob
xmpb2 vgb_replica vgp vdd vdd sg13_lv_pmos w=10u l=2u
xmpb3 vgb_replica vgp vdd vdd sg13_lv_pmos w=10u l=2u
xmpb4 vgb_replica vgp vdd vdd sg13_lv_pmos w=10u l=2u
xmpb5 vgb_replica vgp vdd vdd sg13_lv_pmos w=10u l=2u
xmpb6 vgb_replica vgp vdd vdd sg13_lv_pmos w=10u l=2u
xmpb7 vgb_replica vgp vdd vdd sg13_lv_pmos w=10u l=2u
xmpb8 vgb_replica vgp vdd vdd sg13_lv_pmos w=10u l=2u
xmpb9 vgb_replica vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u    $ two switched units take vgb down 13 mV in low power
xmpb10 vgb_replica vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u
xmrb vgb_replica vgb_replica vss vss sg13_lv_nmos w=2u l=0.13u   $ M1 length, 5 uA/um gives 0.49 V at tt and M1 class AB
xrb vgb_replica vgb vss rppd w=0.5u l=20u             $ 10 kohm, keeps RF off the replica with xcb
xcb vgb vss cap_cmim w=20u l=20u                      $ 0.6 pF, 6 ns with xrb, so settling stays fast

* doubler replica
xmpd1 vgd_replica vgp vdd vdd sg13_lv_pmos w=3u l=2u             $ 0.3 uA, the low-power vgd of 0.26 V at tt
xmpd2 vgd_replica vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u   $ four switched units make 4.3 uA in full mode
xmpd3 vgd_replica vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u
xmpd4 vgd_replica vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u
xmpd5 vgd_replica vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u
xmrd vgd_replica vgd_replica vss vss sg13_lv_nmos w=10u l=0.13u  $ doubler length, 0.43 and 0.03 uA/um in full and low power
xrd vgd_replica vgd vss rppd w=0.5u l=20u             $ as xrb
xcd vgd vss cap_cmim w=20u l=20u                      $ as xcb, and shunts what the two doubler gates leave uncancelled
.ends aegle_bias
