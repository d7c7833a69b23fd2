* AEGLE comparator: decisions on 0.5 mV and two searches that cancel a planted offset
.include ../circuit/aegle_comparator.sp

* Near the detectors' readings at slow, typical and fast (0.81, 0.9 and 0.99 V)
.param level = {vdd < 0.85 ? 0.33 : vdd < 0.95 ? 0.43 : 0.54}
.param first = 0 second = 0 skew = 0

vvdd vdd 0 {vdd}
von on 0 {vdd_dig}
voff off 0 0

* det_b holds 'first' while sampled and steps to 'second' after the hold. skew is added on the
* live side only, so it acts as a comparator offset, the way the pedestal and the latch's offset do.
vdet det_b 0 pwl(0 {level + first} 21n {level + first} 22n {level + second + skew})
vdetx det_x 0 {level}
vsample sample 0 pwl(0 {vdd_dig} 20n {vdd_dig} 20.1n 0)
vlatch latch 0 pwl(0 0 30n 0 30.1n {vdd_dig} 60n {vdd_dig} 60.1n 0)
xdut vdd 0 det_b det_x off sample latch on dec aegle_comparator

* powered down, on a supply of its own
vvdd_off vdd_off 0 {vdd}
xoff vdd_off 0 det_b det_x off off off off dec_off aegle_comparator

* The output latches start low, where an operating point could leave them halfway.
.ic v(dec)=0 v(dec_off)=0

.control
save v(dec) i(vvdd_off)

* one decision each way on 0.5 mV, read after the latch has reset
alterparam first = 0.5m
alterparam second = 0
reset
tran 20p 65n
meas tran dec_now find v(dec) at=64n
meas tran vdd_now find v(vdd) at=64n
let held_larger = dec_now / vdd_now
echo held_larger = $&held_larger
* current when off from the transient, since an operating point may leave the output latch halfway
meas tran off_current avg i(vvdd_off) from=55n to=65n
let off_current_na = -1e9 * off_current
echo off_current_na = $&off_current_na
alterparam first = 0
alterparam second = 0.5m
reset
tran 20p 65n
meas tran dec_now find v(dec) at=64n
meas tran vdd_now find v(vdd) at=64n
let held_smaller = dec_now / vdd_now
echo held_smaller = $&held_smaller

* Two 7-bit searches of 0.5 mV steps with 5 mV planted. Order 1 holds the searched
* value and order 2 holds the reference, so the offset moves them apart by twice its size.
alterparam skew = 5m
* Loop state is kept in variables, since every tran starts a plot of its own.
set mv_1 = 0
set mv_2 = 0
foreach order 1 2
  set code = 0
  foreach bit 64 32 16 8 4 2 1
    let trial = ($code + $bit - 64) * 0.5e-3
    if $order = 1
      alterparam first = $&trial
      alterparam second = 0
    else
      alterparam first = 0
      alterparam second = $&trial
    end
    reset
    tran 20p 65n
    meas tran dec_now find v(dec) at=64n
    meas tran vdd_now find v(vdd) at=64n
    let high = dec_now gt 0.5 * vdd_now
    if $order = 1
      let keep = 1 - high
    else
      let keep = high
    end
    let code_next = $code + $bit * keep
    set code = "$&code_next"
  end
  let found = ($code - 64) * 0.5 + 0.25
  set mv_{$order} = "$&found"
  echo search_{$order}_mv = $&found
end
let search_mean_mv = ($mv_1 + $mv_2) / 2
let search_spread_mv = $mv_1 - $mv_2
echo search_mean_mv = $&search_mean_mv
echo search_spread_mv = $&search_spread_mv
.endc
.end
