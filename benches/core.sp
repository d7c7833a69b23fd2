* AEGLE core alone: the extracted balun and doubler between their inductors, bias and tuning network
.include ../circuit/aegle_inductor.sp
.include ../circuit/aegle_bias.sp
.include ../circuit/aegle_tuning.sp
.include ../circuit/aegle_wires.sp
.include ../circuit/aegle.sp

* supply and drive on from the operating point, pins mid-range, full mode
vvdd vdd 0 {vdd}
vrf source 0 sin(0 0.2 2.4g)
rsource source rf_in 50
vcb_pin vcb_source 0 {0.5*vdd}
rcb vcb_source vcb 10k
vcd_pin vcd_source 0 {0.5*vdd}
rcd vcd_source vcd 10k
vlp_pin lp_source 0 0
rlp lp_source lp 1k

* the top level's wiring and inductors around the extracted core
xdut vdd 0 rf_in lp vcb vcd lo_p lo_n lo2x aegle

* mixer switch gates on each LO output, divider pump port at lo2x
clo_p lo_p 0 50f
clo_n lo_n 0 50f
cdivider lo2x divider 150f
rdivider divider 0 40

* The window is the last 24 periods of a 50 ns run. The varactor gates are still settling then
* (the pin's 10 kohm restores them over about 100 ns), which moves the harmonics far less than
* the row's margin.
.save v(lo_p) v(lo_n) v(lo2x) v(xdut.vgb) v(xdut.vgd)
.tran 2p 50n 0 2p

.control
run
let omega = 2 * pi * 2.4e9
let settled = 40n
foreach order 1 2 3 4
  let in_phase = v(lo2x) * cos($order * omega * time)
  let quadrature = v(lo2x) * sin($order * omega * time)
  meas tran in_avg avg in_phase from=$&settled to=50n
  meas tran quad_avg avg quadrature from=$&settled to=50n
  let h{$order} = 2 * sqrt(in_avg * in_avg + quad_avg * quad_avg)
end
foreach node lo_p lo_n
  let in_phase = v($node) * cos(omega * time)
  let quadrature = v($node) * sin(omega * time)
  meas tran in_avg avg in_phase from=$&settled to=50n
  meas tran quad_avg avg quadrature from=$&settled to=50n
  let {$node}_in = in_avg
  let {$node}_quad = quad_avg
end

let out_amplitude_mv = 1e3 * h2
let spur = h1
if h3 > spur
  let spur = h3
end
if h4 > spur
  let spur = h4
end
let rejection_db = 20 * log10(h2 / spur)
let rejection_2g4_db = 20 * log10(h2 / h1)
let rejection_7g2_db = 20 * log10(h2 / h3)
let rejection_9g6_db = 20 * log10(h2 / h4)
let lo_p_mv = 2e3 * sqrt(lo_p_in * lo_p_in + lo_p_quad * lo_p_quad)
let lo_n_mv = 2e3 * sqrt(lo_n_in * lo_n_in + lo_n_quad * lo_n_quad)
meas tran vgb_v avg v(xdut.vgb) from=$&settled to=50n
meas tran vgd_v avg v(xdut.vgd) from=$&settled to=50n
let vgb_mv = 1e3 * vgb_v
let vgd_mv = 1e3 * vgd_v
echo out_amplitude_mv = $&out_amplitude_mv
echo rejection_db = $&rejection_db
echo rejection_2g4_db = $&rejection_2g4_db
echo rejection_7g2_db = $&rejection_7g2_db
echo rejection_9g6_db = $&rejection_9g6_db
echo lo_p_mv = $&lo_p_mv
echo lo_n_mv = $&lo_n_mv
echo vgb_mv = $&vgb_mv
echo vgd_mv = $&vgd_mv
.endc
.end
