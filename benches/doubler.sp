* AEGLE doubler pair: 4.8 and 9.6 GHz current against DC current over gate swing
* The pair is driven in antiphase at lo_p and lo_n through 10 ohm, with its drains held
* at vdd through a sense source in place of the tank, and vgd from the bias. M1 is off.

.param swing=0.2
vvdd vdd 0 {vdd}
vlp lp 0 0
xbias vdd 0 lp vgb_unused vgd aegle_bias
vgb_off vgb 0 0
rsource rf_in 0 50
rgm gm gate 1

vdrive_p drive_p 0 sin(0 {swing} 2.4g)
vdrive_n drive_n 0 sin(0 {-swing} 2.4g)
rdrive_p drive_p lo_p 10
rdrive_n drive_n lo_n 10
vsense vdd lo2x 0
xcore 0 rf_in gm gate vgb vgd lo_p lo_n lo2x aegle_core

.control
save i(vsense)
foreach mv 100 150 200 250 300
  let swing_now = $mv / 1000
  alterparam swing = $&swing_now
  reset
  tran 1p 31.25n 0 1p
  let drain = i(vsense)
  let cosine = drain * cos(2 * pi * 4.8e9 * time)
  let sine = drain * sin(2 * pi * 4.8e9 * time)
  let cosine4 = drain * cos(2 * pi * 9.6e9 * time)
  let sine4 = drain * sin(2 * pi * 9.6e9 * time)
  meas tran dc_avg avg drain from=25n to=31.25n
  meas tran cos_avg avg cosine from=25n to=31.25n
  meas tran sin_avg avg sine from=25n to=31.25n
  meas tran cos4_avg avg cosine4 from=25n to=31.25n
  meas tran sin4_avg avg sine4 from=25n to=31.25n
  let dc_ua = 1e6 * dc_avg
  let second_ua = 2e6 * sqrt(cos_avg * cos_avg + sin_avg * sin_avg)
  let ratio = second_ua / dc_ua
  let fourth_ua = 2e6 * sqrt(cos4_avg * cos4_avg + sin4_avg * sin4_avg)
  let fourth_db = 20 * log10(fourth_ua / second_ua)
  echo dc_at_{$mv}mv_ua = $&dc_ua
  echo second_at_{$mv}mv_ua = $&second_ua
  echo second_over_dc_at_{$mv}mv = $&ratio
  echo fourth_at_{$mv}mv_ua = $&fourth_ua
  echo fourth_over_second_at_{$mv}mv_db = $&fourth_db
end
.endc
.end
