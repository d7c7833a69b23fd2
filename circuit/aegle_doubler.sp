* AEGLE push-push doubler
.subckt aegle_doubler vss vgd lo_p lo_n lo2x

* gate coupling
* 0.6 pF against about 45 fF of gate keeps 93% of the LO swing
xccp lo_p gate_p cap_cmim w=20u l=20u
xccn lo_n gate_n cap_cmim w=20u l=20u
* 20 kohm is far above the gate reactance and settles with the coupling cap in 12 ns
xrbp vgd gate_p vss rppd w=0.5u l=38.5u b=0
xrbn vgd gate_n vss rppd w=0.5u l=38.5u b=0

* matched pair, 4 repeated instances a side
* 35 um a side gives 150 mV at lo2x at ss, 0.81 V, 85 C; the instances are drawn common-centroid
xm2a lo2x gate_p vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xm2b lo2x gate_p vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xm2c lo2x gate_p vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xm2d lo2x gate_p vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xm3a lo2x gate_n vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xm3b lo2x gate_n vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xm3c lo2x gate_n vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2
xm3d lo2x gate_n vss vss sg13_lv_nmos w=8.75u l=0.13u ng=2

* output tank capacitor
xcm lo2x vss cap_cmim w=6.2u l=6.2u
.ends aegle_doubler
