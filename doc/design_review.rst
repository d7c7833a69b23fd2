Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by reading and hand
calculation. A second reading of the plan later added three cases (12 to 14). Each row gives the failing
case, its severity, what the design does about it, and the run that covers it. Where the design moved
away from the plan, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A doubler varactor hung between the tank and the vcd pin sits in series with the pin node's few
       tens of fF, so at cap wcs the lo2x tank stays 1.3 to 1.6% off 4.8 GHz.
     - high
     - Varactor source and drain on vss, gate AC-coupled to the tank, control through rppd, pins filtered
       inside aegle_tuning.
     - vcd_tank and vcb_optimum at every corner; the tanks bench prints each tank's resonance at 0, 25,
       50, 75 and 100% of its pin.
   * - 2
     - A fixed C_S/C_D offset over-corrects at one corner (two phase minima off centre, 5 to 19%
       amplitude imbalance) and under-corrects at another.
     - high
     - A 0.9 pF varactor tap, an offset tracker on lo_n and L_S of 4.8 nH hold the amplitude error at
       the least phase imbalance within 4% in full mode at thirteen corners (doc/failures.md).
     - phase_imbalance and amplitude_imbalance at four corners; tune_amplitude; make tune and make
       corners at thirteen corners (doc/records.md).
   * - 3
     - At 0.1 V a gate the doubler pair's 4.8 GHz current is about half its DC current, so no width
       reaches 60 mV in low-power mode.
     - high
     - The L-match steps the gate up about 2.7 times (15 nH, 0.3 pF), so each doubler gate swings about
       0.28 V. There the pair's 4.8 GHz current is 0.88 to 0.99 of its DC current at typical.
     - amplitude_full, amplitude_low; the doubler bench sweeps 100 to 300 mV a gate.
   * - 4
     - Conversion falls with heat (mobility at 85 C about 0.68 of its 27 C value), so ss at 85 C and
       0.81 V is the worst corner.
     - high
     - Doubler sized at slow_hot (35 um a side, 0.43 uA/um replica density), with the fourth CI corner
       slow_hot.
     - every row at slow_hot.
   * - 5
     - Buying conversion with current alone puts typical power over 1.0 mW and 0.5 mW.
     - high
     - Swing from the L-match, and 4.5 nH balun tanks that need two thirds of the current of 3 nH ones for
       the same swing. 848 uW and 474 uW at typical in the CI run of commit 51ce7d7.
     - power_full, power_low.
   * - 6
     - The balun's own 4.8 GHz content mixes in the pair into 2.4 and 7.2 GHz whatever the balance, so an
       imbalance-only model is 10 to 15 dB off.
     - medium
     - The model drives the pair with the balun's 2.4 and 4.8 GHz content from a harmonic balance that
       carries M1's power series and the tanks at every harmonic. The balun's 4.8 GHz content turned out to
       come mostly from its varactors, and the line that binds is 9.6 GHz, not 2.4 or 7.2 GHz (second table,
       row 10). The model bench prints its error for each line: 2 to 4 dB at 2.4 and 7.2 GHz, under 1 dB at
       9.6 GHz (doc/records.md, model bench at commit c150250).
     - model_agreement at four corners.
   * - 7
     - Inductor mismatch times tank Q: 0.5% one sigma gives 3 to 4 deg of phase sigma, which a schematic
       mismatch run with ideal inductors can't see.
     - high
     - aegle_inductor draws 0.1% one sigma per instance when the lo bench runs a mismatch sample
       (tests/test_inductor.py shows two instances drawing apart and a nominal run drawing nothing). On the
       model at slow, 0.1% gives 0.74 deg of phase sigma (0.70 deg measured on 50 transistor samples with and
       without the draws), 0.5% gives 3.6 deg, and 99.9% phase yield needs 0.154% or better.
     - phase_imbalance_mismatch; make yield (doc/records.md).
   * - 8
     - The kit draws width and length mismatch once an instance, so a single wide device carries a large
       length error.
     - medium
     - Doubler pair (4 instances a side), varactors (20 a balun tank) and tank capacitors (units) are
       repeated instances.
     - phase_imbalance_mismatch.
   * - 9
     - The offset is less than one MIM unit, and 2.7 fF on one LO net costs 1 deg, so a schematic offset
       won't hold after extraction.
     - medium
     - The offset was first a separate MIM (18 fF) beside the units. It was set again from the extracted
       core, with lo_p and lo_n routed as mirror images, and now lies in L_S and the source varactor
       bank, which step far finer than a MIM unit; the drawn array holds equal units on both nets.
     - phase_imbalance and amplitude_imbalance on the extracted core at four corners.
   * - 10
     - The start-up row's mode-change case could not fail, since lp acts outside the beta multiplier.
     - low
     - bias_ratio compares the replica currents behind vgb and vgd, after both ramps and after lp returns
       to full, with a forced start.
     - startup, startup_time; the planted fault startup_gate_on_vss.
   * - 11
     - Trim runs from power-up fit only six evaluations in 10 minutes.
     - low
     - Trim runs start from the operating point, after a check that vgb and vgd equal a power-up's within
       2 mV.
     - the tune bench's cpu_s figure.
   * - 12
     - The gate network had no DC block, so the source at rf_in would set M1's gate in place of vgb; a
       bench with a coupled source would hide it.
     - high
     - A 2 pF cap_cmim in series at rf_in, inside the core and part of the match. The bench source is
       DC-coupled.
     - every lo run (the source has no offset and no series capacitor).
   * - 13
     - Inductor mismatch alone (3 sigma 2.4 deg for 0.1% a coil) exceeds a 1.5 deg mismatch share.
     - high
     - The nominal phase after tuning is held near zero (at most 0.47 deg over the four corners in the CI
       run of commit 51ce7d7), which leaves the mismatch row most of the 5 deg. That run's 30 samples at
       slow gave -2.49 to +3.36 deg (mean minus and plus three sigma).
     - phase_imbalance_mismatch.
   * - 14
     - 600 uA and 260 uA with a 470 ohm tank can't give 150 mV and 60 mV at the hot corner.
     - high
     - L_R of 3.3 nH (about 560 ohm loaded) and gate swing of 0.28 V; the doubler draws about 590 uA at
       typical in full mode.
     - amplitude_full, amplitude_low, power_full, power_low.

