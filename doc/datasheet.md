# AEGLE datasheet

AEGLE turns the single-ended 2.4 GHz output of an on-chip parametric divider into a balanced LO (lo_p,
lo_n) and returns 4.8 GHz (lo2x) to the divider's feedback input. It is built on IHP SG13G2 with thin-oxide
devices only and runs from one supply of 0.81 to 0.99 V over -20 to 85 C. A static pin selects full or
low-power bias. The balun is one common-source NMOS with tuned tanks at its drain and source, the doubler is
a push-push pair into a 4.8 GHz tank, and two analog pins tune the tanks with MOS varactors.

Unless a figure says otherwise it comes from the extracted core (the balun and doubler, drawn), with the
bias, the tuning network, the inductors and the routes outside the core as schematics, and each table names
the run that made it. The corners are typical (tt, 0.9 V, 27 C), slow (ss, 0.81 V, -20 C), slow_hot (ss,
0.81 V, 85 C) and fast (ff, 0.99 V, 85 C), with the passives at wcs for the slow corners and bcs for fast.
The source is 2.4 GHz at -10 dBm available from 50 ohm, each LO output carries 50 fF, and lo2x carries
150 fF in series with 40 ohm (the divider's pump port).

The tuning table, its curve and the table of both modes come from the circuit as it stands. The port
impedances, the other curves, the yield and the noise predate the calibration loop's blocks (3.3 fF on
each LO net and on lo2x with the loop off) and the balun's 0.9 pF varactor tap, offset tracker and L_S of
4.8 nH, and each names the commit of the circuit it was run on. At the table of that time the loop's
blocks moved the amplitude imbalance at slow in full mode from 3.51% (the lo bench at commit f221a73) to
3.91% (the CI runs of commits a88860f and d8df5dd). The README's results table gives the last CI run and
its calibrated-mode rows, and the loop is described in the README, "Calibrated mode".

In table mode lp is a static pin and vcb and vcd are analog. The calibration loop's logic is in rtl/, with
its own testbench and reset test (README, "Calibrated mode").

## Ports

| Port | Type | Function | Impedance |
|---|---|---|---|
| vdd, vss | supply | 0.81 to 0.99 V, nominal 0.9 V | |
| rf_in | input | 2.4 GHz from the divider, AC-coupled inside by 2 pF | 24.8 - j6.1 ohm at 2.441 GHz (24.9 - j13.9 at 2.402, 24.9 + j1.6 at 2.480), typical, small signal |
| lo_p | output | 2.4 GHz LO, in phase with rf_in (the source tank) | 228 + j55 ohm at 2.4 GHz, typical, small signal |
| lo_n | output | 2.4 GHz LO, in antiphase (the drain tank) | 500 + j225 ohm at 2.4 GHz, typical, small signal |
| lo2x | output | 4.8 GHz to the divider | 511 ohm at 4.8 GHz with the divider's load in place, typical |
| vcb | analog input | tunes both balun tanks, 0 V to vdd | a 2 kohm and 0.5 pF filter into varactor gates, no DC current |
| vcd | analog input | tunes the doubler tank, 0 V to vdd | as vcb |
| lp | static input | 0 V full bias, vdd low-power bias | CMOS gates only |

The impedances are from the model bench's small-signal runs at the table's pins (commit c150250), each with
everything else connected. The testbenches drive vcb and vcd through 10 kohm and lp through 1 kohm.

## Both modes

The whole circuit from power-up with the pins at the tuning table's values: the lo bench in the CI run of
commit 661805d (`.ci/run` in a fresh clone; `signoff run signoff/aegle.toml`, extracted core). Errors are
lo_p against lo_n.

