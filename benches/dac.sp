* AEGLE calibration DAC: transfer over every code, settling into the tuning network, supply current

vvdd vdd 0 {vdd}
vvdd_b vdd_b 0 {vdd}
vvdd_d vdd_d 0 {vdd}
vvdd_dig vdd_dig 0 {vdd_dig}
ven en 0 {vdd_dig}

* code before and after the step, and the step's 1 ns edge
vcode_from code_from 0 0
vcode_to code_to 0 0
vedge edge 0 pwl(0 0 200n 0 201n 1)

* one-hot selects, as the logic decodes them
.func segment(c) = floor(c / 8 + 1e-3)
.func fine(c) = c - 8 * segment(c)
.func tap(c) = (segment(c) - 2 * floor(segment(c) / 2 + 1e-3)) > 0.5 ? 8 - fine(c) : fine(c)
.func coarse_on(j, c) = (abs(segment(c) - j) < 0.5 || abs(segment(c) + 1 - j) < 0.5) ? 1 : 0
.func tap_on(j, c) = abs(tap(c) - j) < 0.5 ? 1 : 0
bs0 s0 0 v = v(en) * ((1 - v(edge)) * coarse_on(0, floor(v(code_from) + 0.5)) + v(edge) * coarse_on(0, floor(v(code_to) + 0.5)))
bs1 s1 0 v = v(en) * ((1 - v(edge)) * coarse_on(1, floor(v(code_from) + 0.5)) + v(edge) * coarse_on(1, floor(v(code_to) + 0.5)))
bs2 s2 0 v = v(en) * ((1 - v(edge)) * coarse_on(2, floor(v(code_from) + 0.5)) + v(edge) * coarse_on(2, floor(v(code_to) + 0.5)))
bs3 s3 0 v = v(en) * ((1 - v(edge)) * coarse_on(3, floor(v(code_from) + 0.5)) + v(edge) * coarse_on(3, floor(v(code_to) + 0.5)))
bs4 s4 0 v = v(en) * ((1 - v(edge)) * coarse_on(4, floor(v(code_from) + 0.5)) + v(edge) * coarse_on(4, floor(v(code_to) + 0.5)))
bs5 s5 0 v = v(en) * ((1 - v(edge)) * coarse_on(5, floor(v(code_from) + 0.5)) + v(edge) * coarse_on(5, floor(v(code_to) + 0.5)))
bs6 s6 0 v = v(en) * ((1 - v(edge)) * coarse_on(6, floor(v(code_from) + 0.5)) + v(edge) * coarse_on(6, floor(v(code_to) + 0.5)))
bs7 s7 0 v = v(en) * ((1 - v(edge)) * coarse_on(7, floor(v(code_from) + 0.5)) + v(edge) * coarse_on(7, floor(v(code_to) + 0.5)))
bs8 s8 0 v = v(en) * ((1 - v(edge)) * coarse_on(8, floor(v(code_from) + 0.5)) + v(edge) * coarse_on(8, floor(v(code_to) + 0.5)))
bs9 s9 0 v = v(en) * ((1 - v(edge)) * coarse_on(9, floor(v(code_from) + 0.5)) + v(edge) * coarse_on(9, floor(v(code_to) + 0.5)))
bs10 s10 0 v = v(en) * ((1 - v(edge)) * coarse_on(10, floor(v(code_from) + 0.5)) + v(edge) * coarse_on(10, floor(v(code_to) + 0.5)))
bs11 s11 0 v = v(en) * ((1 - v(edge)) * coarse_on(11, floor(v(code_from) + 0.5)) + v(edge) * coarse_on(11, floor(v(code_to) + 0.5)))
bs12 s12 0 v = v(en) * ((1 - v(edge)) * coarse_on(12, floor(v(code_from) + 0.5)) + v(edge) * coarse_on(12, floor(v(code_to) + 0.5)))
bs13 s13 0 v = v(en) * ((1 - v(edge)) * coarse_on(13, floor(v(code_from) + 0.5)) + v(edge) * coarse_on(13, floor(v(code_to) + 0.5)))
bs14 s14 0 v = v(en) * ((1 - v(edge)) * coarse_on(14, floor(v(code_from) + 0.5)) + v(edge) * coarse_on(14, floor(v(code_to) + 0.5)))
bs15 s15 0 v = v(en) * ((1 - v(edge)) * coarse_on(15, floor(v(code_from) + 0.5)) + v(edge) * coarse_on(15, floor(v(code_to) + 0.5)))
bs16 s16 0 v = v(en) * ((1 - v(edge)) * coarse_on(16, floor(v(code_from) + 0.5)) + v(edge) * coarse_on(16, floor(v(code_to) + 0.5)))
bt0 t0 0 v = v(en) * ((1 - v(edge)) * tap_on(0, floor(v(code_from) + 0.5)) + v(edge) * tap_on(0, floor(v(code_to) + 0.5)))
bt1 t1 0 v = v(en) * ((1 - v(edge)) * tap_on(1, floor(v(code_from) + 0.5)) + v(edge) * tap_on(1, floor(v(code_to) + 0.5)))
bt2 t2 0 v = v(en) * ((1 - v(edge)) * tap_on(2, floor(v(code_from) + 0.5)) + v(edge) * tap_on(2, floor(v(code_to) + 0.5)))
bt3 t3 0 v = v(en) * ((1 - v(edge)) * tap_on(3, floor(v(code_from) + 0.5)) + v(edge) * tap_on(3, floor(v(code_to) + 0.5)))
bt4 t4 0 v = v(en) * ((1 - v(edge)) * tap_on(4, floor(v(code_from) + 0.5)) + v(edge) * tap_on(4, floor(v(code_to) + 0.5)))
bt5 t5 0 v = v(en) * ((1 - v(edge)) * tap_on(5, floor(v(code_from) + 0.5)) + v(edge) * tap_on(5, floor(v(code_to) + 0.5)))
bt6 t6 0 v = v(en) * ((1 - v(edge)) * tap_on(6, floor(v(code_from) + 0.5)) + v(edge) * tap_on(6, floor(v(code_to) + 0.5)))
bt7 t7 0 v = v(en) * ((1 - v(edge)) * tap_on(7, floor(v(code_from) + 0.5)) + v(edge) * tap_on(7, floor(v(code_to) + 0.5)))
bt8 t8 0 v = v(en) * ((1 - v(edge)) * tap_on(8, floor(v(code_from) + 0.5)) + v(edge) * tap_on(8, floor(v(code_to) + 0.5)))

