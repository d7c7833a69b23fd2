* AEGLE tuning network: MOS varactors on the three tanks
.subckt aegle_tuning vss vcb vcd lo_p lo_n lo2x

* pin filters
xrfb vcb vcb_f vss rppd w=0.5u l=38.5u b=0     $ 20 kohm and 1 pF, 20 ns
xcfb vcb_f vss cap_cmim w=25.8u l=25.8u
xrfd vcd vcd_f vss rppd w=0.5u l=38.5u b=0
xcfd vcd_f vss cap_cmim w=25.8u l=25.8u

* control feeds
* 10 kohm into each varactor gate node, far above its 25 to 100 ohm at the tank frequency.
* The RF swing on a varactor moves its mean charge, and 10 kohm lets the node recover in 30 ns.
xrgn vcb_f var_n vss rppd w=0.5u l=19.2u b=0
xrgp vcb_f var_p vss rppd w=0.5u l=19.2u b=0
xrgx vcd_f var_x vss rppd w=0.5u l=19.2u b=0

* drain tank varactor
xccn lo_n var_n cap_cmim w=36.5u l=36.5u       $ 2 pF keeps most of the varactor's 0.19 to 0.65 pF on the tank
xvn1 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1   $ 20 units, so corners of MIM and threshold cancel near mid-range
xvn2 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn3 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn4 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn5 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn6 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn7 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn8 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn9 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn10 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn11 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn12 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn13 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn14 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn15 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn16 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn17 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn18 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn19 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvn20 vss var_n vss vss sg13_lv_nmos w=5u l=0.5u ng=1

* source tank varactor
xccp lo_p var_p cap_cmim w=37.06u l=37.06u     $ 3.1% over the drain side's, so the detuning ratio holds over vcb
xvp1 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp2 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp3 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp4 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp5 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp6 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp7 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp8 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp9 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp10 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp11 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp12 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp13 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp14 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp15 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp16 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp17 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp18 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp19 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1
xvp20 vss var_p vss vss sg13_lv_nmos w=5.155u l=0.5u ng=1

* doubler tank varactor
xccx lo2x var_x cap_cmim w=16.3u l=16.3u       $ 0.4 pF
xvx1 vss var_x vss vss sg13_lv_nmos w=5u l=0.5u ng=1   $ 4 units tune the lo2x tank by -5 to +4%
xvx2 vss var_x vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvx3 vss var_x vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xvx4 vss var_x vss vss sg13_lv_nmos w=5u l=0.5u ng=1
.ends aegle_tuning
