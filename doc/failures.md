# Design failures

## Bias

**Start-up kept injecting in normal operation.** In the first netlist the start-up sense node was pulled down by a 1/1 um NMOS on vgn. Its threshold at 1 um length is well above the 0.2 V that vgn sits at, so the sense node stayed at 0.62 V and the injection device fed the loop all the time. The reference read 2.8 uA a unit at tt, 27 C instead of about 1.1 uA, and the operating point depended on the start-up rather than on the resistor. The pull-down is now a copy of the loop's NMOS unit (10/5 um). It sinks about 1 uA against a pull-up of under 0.15 uA, the sense node sits at 3 to 4 mV, and the injection device is held at Vgs of about -0.2 V. Its leakage into the loop at ff, 0.99 V, 85 C is 0.1 nA, or 0.007% of the 1.44 uA reference.

**Start-up pull-up drew as much as the reference.** A single 0.5/10 um PMOS with its gate on vss drew 0.75 uA at tt and 1.07 uA at ff, 85 C. It was replaced by three 0.15/10 um devices in series, which draw 84 nA at tt and 121 nA at ff, 85 C. The sense node still charges within the 1 us that the loop needs to start after a 10 ns ramp.

**The loop starts without its start-up at most corners.** With the injection device disconnected, the beta multiplier still starts from subthreshold leakage at typical, slow_hot and fast, because with both NMOS devices in weak inversion the zero-current state has a loop gain of K = 8. Only at slow (ss, 0.81 V, -20 C) does it stay off, where the startup bench then gives bias_ratio = 2.5e-8 and settle_us = 24.6. So a missing or broken start-up is caught at the slow corner only, and that corner must stay in the startup rows.

**Low-power vgd sits above its first target.** At 0.1 uA/um the doubler replica gives vgd = 0.30 V at tt, 27 C, not the 0.27 V first target, while full mode (0.3 uA/um) gives 0.34 V against 0.33 V. With a 10 um finger a 3:1 density step moves Vgs by only about 38 mV in this kit, so both targets can't be met with one density pair. The densities were kept, since they are what the RF stages are sized for. The kit's narrow-width effect is strong at l = 0.13 um (at 0.3 uA/um, Vgs is 0.375 V for a 1 um finger and 0.325 V for a 20 um finger), so the replica's finger width must follow the doubler devices' once those are drawn. A 20 um finger gives 0.325 V and 0.287 V.

The last two notes above predate the RF sizing. The replicas were later replaced by copies of the RF fingers, as the notes below describe.

**Single replica devices set most of the 4.8 GHz spread.** In 30 mismatch samples at slow_hot the 4.8 GHz amplitude had a sigma of 6.5 mV on 158 mV, and runs with the mismatch of all but one group of devices switched off gave 4.3 mV to the vgb replica and 3.9 mV to the vgd replica, against 1.8 mV for the whole balun and 1.4 mV for the doubler (doc/records.md). Each replica was a single device, so one draw of its length and threshold moved the whole RF stage behind it. The vgb replica is now four M1 fingers (5/0.13 um) and the vgd replica one copy of each pair device (8.75/0.13 um, ng=2).

**A PTAT drop on the replica bought little at 85 C.** The wider fingers need a lower density to keep vgb and vgd, so an offset resistor on top of each replica makes up the difference with the PTAT reference current. With rppd alone the 4.8 GHz amplitude at slow_hot rose only from 158 to 164 mV, because a replica at lower density loses Vgs with heat and cancels most of the drop's rise. In weak inversion the two cancel exactly, since a PTAT drop of nVT ln(k) is the same as a density k times higher. The low-power offset of vgb was then made partly rsil, whose +3100 ppm/K makes the drop rise faster than the current. That segment is now 16 kohm of rppd, since the specification's resistors are rppd, and the larger low-power drop alone keeps enough of the rise: on the extracted core with the retuned gate network the low-power doubler gives 72.9 mV at slow_hot (whole circuit from the operating point, vcb 0.38 and vcd 0.30 of vdd).

**The reference's PMOS pair carried its mismatch into vgb and vgd.** Once the offset drops made vgb and vgd follow the reference current in full, the 10/2 um pair xmp1 and xmp2 gave 2.1 to 2.4 mV of vgb sigma on its own, and the low-power mismatch record missed its limit by 0.1 mV. Each side is now two units, with xrs at 43 kohm for the same unit current.

**A steep vgb slope unbalanced the balun at slow.** With the rsil offset on vgb in both modes (an earlier form of the circuit), vgb at slow fell 19 mV below the last CI run's, and the trim search's phase optimum there left 4.1% amplitude imbalance against the 4% row. Full mode now uses the rppd offset alone (vgb 541 mV at slow, 3.5% after the search), and only the four low-power legs cross the extra segment. Low-power mode has no imbalance row, but note that its amplitude imbalance at slow is now 6.0% at the table's pins, against 3.4% before.

