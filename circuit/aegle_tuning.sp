* AEGLE tuning network: MOS varactors on the three tanks
.subckt aegle_tuning vss vcb vcd lo_p lo_n lo2x

* pin filters
xrfb vcb vcb_f vss rppd w=0.5u l=3.85u b=0      $ 2 kohm and 0.5 pF, small beside the pin's own 10 kohm
xcfb vcb_f vss cap_cmim w=18.3u l=18.3u
xrfd vcd vcd_f vss rppd w=0.5u l=3.85u b=0
xcfd vcd_f vss cap_cmim w=18.3u l=18.3u

* control feeds
* 10 kohm into each varactor gate node, far above its 25 to 100 ohm at the tank frequency.
* The RF swing on a varactor moves its mean charge by about 25 fC when the drive starts, and the
* pin's own 10 kohm must restore it, so the nodes settle to 0.5 mV in about 200 ns. The pin filter
* is kept small to avoid adding to that.
xrgn vcb_f var_n vss rppd w=0.5u l=19.2u b=0
xrgp vcb_f var_p vss rppd w=0.5u l=19.2u b=0
xrgx vcd_f var_x vss rppd w=0.5u l=19.2u b=0

* drain tank varactor
* Three lengths spread the C-V step over the pin, so the tanks cover the corners and their
* crossings (ss with bcs caps, ff with wcs caps), with the phase moving about 15 to 20 deg/V at the optimum.
xccn lo_n var_n cap_cmim w=36.5u l=36.5u       $ 2 pF keeps most of the varactor's 0.3 to 0.75 pF on the tank
xvn1 vss var_n vss vss sg13_lv_nmos w=10u l=0.5u ng=1   $ 0.5 um units turn on lowest, near 0.3 V
xvn2 vss var_n vss vss sg13_lv_nmos w=10u l=0.5u ng=1
xvn3 vss var_n vss vss sg13_lv_nmos w=10u l=0.5u ng=1
xvn4 vss var_n vss vss sg13_lv_nmos w=10u l=0.2u ng=1   $ 0.2 um units near 0.45 V
xvn5 vss var_n vss vss sg13_lv_nmos w=10u l=0.2u ng=1
xvn6 vss var_n vss vss sg13_lv_nmos w=10u l=0.2u ng=1
xvn7 vss var_n vss vss sg13_lv_nmos w=10u l=0.2u ng=1
xvn8 vss var_n vss vss sg13_lv_nmos w=10u l=0.2u ng=1
xvn9 vss var_n vss vss sg13_lv_nmos w=10u l=0.2u ng=1
xvn10 vss var_n vss vss sg13_lv_nmos w=10u l=0.2u ng=1
xvn11 vss var_n vss vss sg13_lv_nmos w=10u l=0.2u ng=1
xvn12 vss var_n vss vss sg13_lv_nmos w=10u l=0.2u ng=1
xvn13 vss var_n vss vss sg13_lv_nmos w=10u l=0.2u ng=1
xvn14 vss var_n vss vss sg13_lv_nmos w=10u l=0.2u ng=1
xvn15 vss var_n vss vss sg13_lv_nmos w=10u l=0.2u ng=1
xvn16 vss var_n vss vss sg13_lv_nmos w=10u l=0.2u ng=1
xvn17 vss var_n vss vss sg13_lv_nmos w=10u l=0.2u ng=1
xvn18 vss var_n vss vss sg13_lv_nmos w=10u l=0.13u ng=1   $ 0.13 um units near 0.5 V, mostly overlap
xvn19 vss var_n vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xvn20 vss var_n vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xvn21 vss var_n vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xvn22 vss var_n vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xvn23 vss var_n vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xvn24 vss var_n vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xvn25 vss var_n vss vss sg13_lv_nmos w=10u l=0.13u ng=1

* source tank varactor
xccp lo_p var_p cap_cmim w=36.24u l=36.24u     $ scaled with the units, so the detuning holds over vcb
xvp1 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.5u ng=1   $ 1.4% under the drain side's, the fine trim of the offset; with L_S 4.5% over L_D the source tank sits low
xvp2 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.5u ng=1
xvp3 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.5u ng=1
xvp4 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.2u ng=1
xvp5 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.2u ng=1
xvp6 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.2u ng=1
xvp7 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.2u ng=1
xvp8 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.2u ng=1
xvp9 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.2u ng=1
xvp10 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.2u ng=1
xvp11 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.2u ng=1
xvp12 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.2u ng=1
xvp13 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.2u ng=1
xvp14 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.2u ng=1
xvp15 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.2u ng=1
xvp16 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.2u ng=1
xvp17 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.2u ng=1
xvp18 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.13u ng=1
xvp19 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.13u ng=1
xvp20 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.13u ng=1
xvp21 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.13u ng=1
xvp22 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.13u ng=1
xvp23 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.13u ng=1
xvp24 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.13u ng=1
xvp25 vss var_p vss vss sg13_lv_nmos w=9.86u l=0.13u ng=1

* doubler tank varactor
* A tap: 0.16 pF into a bank of 0.23 to 0.8 pF, so the varactors see 25 to 40% of the lo2x swing and
* their capacitance under drive stays within about 1 fF of the small-signal value. The bank is five
* units of five fingers, since its mismatch only moves the lo2x tank, which vcd trims.
xccx lo2x var_x cap_cmim w=10.36u l=10.36u   $ 7 fF under 0.168 pF, which takes off the detector tap's 3.5 fF on lo2x
xvx1 vss var_x vss vss sg13_lv_nmos w=26u l=0.5u ng=5
xvx2 vss var_x vss vss sg13_lv_nmos w=26u l=0.5u ng=5
xvx3 vss var_x vss vss sg13_lv_nmos w=26u l=0.5u ng=5
xvx4 vss var_x vss vss sg13_lv_nmos w=26u l=0.5u ng=5
xvx5 vss var_x vss vss sg13_lv_nmos w=26u l=0.5u ng=5
.ends aegle_tuning
