* AEGLE level shifters: delay both ways and static current, at the corner's supplies and at two splits
vvdd vdd 0 {vdd}
vvdd_dig vdd_dig 0 {vdd_dig}

* one input edge each way, at each side's own levels
vclock clock 0 pulse(0 1 5n 0.1n 0.1n 20n 40n)
bin_dig in_dig 0 v = v(vdd_dig) * v(clock)
bin_vdd in_vdd 0 v = v(vdd) * v(clock)

xdown vdd 0 in_dig out_vdd aegle_shifter_down
xup vdd vdd_dig 0 in_vdd out_dig aegle_shifter_up
cdown out_vdd 0 10f
cup out_dig 0 10f

.control
* corner's own supplies, then vdd low against vdd_dig high, then the reverse
foreach split 0 1 2
  set label = corner
  if $split = 1
    set label = wide
    alter vvdd dc = 0.81
    alter vvdd_dig dc = 1.32
  end
  if $split = 2
    set label = narrow
    alter vvdd dc = 0.99
    alter vvdd_dig dc = 1.08
  end
  tran 10p 45n
  let half_vdd = v(vdd)[0] / 2
  let half_dig = v(vdd_dig)[0] / 2
  meas tran up_rise trig v(clock) val=0.5 rise=1 targ v(out_dig) val=$&half_dig rise=1
  meas tran up_fall trig v(clock) val=0.5 fall=1 targ v(out_dig) val=$&half_dig fall=1
  meas tran down_rise trig v(clock) val=0.5 rise=1 targ v(out_vdd) val=$&half_vdd rise=1
  meas tran down_fall trig v(clock) val=0.5 fall=1 targ v(out_vdd) val=$&half_vdd fall=1
  meas tran vdd_high avg i(vvdd) from=20n to=24n
  meas tran vdd_low avg i(vvdd) from=40n to=44n
  meas tran dig_high avg i(vvdd_dig) from=20n to=24n
  meas tran dig_low avg i(vvdd_dig) from=40n to=44n
  let up_ns = 1e9 * max(up_rise, up_fall)
  let down_ns = 1e9 * max(down_rise, down_fall)
  let static_na = 1e9 * max(abs(vdd_high) + abs(dig_high), abs(vdd_low) + abs(dig_low))
  echo up_delay_{$label}_ns = $&up_ns
  echo down_delay_{$label}_ns = $&down_ns
  echo static_{$label}_na = $&static_na
end
.endc
.end
