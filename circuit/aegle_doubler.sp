* AEGLE push-push doubler
.subckt aegle_doubler vss vgd lo_p lo_n lo2x

* gate coupling and bias
xccp lo_p gate_p cap_cmim w=20u l=20u          $ 0.6 pF against about 45 fF of gate keeps 93% of the swing
xccn lo_n gate_n cap_cmim w=20u l=20u
xrbp vgd gate_p vss rppd w=0.5u l=38.5u b=0    $ 20 kohm, far above the gate reactance, 13 ns to settle
xrbn vgd gate_n vss rppd w=0.5u l=38.5u b=0

* matched pair, 4 repeated instances a side for the kit's per-instance mismatch
xm2a lo2x gate_p vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2   $ 35 um a side gives 173 mV at ss, 0.81 V, 85 C with the PTAT-lifted vgd
xm2b lo2x gate_p vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xm2c lo2x gate_p vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xm2d lo2x gate_p vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xm3a lo2x gate_n vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xm3b lo2x gate_n vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xm3c lo2x gate_n vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xm3d lo2x gate_n vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2

.ends aegle_doubler
