* AEGLE detectors: reading against the sine fit, loads, settling and current when off
.include ../circuit/aegle_detector.sp

* Waveforms from the lo runs of each corner (slow's serve slow_hot, which has the same vdd and
* less harmonic content). A1 in mV, harmonics in percent of A1 and degrees against the fundamental
* as a cosine. lo2x's orders count from 2.4 GHz, its fundamental being order 2.
.param a_p_full = {vdd < 0.85 ? 272.59 : vdd < 0.95 ? 313.31 : 333.31}
.param h2_p_full = {vdd < 0.85 ? 5.76 : vdd < 0.95 ? 7.41 : 6.89} q2_p_full = {vdd < 0.85 ? -148.4 : vdd < 0.95 ? -156.5 : -159.8}
.param h3_p_full = {vdd < 0.85 ? 0.35 : vdd < 0.95 ? 0.47 : 0.9} q3_p_full = {vdd < 0.85 ? -5 : vdd < 0.95 ? -12.3 : 3.3}
.param a_n_full = {vdd < 0.85 ? 283.4 : vdd < 0.95 ? 309.57 : 322.7}
.param h2_n_full = {vdd < 0.85 ? 8.84 : vdd < 0.95 ? 7.62 : 6.96} q2_n_full = {vdd < 0.85 ? 161.6 : vdd < 0.95 ? 157.6 : 161.5}
.param h3_n_full = {vdd < 0.85 ? 0.76 : vdd < 0.95 ? 0.77 : 0.97} q3_n_full = {vdd < 0.85 ? -34 : vdd < 0.95 ? -49.8 : -22.9}
.param a_x_full = {vdd < 0.85 ? 209.96 : vdd < 0.95 ? 248.79 : 283.9}
.param h1_x_full = {vdd < 0.85 ? 0.91 : vdd < 0.95 ? 1.09 : 1.35} q1_x_full = {vdd < 0.85 ? -138.6 : vdd < 0.95 ? 96.6 : 117.6}
.param h3_x_full = {vdd < 0.85 ? 1.53 : vdd < 0.95 ? 1.56 : 1.35} q3_x_full = {vdd < 0.85 ? -39.2 : vdd < 0.95 ? 125.1 : 129.3}
.param h4_x_full = {vdd < 0.85 ? 2.22 : vdd < 0.95 ? 1.34 : 1.29} q4_x_full = {vdd < 0.85 ? -146.7 : vdd < 0.95 ? -113.4 : -71.8}
.param a_p_low = {vdd < 0.85 ? 248.88 : vdd < 0.95 ? 278.97 : 296.7}
.param h2_p_low = {vdd < 0.85 ? 5.55 : vdd < 0.95 ? 4.54 : 2.56} q2_p_low = {vdd < 0.85 ? -139.6 : vdd < 0.95 ? -139.1 : -128.3}
.param h3_p_low = {vdd < 0.85 ? 0.33 : vdd < 0.95 ? 1.02 : 0.7} q3_p_low = {vdd < 0.85 ? -56.7 : vdd < 0.95 ? 0 : 8.1}
.param a_n_low = {vdd < 0.85 ? 258.74 : vdd < 0.95 ? 289.96 : 302.22}
.param h2_n_low = {vdd < 0.85 ? 7.66 : vdd < 0.95 ? 7.79 : 5.55} q2_n_low = {vdd < 0.85 ? 154.7 : vdd < 0.95 ? 159.8 : 160.5}
.param h3_n_low = {vdd < 0.85 ? 0.8 : vdd < 0.95 ? 1.42 : 0.92} q3_n_low = {vdd < 0.85 ? -55 : vdd < 0.95 ? -16.9 : -9.9}
.param a_x_low = {vdd < 0.85 ? 93.74 : vdd < 0.95 ? 111.67 : 134.39}
.param h1_x_low = {vdd < 0.85 ? 0.54 : vdd < 0.95 ? 0.61 : 0.51} q1_x_low = {vdd < 0.85 ? -150.7 : vdd < 0.95 ? 41.4 : 86.7}
.param h3_x_low = {vdd < 0.85 ? 1.17 : vdd < 0.95 ? 1.4 : 1.35} q3_x_low = {vdd < 0.85 ? -53.8 : vdd < 0.95 ? 140.4 : 152.6}
.param h4_x_low = {vdd < 0.85 ? 1.11 : vdd < 0.95 ? 0.75 : 0.4} q4_x_low = {vdd < 0.85 ? 148.9 : vdd < 0.95 ? 132.5 : 110.4}