* both DACs into the tuning network, the tanks held at their DC levels
xdac_b vdd_b 0 vdd_dig en s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 t0 t1 t2 t3 t4 t5 t6 t7 t8 out_b aegle_dac
vsense_b out_b vcb 0
xdac_d vdd_d 0 vdd_dig en s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 t0 t1 t2 t3 t4 t5 t6 t7 t8 vcd aegle_dac
xtuning vdd 0 vcb vcd 0 vdd vdd aegle_tuning
iload vcb 0 0

* table mode: 1 mS from vcb to a forced pin voltage, switched in only with the strings off, and
* the DAC's leak read in vsense_b
vtable table 0 0
vforce force 0 0
bforce vcb 0 i = v(table) * 1e-3 * (v(vcb) - v(force))

.control
* transfer of both DACs
dc vcode_from 0 127 1
let out = v(vcb)
let out_d = v(vcd)
let supply = v(vdd)[0]
let lsb = (out[127] - out[0]) / 127
let lsb_d = (out_d[127] - out_d[0]) / 127
let steps = (out[1,127] - out[0,126]) / lsb
let steps_d = (out_d[1,127] - out_d[0,126]) / lsb_d
let code = vector(128)
let inl = (out - out[0] - code * lsb) / lsb
let inl_d = (out_d - out_d[0] - code * lsb_d) / lsb_d
let least_step_lsb = min(vecmin(steps), vecmin(steps_d))
let largest_step_lsb = max(vecmax(steps), vecmax(steps_d))
let inl_lsb = max(vecmax(abs(inl)), vecmax(abs(inl_d)))
let low_pct = 100 * max(out[0], out_d[0]) / supply
let high_pct = 100 * min(out[127], out_d[127]) / supply
let lsb_mv = 1e3 * max(lsb, lsb_d)
let on_ua = 1e6 * vecmax(abs(i(vvdd_b)))
let on_d_ua = 1e6 * vecmax(abs(i(vvdd_d)))
let spread_mv = 1e3 * vecmax(abs(v(vcd) - v(vcb)))
echo least_step_lsb = $&least_step_lsb
echo largest_step_lsb = $&largest_step_lsb
echo inl_lsb = $&inl_lsb
echo low_pct = $&low_pct
echo high_pct = $&high_pct
echo lsb_mv = $&lsb_mv
echo on_ua = $&on_ua
echo on_vcd_ua = $&on_d_ua
echo vcb_vcd_spread_mv = $&spread_mv
set lsb_v = $&lsb
let to_32 = out[88]
let from_32 = out[56]
let to_32_d = out_d[88]
let from_32_d = out_d[56]
let to_mid_d = out_d[68]
let to_boundary_d = out_d[72]
let to_mid = out[68]
let to_boundary = out[72]
let vdd_dig_level = v(vdd_dig)[0]
set to_32_v = $&to_32
set from_32_v = $&from_32
set to_32_d_v = $&to_32_d
set from_32_d_v = $&from_32_d
set to_mid_d_v = $&to_mid_d
set to_boundary_d_v = $&to_boundary_d
set to_mid_v = $&to_mid
set to_boundary_v = $&to_boundary
set vdd_dig_v = $&vdd_dig_level