| Corner | 4.8 GHz, full | 4.8 GHz, low | Power, full | Power, low | Phase error, full | Phase error, low | Amplitude error, full | Amplitude error, low | Rejection, full | Rejection, low |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 266.3 mV | 114.0 mV | 902.2 uW | 468.5 uW | +0.92 deg | +3.00 deg | -0.93% | -2.17% | 36.3 dB | 36.4 dB |
| slow | 218.8 mV | 94.5 mV | 637.4 uW | 385.9 uW | +1.73 deg | +3.82 deg | -1.74% | -5.13% | 32.6 dB | 34.2 dB |
| slow_hot | 205.6 mV | 77.0 mV | 681.7 uW | 354.6 uW | +0.76 deg | +3.17 deg | +0.05% | -2.70% | 34.9 dB | 37.7 dB |
| fast | 310.5 mV | 136.0 mV | 1239.5 uW | 593.3 uW | +0.66 deg | +2.75 deg | +2.50% | +1.59% | 38.2 dB | 37.7 dB |

The specification asks for at least 150 mV (full) and 60 mV (low power) at the worst corner, at most 1.0 mW
and 0.5 mW at typical, phase and amplitude imbalance within 5 deg and 4% in full mode, and 25 dB of
rejection of 2.4, 7.2 and 9.6 GHz. The LO outputs swing 273.6 to 326.0 mV in full mode and 248.2 to 295.5 mV
in low power. The line that binds the rejection is 9.6 GHz at slow and slow_hot and 7.2 GHz at typical in
full mode, 2.4 GHz at fast, and 7.2 GHz at every corner in low power. Low-power mode has no imbalance row,
and its amplitude error at slow, -5.13%, lies beyond the full mode's 4%. doc/records.md gives the same bench
at the nine other corners of the specification's ranges. The README's results table holds the figures of the
last CI run.

## Tuning table

circuit/tuning.csv, written by `make tune` at commit c8e53cc from the trim search on the extracted core, at
the four CI corners and the nine others of the specification's ranges (doc/records.md, "Trim search at
thirteen corners"). The values are shares of vdd, and the errors are lo_p against lo_n at the search's
optimum.

| Corner | vcb, full | vcd, full | Phase error, full | Amplitude error, full | vcb, low | vcd, low | Phase error, low | Amplitude error, low |
|---|---|---|---|---|---|---|---|---|
| typical (tt, 0.9 V, 27 C) | 38.13% | 32.40% | +0.93 deg | -0.93% | 38.46% | 31.55% | +3.01 deg | -2.17% |
| slow (ss, 0.81 V, -20 C) | 35.86% | 39.69% | +1.74 deg | -1.75% | 45.93% | 40.07% | +3.82 deg | -5.12% |
| slow_hot (ss, 0.81 V, 85 C) | 25.45% | 30.28% | +0.77 deg | +0.05% | 30.75% | 30.48% | +3.18 deg | -2.70% |
| fast (ff, 0.99 V, 85 C) | 43.13% | 33.86% | +0.66 deg | +2.50% | 39.68% | 33.39% | +2.75 deg | +1.58% |
| ss_099_cold (ss, 0.99 V, -20 C) | 27.97% | 32.77% | +0.77 deg | -0.75% | 36.41% | 32.99% | +2.91 deg | -4.37% |
| ss_099_hot (ss, 0.99 V, 85 C) | 27.34% | 25.15% | +0.00 deg | -1.98% | 23.45% | 25.47% | +1.99 deg | -1.58% |
| tt_081_cold (tt, 0.81 V, -20 C) | 46.06% | 38.71% | +2.05 deg | -2.11% | 46.17% | 38.06% | +3.98 deg | -3.20% |
| tt_081_hot (tt, 0.81 V, 85 C) | 37.48% | 30.15% | +1.25 deg | -0.03% | 37.60% | 29.67% | +3.35 deg | -1.56% |
| tt_099_cold (tt, 0.99 V, -20 C) | 37.67% | 32.70% | +1.03 deg | -1.72% | 37.93% | 32.10% | +2.97 deg | -2.71% |
| tt_099_hot (tt, 0.99 V, 85 C) | 29.72% | 25.86% | +0.00 deg | +0.62% | 30.85% | 24.74% | +2.09 deg | -1.04% |
| ff_081_cold (ff, 0.81 V, -20 C) | 50.61% | 42.84% | +3.02 deg | +1.23% | 48.96% | 41.62% | +5.06 deg | +0.09% |
| ff_081_hot (ff, 0.81 V, 85 C) | 51.10% | 38.05% | +1.99 deg | +2.20% | 46.70% | 37.63% | +4.07 deg | +1.11% |
| ff_099_cold (ff, 0.99 V, -20 C) | 42.24% | 37.54% | +1.95 deg | +1.66% | 40.82% | 36.69% | +4.00 deg | +0.61% |

