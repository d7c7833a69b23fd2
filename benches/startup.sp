* AEGLE bias start-up and mode return
.include ../circuit/aegle.sp
.include ../circuit/aegle_logic_held.sp

* ramps: fast 10 ns, slow 10 us (90% at 9 us)
.param ramp_fast=10n ramp_slow=10u
.param lp_rise=20u lp_fall=30u t_end=45u

* supplies
vforced supply_forced 0 {vdd}
vfast supply_fast 0 pwl(0 0 {ramp_fast} {vdd})
vslow supply_slow 0 pwl(0 0 {ramp_slow} {vdd})

* mode pins through 1 kohm
vlp_forced lp_forced_drive 0 0
rlp_forced lp_forced_drive lp_forced 1k
vlp_fast lp_fast_drive 0 pwl(0 0 {lp_rise} 0 {lp_rise+10n} {vdd} {lp_fall} {vdd} {lp_fall+10n} 0)
rlp_fast lp_fast_drive lp_fast 1k
vlp_slow lp_slow_drive 0 0
rlp_slow lp_slow_drive lp_slow 1k

* table mode
vvdd_dig vdd_dig 0 {vdd_dig}
vclk clk 0 0
vrst_n rst_n 0 {vdd_dig}
vcal_en cal_en 0 0
vcal_start cal_start 0 0

* whole circuits, drive off through 50 ohm, tuning pins mid-range through 10 kohm
vcb_pin vcb_source 0 {0.45*vdd}
vcd_pin vcd_source 0 {0.45*vdd}
rsource rf_in 0 50
rcb_forced vcb_source vcb_forced 10k
rcd_forced vcd_source vcd_forced 10k
xforced supply_forced 0 vdd_dig rf_in lp_forced vcb_forced vcd_forced clk rst_n cal_en cal_start cal_done_forced lo_p_forced lo_n_forced lo2x_forced aegle
clo_p_forced lo_p_forced 0 50f
clo_n_forced lo_n_forced 0 50f
cdiv_forced lo2x_forced div_forced 150f
rdiv_forced div_forced 0 40
rcb_fast vcb_source vcb_fast 10k
rcd_fast vcd_source vcd_fast 10k
xfast supply_fast 0 vdd_dig rf_in lp_fast vcb_fast vcd_fast clk rst_n cal_en cal_start cal_done_fast lo_p_fast lo_n_fast lo2x_fast aegle
clo_p_fast lo_p_fast 0 50f
clo_n_fast lo_n_fast 0 50f
cdiv_fast lo2x_fast div_fast 150f
rdiv_fast div_fast 0 40
rcb_slow vcb_source vcb_slow 10k
rcd_slow vcd_source vcd_slow 10k
xslow supply_slow 0 vdd_dig rf_in lp_slow vcb_slow vcd_slow clk rst_n cal_en cal_start cal_done_slow lo_p_slow lo_n_slow lo2x_slow aegle
clo_p_slow lo_p_slow 0 50f
clo_n_slow lo_n_slow 0 50f
cdiv_slow lo2x_slow div_slow 150f
rdiv_slow div_slow 0 40

* The forced copy has its supply at vdd from t = 0 and its loop nodes held near the
* operating point while ngspice finds the initial state, so its start-up never acts.
.ic v(xforced.xbias.vgn)=0.2 v(xforced.xbias.vgp)={vdd-0.4}

* Replica currents are read from the drain current (ids) of the PSP device inside the first
* instance of each replica, since the instances of a replica share its current. signoff keeps the schematic's instance names, so the names below are the
* circuit's. A missing name is an ngspice error, which voids the run.
.save v(supply_slow) i(vforced) i(vfast)
.save v(xforced.vgb) v(xforced.vgd) v(xfast.vgb) v(xfast.vgd)
.save @n.xforced.xbias.xmrb1.nsg13_lv_nmos[ids] @n.xforced.xbias.xmrd1.nsg13_lv_nmos[ids]
.save @n.xfast.xbias.xmrb1.nsg13_lv_nmos[ids] @n.xfast.xbias.xmrd1.nsg13_lv_nmos[ids]
.save @n.xslow.xbias.xmrb1.nsg13_lv_nmos[ids] @n.xslow.xbias.xmrd1.nsg13_lv_nmos[ids]

.tran 10n {t_end} 0 20n

.control
run