vvdd vdd 0 {vdd}
von on 0 {vdd_dig}
voff off 0 0
vquiet_p quiet_p 0 0
vquiet_n quiet_n 0 {vdd}

* full mode
.param a_b_full = {(a_p_full + a_n_full) / 2}
vp_full_1 lop_full lop_full_0 sin(0 {a_p_full*1m} 2.4g 0 0 90)
vp_full_2h lop_full_0 lop_full_1 sin(0 {a_p_full*1m*h2_p_full/100} 4.8g 0 0 {90+q2_p_full})
vp_full_3h lop_full_1 lop_full_2 sin(0 {a_p_full*1m*h3_p_full/100} 7.2g 0 0 {90+q3_p_full})
vp_full_dc lop_full_2 0 0
vn_full_1 lon_full lon_full_0 sin(0 {a_n_full*1m} 2.4g 0 0 90)
vn_full_2h lon_full_0 lon_full_1 sin(0 {a_n_full*1m*h2_n_full/100} 4.8g 0 0 {90+q2_n_full})
vn_full_3h lon_full_1 lon_full_2 sin(0 {a_n_full*1m*h3_n_full/100} 7.2g 0 0 {90+q3_n_full})
vn_full_dc lon_full_2 0 {vdd}
vx_full_1 lo2x_full lo2x_full_0 sin(0 {a_x_full*1m} 4.8g 0 0 90)
vx_full_1h lo2x_full_0 lo2x_full_1 sin(0 {a_x_full*1m*h1_x_full/100} 2.4g 0 0 {90+q1_x_full})
vx_full_3h lo2x_full_1 lo2x_full_2 sin(0 {a_x_full*1m*h3_x_full/100} 7.2g 0 0 {90+q3_x_full})
vx_full_4h lo2x_full_2 lo2x_full_3 sin(0 {a_x_full*1m*h4_x_full/100} 9.6g 0 0 {90+q4_x_full})
vx_full_dc lo2x_full_3 0 {vdd}
vref_b1_full ref_b1_full 0 sin(0 {0.95*a_b_full*1m} 2.4g 0 0 90)
vref_b2_full ref_b2_full 0 sin(0 {1.0*a_b_full*1m} 2.4g 0 0 90)
vref_b3_full ref_b3_full 0 sin(0 {1.05*a_b_full*1m} 2.4g 0 0 90)
vref_x1_full ref_x1_full 0 sin({vdd} {0.97*a_x_full*1m} 4.8g 0 0 90)
vref_x2_full ref_x2_full 0 sin({vdd} {1.0*a_x_full*1m} 4.8g 0 0 90)
vref_x3_full ref_x3_full 0 sin({vdd} {1.03*a_x_full*1m} 4.8g 0 0 90)
xtest_p_full vdd 0 lop_full quiet_n lo2x_full on off on b_test_p_full x_test_full aegle_detector
xtest_n_full vdd 0 quiet_p lon_full ref_x1_full off on on b_test_n_full x_ref1_full aegle_detector
xref1_full vdd 0 ref_b1_full quiet_n ref_x2_full on off on b_ref1_full x_ref2_full aegle_detector
xref2_full vdd 0 ref_b2_full quiet_n ref_x3_full on off on b_ref2_full x_ref3_full aegle_detector
xref3_full vdd 0 ref_b3_full quiet_n quiet_n on off on b_ref3_full x_unused_full aegle_detector

