* AEGLE table-mode pin switch: on-resistance over the pin and off leakage
vvdd vdd 0 {vdd}
vvdd_dig vdd_dig 0 {vdd_dig}
ven en 0 {vdd_dig}

* Pin a at share * vdd. Side b follows 1 mV below it (mode 0), or is held at 0 (mode 1) or at vdd
* (mode 2) with the switch off.
vshare share 0 0
vmode mode 0 0
epin a 0 share 0 {vdd}
bfar far 0 v = v(mode) < 0.5 ? v(a) - 1m : (v(mode) < 1.5 ? 0 : v(vdd))
vprobe far b 0
xdut vdd 0 vdd_dig en a b aegle_switch

.control
* on
dc vshare 0 1 0.01
let ohms = 1e-3 / abs(i(vprobe))
let on_kohm = 1e-3 * vecmax(ohms)
let middle = ohms[20,70]
let on_middle_kohm = 1e-3 * vecmax(middle)
let on_supply_na = 1e9 * abs(i(vvdd_dig)[0])
echo on_kohm = $&on_kohm
echo on_middle_kohm = $&on_middle_kohm
echo on_supply_na = $&on_supply_na

* off
alter ven dc = 0
alter vmode dc = 1
dc vshare 0 1 0.01
let leak_low = vecmax(abs(i(vprobe)))
let off_supply = 1e9 * abs(i(vvdd_dig)[0])
set leak_low_v = $&leak_low
set off_supply_v = $&off_supply
alter vmode dc = 2
dc vshare 0 1 0.01
let leak_high = vecmax(abs(i(vprobe)))
let leak_na = 1e9 * leak_high
if $leak_low_v > leak_high
  let leak_na = 1e9 * $leak_low_v
end
echo off_leak_na = $&leak_na
echo off_supply_na = $off_supply_v
.endc
.end
