* AEGLE stability: whole circuit powered up with no drive
.include ../circuit/aegle.sp

* fast supply edge, drive held at 0 V through 50 ohm
vvdd vdd 0 pwl(0 0 1n {vdd})
rsource rf_in 0 50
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

* A 40 ps step limit resolves any oscillation up to 10 GHz; the bias has settled by 2.5 us.
.save v(lo_p) v(lo_n) v(lo2x)
.tran 10p 3u 0 40p

.control
run
meas tran lo_p_pp pp v(lo_p) from=2.5u to=3u
meas tran lo_n_pp pp v(lo_n) from=2.5u to=3u
meas tran lo2x_pp pp v(lo2x) from=2.5u to=3u
let swings = vector(3)
let swings[0] = lo_p_pp
let swings[1] = lo_n_pp
let swings[2] = lo2x_pp
let swing_mv = 1e3 * vecmax(swings)
echo swing_mv = $&swing_mv
.endc
.end