* low mode
.param a_b_low = {(a_p_low + a_n_low) / 2}
vp_low_1 lop_low lop_low_0 sin(0 {a_p_low*1m} 2.4g 0 0 90)
vp_low_2h lop_low_0 lop_low_1 sin(0 {a_p_low*1m*h2_p_low/100} 4.8g 0 0 {90+q2_p_low})
vp_low_3h lop_low_1 lop_low_2 sin(0 {a_p_low*1m*h3_p_low/100} 7.2g 0 0 {90+q3_p_low})
vp_low_dc lop_low_2 0 0
vn_low_1 lon_low lon_low_0 sin(0 {a_n_low*1m} 2.4g 0 0 90)
vn_low_2h lon_low_0 lon_low_1 sin(0 {a_n_low*1m*h2_n_low/100} 4.8g 0 0 {90+q2_n_low})
vn_low_3h lon_low_1 lon_low_2 sin(0 {a_n_low*1m*h3_n_low/100} 7.2g 0 0 {90+q3_n_low})
vn_low_dc lon_low_2 0 {vdd}
vx_low_1 lo2x_low lo2x_low_0 sin(0 {a_x_low*1m} 4.8g 0 0 90)
vx_low_1h lo2x_low_0 lo2x_low_1 sin(0 {a_x_low*1m*h1_x_low/100} 2.4g 0 0 {90+q1_x_low})
vx_low_3h lo2x_low_1 lo2x_low_2 sin(0 {a_x_low*1m*h3_x_low/100} 7.2g 0 0 {90+q3_x_low})
vx_low_4h lo2x_low_2 lo2x_low_3 sin(0 {a_x_low*1m*h4_x_low/100} 9.6g 0 0 {90+q4_x_low})
vx_low_dc lo2x_low_3 0 {vdd}
vref_b1_low ref_b1_low 0 sin(0 {0.95*a_b_low*1m} 2.4g 0 0 90)
vref_b2_low ref_b2_low 0 sin(0 {1.0*a_b_low*1m} 2.4g 0 0 90)
vref_b3_low ref_b3_low 0 sin(0 {1.05*a_b_low*1m} 2.4g 0 0 90)
vref_x1_low ref_x1_low 0 sin({vdd} {0.97*a_x_low*1m} 4.8g 0 0 90)
vref_x2_low ref_x2_low 0 sin({vdd} {1.0*a_x_low*1m} 4.8g 0 0 90)
vref_x3_low ref_x3_low 0 sin({vdd} {1.03*a_x_low*1m} 4.8g 0 0 90)
xtest_p_low vdd 0 lop_low quiet_n lo2x_low on off on b_test_p_low x_test_low aegle_detector
xtest_n_low vdd 0 quiet_p lon_low ref_x1_low off on on b_test_n_low x_ref1_low aegle_detector
xref1_low vdd 0 ref_b1_low quiet_n ref_x2_low on off on b_ref1_low x_ref2_low aegle_detector
xref2_low vdd 0 ref_b2_low quiet_n ref_x3_low on off on b_ref2_low x_ref3_low aegle_detector
xref3_low vdd 0 ref_b3_low quiet_n quiet_n on off on b_ref3_low x_unused_low aegle_detector

* settling: from lo_p to lo_n at 40 ns, lo_n 4% larger
vsettle_n settle_n 0 sin({vdd} {1.04*a_b_full*1m} 2.4g 0 0 90)
vsel_p sel_p 0 pwl(0 {vdd_dig} 40n {vdd_dig} 40.1n 0)
vsel_n sel_n 0 pwl(0 0 40n 0 40.1n {vdd_dig})
xsettle vdd 0 ref_b2_full settle_n quiet_n sel_p sel_n on b_settle x_settle aegle_detector

* the same, with the comparator's live input on det_b (its 200 fF behind the 5 kohm select switch)
xsettle_loaded vdd 0 ref_b2_full settle_n quiet_n sel_p sel_n on b_loaded x_loaded aegle_detector
rselect b_loaded live 5k
clive live 0 200f

* path mismatch: the same sine on both inputs, read through sel_p, then through sel_n from 70 ns
vmatch_n match_n 0 sin({vdd} {a_b_full*1m} 2.4g 0 0 90)
vmatch_p match_p 0 pwl(0 {vdd_dig} 70n {vdd_dig} 70.1n 0)
vmatch_s match_s 0 pwl(0 0 70n 0 70.1n {vdd_dig})
xmatch vdd 0 ref_b2_full match_n quiet_n match_p match_s on b_match x_match aegle_detector
* its slope on a detector of its own, from 5% below to 5% above at 70 ns, since under mismatch
* the offsets of separate detectors would swamp a difference of readings between them
bslope slope_in 0 v = (time < 70n ? 0.95 : 1.05) * a_b_full * 1m * cos(2 * pi * 2.4g * time)
xslope vdd 0 slope_in quiet_n quiet_n on off on b_slope x_slope aegle_detector