Review of the first circuit
---------------------------

The first circuit was reviewed from its netlists and from the decks, logs and raw files of its CI run
(commit b482d7f), with two short runs. Each row gives the failing case, its severity, what was done, and
the test or run that covers it. The figures in the fix column were rerun on the drawn circuit, as named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 38 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The phase error crosses zero twice over vcb at typical, slow and slow_hot, and at the second zero
       the amplitude error is -7 to -11%. One search step moves the phase 0.23 deg near the first zero,
       more than the 0.2 deg tie window, so the search can table the second.
     - high
     - The search takes the least phase imbalance alone, and zeros within 0.2 deg go to the one nearest
       mid-range. The phase error now crosses zero twice only at ss and tt at 0.99 V and 85 C, where both
       zeros meet the amplitude row in the coarse scans.
     - tests/test_trim.py (two zeros in both orders, flat minima, settled levels); vcb_optimum,
       tune_amplitude, phase_imbalance and amplitude_imbalance at four corners.
   * - 2
     - The balun tanks tune over 2.33 to 2.80 GHz while the corners need 2.38 to 2.42 GHz, so at the
       optimum the pin moves the phase about 50 deg/V and the amplitude about 0.07 %/mV.
     - medium
     - Each balun tank's bank is three lengths of NMOS varactor (0.5, 0.2 and 0.13 um) whose C-V steps lie
       at different voltages, on 2 pF of coupling, sized for the four corners and four crossings. At the optima the phase moves 11.5 to 21.2 deg/V and
       the amplitude error 0.028 to 0.083 %/mV (make tune at commit 483f508, extracted core). The lo2x tank
       keeps its 5/0.5 um bank; at slow its small-signal resonance lies 1.65% from 4.8 GHz at the peak of
       the output, which is pending (doc/records.md).
     - the tune bench's phase_slope_deg_per_v and amplitude_slope_pct_per_mv; make tanks and make
       crossings (doc/records.md).
   * - 3
     - Figures are read 40 ns (lo) and 15 ns (trim) after the drive starts, while the varactor controls
       recover in about 150 ns.
     - medium
     - The pin filters went from 20 kohm and 1 pF to 2 kohm and 0.5 pF (about 85 ns), the lo window and
       every settled trim run start 250 ns after the drive, and the lo bench starts the drive 6 us after
       the supply ramp, once the bias has settled at slow. Both benches print each slow node's distance
       from its undriven value.
     - lo_steady, lo_steady_low and tune_steady (at most 1 mV) at four corners.
   * - 4
     - vcd is chosen on a maximum flat to 0.04% near its top, while the trim's steps misread the line by
       0.1 to 0.36%, so vcd_tank and the table row follow numerical noise.
     - medium
     - A least-squares parabola over five scans 0.025 of vdd apart places the peak, a 20 GHz step pacer
       holds ngspice's step near 1.8 ps in every window, and the table is judged by the amplitude it loses
       (at most 0.5%) rather than by millivolts.
     - table_amplitude at four corners, table_amplitude_low at slow_hot; tests/test_trim.py (noise on the
       scans moves the peak little).
   * - 5
     - quiet judges only the outputs' swing, so a bias that never starts passes it.
     - medium
     - quiet compares the replica currents and the supply current after its 1 ns ramp with a forced-start
       copy of the circuit.
     - quiet_bias (0.98 to 1.02) at four corners; the planted fault quiet_dead_bias.
   * - 6
     - The 4.8 GHz amplitude spreads by 4.7% one sigma with mismatch at slow, against 5% (full) and 3%
       (low power) of nominal margin at slow_hot.
     - high
     - The replicas copy the RF fingers (four M1 fingers behind vgb, one copy of each pair device behind
       vgd), the reference's PMOS pair is two units a side, and PTAT offset drops raise the RF bias toward
       85 C. In 30 mismatch samples at slow_hot the 4.8 GHz amplitude's mean less three sigma is 176.7 mV
       in full mode and 65.4 mV in low power, and in 200 samples at slow its sigma is 2.9% of the mean
       (make mismatch with the table of commit 0a4a0a6, extracted core).
     - make mismatch (doc/records.md); amplitude_full and amplitude_low at slow_hot.
   * - 7
     - M1 sees 1.52 V from drain to source at typical and its source junction is forward-biased by
       0.335 V each cycle; signoff does not check device voltages.
     - medium
     - The lo bench prints the peak gate-source, gate-drain and drain-source voltages and the forward
       junction voltages of M1 and the doubler pair, held to the kit's ratings for the thin-oxide NMOS
       (SG13G2 Process Specification, section 2.1: VGS at most 1.65 V at 125 C, BVDSS at least 2.0 V).
       At fast, the corner of largest swing, M1 sees 1.39 V from gate to drain and 1.65 V from drain to
       source, and its source junction at most 0.35 V forward (lo at commit 483f508, extracted core). No
       device exceeds a rating, so none was changed.
     - gate_oxide, drain_source and their low-power rows at four corners.
   * - 8
     - Stability is shown only with a 50 ohm source.
     - low
     - quiet runs with the idle source at 10 ohm, 200 ohm, 1 kohm and open (1 Tohm) at slow and fast.
       No case oscillates: the largest swing is 1.2e-6 mV, and every bias ratio 1.000 (make stability at
       commit 8cd7dbe, extracted core). Nothing needed fixing.
     - make stability (doc/records.md).
   * - 9
     - The low-power tuning entries are never checked against a trim search in CI.
     - low
     - CI runs the trim search in low-power mode at slow_hot, where amplitude_low binds; make tune runs
       it at every corner in both modes.
     - table_phase_low and table_amplitude_low at slow_hot.
   * - 10
     - 9.6 GHz binds the rejection at every corner, so a model of imbalance leakage alone would be 5 to
       6 dB off.
     - high
     - The model carries the lo2x load at every harmonic, and the doubler bench prints the pair's fourth
       harmonic (-25.7 dB against its second at 300 mV, typical). That is too little for the line: most of
       it comes from the lo2x varactor bank's charge over the output's own swing, which the model carries as
       a charge series fitted from the tuning network (doc/failures.md). Model and circuit then agree within
       1 dB, with 9.6 GHz binding at every corner in both.
     - model_agreement at four corners; the doubler bench.

