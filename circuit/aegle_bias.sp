* AEGLE bias
.subckt aegle_bias vdd vss lp vgb vgd

* beta multiplier
xmn1 vgn vgn vss vss sg13_lv_nmos w=10u l=5u          $ unit, long for a 0.2 V threshold, near weak inversion at 2 uA
xmn2a vgp vgn degen vss sg13_lv_nmos w=10u l=5u       $ eight units make K = 8
xmn2b vgp vgn degen vss sg13_lv_nmos w=10u l=5u
xmn2c vgp vgn degen vss sg13_lv_nmos w=10u l=5u
xmn2d vgp vgn degen vss sg13_lv_nmos w=10u l=5u
xmn2e vgp vgn degen vss sg13_lv_nmos w=10u l=5u
xmn2f vgp vgn degen vss sg13_lv_nmos w=10u l=5u
xmn2g vgp vgn degen vss sg13_lv_nmos w=10u l=5u
xmn2h vgp vgn degen vss sg13_lv_nmos w=10u l=5u
xrs degen vss vss rppd w=0.5u l=27.5u b=2             $ 43 kohm sets 1 uA a unit at tt, 27 C
* Two units a side halve the PMOS mismatch in the reference current, which the offset drops
* below carry into vgb and vgd in full.
xmp1a vgn vgp vdd vdd sg13_lv_pmos w=10u l=2u         $ W/L = 5 holds Vsg to 0.45 V at ss, -20 C
xmp1b vgn vgp vdd vdd sg13_lv_pmos w=10u l=2u
xmp2a vgp vgp vdd vdd sg13_lv_pmos w=10u l=2u         $ PMOS unit, same as every mirror leg
xmp2b vgp vgp vdd vdd sg13_lv_pmos w=10u l=2u

* start-up
xmsu1 pull_a vss vdd vdd sg13_lv_pmos w=0.15u l=10u   $ three in series keep the pull-up near 0.1 uA
xmsu2 pull_b vss pull_a vdd sg13_lv_pmos w=0.15u l=10u
xmsu3 start vss pull_b vdd sg13_lv_pmos w=0.15u l=10u
xmsu4 start vgn vss vss sg13_lv_nmos w=10u l=5u       $ copy of xmn1, sinks about 2 uA and beats the pull-up
xmsu5 vgp start vgn vss sg13_lv_nmos w=1u l=1u        $ injects while the loop is off, Vgs near -0.2 V once it runs

* mode switch
xmip full lp vdd vdd sg13_lv_pmos w=0.5u l=0.5u       $ static inverter, no load but gates
xmin full lp vss vss sg13_lv_nmos w=0.5u l=0.5u
xmtp vgp lp vgp_switched vdd sg13_lv_pmos w=1u l=1u   $ pass gate carries no DC current, 1 um long for low leakage
xmtn vgp full vgp_switched vss sg13_lv_nmos w=1u l=1u
xmoff vgp_switched full vdd vdd sg13_lv_pmos w=0.5u l=1u   $ parks the switched legs at vdd in low power
xmtlp vgp full vgp_low vdd sg13_lv_pmos w=1u l=1u     $ the same for legs that run in low power only
xmtln vgp lp vgp_low vss sg13_lv_nmos w=1u l=1u
xmofl vgp_low lp vdd vdd sg13_lv_pmos w=0.5u l=1u

* balun replica
* Each replica copies its RF device's fingers, and the drop across its offset resistors rides on top
* of the replica's Vgs. The drop is the PTAT reference current times a resistor, so it grows with heat
* and lifts the RF bias at 85 C, where mobility has fallen to about 0.68 of its 27 C value.
* The low-power legs also cross xrobs, so their drop is larger. A replica run below M1's density loses
* Vgs with heat and cancels most of a plain PTAT drop, and the larger drop keeps enough of the rise to
* hold the low-power doubler at slow_hot. Full mode has the smaller drop alone, since a steeper vgb
* slope drops M1 too far at slow and the tuned amplitude imbalance there reached 4.1%.
xmpl1 vgb_top vgp_low vdd vdd sg13_lv_pmos w=10u l=2u   $ four units in low power
xmpl2 vgb_top vgp_low vdd vdd sg13_lv_pmos w=10u l=2u
xmpl3 vgb_top vgp_low vdd vdd sg13_lv_pmos w=10u l=2u
xmpl4 vgb_top vgp_low vdd vdd sg13_lv_pmos w=10u l=2u
xmpb1 vgb_mid vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u   $ ten units in full mode
xmpb2 vgb_mid vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u
xmpb3 vgb_mid vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u
xmpb4 vgb_mid vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u
xmpb5 vgb_mid vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u
xmpb6 vgb_mid vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u
xmpb7 vgb_mid vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u
xmpb8 vgb_mid vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u
xmpb9 vgb_mid vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u
xmpb10 vgb_mid vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u
xrobs vgb_top vgb_mid vss rppd w=0.5u l=30.74u b=0    $ 16 kohm, carries no current in full mode
xrob vgb_mid vgb_replica vss rppd w=0.5u l=24.42u b=0  $ 12.7 kohm, about 120 mV at tt in full mode
xmrb1 vgb_replica vgb_replica vss vss sg13_lv_nmos w=5u l=0.13u ng=1   $ four M1 fingers
xmrb2 vgb_replica vgb_replica vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xmrb3 vgb_replica vgb_replica vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xmrb4 vgb_replica vgb_replica vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xrb vgb_top vgb vss rppd w=0.5u l=20u                 $ 10 kohm, keeps RF off the replica with xcb
xcb vgb vss cap_cmim w=20u l=20u                      $ 0.6 pF, 6 ns with xrb, so settling stays fast

* doubler replica
xmpdl1 series vgp vdd vdd sg13_lv_pmos w=10u l=2u    $ two units in series, about 0.47 uA in both modes
xmpdl2 vgd_top vgp series vdd sg13_lv_pmos w=10u l=2u
xmpd1 vgd_replica vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u   $ five units more in full mode
xmpd2 vgd_replica vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u
xmpd3 vgd_replica vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u
xmpd4 vgd_replica vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u
xmpd5 vgd_replica vgp_switched vdd vdd sg13_lv_pmos w=10u l=2u
* Only the series leg crosses xrod, so the offset is the same in both modes and the full-mode legs
* set the replica density alone.
xrod vgd_top vgd_replica vss rppd w=0.5u l=64.1u b=2  $ 100 kohm, about 47 mV at tt
xmrd1 vgd_replica vgd_replica vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2   $ one copy of each pair device
xmrd2 vgd_replica vgd_replica vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xmrd3 vgd_replica vgd_replica vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xmrd4 vgd_replica vgd_replica vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xmrd5 vgd_replica vgd_replica vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xmrd6 vgd_replica vgd_replica vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xmrd7 vgd_replica vgd_replica vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xmrd8 vgd_replica vgd_replica vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xrd vgd_top vgd vss rppd w=0.5u l=20u                 $ as xrb
xcd vgd vss cap_cmim w=20u l=20u                      $ as xcb, and shunts what the two doubler gates leave uncancelled
.ends aegle_bias
