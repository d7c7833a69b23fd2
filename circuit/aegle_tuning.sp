* AEGLE tuning network: MOS varactors on the three tanks
.subckt aegle_tuning vdd vss vcb vcd lo_p lo_n lo2x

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
* The varactor's C-V slope mixes each tank's second harmonic into its fundamental, and lo_p and
* lo_n carry that harmonic in opposite phase to their fundamentals, so the mixing loads one tank
* and relieves the other by an amount that moves with the corner. A 0.9 pF tap leaves the bank
* 45 to 65% of the swing, which keeps the corners' amplitude error at the least phase within a
* few percent. Three lengths spread the C-V step over the pin, so the tanks cover the corners.
xccn lo_n var_n cap_cmim w=24.49u l=24.49u
xvn1 vss var_n vss vss sg13_lv_nmos w=16u l=0.5u ng=1   $ 0.5 um units turn on lowest, near 0.3 V
xvn2 vss var_n vss vss sg13_lv_nmos w=16u l=0.5u ng=1
xvn3 vss var_n vss vss sg13_lv_nmos w=16u l=0.5u ng=1
xvn4 vss var_n vss vss sg13_lv_nmos w=16u l=0.2u ng=1   $ 0.2 um units near 0.45 V
xvn5 vss var_n vss vss sg13_lv_nmos w=16u l=0.2u ng=1
xvn6 vss var_n vss vss sg13_lv_nmos w=16u l=0.2u ng=1
xvn7 vss var_n vss vss sg13_lv_nmos w=16u l=0.2u ng=1
xvn8 vss var_n vss vss sg13_lv_nmos w=16u l=0.2u ng=1
xvn9 vss var_n vss vss sg13_lv_nmos w=16u l=0.2u ng=1
xvn10 vss var_n vss vss sg13_lv_nmos w=16u l=0.2u ng=1
xvn11 vss var_n vss vss sg13_lv_nmos w=16u l=0.2u ng=1
xvn12 vss var_n vss vss sg13_lv_nmos w=16u l=0.2u ng=1
xvn13 vss var_n vss vss sg13_lv_nmos w=16u l=0.2u ng=1
xvn14 vss var_n vss vss sg13_lv_nmos w=16u l=0.2u ng=1
xvn15 vss var_n vss vss sg13_lv_nmos w=16u l=0.2u ng=1
xvn16 vss var_n vss vss sg13_lv_nmos w=16u l=0.2u ng=1
xvn17 vss var_n vss vss sg13_lv_nmos w=16u l=0.2u ng=1
xvn18 vss var_n vss vss sg13_lv_nmos w=16u l=0.13u ng=1   $ 0.13 um units near 0.5 V, mostly overlap
xvn19 vss var_n vss vss sg13_lv_nmos w=16u l=0.13u ng=1
xvn20 vss var_n vss vss sg13_lv_nmos w=16u l=0.13u ng=1
xvn21 vss var_n vss vss sg13_lv_nmos w=16u l=0.13u ng=1
xvn22 vss var_n vss vss sg13_lv_nmos w=16u l=0.13u ng=1
xvn23 vss var_n vss vss sg13_lv_nmos w=16u l=0.13u ng=1
xvn24 vss var_n vss vss sg13_lv_nmos w=16u l=0.13u ng=1
xvn25 vss var_n vss vss sg13_lv_nmos w=16u l=0.13u ng=1

* source tank varactor
xccp lo_p var_p cap_cmim w=24.45u l=24.45u     $ scaled with the units, so the detuning holds over vcb
xvp1 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.5u ng=1   $ 0.4% under the drain side's, the fine trim of the offset; with L_S 6.7% over L_D the source tank sits low
xvp2 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.5u ng=1
xvp3 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.5u ng=1
xvp4 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.2u ng=1
xvp5 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.2u ng=1
xvp6 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.2u ng=1
xvp7 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.2u ng=1
xvp8 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.2u ng=1
xvp9 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.2u ng=1
xvp10 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.2u ng=1
xvp11 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.2u ng=1
xvp12 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.2u ng=1
xvp13 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.2u ng=1
xvp14 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.2u ng=1
xvp15 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.2u ng=1
xvp16 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.2u ng=1
xvp17 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.2u ng=1
xvp18 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.13u ng=1
xvp19 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.13u ng=1
xvp20 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.13u ng=1
xvp21 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.13u ng=1
xvp22 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.13u ng=1
xvp23 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.13u ng=1
xvp24 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.13u ng=1
xvp25 vss var_p vss vss sg13_lv_nmos w=15.94u l=0.13u ng=1

* offset tracker
* M1's feedthrough falls as its current rises with the supply (through its drain) and with heat, so
* a fixed offset over-corrects at 0.99 V and 85 C. This MOS capacitor on the drain tank sits near
* its threshold at 0.55 of vdd, and its capacitance rises with vdd and with heat, which takes back
* part of the offset where the feedthrough is small.
xcot lo_n track cap_cmim w=14u l=14u           $ 0.29 pF, so the MOS capacitor sees nearly all of the swing
xmot vss track vss vss sg13_lv_nmos w=5u l=0.2u ng=1   $ 26 fF on lo_n at slow, 2 fF more at ss, 0.99 V and 85 C (small signal)
xrot1 vdd track vss rppd w=0.5u l=173u b=0     $ 90 kohm over 110 kohm, 5 uA at 0.99 V; their ends add about 20 fF to track
xrot2 track vss vss rppd w=0.5u l=211.5u b=0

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
