* AEGLE tank resonances over the tuning pins
.include ../circuit/aegle.sp
.include ../circuit/aegle_logic_held.sp

.param share=0.5
vvdd vdd 0 {vdd}
rsource rf_in 0 50
vcb_pin vcb_source 0 {share*vdd}
rcb vcb_source vcb 10k
vcd_pin vcd_source 0 {share*vdd}
rcd vcd_source vcd 10k
vlp_pin lp_source 0 0
rlp lp_source lp 1k

vvdd_dig vdd_dig 0 {vdd_dig}
vclk clk 0 0
vrst_n rst_n 0 {vdd_dig}
vcal_en cal_en 0 0
vcal_start cal_start 0 0
xdut vdd 0 vdd_dig rf_in lp vcb vcd clk rst_n cal_en cal_start cal_done lo_p lo_n lo2x aegle

clo_p lo_p 0 50f
clo_n lo_n 0 50f
cdivider lo2x divider 150f
rdivider divider 0 40

* One test current at a time. A tank resonates where its node's impedance is real, and a meas
* that finds no crossing inside the sweep stops the run. lo_p is read with M1 in place, so the
* source tank's figure includes M1's gate network seen through the follower. It reads above the
* drain tank at three corners although L_S and C_S alone are tuned below it.
iprobe_n 0 lo_n dc 0 ac 1
iprobe_p 0 lo_p dc 0 ac 0
iprobe_x 0 lo2x dc 0 ac 0

.control
foreach pin 0 25 50 75 100
  let share_now = $pin / 100
  alterparam share = $&share_now
  reset
  op
  let vgd_mv = 1e3 * v(xdut.vgd)
  echo bias_vgd_at_{$pin}pct_mv = $&vgd_mv
  if vgd_mv lt 100
    echo Error: the operating point found the bias off
  end

  alter iprobe_n acmag = 1
  alter iprobe_p acmag = 0
  alter iprobe_x acmag = 0
  ac lin 601 1.8g 3.0g
  meas ac drain_hz when vp(lo_n)=0 fall=1
  let ghz = 1e-9 * drain_hz
  echo drain_tank_at_{$pin}pct_ghz = $&ghz

  alter iprobe_n acmag = 0
  alter iprobe_p acmag = 1
  ac lin 601 1.8g 3.0g
  meas ac source_hz when vp(lo_p)=0 fall=1
  let ghz = 1e-9 * source_hz
  echo source_tank_at_{$pin}pct_ghz = $&ghz

  alter iprobe_p acmag = 0
  alter iprobe_x acmag = 1
  ac lin 601 3.6g 6.0g
  meas ac doubler_hz when vp(lo2x)=0 fall=1
  let ghz = 1e-9 * doubler_hz
  echo doubler_tank_at_{$pin}pct_ghz = $&ghz
end
.endc
.end