let ib_forced = @n.xforced.xbias.xmrb1.nsg13_lv_nmos[ids]
let id_forced = @n.xforced.xbias.xmrd1.nsg13_lv_nmos[ids]
let ib_fast = @n.xfast.xbias.xmrb1.nsg13_lv_nmos[ids]
let id_fast = @n.xfast.xbias.xmrd1.nsg13_lv_nmos[ids]
let ib_slow = @n.xslow.xbias.xmrb1.nsg13_lv_nmos[ids]
let id_slow = @n.xslow.xbias.xmrd1.nsg13_lv_nmos[ids]
let isup_forced = -i(vforced)
let isup_fast = -i(vfast)

* Samples: 15 us is after the fast ramp, 29.9 us is the end of low power on the fast
* copy, and 44.9 us is the end, 15 us after lp has returned to 0.
meas tran ib_forced_ramp find ib_forced at=15u
meas tran id_forced_ramp find id_forced at=15u
meas tran ib_fast_ramp find ib_fast at=15u
meas tran id_fast_ramp find id_fast at=15u
meas tran ib_fast_low find ib_fast at=29.9u
meas tran id_fast_low find id_fast at=29.9u
meas tran vgb_fast_low find v(xfast.vgb) at=29.9u
meas tran vgd_fast_low find v(xfast.vgd) at=29.9u
meas tran isup_fast_low find isup_fast at=29.9u
meas tran ib_forced_end find ib_forced at=44.9u
meas tran id_forced_end find id_forced at=44.9u
meas tran vgb_forced_end find v(xforced.vgb) at=44.9u
meas tran vgd_forced_end find v(xforced.vgd) at=44.9u
meas tran isup_forced_end find isup_forced at=44.9u
meas tran ib_fast_end find ib_fast at=44.9u
meas tran id_fast_end find id_fast at=44.9u
meas tran ib_slow_end find ib_slow at=44.9u
meas tran id_slow_end find id_slow at=44.9u

if ib_forced_end lt 1e-9 or id_forced_end lt 1e-9
  echo Error: the forced start carries no replica current
end

* worst ratio against the forced start
let ratios = vector(6)
let ratios[0] = ib_fast_ramp / ib_forced_ramp
let ratios[1] = id_fast_ramp / id_forced_ramp
let ratios[2] = ib_slow_end / ib_forced_end
let ratios[3] = id_slow_end / id_forced_end
let ratios[4] = ib_fast_end / ib_forced_end
let ratios[5] = id_fast_end / id_forced_end
let offsets = abs(ratios - 1)
let worst = 0
let k = 0
while k lt 6
  if offsets[k] gt offsets[worst]
    let worst = k
  end
  let k = k + 1
end
let bias_ratio = ratios[worst]

* settling on the slow ramp: last time outside 2% after the supply passes 90%
let supply = v(supply_slow)
let supply_end = supply[length(supply) - 1]
let t90 = vecmax(time * (supply lt 0.9 * supply_end))
let ib_out = abs(ib_slow / ib_slow_end - 1) gt 0.02
let id_out = abs(id_slow / id_slow_end - 1) gt 0.02
let t_last = vecmax(time * (ib_out or id_out))
let settle_us = 1e6 * (t_last - t90)
if settle_us lt 0
  let settle_us = 0
end

* start-up time of the fast copy, for the record
let ib_fast_out = abs(ib_fast / ib_fast_ramp - 1) gt 0.02
let id_fast_out = abs(id_fast / id_fast_ramp - 1) gt 0.02
let fast_settle_us = 1e6 * vecmax(time * (time lt 15u) * (ib_fast_out or id_fast_out))

echo bias_ratio = $&bias_ratio
echo settle_us = $&settle_us
echo fast_settle_us = $&fast_settle_us
echo full_vgb_v = $&vgb_forced_end
echo full_vgd_v = $&vgd_forced_end
let full_ib_ua = ib_forced_end * 1e6
echo full_ib_ua = $&full_ib_ua
let full_id_ua = id_forced_end * 1e6
echo full_id_ua = $&full_id_ua
let full_supply_ua = isup_forced_end * 1e6
echo full_supply_ua = $&full_supply_ua
echo low_vgb_v = $&vgb_fast_low
echo low_vgd_v = $&vgd_fast_low
let low_ib_ua = ib_fast_low * 1e6
echo low_ib_ua = $&low_ib_ua
let low_id_ua = id_fast_low * 1e6
echo low_id_ua = $&low_id_ua
let low_supply_ua = isup_fast_low * 1e6
echo low_supply_ua = $&low_supply_ua
.endc
.end