vcb is the setting of least phase imbalance: the zero of the phase error, or its least magnitude where it
keeps its sign, which is the case at eleven of the thirteen corners. Zeros within 0.2 deg of each other
count as equal, and the one nearest the middle of the pin is taken. The amplitude error takes no part in
the choice; in full mode it lies within -2.11% and +2.50% there, inside the specification's 4%. Low-power
mode has no imbalance row, and its amplitude error reaches -5.12% at slow. vcd is the peak of the 4.8 GHz
amplitude. The tank error of the specification's vcd row is the distance from 4.8 GHz of the frequency
where the lo2x tank's small-signal impedance is real, with the drive off at the operating point, at that
vcd. It is at most 0.55% (tt_099_cold, full mode; 0.41% at typical, 0.22% at slow, 0.07% at slow_hot and
0.02% at fast), and the same tank read under drive agrees within 0.4%.

Each row holds at its own supply and temperature. The radio applies the row of the die's present process,
supply and temperature, and changes it when they move.

![Phase and amplitude error over vcb](curves/tuning.png)

The coarse scans and settled runs of that search at the four CI corners, full mode. The phase error's dip
reaches zero at none of them, and vcb sits at its least magnitude; at ss and tt at 0.99 V and 85 C the dip
crosses zero twice (doc/records.md).

![Tank resonances over their pins](curves/tanks.png)

Small-signal resonances over each pin, where each tank's impedance is real (`make record-tanks`, commit
2455e14, before the balun's 0.9 pF taps). The balun tanks cover 2.23 to 2.70 GHz and the doubler tank 4.58 to
5.08 GHz over the four corners. The balun tanks cross 2.4 GHz between 25 and 50% of their pin, but for the
source tank at fast (between 50 and 75%), and the doubler tank crosses 4.8 GHz between 25 and 50% of vcd at
every corner, with at least 1% to spare at either end of vcd.

## Curves

![Doubler conversion](curves/doubler.png)

The doubler pair alone with its drains held at vdd (`make record-doubler`, commit 2455e14 with the records
uncommitted). The 4.8 GHz current over the DC current rises from 0.43 to 0.71 at 100 mV a gate to 0.90 to
1.04 at 300 mV.

![Output spectrum](curves/spectrum.png)

lo2x at typical in full mode (`make record-spectrum`, commit 2455e14 with the records uncommitted). The
7.2 GHz line is the worst at 35.7 dB below 4.8 GHz, 9.6 GHz is 37.3 dB below and 2.4 GHz 38.6 dB. With the
lo2x varactor on its old coupling the 9.6 GHz line was 28.6 dB below.

![Outputs over drive level](curves/drive.png)

-16 to -4 dBm at typical (`make record-drive`, commit 2455e14 with the records uncommitted). The rows are
set at -10 dBm. Above -8 dBm the phase imbalance grows fast (3.5 deg at -6 dBm), and from -6 dBm the largest
gate-source or gate-drain voltage of M1 and the pair (1.69 V, and 1.94 V at -4 dBm) exceeds the kit's
1.65 V rating, so the drive must stay at or below -8 dBm. At -4 dBm the rejection falls to 26.7 dB. Below
-10 dBm the 4.8 GHz output falls to 153.4 mV in full mode and 55.7 mV in low power at -12 dBm, under the
specification's 60 mV in low power.

![Across the band](curves/band.png)

2.402, 2.441 and 2.480 GHz with the table's 2.4 GHz settings, full mode (`make record-band`, commit cd60f7a
with the records uncommitted, before the balun's 0.9 pF taps). The phase error stays within 0.7 deg and the
4.8 GHz amplitude within 11%, but the amplitude error reaches 6.0% at 2.48 GHz at typical (4.7% at slow_hot),
beyond the 4% that the specification holds after tuning at 2.4 GHz. A channel at the top of the band needs vcb
set for that channel.