* loads, from the small-signal current into each input on a source of its own (2.4 GHz for lo_p and
* lo_n, 4.8 GHz for lo2x); the powered-down copy has a supply of its own for its current
vac_p_p ac_p_p 0 dc 0 ac 1
vac_n_p ac_n_p 0 dc {vdd} ac 1
vac_x_p ac_x_p 0 dc {vdd} ac 1
xload_p vdd 0 ac_p_p ac_n_p ac_x_p on off on b_load_p x_load_p aegle_detector
vac_p_n ac_p_n 0 dc 0 ac 1
vac_n_n ac_n_n 0 dc {vdd} ac 1
vac_x_n ac_x_n 0 dc {vdd} ac 1
xload_n vdd 0 ac_p_n ac_n_n ac_x_n off on on b_load_n x_load_n aegle_detector
vac_p_off ac_p_off 0 dc 0 ac 1
vac_n_off ac_n_off 0 dc {vdd} ac 1
vac_x_off ac_x_off 0 dc {vdd} ac 1
xload_off vdd_off 0 ac_p_off ac_n_off ac_x_off off off off b_load_off x_load_off aegle_detector
vvdd_off vdd_off 0 {vdd}

* the waveforms' fundamentals, as node voltages for the control block
vfit_p_full fit_p_full 0 {a_p_full}
vfit_n_full fit_n_full 0 {a_n_full}
vfit_x_full fit_x_full 0 {a_x_full}
vfit_b_full fit_b_full 0 {a_b_full}
vfit_p_low fit_p_low 0 {a_p_low}
vfit_n_low fit_n_low 0 {a_n_low}
vfit_x_low fit_x_low 0 {a_x_low}
vfit_b_low fit_b_low 0 {a_b_low}

.control
save all
op
let off_current_na = -1e9 * i(vvdd_off)
let on_current_ua = -1e6 * i(vvdd) / 16
echo off_current_na = $&off_current_na
echo on_current_ua = $&on_current_ua

ac lin 1 2.4g 2.4g
let omega = 2 * pi * 2.4e9
let load_p_on_ff = 1e15 * imag(-i(vac_p_p)) / omega
let load_p_off_ff = 1e15 * imag(-i(vac_p_n)) / omega
let load_n_on_ff = 1e15 * imag(-i(vac_n_n)) / omega
let load_n_off_ff = 1e15 * imag(-i(vac_n_p)) / omega
let load_p_en_low_ff = 1e15 * imag(-i(vac_p_off)) / omega
let load_n_en_low_ff = 1e15 * imag(-i(vac_n_off)) / omega
let load_p_step_ff = load_p_on_ff - load_p_off_ff
let load_n_step_ff = load_n_on_ff - load_n_off_ff
let load_pn_ff = abs(load_p_on_ff - load_n_on_ff) + abs(load_p_off_ff - load_n_off_ff)
let load_p_r_kohm = 1e-3 / real(-i(vac_p_p))
echo load_p_on_ff = $&load_p_on_ff
echo load_p_off_ff = $&load_p_off_ff
echo load_n_on_ff = $&load_n_on_ff
echo load_n_off_ff = $&load_n_off_ff
echo load_p_en_low_ff = $&load_p_en_low_ff
echo load_n_en_low_ff = $&load_n_en_low_ff
echo load_p_step_ff = $&load_p_step_ff
echo load_n_step_ff = $&load_n_step_ff
echo load_pn_ff = $&load_pn_ff
echo load_p_r_kohm = $&load_p_r_kohm
let load_on_ff = max(load_p_on_ff, load_n_on_ff)
let load_off_ff = max(load_p_off_ff, load_n_off_ff)
let load_step_ff = max(abs(load_p_step_ff), abs(load_n_step_ff))
echo load_on_ff = $&load_on_ff
echo load_off_ff = $&load_off_ff
echo load_step_ff = $&load_step_ff