Review of the drawn circuit
---------------------------

The landing with the drawn core, the model and the datasheet was reviewed from its netlists, benches and
the run folders of a clean-clone CI run of commit bba77ef, with five settled lo2x runs at slow and runs of
the lo2x varactor branch alone. Each row gives the failing case, its severity, what was done, and the test
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 38 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - vcd_tank read 1.65% at slow. The lo2x varactors sat on 0.4 pF of coupling and saw about 90% of the
       lo2x swing, and just below their C-V knee the branch was 43.9 fF small-signal but 52.5 fF under
       drive, so the tank under drive sat 1.3% below the small-signal resonance that the row read (on the
       peak of abs(Z), itself about 0.2% above the frequency where the impedance is real). The same charge
       made the 9.6 GHz line that bound the rejection.
     - high
     - The varactors moved onto a tap: 0.16 pF into five 26/0.5 um units, so they see 25 to 40% of the
       swing. C_M left the core, so that the tap's MIM is the only one on lo2x whose corner vcd must cover
       (doc/failures.md gives the taps that could not). The row now reads the tank where its
       small-signal impedance is real, at the vcd of peak output, and the tune bench prints the tank under
       drive and the branch alone under the settled run's swing beside it. `make tune` at commit 807c860:
       vcd_tank at most 0.57% (typical), the branch's shift under drive at most 1.10 fF, and the worst
       rejection 32.5 dB (slow, 9.6 GHz) against 28.6 dB before.
     - vcd_tank, lo2x_varactor_drive and lo2x_varactor_drive_low, doubler_tank_top and
       doubler_tank_bottom, rejection; tests/test_tank.py (tanks above and below 4.8 GHz, small-signal and
       under drive); `make varactor` (doc/records.md).
   * - 2
     - The datasheet gave 99.4% yield on all four rows at 0.1% inductor matching, while the transistor
       records put 27 of 200 slow samples beyond 4% of amplitude error.
     - high
     - The yield tool centred every sample on the model's own figures, and the model reads the amplitude
       error 0.9% inside the circuit's at slow. Each sample now starts from the whole circuit's figures at
       the same corner and mode, and takes only its spread from the model's inductor draws and the
       transistor records. The datasheet states the amplitude and phase yields at slow and slow_hot in both
       modes from the model and from the records side by side. No fixed offset meets the phase and
       amplitude zeros at every corner (first table, row 2); the per-die fix is the calibration loop.
     - `make mismatch` and `make yield` (doc/records.md, doc/datasheet.md); tests/test_yield.py.
   * - 3
     - quiet ran gear at a 40 ps step, whose numerical damping is like a Q of 17 at 2.4 GHz, so a slowly
       growing oscillation could read 2e-6 mV. M1 with 15 nH at its gate and a tank at its source is a
       Colpitts arrangement. Pins at 0.45 of vdd, full mode only.
     - medium
     - quiet powers up, kicks the tanks and M1's gate, and follows the ring by the trapezoidal rule at
       steps of at most 4 ps, with the decay printed and held; the ports bench finds the least real part
       of the admittance into rf_in, M1's gate, lo_p, lo_n and lo2x from 0.1 to 20 GHz, with the source
       and with it open. Both run at the table's pins in both modes, and both read a tank with a negative
       resistor across it as unstable. M1 does show negative conductance at its gate near 3 GHz, where
       the source tank looks capacitive, but with the input open the gate node keeps at least 26 uS of
       R_bias's 37 uS (fast, full mode).
     - stability, stability_low, ring_decay, ring_decay_low, quiet_bias and admittance, admittance_low at
       four corners; tests/test_stability.py with tests/cases/tank_stable.sp and tank_negative.sp.
   * - 4
     - core_rejection was read 40 to 50 ns after the drive with both pins at half of vdd, before M1's gate
       bias had recovered.
     - medium
     - benches/core.py runs from the operating point at the tuning table's pins and reads 250 ns after
       the drive, with the slow nodes' drift printed.
     - core_rejection and core_steady at typical, slow and fast (signoff/aegle_core.toml).
   * - 5
     - CI took 46.5 minutes against 30: quiet 420 s a corner and again for its fault, trim searches of
       12 to 16 minutes, lo runs of about 120 s.
     - high
     - Step pacers of three sines hold the settling's step at about 8 ps and the window's at 1.8 ps with
       almost no rejected steps, the power-up takes 20 ns steps, scans read four periods, and the doubler
       shares the balun's settled run where it can. A lo run takes 64 to 72 s and a trim search 262 to
       542 s (`make tune` at commit 807c860); quiet takes 41 to 45 s and ports 10 to 12 s. The CI run of
       commit 4c72854 took 15.2 minutes on 8 cores, with lo runs of 65 to 73 s and trim searches of 242
       to 352 s.
     - the benches' cpu_s figures; the CI run in the README.
   * - 6
     - The tanks bench's "source tank" reads lo_p through M1's follower, and drain_source is held to BVDSS,
       a breakdown voltage.
     - low
     - The tanks bench says what its source tank figure holds. The kit's documents give no drain-source
       operating limit for the thin-oxide devices beyond their 1.2 V logic supply; the README's device
       voltage section gives where M1's 1.62 to 1.65 V peak falls against its current (at 7% of its peak
       current, on the schematic core at fast).
     - gate_oxide and drain_source rows; README, Device voltages.