## Model, yield and noise

The harmonic model (aegle/model.py) is fitted from block runs at each corner and predicts the rejection
within 1 dB of the whole circuit at every corner (the model bench at commit c150250, doc/records.md). It
reads the balance less well. At slow it put the amplitude error at -2.60% where the circuit gave -3.46%,
and at slow_hot at +3.82% against +3.52% (the model bench at commit 59acd17, the earlier balun).

The yield is therefore centred on the whole circuit. `make yield` starts each sample from the circuit's
figures in the model bench's own run at the corner and mode, adds the change that one draw of the four
inductors makes on the model, and adds a Gaussian draw of the transistor and capacitor spread. That spread
is taken from the mismatch samples with matched inductors at slow in full mode. The other three have no such
record, so the tool takes the spread of the record with 0.1% inductor draws less the model's inductor part,
which assumes that the model's inductor spread is right.

The table below, its amplitude errors and its yields belong to the tuning table as it stood before the
calibration loop's blocks and the balun's 0.9 pF taps, when the trim search held the amplitude error near
the edge of the 4% row, so the amplitude row set the yield. The present table's amplitude errors at these
corners are -1.75% (slow) and +0.05% (slow_hot) in full mode, and -5.12% and -2.70% in low power
("Tuning table"); `make yield` and `make mismatch` have not been run on it. At 0.1% inductor matching, one
sigma, on the earlier table:

| Corner | Mode | Amplitude error, circuit | Amplitude yield, model | Amplitude yield, records | Phase yield, model | Phase yield, records |
|---|---|---|---|---|---|---|
| slow | full | -3.52% | 78.8% | 82.9% (169 of 200) | 100.0% | 100.0% (200 of 200) |
| slow | low | -3.50% | 79.6% | 72.9% (22 of 30) | 99.8% | 99.3% (30 of 30) |
| slow_hot | full | +3.49% | 70.3% | 74.5% (21 of 30) | 100.0% | 100.0% (30 of 30) |
| slow_hot | low | -3.49% | 87.2% | 80.8% (25 of 30) | 100.0% | 100.0% (30 of 30) |

![Yield against inductor matching](curves/yield.png)

The circuit's errors and the model's yields are from `make yield` at commit a282443 (1000 samples a point,
seed 1), and the records from `make mismatch` at commit 8683c5d, extracted core. Each record's yield is a
Gaussian of its samples' mean and sigma, with the number of samples inside the row. At 0.2 and 0.5% matching
all four rows hold for 63 to 72% and 48 to 55% of dies. For 99.9% on the phase row the balun tanks'
inductors must match to 0.194% one sigma at slow and 0.219% at slow_hot in full mode (0.068% and 0.149% in
low power, where the phase sits at +2.44 and +1.18 deg). With matched inductors the slow samples still give a
Gaussian yield of 97.6% on the amplitude row (`make mismatch-bare` at commit 8683c5d), so no inductor matching
reaches 99.9% at that table. A die that needs more must set its own vcb.

The doubler adds a phase-noise floor of -154.0 to -157.1 dBc/Hz in full mode and -146.6 to -151.8 dBc/Hz in
low power at lo2x. This is an estimate from `.noise` at the operating point (`make noise` at commit 420f9f3),
not a periodic noise analysis, and it leaves out the pair's cyclostationary noise and the noise that it
converts from 2.4 GHz (doc/records.md). An input quieter than that floor less 6 dB is masked by the doubler.

## Layout

![The drawn core](aegle_core.png)

The core is 56.00 x 148.92 um (8340 um2 from the layout script's outline; signoff reports 8351.8 um2), DRC
clean and LVS matched in signoff/aegle_core.toml. The inductors (15, 4.5, 4.8 and 3.3 nH, Q of 10) sit outside
it, and their matching sets most of the balance's spread (doc/records.md).
