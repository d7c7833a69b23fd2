* AEGLE stability: whole circuit powered up with no drive
.include ../circuit/aegle.sp

* impedance of the idle source at rf_in; make quiet sets others, up to 1 Tohm for an open input
.param source_ohm=50

* fast supply edge, drive held at 0 V through the source impedance
vvdd vdd 0 pwl(0 0 1n {vdd})
rsource rf_in 0 {source_ohm}
vcb_pin vcb_source 0 {0.45*vdd}
rcb vcb_source vcb 10k
vcd_pin vcd_source 0 {0.45*vdd}
rcd vcd_source vcd 10k
vlp_pin lp_source 0 0
rlp lp_source lp 1k

xdut vdd 0 rf_in lp vcb vcd lo_p lo_n lo2x aegle

clo_p lo_p 0 50f
clo_n lo_n 0 50f
cdivider lo2x divider 150f
rdivider divider 0 40

* forced-start copy with the same pins and loads
vforced supply_forced 0 {vdd}
rsource_forced rf_forced 0 {source_ohm}
rcb_forced vcb_source vcb_forced 10k
rcd_forced vcd_source vcd_forced 10k
rlp_forced lp_source lp_forced 1k
xforced supply_forced 0 rf_forced lp_forced vcb_forced vcd_forced lo_p_forced lo_n_forced lo2x_forced aegle
clo_p_forced lo_p_forced 0 50f
clo_n_forced lo_n_forced 0 50f
cdiv_forced lo2x_forced div_forced 150f
rdiv_forced div_forced 0 40

* As in the startup bench, the forced copy has its supply from t = 0 and its loop nodes held
* near the operating point while ngspice finds the initial state, so its start-up never acts.
.ic v(xforced.xbias.vgn)=0.2 v(xforced.xbias.vgp)={vdd-0.4}

* A 40 ps step limit resolves any oscillation up to 10 GHz. At slow the bias is still rising at
* 3 us after the ramp, 0.5 to 0.8 mV per 100 ns on the RF gates (doc/failures.md), and it has
* settled by 5.5 us, so the figures come from the last 0.5 us of a 6 us run.
* Replica currents are the drain currents of one PSP device in each replica.
.save v(lo_p) v(lo_n) v(lo2x) i(vvdd) i(vforced)
.save v(xdut.vgb) v(xdut.vgd) v(xforced.vgb) v(xforced.vgd)
.save @n.xdut.xbias.xmrb1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmrd1.nsg13_lv_nmos[ids]
.save @n.xforced.xbias.xmrb1.nsg13_lv_nmos[ids] @n.xforced.xbias.xmrd1.nsg13_lv_nmos[ids]
.tran 10p 6u 0 40p

.control
run

* output swing
meas tran lo_p_pp pp v(lo_p) from=5.5u to=6u
meas tran lo_n_pp pp v(lo_n) from=5.5u to=6u
meas tran lo2x_pp pp v(lo2x) from=5.5u to=6u
let swings = vector(3)
let swings[0] = lo_p_pp
let swings[1] = lo_n_pp
let swings[2] = lo2x_pp
let swing_mv = 1e3 * vecmax(swings)
echo swing_mv = $&swing_mv

* bias against the forced start: replica currents and supply current
let ib = @n.xdut.xbias.xmrb1.nsg13_lv_nmos[ids]
let id = @n.xdut.xbias.xmrd1.nsg13_lv_nmos[ids]
let ib_forced = @n.xforced.xbias.xmrb1.nsg13_lv_nmos[ids]
let id_forced = @n.xforced.xbias.xmrd1.nsg13_lv_nmos[ids]
let supply = -i(vvdd)
let supply_forced = -i(vforced)
meas tran ib_mean avg ib from=5.5u to=6u
meas tran id_mean avg id from=5.5u to=6u
meas tran ib_forced_mean avg ib_forced from=5.5u to=6u
meas tran id_forced_mean avg id_forced from=5.5u to=6u
meas tran supply_mean avg supply from=5.5u to=6u
meas tran supply_forced_mean avg supply_forced from=5.5u to=6u
meas tran vgb_mean avg v(xdut.vgb) from=5.5u to=6u
meas tran vgd_mean avg v(xdut.vgd) from=5.5u to=6u
if ib_forced_mean lt 1e-9 or id_forced_mean lt 1e-9 or supply_forced_mean lt 1e-9
  echo Error: the forced start carries no current
end

let ratios = vector(3)
let ratios[0] = ib_mean / ib_forced_mean
let ratios[1] = id_mean / id_forced_mean
let ratios[2] = supply_mean / supply_forced_mean
let offsets = abs(ratios - 1)
let worst = 0
let k = 1
while k lt 3
  if offsets[k] gt offsets[worst]
    let worst = k
  end
  let k = k + 1
end
let bias_ratio = ratios[worst]
echo bias_ratio = $&bias_ratio

let source_ohm = @rsource[resistance]
echo source_ohm = $&source_ohm
let supply_ua = supply_mean * 1e6
let vgb_mv = vgb_mean * 1e3
let vgd_mv = vgd_mean * 1e3
echo supply_ua = $&supply_ua
echo vgb_mv = $&vgb_mv
echo vgd_mv = $&vgd_mv
.endc
.end