Review of the calibration loop's plan
-------------------------------------

The plan of the calibration loop was reviewed before its transistors, against the coarse scans and the
mismatch records of the drawn circuit. Rows 1 to 5 are that review's findings, with what was built; rows
6 to 9 were found while building the first cut. Figures from the whole circuit are schematic loop blocks
with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 38 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A follower into a capacitor reads the positive peak, not the fundamental. lo_p and lo_n carry 5.9 to
       8.8% of second harmonic with different phases, so a 7-bit search on peak readings stopped at
       -4.85% of amplitude error at typical and ran to 99% of vcb at fast.
     - critical
     - Each detector is a long PMOS in square law, which reads the mean square, so the harmonic's phase
       drops out. det_b reads within 0.13 to 0.42% of the sine fit on both nets in both modes, and its lo_p
       and lo_n errors differ by at most 0.46%; det_x within 0.05%.
     - detector_balun_fit, detector_balun_match and detector_doubler_fit at four corners (benches/detector.sp); cal_amplitude.
   * - 2
     - Two detectors, one on each net, would have 5.5 to 7.8 mV of offset between them, 2.2 to 3.1% of
       amplitude, ahead of any swap in the comparator.
     - high
     - One detector is shared in time between lo_p and lo_n through equal taps and matched switches, and
       every comparison runs in both orders through a hold, so the comparator's offset and the hold's
       pedestal cancel in the mean of two searches (0 to -0.25 mV for 5 mV planted). The path's own
       mismatch is still 4.03% at three sigma (row 8).
     - comparator_search_mean at four corners (benches/comparator.sp); detector_path_mismatch; `tools/loop_yield.py` with the
       path's mismatch drawn.
   * - 3
     - A hill climb on vcd cannot resolve its steps near the flat peak, and an offset stops it at once or
       drives it to a rail.
     - high
     - The logic seeks the code where the outputs 16 codes either side are equal, in both orders, averaged.
       The DAC's step is vdd/256, so the chord is 6.25% of vdd either side (row 7).
     - cal_tank and cal_output at typical; aegle_cal's cal_bench row, whose model has a 1% offset.
   * - 4
     - A 10 uA string has at least 22.5 kohm of output resistance, so a 32-code step needs several
       hundred ns and a full calibration about 11.6 us; a full calibration in ngspice would take an hour or
       more a corner.
     - high
     - The waits come from the dac bench at slow_hot (271 ns into the balun's network), and the full
       calibration takes 25.6 us in the logic's testbench, past the 16 us budget (row 9). CI runs a short
       calibration at typical, the last decision of each search from preset codes; `make calibrate` runs
       the full one.
     - cal rows at typical; aegle_cal's cal_time row (pending).
   * - 5
     - One calibration at power-up does not cover the band: with the table's setting the amplitude error
       spans 7.3 to 8.0% over 2.402 to 2.480 GHz.
     - medium
     - The radio raises cal_start after every channel change. On the model at slow the loop calibrated at
       each of 2.402, 2.441 and 2.480 GHz keeps the amplitude error within 0.5% of zero, nominal.
     - `tools/loop_yield.py` (doc/records.md); the calibrated rows at the band's edges on transistors are
       pending.
   * - 6
     - Amplitude balance, not the least phase error, sets vcb, and the two zeros lie apart: on the model
       at slow the loop moves the phase error from +0.26 to +1.14 deg at 2.402 GHz, and with 0.5% inductor
       matching the phase yield falls from 82.9 to 72.5% there and from 77.6 to 72.2% at 2.441 GHz.
     - medium
     - The loop cannot measure phase, and the joint yield favours amplitude balance everywhere: with the
       table's setting the amplitude row alone passes 67% of the dies at 2.402 GHz and none at 2.441 and
       2.480 GHz, against 99 to 100% with the loop. The rule stands; the phase spread is the inductors'.
     - `tools/loop_yield.py` at 0.1, 0.2 and 0.5% (doc/records.md).
   * - 7
     - The varactor's C-V bends at its knee, so the lo2x output is steeper below its peak than above it,
       and a chord's midpoint lies above the peak by more as the chord widens: on the model at slow,
       12.5% of vdd either side put the lo2x tank 1.9% low at 2.402 GHz.
     - medium
     - 16 codes of the vdd/256 DAC, 6.25% of vdd, which the model puts at -0.95% there (3.1% of vdd gives
       -0.62% but half the difference a code against the comparator's offset).
     - cal_tank at typical; doc/failures.md.
   * - 8
     - The shared detector path's residual mismatch was budgeted at 0.5% at three sigma, but within 5 fF
       of load each 7.9 fF tap has 0.43% sigma, and the switches' rectified DC adds to it: 4.03% at three
       sigma over 30 samples at typical.
     - high
     - Not met. The budget needs taps that load each net by more than 5 fF, or a trim of the path; the
       model's yield with the measured 4.03% is in doc/records.md.
     - detector_path_mismatch (pending).
   * - 9
     - The full calibration takes 25.6 us against 16 us, because the vcb DAC's 30 kohm into about 6 pF
       settles with 271 ns.
     - medium
     - Not met. A buffer on each string is the fix; the short calibration in CI is not affected.
     - aegle_cal's cal_time (pending).
