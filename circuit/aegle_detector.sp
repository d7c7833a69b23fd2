* AEGLE envelope detectors of the calibration loop, 14 kit devices (MOS and rppd)

* Each detector is a long PMOS in square law behind a small coupling capacitor. A square law reads the
* mean square, so the second harmonic's phase drops out and only its power (0.3% of amplitude at 7.5%)
* is added. det_b is shared in time between lo_p and lo_n, so its gain and offset are common to both.
.subckt aegle_detector vdd vss lo_p lo_n lo2x sel_p sel_n en det_b det_x

* bias
xmrep bias bias vdd vdd sg13_lv_pmos w=1u l=0.5u             $ replica of the detector devices
xrbias bias foot vss rppd w=0.5u l=150u b=0                  $ 77 kohm, about 4 uA at typical
xmfoot foot en vss vss sg13_lv_nmos w=2u l=0.13u             $ en at vdd_dig on an NMOS gate, so it only turns on harder

* balun inputs
* The switches sit behind the coupling capacitors, where the node is near 0.3 V and sel at vdd_dig
* turns them well on. Each tap keeps its own feed from the bias so that it is ready when selected.
xccp lo_p tap_p cap_cmim w=2.3u l=2.3u                       $ 7.9 fF, loads each net with 3.3 fF off and 4.6 fF on
xccn lo_n tap_n cap_cmim w=2.3u l=2.3u
xrtp tap_p bias vss rppd w=0.5u l=100u b=0                   $ 51 kohm, the tap recovers in about 1 ns
xrtn tap_n bias vss rppd w=0.5u l=100u b=0
xswp tap_p sel_p gate_b vss sg13_lv_nmos w=0.3u l=0.13u      $ small, to keep the charge kicked into gate_b low
xswn tap_n sel_n gate_b vss sg13_lv_nmos w=0.3u l=0.13u

* balun detector
xmdb drain_b gate_b vdd vdd sg13_lv_pmos w=1u l=0.5u         $ long, so the cubic term that reads the harmonic's phase stays small
xrlb drain_b foot vss rppd w=0.5u l=170u b=0                 $ 88 kohm, reading near 0.43 V at typical
xcb1 drain_b vss cap_cmim w=6.3u l=6.3u                      $ 60 fF, first pole at about 30 MHz
xrfb drain_b det_b vss rppd w=0.5u l=200u b=0                $ 104 kohm with 15 fF, second pole for the ripple
xcb2 det_b vss cap_cmim w=3.2u l=3.2u

* doubler detector
xccx lo2x gate_x cap_cmim w=2u l=2u                          $ 6 fF, 3.8 fF on lo2x
xrtx gate_x bias vss rppd w=0.5u l=100u b=0
xmdx drain_x gate_x vdd vdd sg13_lv_pmos w=1u l=0.5u
xrlx drain_x foot vss rppd w=0.5u l=170u b=0
xcx1 drain_x vss cap_cmim w=6.3u l=6.3u
xrfx drain_x det_x vss rppd w=0.5u l=200u b=0
xcx2 det_x vss cap_cmim w=3.2u l=3.2u
.ends aegle_detector