## Balun and tuning

**The doubler got too little swing.** The first core had a 3 nH tank at drain and source and an 8 nH L-match into a 0.5 pF shunt. The gate swung 0.34 V, the LO outputs 0.14 V, and the 4.8 GHz output was 42 mV at typical, far short of 150 mV. M1 works as a source follower into the source tank, so each LO output can swing no more than the gate does. The L-match was raised to 15 nH with 0.3 pF, a step-up of about 2.7 (0.54 V at the gate), and both balun tanks went to 4.5 nH, which at a Q of 10 gives 680 ohm and so the same swing for two thirds of the current. The LO outputs now swing about 0.3 V.

**The source varactor added to the offset.** With the source varactor scaled by C_S/C_D and the 30 fF offset found without varactors, the offset grew with vcb to about 40 fF. Phase crossed zero twice and sat at -6 deg where the amplitudes balance. The MIM offset was cut to 18 fF and the varactor scaling to 1.031, which puts the phase zero at the point of amplitude balance at typical.

**The phase error crossed zero twice.** The plan expected the phase error to have its smallest magnitude
where the two tanks straddle 2.4 GHz, so that an offset that under-corrects leaves the least-phase vcb at the
centre. The first circuit's offset over-corrected there instead. The coarse scans at typical read +6.6, +6.5,
+5.0, +2.0, -2.4, -1.6, +0.4, +1.1 and +1.5 deg for vcb of 10 to 90% of vdd, with the same shape at slow and
slow_hot. The phase therefore crossed zero on both flanks of a dip of about 50 deg/V, and at the second zero
lo_p was 7 to 11% below lo_n. An earlier note here read the first flank as a steady fall of about 20 deg/V,
flat at slow, which these scans do not bear out. The trim search now refuses a point that misses the
amplitude row (see Benches), and the retuned balun below puts a zero or a shallow dip of under 1 deg next to
the amplitude balance at every corner.

**The tuning range sat at one end.** Twelve 5/0.5 um varactors on 1.2 pF of coupling left the slow corner's optimum at 9% of vdd, because the wcs MIM corner moves the tank down by 5% while the slow threshold only shifts the varactor curve by 0.1 V. With 20 units on 2 pF and less fixed MIM, the capacitor and threshold corners almost cancel, and the optima lie at 39 to 48% of vdd in the first corner scans.

**The tanks could not reach 2.4 GHz at a crossing.** The CI corners pair ss with wcs capacitors and ff
with bcs, so the varactor's threshold shift and the MIM corner pull the tanks opposite ways and the four
corners put them within 2.38 to 2.42 GHz at mid-pin. At the crossings both pull the same way. At ss, 0.81 V,
-20 C with bcs capacitors the drain tank of the first circuit came down only to 2.412 GHz at the top of vcb
(small signal), and the least phase lay at 90 to 100% of vcb. The 5/0.5 um varactors turn on between 0.15
and 0.45 V, so the upper half of the pin tuned almost nothing. The bank is now three lengths (0.5, 0.2 and
0.13 um), whose C-V steps lie near 0.3, 0.45 and 0.5 V, with the fixed MIM cut to match. The least phase then
lies at 20 to 67% of vcb over the four corners and the four crossings (whole circuit from the operating point,
40 ns windows, extracted core). The pin can't be made much flatter than this, because the crossings need
about 20% of tank capacitance between them, but the phase moves about 19 deg/V at the optimum instead of
about 50 deg/V.

**Least phase and amplitude balance did not coincide.** With equal tank inductors and an offset that leaves
a shallow dip, the dip sat where lo_p was 6 to 8% below lo_n (typical and slow), beyond the 4% row. The
Cgs and Cgd currents that the offset cancels in phase also change the two tank currents' magnitudes. L_S
went to 4.7 nH against 4.5 nH for L_D, which raised the source tank's impedance by 4.5%, with the rest of
the offset in a source varactor 1.4% smaller than the drain's. The tank MIM units are equal on both sides,
so the drawn array holds no offset capacitor. The note below on the amplitude at the least phase gives the
offset as it is now.