* output switch, 1 uA drawn from the output at every code
alter iload dc = 1u
dc vcode_from 0 127 1
let switch_ohms = (v(xdac_b.bus) - v(out_b)) / 1e-6
let switch_kohm = 1e-3 * vecmax(switch_ohms)
echo switch_kohm = $&switch_kohm
alter iload dc = 0

* strings off
alter ven dc = 0
op
let off_na = 1e9 * abs(i(vvdd_b))
echo off_na = $&off_na

* output switch off, the pin at 0 and then at vdd
alter vtable dc = 1
op
let leak = abs(i(vsense_b))
set leak_low_v = $&leak
let supply = v(vdd)
set supply_v = $&supply
alter vforce dc = $supply_v
op
let table_leak_na = 1e9 * abs(i(vsense_b))
if $leak_low_v > 1e-9 * table_leak_na
  let table_leak_na = 1e9 * $leak_low_v
end
echo table_leak_na = $&table_leak_na
alter vtable dc = 0
alter ven dc = $vdd_dig_v

* 32-code step into the middle of the range and back, each settled within 1 LSB
alter vcode_from dc = 56
alter vcode_to dc = 88
tran 1n 4.2u
let error_b = abs(v(xtuning.var_n) - $to_32_v)
let error_d = abs(v(xtuning.var_x) - $to_32_d_v)
let tolerance = $lsb_v
meas tran cross_vcb when error_b = $&tolerance cross=last
meas tran cross_vcd when error_d = $&tolerance cross=last
let settle_vcb_ns = 1e9 * (cross_vcb - 201e-9)
let settle_vcd_ns = 1e9 * (cross_vcd - 201e-9)
echo settle_32_vcb_ns = $&settle_vcb_ns
echo settle_32_vcd_ns = $&settle_vcd_ns

alter vcode_from dc = 88
alter vcode_to dc = 56
tran 1n 4.2u
let error_b = abs(v(xtuning.var_n) - $from_32_v)
let error_d = abs(v(xtuning.var_x) - $from_32_d_v)
let tolerance = $lsb_v
meas tran cross_vcb when error_b = $&tolerance cross=last
meas tran cross_vcd when error_d = $&tolerance cross=last
let settle_vcb_ns = 1e9 * (cross_vcb - 201e-9)
let settle_vcd_ns = 1e9 * (cross_vcd - 201e-9)
echo settle_32_down_vcb_ns = $&settle_vcb_ns
echo settle_32_down_vcd_ns = $&settle_vcd_ns

* 1-code steps, settled within 0.5 LSB: inside a segment, and across a boundary, where the whole fine
* string moves
alter vcode_from dc = 67
alter vcode_to dc = 68
tran 1n 1.5u
let error_b = abs(v(xtuning.var_n) - $to_mid_v)
let error_d = abs(v(xtuning.var_x) - $to_mid_d_v)
let tolerance = 0.5 * $lsb_v
meas tran cross_vcb when error_b = $&tolerance cross=last
meas tran cross_vcd when error_d = $&tolerance cross=last
let settle_vcb_ns = 1e9 * (cross_vcb - 201e-9)
let settle_vcd_ns = 1e9 * (cross_vcd - 201e-9)
echo settle_1_mid_vcb_ns = $&settle_vcb_ns
echo settle_1_mid_vcd_ns = $&settle_vcd_ns

alter vcode_from dc = 71
alter vcode_to dc = 72
tran 1n 1.5u
let error_b = abs(v(xtuning.var_n) - $to_boundary_v)
let error_d = abs(v(xtuning.var_x) - $to_boundary_d_v)
let tolerance = 0.5 * $lsb_v
meas tran cross_vcb when error_b = $&tolerance cross=last
meas tran cross_vcd when error_d = $&tolerance cross=last
let settle_vcb_ns = 1e9 * (cross_vcb - 201e-9)
let settle_vcd_ns = 1e9 * (cross_vcd - 201e-9)
echo settle_1_boundary_vcb_ns = $&settle_vcb_ns
echo settle_1_boundary_vcd_ns = $&settle_vcd_ns
.endc
.end