ac lin 1 4.8g 4.8g
let load_x_ff = 1e15 * imag(-i(vac_x_p)) / (2 * pi * 4.8e9)
let load_x_en_low_ff = 1e15 * imag(-i(vac_x_off)) / (2 * pi * 4.8e9)
echo load_x_ff = $&load_x_ff
echo load_x_en_low_ff = $&load_x_en_low_ff

tran 5p 140n 0 5p

* settling after the switch at 40.5 ns
meas tran settled avg v(b_settle) from=90n to=110n
let settle_error = abs(v(b_settle) - settled)
let settle_band = 1e-3 * settled
meas tran settle_last when settle_error=settle_band cross=last
let settle_ns = 1e9 * (settle_last - 40.05n)
echo settle_ns = $&settle_ns
meas tran settled_loaded avg v(b_loaded) from=100n to=110n
let settle_error = abs(v(b_loaded) - settled_loaded)
let settle_band = 1e-3 * settled_loaded
meas tran settle_last when settle_error=settle_band cross=last
let settle_loaded_ns = 1e9 * (settle_last - 40.05n)
echo settle_loaded_ns = $&settle_loaded_ns
meas tran before avg v(b_settle) from=30n to=40n
let settle_step_mv = 1e3 * (settled - before)
echo settle_step_mv = $&settle_step_mv
meas tran ripple_top max v(b_test_p_full) from=105n to=110n
meas tran ripple_bottom min v(b_test_p_full) from=105n to=110n
let ripple_mv = 1e3 * (ripple_top - ripple_bottom)
echo ripple_mv = $&ripple_mv

