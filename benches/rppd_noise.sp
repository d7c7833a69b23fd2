* AEGLE rppd thermal noise in .noise
* .noise aborts under KLU in this ngspice, so we ask for Sparse here. Neither signoff's options nor
* its start-up file nor ngspice's spinit turn KLU on, and the log names the solver of each analysis.
.option sparse

* signoff asks every deck to use {vdd}, though nothing here draws from it
vvdd vdd 0 {vdd}

* the doubler's 20 kohm bias resistor, fed by a noiseless transconductance
vin in 0 dc 0 ac 1
gdrive 0 out in 0 1
xr out 0 0 rppd w=0.5u l=38.5u b=0
btemp temp 0 v=temper

.control
op
let temp_c = v(temp)

* with no DC current the flicker term is zero, and 1 MHz is far below the body capacitance's pole
ac lin 1 1e6 1e6
let rppd_ohm = real(v(out))
noise v(out) vin lin 1 1e6 1e6
setplot noise1
let rppd_noise_nv = 1e9 * onoise_spectrum
let thermal_noise_nv = 1e9 * sqrt(4 * 1.380649e-23 * (op1.temp_c + 273.15) * ac1.rppd_ohm)
let rppd_noise_error_ppm = 1e6 * (rppd_noise_nv / thermal_noise_nv - 1)
let temp_c = op1.temp_c
let rppd_ohm = ac1.rppd_ohm
echo temp_c = $&temp_c
echo rppd_ohm = $&rppd_ohm
echo rppd_noise_nv = $&rppd_noise_nv
echo thermal_noise_nv = $&thermal_noise_nv
echo rppd_noise_error_ppm = $&rppd_noise_error_ppm
.endc
.end