**The amplitude at the least phase moved with the corner.** With the trim search held to the amplitude
row, six of the eight table entries sat on its edge, and once the search took the least phase imbalance
alone, slow's lay at vcb 53.1% with -7.18% of amplitude error (`signoff sim signoff/aegle.toml tune
--corner slow` at commit 73a9d1b). Scratch decks outside signoff, with sense sources on M1's terminals,
the varactor taps, the doubler's coupling and the inductors, found two causes. First, the varactors' C-V
slope mixes each tank's second harmonic into its fundamental, and lo_p and lo_n carry that harmonic in
opposite phase to their fundamentals, so the mixing loads one tank and relieves the other: at slow and
vcb 45% the source bank's loss was 0.107 mS against the drain bank's 0.042 mS, and the difference moves
with the varactors' threshold, so with process and temperature. A 4.8 GHz trap on each net (a diagnostic
only) moved the amplitude error at the least phase of the four CI corners from -8.0 to -1.4% to +2.2 to
+4.5%. Second, M1's feedthrough falls as its current rises with its drain voltage and with heat, so the
depth of the phase error's dip moved by about 1.6 deg from 0.81 to 0.99 V and by about 1 deg from -20 to
85 C; at ss, 0.99 V and -20 C with L_D alone returned to 0.81 V, 1.1 deg of the 1.6 came back.

Four attempts were made, each scanned over vcb at the CI corners and the corners of the ranges:
- Less offset alone (L_S 4.66 nH, or a source bank 2.8% under the drain's) under-corrected every corner,
  but the amplitude error at the least phase still spread from -6.2 to -0.1%, and slow's phase of 2.8 to
  3.7 deg left too little of the mismatch row.
- A 1 pF tap in front of a 1.4 times larger bank gave the varactors 50 to 70% of the swing and narrowed
  that spread to -3.3 to +1.2% over thirteen corners, but the dip's depth then spread by 4.1 deg
  (+2.9 deg at ff, 0.81 V, -20 C, and -1.2 deg at ss, 0.99 V, 85 C), so no offset kept slow within the
  mismatch row and the hot corners at 0.99 V free of two zeros 6% apart. A 0.8 pF tap could not bring
  the tanks to 2.4 GHz at fast.
- More balun bias (vgb 30 and 60 mV higher) narrowed the depth's spread to 2.4 and 2.0 deg, but 30 mV
  took the supply power at typical to about 990 uW.
- The fix: a 0.9 pF tap into a 1.6 times larger bank (45 to 65% of the swing), an offset tracker on lo_n
  (a MOS capacitor held at 0.55 of vdd, whose capacitance rises with the supply and with heat where the
  feedthrough falls), and the offset restored by L_S of 4.8 nH and a source bank 0.4% under the drain's.
  The tracker halved the depth's spread between slow and ss at 0.99 V and 85 C, and the larger L_S lifts
  lo_p by 6.7%, which centres the amplitude error. The scratch decks first fed the tracker from ideal
  resistors; the rppd divider's ends add about 20 fF to its node, which cost 8 deg of offset until L_S and
  the bank took it up.

**The varactor controls take about 100 ns to settle.** The drive's swing moves each varactor's mean charge by
about 25 fC when it starts, and that charge must come through the pin's 10 kohm. With a 20 kohm and 1 pF pin
filter the controls recovered with a time constant of about 145 ns. The filter is now 2 kohm and 0.5 pF, which
gives about 85 ns at typical. The pin's own resistance times the 5 pF of coupled varactor bounds it from
below, so the lo and tune benches wait 250 ns for the figures they report.

**The extracted core under-corrected.** Extraction adds about 15 fF from each LO net to vss, 12.8 fF between
lo_p and lo_n, and 1.4 and 1.0 fF from the gate to lo_p and lo_n. The tanks moved down by about 0.1 of vcb and
the phase at amplitude balance rose by about 2 deg. The tank units went from 8.25 to 7.95 um and the source
varactor from 2.2% to 1.4% under the drain's, the last step set from trim scans at the four corners so that each corner has a zero or a point within 0.5 deg of one inside the amplitude row.

**The gate network sat on the flank of its resonance.** On the extracted core at slow_hot the 4.8 GHz output
came to 143 mV, below the 150 mV row. The L-match's 0.3 pF shunt and the gate's 14 fF of extracted wiring had
moved the network off its peak step-up. Cutting the shunt to 0.28 pF (13.6 um) raised the LO swing from 256
to 280 mV and the 4.8 GHz output to 172 mV there, for 7% more supply power at typical.

## Doubler tank

**The lo2x tank under drive sat below its small-signal resonance.** vcd_tank read 1.65% at slow, and four
banks of different sizes on the same 0.4 pF coupling (doc/records.md, earlier records) moved the tank's range
without moving that offset. The cause was the varactor's own swing. The coupling passed about 90% of the
lo2x swing to the gates, and at slow's vcd (0.30 V on the gate, just below the C-V knee) the branch was
43.9 fF small-signal but 55.2 fF under a 300 mV drive (the varactor bench, driven against AC). The extra
charge lowered the tank under drive by about 1.3%, so the output peaked where the small-signal tank sat
above 4.8 GHz, and the same charge made most of the 9.6 GHz line.

**A capacitive tap alone could not cover the MIM corners.** A tap cuts the swing on the varactor, but the
branch then follows its coupling capacitor, a MIM that moves 10% with the corner, and a tap that leaves the
varactor a third of the swing tunes only about a fifth of its own level. Scans of the branch alone in scratch
decks outside signoff (trapezoidal, 4.8 GHz drive of 200 to 290 mV) showed the shift under drive largest just below the knee,
2 to 5 fF for taps of 0.4 to 0.3 of the swing, and small above it. With the 59 fF C_M kept, no tap put every
corner's optimum outside that region while the fast corner, with bcs MIMs, still reached 4.8 GHz at the top
of vcd; a larger bank on a stronger tap needed more tank capacitance than 3.3 nH allows. Spreading the
knee over three gate voltages from a divider widened the C-V step but did not lower its positive lobe. The
fix removes C_M from the core, so that every fixed capacitance on lo2x but the branch is not a MIM, and sizes
a 0.16 pF tap into five 26/0.5 um units so that slow sits just above its knee and fast keeps 1% of margin
at the top of vcd.

**Fingered units turn on more steeply.** The scans used 5/0.5 um units. The same area as five-finger
devices has less overlap capacitance and a steeper knee, so the shift just below it rose from 3.5 to
4.5 fF at slow, and the tap and bank were sized again from the fingered units.

## Power

**Low-power mode drew 621 uW at typical.** The doubler replica's always-on leg of 1 uA held vgd at 0.30 V, which left the doubler at 340 uA. The leg is now 0.3 uA (vgd 0.26 V) and two of the ten vgb units are switched off too, for about 470 uW.

## Benches

**ngspice's own step was too coarse to measure.** With the default trtol the steps in the measured window were 12.5 ps, and the measures refuse anything over 5.2 ps for the 9.6 GHz line. A pulse source that forces breakpoints took four times the CPU. The lo bench then set trtol to 0.2 (about 4.7 ps) for the whole run, and the trim runs trtol of 1. Both now use the step pacer described below.

**A trtol of 0.2 left no margin in low-power mode.** At slow_hot in low-power mode the largest step in the window reached 5.21 to 5.27 ps in 8 of 30 mismatch samples, so the measure refused them and the sample failed. The step grows about as the cube root of trtol, so the lo bench now uses 0.15, which holds the step near 4.8 ps for about 7% more CPU.

**The bias needs 1.7 us to start.** The whole circuit from a supply ramp therefore ran 3 us before the drive started. The steps are free until then, so the power-up costs about a tenth of the run.

**At slow the bias was still moving when the drive started.** In the CI run of commit 6dd08fa the lo bench at
slow read a drift of 1.19 mV on M1's gate against the 1 mV of lo_steady. Two copies of the lo bench's deck at
slow, run with ngspice (drive at 3 us and at 6 us, each run 600 ns past the drive), showed that the gate, vgb,
vgd and the doubler gates were all still rising, by 0.5 to 0.8 mV per 100 ns just before 3 us with no drive, while the drive's own
shift of the gate had died out within 100 ns. With the drive at 6 us every slow node sat within 0.2 mV of its
undriven value 250 ns after the drive. The drive now starts at 6 us, which adds about 3000 free steps to a run.

**quiet judged the bias before it had settled.** The same slow tail met quiet, which reads its figures after
a 1 ns ramp. In `make stability` at commit 483f508 the supply current at slow was 7.7% below the forced
start's (bias ratio 0.923 at 10 ohm, 200 ohm and 1 kohm, against the 0.98 of quiet_bias), while the replica
currents were within 1.4%: the RF devices sit near threshold, where a gate a few mV behind moves their
current by several percent. quiet now runs 6 us and reads its figures over the last 0.5 us.

**Figures were read before the slow nodes had recovered.** The lo window began 40 ns after the drive
starts and the trim runs' 15 ns after it. The drive's swing moves the mean of each varactor control at fixed
charge, and the balun's controls (var_n, var_p, vcb_f) come back through the pin filter with a time constant
of about 140 ns at slow in the first circuit. At 40 ns they still sat 4.4 mV low at typical. With the window at 450 ns the lo
bench at typical reads a phase error of 0.24 deg instead of 0.32 deg, an amplitude error of -1.44% instead of
-1.24% and 240.3 mV instead of 238.4 mV at 4.8 GHz (`signoff sim signoff/aegle.toml lo --corner typical
--samples 0`, schematic, commits 41e0a91 and dd65e0c). Both benches now print how far
these nodes sit from their undriven values, and the rows lo_steady and tune_steady hold that to 1 mV. The
longer window costs CPU time (see doc/records.md). With the smaller pin filter (Balun and tuning) the window
now starts 250 ns after the drive.

**ngspice's own step moved the phase.** The step that ngspice takes is set by its truncation error. Two
trim runs from the operating point at typical, measured 40 ns after the drive, read the phase error 0.6 deg
lower at trtol 7 (7.4 ps steps) than at trtol 1 (3.7 ps), and the amplitude error 0.8% lower. A run can't
change its step once it has started, so a sine of 20 GHz into a capacitor on a node of its own starts 5 ns
before each window and holds the step near 1.8 ps there. The five scans of the vcd fit at typical then lie
within 0.01 mV rms of their parabola (`signoff sim signoff/aegle.toml tune --corner typical --samples 0`,
schematic).

**The trim search could table the wrong zero.** The phase error crosses zero twice over vcb at typical, slow
and slow_hot, and at the second zero the amplitude error is -7 to -11%. The old rule took the least phase
imbalance and broke ties within 0.2 deg by amplitude, but one search step moves the phase 0.23 deg near the
first zero, so either zero could win. The search now drops every zero crossing and minimum whose amplitude
error misses the specification's amplitude row, and stops with an error if none is left. That rule in turn
hid the amplitude imbalance at the least phase (the note on the amplitude at the least phase, above); the
search now takes the least phase imbalance alone, and zeros within 0.2 deg go to the one nearest the
middle of the pin.

**A settled run moved the optimum out of its fit.** The scans read the phase error 0.3 to 0.4 deg off a
settled run, and with the flatter pins (about 17 deg/V) that puts the scans' zero 0.02 to 0.03 of vdd from
the settled one, past the local fit's span of 0.02 either side. At slow the CI run of commit 6dd08fa stopped
with "the settled run at vcb 0.4451 leaves no optimum inside 0.433 to 0.473". The fit is now made again
around the place where the levelled parabola has its zero, with the settled run's level added to the scans,
up to three times.

**At slow the phase zero lies beyond the amplitude row once settled.** The refitted zero at slow settled at
vcb 0.4846 with -4.97% amplitude error, while the scans had put it inside the row, and the search stopped
because the edges of the amplitude row were tried only when no scanned candidate met it. After the last
candidate misses, the edges were tried as well, and where the two didn't meet, the table sat on the row's
edge less a 0.5% margin. The search no longer looks at the amplitude.

**A flat minimum lay beyond three rounds of the local fit.** In low-power mode at slow the phase error has
no zero, and its minimum is flat over vcb 40 to 50% (3.69 deg at both in the coarse scan, 3.61 deg at 46%
in the fits). The candidate sat on the scan's point at 40%, and each round moved the fit only to its span's
edge, so the search stopped after three rounds near 46% (make tune at the commit after 73a9d1b, not
committed). A minimum is now placed where the parabola through its three scans turns, and a fit whose least
magnitude lies past its span follows its parabola up to four steps.

**make tune stopped at corners that the table did not hold.** The tune bench reads the table's vcd before
it scans vcb, so at the nine corners new to the table it stopped at once. There it now scans vcb at 35% of
vdd for vcd, the middle of the table's vcd, and prints no table figures.

**A parabola fitted to a straight line gave a root 0.003 off.** A least-squares parabola through points on
a line keeps a square term of about 1e-13, and numpy's companion-matrix roots then put the root that matters
3e-3 away, which moved an edge of the amplitude row by 0.1%. The roots now come from the quadratic formula
in the form that keeps the small root exact.

**The table's phase loss went negative.** Where the optimum sits on the edge of the amplitude row, a table
entry past that edge has less phase imbalance than the optimum, and the low-power entry at slow read
-0.82 deg, which signoff refused as a loss that can't be negative. The rows table_phase and table_phase_low
judge the distance of the table's phase error from the optimum's, in either direction.

**The vcd peak followed numerical noise.** The 4.8 GHz output is flat to 0.04% over 0.013 of vdd at its
peak, and a parabola through three points moved the tabled vcd between commits with the same circuit. A
least-squares parabola over five scans 0.025 of vdd apart now places the peak, and the rows on the table
judge what it loses in amplitude rather than how far it lies in millivolts.

**quiet read replica devices that the bias no longer had.** When the replicas became copies of the RF
fingers (xmrb1 to xmrb4, xmrd1 to xmrd8), quiet still saved and measured xmrb and xmrd, so in the CI run of
commit 6dd08fa its measures failed at every corner and stability and quiet_bias gave no value. It now reads
xmrb1 and xmrd1, one device of each replica, as the startup bench does.

**quiet passed on a dead bias.** quiet judged only the outputs' swing, so with the start-up injector's gate
on vss the bias never started at slow and the circuit passed, quieter than ever. quiet now compares the
replica currents and the supply current with a forced-start copy of the circuit. With that fault it reads
a ratio of 3.8e-9 at slow (`signoff sim signoff/aegle.toml quiet --corner slow --samples 0` on a patched copy,
schematic), and the fault quiet_dead_bias keeps it so.

**quiet could not fail.** quiet integrated by gear with a 40 ps step limit and read a quiet circuit's swing
of about 2e-6 mV. At that step gear's own damping is like a Q of 17 at 2.4 GHz and 5.7 at 4.8 GHz, of the
order of the tanks' own, so a ring that the circuit let grow slowly would still have read as quiet, and
nothing started a ring in the first place. quiet now kicks the tanks and M1's gate once the bias has
settled and reads the ring by the trapezoidal rule at steps of at most 4 ps, and the ports bench looks for
negative conductance at every port. Both checks read a tank with a negative resistor across it as unstable
(tests/test_stability.py).

## Layout

**Extraction hung on a bare via.** On the lo_n side the Metal2 from a doubler bias resistor's gate end was
drawn from the wrong edge of its pad (a sign slip in the mirrored code), so its Via1 had no Metal2 over it.
Magic then gave an infinite coupling capacitance between the resistor's end and gate_n, and its SPICE writer
ran for over 10 minutes without finishing. signoff's LVS had not returned when the run was stopped. The route now starts from the
pad's outer edge on both sides. A hang in extraction is worth reading as a cut with metal missing on one side.

**Long ptap1 rows drew contact bars.** The vss ring was first four ptap1 PCells, and along a 150 um side the
PCell draws ContBar, which the KLayout deck refused (CntB.a, CntB.b, CntB.h1 and M1.c1 at the ring). The ring
is now plain Activ, pSD, Cont and Metal1 drawn by the script. The short tie rows under M1 and the doubler keep
the PCell.

**lo_p and lo_n couple by 12.6 fF.** The first extraction gave 12.60 fF between the LO nets, next to 14.6 and
15.1 fF from each to vss. Magic runs on variants of the GDS put about 6 fF on the TopMetal2 straps of the two
middle rows, which cross a plate of the other net, about 2 fF between the two columns, and about 4 fF outside
the array (M1 and the routes). A checkerboard whose straps ran only in the gaps between rows raised the total
to 14.3 fF, since every neighbour of a unit is then of the other net, and doubling the gaps lowered it by
2 fF at most, so the ABBA and BAAB columns were kept. The coupling loads both tanks alike, but
circuit/aegle_wires.sp has no such term, so the tuning table will move once the models configuration
simulates the extracted core.

## Model

**A model of the transistors alone missed the 9.6 GHz line by 15 dB.** The first cut of aegle/model.py
held the tuning network as linear and gave M1 and the pair power series in the gate voltage only. At
typical it put the 4.8 GHz output at 336 mV against 243 mV in the whole circuit, and the 9.6 GHz line 44 dB
below it against 28.6 dB. Driving the fitted pair with the whole circuit's own gate and lo2x waves gave the
2.4, 4.8 and 7.2 GHz lines within 0.4 dB but still only a quarter of the 9.6 GHz current, so the line does
not come from the pair's fourth harmonic. It comes from the lo2x varactor bank, whose capacitance runs from
35 to 89 fF over 0.2 V either side of vdd at lo2x (typical) and so draws a 9.6 GHz current of its own, and the balun's varactors
do the same at 4.8 GHz (their 4.8 GHz content at lo_p and lo_n was half of the whole circuit's). The model
now adds a charge series for each tank node, fitted to a charge curve of the tuning network driven by a
large sine (the model bench's charges run), and the pair and M1 series carry drain terms for their output
conductance. With both, the worst line is 9.6 GHz at every corner and the rejection agrees within 1 dB.
The first fit also came out of the source's response at the harmonics, which the source doesn't drive; the
balance now drives the LO line alone.

**The balance ran away at slow and fast.** The first round of fits takes its swings from the linear circuit,
where lo2x barely moves, and a charge series fitted over a few millivolts has huge high-order terms. The
charges now join from the second round, when the pair has set the swing at lo2x, and a balance that still
fails starts again with a third of its step.

**M1's series left out its body effect, and the 2.4 and 7.2 GHz lines read 3 dB high.** While 9.6 GHz bound
this did not count, but with the lo2x varactor on its tap the 7.2 GHz line bound, and model_agreement read
3.03 dB at typical and 3.51 dB at fast. The lines come from the difference of the 4.8 GHz content at the
doubler gates mixing with the LO in the pair. The model put that difference at 22.6 mV against the circuit's
16.9 mV at typical, while it read M1's gate within 0.1 dB, and fed with the circuit's own waves its pair gave
the lines at lo2x within 0.7 dB. The excess came from M1. It is a source follower, and its source (lo_p) swings
about 0.3 V either side of its bulk in step with its gate-source voltage, so its threshold rises on each peak. The DC
sweep held lo_p at 0 V, so the series knew only the gate-source and drain-source voltages. A scratch deck outside
signoff replayed the circuit's gate, lo_p and lo_n waves at typical on the kit's device at 24 kHz. It gave
0.494 mA at 2.4 GHz and 0.201 mA at 4.8 GHz, while the series gave 0.641 and 0.286 mA (2.3 and 3.1 dB high),
and the device with its bulk tied to its source gave 0.609 and 0.263 mA. A second sweep now moves M1's source
against the bulk at fixed gate-source and drain-source voltages, and M1's series takes terms linear in the
source voltage, u (c0 + c1 v + ... + c4 v^4). On the replay these read both currents within 0.3 dB, and terms
in u squared did no better. Every line now agrees within 1 dB at the four corners, and the 4.8 GHz output and
LO swing, which read 6 to 11% and 3 to 5% high, within 1.5% and 0.5% (doc/records.md).

## Calibration logic

**ngspice hung on the first d_cosim wrapper.** The wrapper first had one 36-bit output vector, and
ngspice spun at full CPU from the first time step. The Icarus shim keeps each port's value in one 32-bit
word and walks its changed bits with a mask from the port's top bit, so a wider port never finishes. The
outputs now go out in ports of at most 32 bits (three, with the DACs' one-hot selects), and aegle/cosim.py
orders the nodes to match.

**The calibration misses its 16 us budget.** The first waits came from settling estimates (164 ns for the
vcb DAC to 0.5 code, 60 ns for the vcd DAC to 1 code) and gave 18.0 to 18.4 us. The dac bench then measured
271 ns into the balun's tuning network at slow_hot (a 32-code step in 939 ns, a 1-code step across a segment
boundary in 402 ns), and with waits set from it the full calibration takes 25.6 us in the testbench. About
20 us of that is the vcb DAC's settling, set by the string's 30 kohm of output resistance, which the 10 uA
limit fixes, into about 6 pF. The row stays in signoff/pending; a buffer on the string is the fix.

**The chord of 16 codes of the plan sat above the lo2x peak.** The vcd output against the code follows the
varactor's C-V, which bends at its knee, so the hill is steeper below its peak than above, and the code
where the two ends of a chord are equal lies above the peak by more as the chord widens. On the model at
slow (tools/loop_yield.py), a chord of 12.5% of vdd either side put the tank 1.9% low at 2.402 GHz, 6.25%
put it 0.95% low and 3.1% put it 0.62% low. The DAC's step of vdd/256 makes 16 codes 6.25% of vdd, and a
narrower chord has less difference a code against the comparator's offset, so the chord stays at 16 codes.

## Calibration loop: DACs, switches and shifters

**The DAC's first string settled too slowly on vcb.** With 8 coarse segments and a fine string of 16 units,
a 32-code step into the vcb input took 1557 ns at slow to come within 1 LSB. The fine string's own
Thevenin resistance (four units in mid-string, 30 kohm) added to the coarse string's. Sixteen segments with
a fine string of eight units use the same 54 devices and cut the fine string's share to 7.5 kohm, and the
same step now takes 893 ns.

**The pin switch leaked 295 nA at fast.** The NMOS of 12/0.5 um was chosen for its low threshold at slow,
but the same low threshold leaks about 11 nA/um at ff and 85 C (1.5 nA/um at L of 0.13 um). The NMOS is now
8 um wide with a 16 um PMOS, for 158 nA at fast and 1.15 kohm at slow. A 24 um PMOS made the switch worse at
slow (2.34 kohm against 1.15 kohm in a scratch run), so the PMOS stays at 16 um.

**The dac bench lost its vcd crossing under mismatch.** Both settling targets came from the vcb DAC's own DC
transfer, so in 2 of 10 mismatch samples at slow the vcd DAC settled more than 1 LSB away from it and the
measure found no crossing. Each DAC is now held to its own transfer, and the step and INL figures are the
worse of the two DACs.

**The DAC's step across the upper segment boundaries reached 2.36 LSB.** The coarse switches carry the fine
string's 0.8 uA, and a 6 um boosted NMOS near 0.57 V at slow drops about 2.5 mV of the segment's 25 mV at
each end, so the fine codes covered less of the segment and the boundary step took up the rest (INL
1.35 LSB at slow_hot). The switches are now 12 um from 45% of vdd and 20 um from 57%, for a largest step of
2.05 LSB and an INL of 0.90 LSB at slow_hot, with the same device count.
## Calibration loop: detector and comparator

**The detector's output filter settled with the sum of its poles.** The first filter put 200 fF behind
20 kohm after an 88 kohm load with 54 fF, so at low frequency the load saw both capacitors and det_b
settled with about 22 ns. The second stage now has a small capacitor (15 fF) behind a large resistor
(104 kohm), which keeps the 2.4 GHz ripple at det_b to about 0.25 mV peak to peak at typical. It still
settles in about 39 ns at typical and 44 ns at slow to 0.1% of the reading, beyond the 30 ns aimed for.

**The rppd feeds loaded the detector's gate.** A 100 um rppd carries about 4.8 fF at each end (an AC run
of the kit's model), so the first taps, at 190 um, took a third of the signal that the coupling
capacitor passed, and a 10% amplitude change moved det_b by only 2.9 mV. The taps are now 100 um and the
coupling capacitors 7.9 fF, which gives 13 mV for 10% at typical with 4.6 fF on each net.

**The comparator's held side and live side were kicked unequally.** In the first, NMOS-input latch, with only the hold capacitor (200 fF)
on the held input and the live input driven through the select switch, the latch's kickback left about
25 mV of offset favouring the held side in the searches. The same capacitor on the live input cut it to
about 4.9 mV, now favouring the live side, which is still well above the 0.5 mV decision the bench
asks for. The two searches in opposite orders cancel it (mean -0.0003 mV at typical), but a single
decision on 0.5 mV is wrong in one order. The PMOS-input latch without a clocked tail and without a
dummy on the hold switch leaves +0.25 to +0.75 mV, and still misses the 0.5 mV decision at fast.

**The first StrongARM had NMOS inputs and did not resolve at slow.** The readings sit at 0.33 V at
slow, so an NMOS pair is deep in weak inversion there. The latch now has a PMOS pair (the readings
are 0.45 to 0.48 V below vdd at every corner) and long cross pairs for their lower thresholds. With
short cross devices the outputs stayed near 0.4 V for the whole 10 ns window at slow, since both
cross inverters were in weak inversion at 0.81 V and -20 C. The bench's latch now stays high for 30 ns.

**The select switch for det_b had too little gate drive.** Its gate comes from an inverter on vdd, so
at slow it sees 0.48 V over a 0.33 V reading, and a 2/0.13 um NMOS measured 236 kohm there. A 4/1 um
device has the lower threshold of a long channel and measured 5 to 10 kohm at every corner.

**The path mismatch measure took its slope from other detectors.** Under mismatch the offsets of the
separate detectors that read the 5% steps were larger than the steps' difference, and one sample read
-12.4%. The slope now comes from one detector whose input steps by 10% at 60 ns.

**det_b's gate moves with the switch's own rectification.** The gate takes its DC through the selected
switch, which carries about 250 mV of RF at 2.4 GHz, so its DC sits about 3.7 mV below the tap and differs
with the switch's threshold. In one sample the two paths differed by 0.5 mV at the gate, about 2% of amplitude.

## Calibration loop: whole circuit

**XSPICE lowered trtol for the whole run.** With any XSPICE device in the circuit ngspice sets trtol to 1,
and the step pacers' runs took 4.5 times as long (116 against 25.6 s for 100 ns of drive in a scratch run).
`set xtrtol=50` in the deck's control block keeps the benches' trtol, and the cal bench sets it.

**A co-simulated VVP runs once in an ngspice process.** A deck that ran op, then ac, noise and tran with a
d_cosim instance printed "This VVP simulation has already run and can not be reused", and the later
analyses had no logic. The table-mode benches run several analyses, alterparam loops or trim searches in
one process, so they hold the logic's outputs as they stand with cal_en low (circuit/aegle_logic_held.sp),
and only the cal bench runs the RTL.

**The loop's parts doubled the cost of every whole-circuit run.** The detectors, comparator, DACs,
switches and shifters add 166 kit devices to about 130, and each costs about 13.6 us of CPU a time point.
A lo run went from 77 to 167 s at typical and a trim search from 274 to 729 s. The blocks were held to a
device budget (42 and 124 devices), and what is left is the honest cost of simulating them.

**The first cal run read the drift against an RF sample.** Its slow nodes carry the drive once it is on,
so the bench's reference value, one sample 100 ns before the window, read 246 mV away. The reference is
now the node's mean over one LO period 100 ns before the window.

**The detector's tap pulled the lo2x tank down to the varactors' knee.** With det_x's 3.5 fF on lo2x the
trim search at slow found the vcd of peak output at 38.3% of vdd instead of 40.1%, just above the
varactors' C-V knee, and there the lo2x branch gained 2.13 fF under drive against the 1.5 fF of
lo2x_varactor_drive. The tap into the varactor bank is now 0.161 pF instead of 0.168 pF, which takes about
3.5 fF off lo2x at slow's vcd, so the tank and its vcd are back where they were.

**The supply ramp stopped on a floating node.** With the offset tracker in, the tune bench at typical in
low-power mode stopped in the 20 ns supply ramp with "timestep too small" at the detector's bias node,
which the loop's blocks leave with no DC path while the sense path is off. The [spice] options now put
1 Tohm from every node to ground (rshunt, 1 pA a volt), and the run went through.