* readings, mapped to amplitude by inverse quadratic interpolation through the pure sines
meas tran r1 avg v(b_ref1_full) from=90n to=110n
let u1 = (0.95 * fit_b_full[0]) ^ 2
meas tran r2 avg v(b_ref2_full) from=90n to=110n
let u2 = (1.0 * fit_b_full[0]) ^ 2
meas tran r3 avg v(b_ref3_full) from=90n to=110n
let u3 = (1.05 * fit_b_full[0]) ^ 2
meas tran reading avg v(b_test_p_full) from=90n to=110n
let u = u1 * (reading - r2) * (reading - r3) / ((r1 - r2) * (r1 - r3)) + u2 * (reading - r1) * (reading - r3) / ((r2 - r1) * (r2 - r3)) + u3 * (reading - r1) * (reading - r2) / ((r3 - r1) * (r3 - r2))
let error_p_full = 100 * (sqrt(u) / fit_p_full[0] - 1)
let reading_mv = 1e3 * reading
echo reading_p_full_mv = $&reading_mv
echo error_p_full_pct = $&error_p_full
meas tran reading avg v(b_test_n_full) from=90n to=110n
let u = u1 * (reading - r2) * (reading - r3) / ((r1 - r2) * (r1 - r3)) + u2 * (reading - r1) * (reading - r3) / ((r2 - r1) * (r2 - r3)) + u3 * (reading - r1) * (reading - r2) / ((r3 - r1) * (r3 - r2))
let error_n_full = 100 * (sqrt(u) / fit_n_full[0] - 1)
let reading_mv = 1e3 * reading
echo reading_n_full_mv = $&reading_mv
echo error_n_full_pct = $&error_n_full
let swing_b_full_mv = 1e3 * (r3 - r1)
echo swing_b_full_mv = $&swing_b_full_mv
* path mismatch in percent of amplitude, through the pure sines' slope (10% apart)
meas tran match_p avg v(b_match) from=60n to=70n
meas tran match_n avg v(b_match) from=130n to=140n
meas tran slope_low avg v(b_slope) from=60n to=70n
meas tran slope_high avg v(b_slope) from=130n to=140n
let path_mismatch_pct = 10 * (match_n - match_p) / (slope_high - slope_low)
echo path_mismatch_pct = $&path_mismatch_pct
meas tran r1 avg v(x_ref1_full) from=90n to=110n
let u1 = (0.97 * fit_x_full[0]) ^ 2
meas tran r2 avg v(x_ref2_full) from=90n to=110n
let u2 = (1.0 * fit_x_full[0]) ^ 2
meas tran r3 avg v(x_ref3_full) from=90n to=110n
let u3 = (1.03 * fit_x_full[0]) ^ 2
meas tran reading avg v(x_test_full) from=90n to=110n
let u = u1 * (reading - r2) * (reading - r3) / ((r1 - r2) * (r1 - r3)) + u2 * (reading - r1) * (reading - r3) / ((r2 - r1) * (r2 - r3)) + u3 * (reading - r1) * (reading - r2) / ((r3 - r1) * (r3 - r2))
let error_x_full = 100 * (sqrt(u) / fit_x_full[0] - 1)
let reading_mv = 1e3 * reading
echo reading_x_full_mv = $&reading_mv
echo error_x_full_pct = $&error_x_full
let swing_x_full_mv = 1e3 * (r3 - r1)
echo swing_x_full_mv = $&swing_x_full_mv
let error_pn_full = error_p_full - error_n_full
echo error_pn_full_pct = $&error_pn_full
meas tran r1 avg v(b_ref1_low) from=90n to=110n
let u1 = (0.95 * fit_b_low[0]) ^ 2
meas tran r2 avg v(b_ref2_low) from=90n to=110n
let u2 = (1.0 * fit_b_low[0]) ^ 2
meas tran r3 avg v(b_ref3_low) from=90n to=110n
let u3 = (1.05 * fit_b_low[0]) ^ 2
meas tran reading avg v(b_test_p_low) from=90n to=110n
let u = u1 * (reading - r2) * (reading - r3) / ((r1 - r2) * (r1 - r3)) + u2 * (reading - r1) * (reading - r3) / ((r2 - r1) * (r2 - r3)) + u3 * (reading - r1) * (reading - r2) / ((r3 - r1) * (r3 - r2))
let error_p_low = 100 * (sqrt(u) / fit_p_low[0] - 1)
let reading_mv = 1e3 * reading
echo reading_p_low_mv = $&reading_mv
echo error_p_low_pct = $&error_p_low
meas tran reading avg v(b_test_n_low) from=90n to=110n
let u = u1 * (reading - r2) * (reading - r3) / ((r1 - r2) * (r1 - r3)) + u2 * (reading - r1) * (reading - r3) / ((r2 - r1) * (r2 - r3)) + u3 * (reading - r1) * (reading - r2) / ((r3 - r1) * (r3 - r2))
let error_n_low = 100 * (sqrt(u) / fit_n_low[0] - 1)
let reading_mv = 1e3 * reading
echo reading_n_low_mv = $&reading_mv
echo error_n_low_pct = $&error_n_low
let swing_b_low_mv = 1e3 * (r3 - r1)
echo swing_b_low_mv = $&swing_b_low_mv
meas tran r1 avg v(x_ref1_low) from=90n to=110n
let u1 = (0.97 * fit_x_low[0]) ^ 2
meas tran r2 avg v(x_ref2_low) from=90n to=110n
let u2 = (1.0 * fit_x_low[0]) ^ 2
meas tran r3 avg v(x_ref3_low) from=90n to=110n
let u3 = (1.03 * fit_x_low[0]) ^ 2
meas tran reading avg v(x_test_low) from=90n to=110n
let u = u1 * (reading - r2) * (reading - r3) / ((r1 - r2) * (r1 - r3)) + u2 * (reading - r1) * (reading - r3) / ((r2 - r1) * (r2 - r3)) + u3 * (reading - r1) * (reading - r2) / ((r3 - r1) * (r3 - r2))
let error_x_low = 100 * (sqrt(u) / fit_x_low[0] - 1)
let reading_mv = 1e3 * reading
echo reading_x_low_mv = $&reading_mv
echo error_x_low_pct = $&error_x_low
let swing_x_low_mv = 1e3 * (r3 - r1)
echo swing_x_low_mv = $&swing_x_low_mv
let error_pn_low = error_p_low - error_n_low
echo error_pn_low_pct = $&error_pn_low
let error_b_pct = max(max(abs(error_p_full), abs(error_n_full)), max(abs(error_p_low), abs(error_n_low)))
let error_x_pct = max(abs(error_x_full), abs(error_x_low))
let error_pn_pct = max(abs(error_pn_full), abs(error_pn_low))
echo error_b_pct = $&error_b_pct
echo error_x_pct = $&error_x_pct
echo error_pn_pct = $&error_pn_pct
.endc
.end
