* AEGLE measurement tests: a deck of sources and resistors only, no kit models.
* ngspice writes ngspice_lo.raw (binary) and ngspice_lo_ascii.raw (ASCII), each
* a transient plot followed by an ac plot. Run from this directory:
*   ngspice -b ngspice_lo.cir
* lo_p is 183 degrees ahead of lo_n with 1.02 times its amplitude at 100 MHz; a
* 0.9 V supply drives 900 ohms, 1 mA, 0.9 mW.
vvdd vdd 0 dc 0.9 ac 1
rload vdd 0 900
vlop lo_p 0 dc 0.45 ac 1 sin(0.45 0.204 100meg 0 0 183)
vlon lo_n 0 dc 0.45 sin(0.45 0.2 100meg 0 0 0)
rp lo_p mid 1k
rn lo_n mid 1k
.control
set num_threads=1
tran 0.1n 60n 0 0.1n
write ngspice_lo.raw v(lo_p) v(lo_n) v(mid) v(vdd) i(vvdd)
set filetype=ascii
write ngspice_lo_ascii.raw v(lo_p) v(lo_n) v(mid) v(vdd) i(vvdd)
ac lin 5 1meg 5meg
set appendwrite
write ngspice_lo_ascii.raw v(mid) i(vvdd)
set filetype=binary
write ngspice_lo.raw v(mid) i(vvdd)
.endc
.end
