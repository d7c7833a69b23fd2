# Records

These records come from make targets and runs that CI does not make, copied from what each run printed.
Each table names its run and says whether the core was extracted. The first part holds the records of
the circuit as drawn, whose core every run of signoff/aegle.toml simulates from its extraction (with the
bias, tuning network, inductors and outside wiring as schematics). The second part keeps the earlier
records of the schematic, which the design notes in doc/failures.md refer to. Each section names the commit
it ran at; those before commit c8e53cc ran on the balun before its 0.9 pF varactor taps, the offset tracker
on lo_n and L_S of 4.8 nH.

# The drawn circuit

## Trim search at thirteen corners

`make tune` at commit c8e53cc, extracted core (`signoff sim records/corners.toml tune --corner` with the
four CI corners and the nine others of the specification's ranges, `--at lp=0,1 --samples 0`), which wrote
circuit/tuning.csv. The nine are ss, tt and ff at 0.81 and 0.99 V and -20 and 85 C that CI leaves out
(records/corners.toml, passives at wcs for ss and bcs for ff). vcb is set for the least phase imbalance
alone and vcd for the peak of the 4.8 GHz output. Shares are of vdd. The tank is the lo2x tank's
small-signal resonance against 4.8 GHz at the vcd of peak output, where its impedance is real; the branch is
the lo2x varactor branch alone there, small-signal, and what the settled run's swing adds to it. Drift is
the largest distance of a slow node from its operating point over the settled runs. The CPU time is on one
thread, with all 26 searches sharing eight cores.

| Corner | Mode | vcb | vcd | Phase error | Amplitude error | 4.8 GHz | Tank | Branch, shift | Drift | CPU | Runs (settled) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | full | 38.13% | 32.40% | +0.93 deg | -0.93% | 266.3 mV | -0.41% | 120.4 fF, -1.12 fF | 0.21 mV | 541 s | 29 (1) |
| typical | low | 38.46% | 31.55% | +3.01 deg | -2.17% | 114.0 mV | -0.15% | 119.0 fF, -0.21 fF | 0.12 mV | 525 s | 29 (1) |
| slow | full | 35.86% | 39.69% | +1.74 deg | -1.75% | 218.7 mV | +0.22% | 114.2 fF, +0.79 fF | 0.28 mV | 606 s | 34 (1) |
| slow | low | 45.93% | 40.07% | +3.82 deg | -5.12% | 94.5 mV | +0.07% | 115.3 fF, +0.06 fF | 0.18 mV | 599 s | 34 (1) |
| slow_hot | full | 25.45% | 30.28% | +0.77 deg | +0.05% | 205.6 mV | +0.07% | 115.2 fF, +0.19 fF | 0.17 mV | 533 s | 29 (1) |
| slow_hot | low | 30.75% | 30.48% | +3.18 deg | -2.70% | 77.0 mV | +0.04% | 115.6 fF, +0.03 fF | 0.16 mV | 514 s | 29 (1) |
| fast | full | 43.13% | 33.86% | +0.66 deg | +2.50% | 310.5 mV | -0.02% | 120.0 fF, -0.07 fF | 0.20 mV | 581 s | 34 (1) |
| fast | low | 39.68% | 33.39% | +2.75 deg | +1.58% | 136.0 mV | +0.06% | 119.9 fF, +0.02 fF | 0.12 mV | 656 s | 39 (1) |
| ss_099_cold | full | 27.97% | 32.77% | +0.77 deg | -0.75% | 267.4 mV | +0.19% | 115.3 fF, +0.75 fF | 0.39 mV | 598 s | 34 (1) |
| ss_099_cold | low | 36.41% | 32.99% | +2.91 deg | -4.37% | 125.3 mV | +0.10% | 116.1 fF, +0.02 fF | 0.18 mV | 586 s | 34 (1) |
| ss_099_hot | full | 27.34% | 25.15% | +0.00 deg | -1.98% | 249.8 mV | +0.06% | 116.2 fF, +0.11 fF | 0.24 mV | 592 s | 34 (1) |
| ss_099_hot | low | 23.45% | 25.48% | +1.99 deg | -1.58% | 106.2 mV | -0.02% | 117.0 fF, -0.03 fF | 0.16 mV | 502 s | 29 (1) |
| tt_081_cold | full | 46.06% | 38.71% | +2.05 deg | -2.11% | 236.8 mV | -0.38% | 119.6 fF, -1.23 fF | 0.20 mV | 588 s | 34 (1) |
| tt_081_cold | low | 46.17% | 38.06% | +3.98 deg | -3.20% | 103.6 mV | -0.15% | 118.4 fF, -0.25 fF | 0.12 mV | 570 s | 34 (1) |
| tt_081_hot | full | 37.48% | 30.15% | +1.25 deg | -0.03% | 229.9 mV | -0.22% | 118.7 fF, -0.63 fF | 0.18 mV | 518 s | 29 (1) |
| tt_081_hot | low | 37.60% | 29.67% | +3.35 deg | -1.56% | 89.3 mV | -0.08% | 118.1 fF, -0.08 fF | 0.11 mV | 568 s | 34 (1) |
| tt_099_cold | full | 37.67% | 32.70% | +1.03 deg | -1.72% | 290.1 mV | -0.55% | 121.7 fF, -1.66 fF | 0.23 mV | 510 s | 29 (1) |
| tt_099_cold | low | 37.93% | 32.10% | +2.97 deg | -2.71% | 136.2 mV | -0.32% | 120.5 fF, -0.42 fF | 0.15 mV | 494 s | 29 (1) |
| tt_099_hot | full | 29.72% | 25.86% | +0.00 deg | +0.62% | 284.9 mV | -0.36% | 120.5 fF, -0.91 fF | 0.22 mV | 815 s | 45 (2) |
| tt_099_hot | low | 30.85% | 24.74% | +2.09 deg | -1.04% | 121.7 mV | -0.04% | 118.9 fF, -0.16 fF | 0.12 mV | 485 s | 29 (1) |
| ff_081_cold | full | 50.61% | 42.84% | +3.02 deg | +1.23% | 254.9 mV | -0.11% | 119.6 fF, -0.17 fF | 0.18 mV | 612 s | 39 (1) |
| ff_081_cold | low | 48.96% | 41.62% | +5.06 deg | +0.09% | 111.7 mV | +0.02% | 119.0 fF, -0.01 fF | 0.12 mV | 615 s | 39 (1) |
| ff_081_hot | full | 51.10% | 38.05% | +1.99 deg | +2.20% | 253.5 mV | -0.03% | 119.1 fF, -0.08 fF | 0.17 mV | 619 s | 39 (1) |
| ff_081_hot | low | 46.70% | 37.63% | +4.07 deg | +1.11% | 101.9 mV | +0.05% | 119.0 fF, +0.02 fF | 0.10 mV | 610 s | 39 (1) |
| ff_099_cold | full | 42.24% | 37.54% | +1.95 deg | +1.66% | 309.1 mV | -0.12% | 120.6 fF, -0.14 fF | 0.21 mV | 608 s | 39 (1) |
| ff_099_cold | low | 40.82% | 36.69% | +4.00 deg | +0.61% | 145.0 mV | -0.02% | 120.3 fF, -0.01 fF | 0.14 mV | 613 s | 39 (1) |

In full mode the amplitude error at the least phase imbalance lies within -2.11% (tt_081_cold) and +2.50%
(fast), inside the specification's 4% at all thirteen corners (tune_amplitude), and the phase imbalance
there is at most 3.02 deg (ff_081_cold). Low-power mode, which the specification's imbalance rows leave
out, reaches -5.12% at slow and -4.37% at ss_099_cold, with up to 5.06 deg at ff_081_cold. vcb spans
23.4 to 51.1% and vcd 24.7 to 42.8%. vcd_tank, tune_steady, table_phase and table_amplitude are met at
every entry. lo2x_varactor_drive misses at tt_099_cold in full mode, 1.66 fF against 1.5 fF (listed in
signoff/pending). signoff judged every row of this run over both modes, so its lines for
tune_amplitude and the _low rows mix the modes; the figures above are read per mode from each search.

The coarse scans (15 ns after the drive, the first nine rows of each search's runs.csv), full mode, phase
error and amplitude error for vcb of 10 to 90% of vdd:

| Corner | 10% | 20% | 30% | 40% | 50% | 60% | 70% | 80% | 90% |
|---|---|---|---|---|---|---|---|---|---|
| typical | +3.52 | +2.32 | +1.19 | +0.83 | +1.78 | +2.72 | +3.11 | +3.29 | +3.40 deg |
| amplitude error | +6.70 | +5.35 | +1.90 | -1.50 | -2.83 | -2.74 | -2.64 | -2.60 | -2.59% |
| slow | +2.87 | +2.42 | +1.80 | +1.73 | +1.98 | +3.10 | +4.21 | +4.66 | +4.82 deg |
| amplitude error | +3.14 | +2.56 | +0.21 | -3.06 | -5.05 | -5.06 | -4.09 | -3.60 | -3.42% |
| slow_hot | +1.33 | +0.87 | +0.84 | +1.28 | +2.22 | +3.24 | +3.84 | +4.12 | +4.26 deg |
| amplitude error | +3.27 | +1.45 | -1.36 | -3.65 | -4.47 | -4.13 | -3.71 | -3.49 | -3.38% |
| fast | +3.78 | +2.64 | +1.35 | +0.69 | +0.72 | +0.84 | +0.93 | +1.00 | +1.05 deg |
| amplitude error | +6.98 | +6.31 | +4.73 | +2.80 | +1.62 | +1.04 | +0.69 | +0.47 | +0.31% |
| ss_099_cold | +1.91 | +1.12 | +0.77 | +1.13 | +2.45 | +3.69 | +4.07 | +4.20 | +4.27 deg |
| amplitude error | +3.70 | +2.25 | -1.63 | -4.54 | -4.76 | -3.67 | -3.26 | -3.13 | -3.06% |
| ss_099_hot | +0.10 | -0.30 | +0.11 | +1.18 | +2.47 | +3.15 | +3.43 | +3.56 | +3.64 deg |
| amplitude error | +3.56 | +0.65 | -2.74 | -4.34 | -4.03 | -3.56 | -3.36 | -3.27 | -3.21% |
| tt_081_cold | +5.01 | +4.24 | +3.03 | +2.11 | +2.00 | +3.12 | +3.91 | +4.21 | +4.34 deg |
| amplitude error | +6.17 | +5.62 | +3.22 | -0.43 | -2.94 | -3.31 | -2.97 | -2.82 | -2.76% |
| tt_081_hot | +3.18 | +2.22 | +1.42 | +1.21 | +1.86 | +2.61 | +3.04 | +3.26 | +3.39 deg |
| amplitude error | +6.22 | +4.75 | +2.03 | -0.69 | -2.13 | -2.41 | -2.42 | -2.42 | -2.43% |
| tt_099_cold | +4.01 | +2.67 | +1.30 | +0.92 | +2.27 | +3.15 | +3.44 | +3.56 | +3.63 deg |
| amplitude error | +6.72 | +5.45 | +1.29 | -2.43 | -3.12 | -2.75 | -2.63 | -2.59 | -2.57% |
| tt_099_hot | +1.80 | +0.55 | -0.06 | +0.55 | +1.56 | +2.07 | +2.31 | +2.45 | +2.54 deg |
| amplitude error | +6.88 | +4.32 | +0.48 | -2.00 | -2.47 | -2.49 | -2.50 | -2.52 | -2.52% |
| ff_081_cold | +6.38 | +5.91 | +4.90 | +3.64 | +2.93 | +3.17 | +3.40 | +3.52 | +3.59 deg |
| amplitude error | +6.08 | +5.98 | +4.91 | +2.97 | +1.18 | +0.21 | -0.18 | -0.38 | -0.52% |
| ff_081_hot | +4.87 | +4.13 | +3.17 | +2.29 | +2.00 | +2.06 | +2.15 | +2.22 | +2.28 deg |
| amplitude error | +6.16 | +5.81 | +4.85 | +3.50 | +2.17 | +1.38 | +0.93 | +0.65 | +0.46% |
| ff_099_cold | +5.59 | +4.66 | +3.12 | +1.91 | +2.10 | +2.36 | +2.49 | +2.56 | +2.61 deg |
| amplitude error | +6.48 | +6.24 | +4.31 | +1.96 | +0.57 | +0.09 | -0.15 | -0.30 | -0.40% |

At eleven corners the phase error keeps its sign and has one minimum, and vcb sits at it (zero phase
slope in the search's figures). At ss_099_hot and tt_099_hot it crosses zero twice: at ss near 13 and 27%
of vdd, 0.3 deg deep between them, and at tt near 28 and 34%, where it dips only 0.06 deg below zero in
the local fits. At ss the search tabled the zero nearer the middle of the pin. At tt the settled run at
the second zero read +0.07 deg, which moved that zero out of its fit, and the search refined the first.
In the coarse scans both zeros of each corner meet the amplitude row.

## Whole circuit at the corners outside CI

`make corners` at commit 661805d (`signoff sim records/corners.toml lo --corner` with the nine corners
above, `--at lp=0,1 --samples 0 -j 8`), the lo bench at the table's pins, extracted core. Errors are lo_p
against lo_n; the LO swing is the smaller of the two outputs; the CPU time is on one thread, eight runs at
once.

| Corner | Mode | Phase error | Amplitude error | 4.8 GHz | LO swing | Rejection | Power | Drift | Gate oxide | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_099_cold | full | +0.76 deg | -0.74% | 267.4 mV | 288.4 mV | 31.6 dB | 924.8 uW | 0.39 mV | 1.23 V | 142 s |
| ss_099_cold | low | +2.90 deg | -4.38% | 125.3 mV | 262.1 mV | 35.1 dB | 543.9 uW | 0.18 mV | 1.23 V | 134 s |
| ss_099_hot | full | -0.02 deg | -1.98% | 249.8 mV | 300.4 mV | 33.6 dB | 1030.9 uW | 0.24 mV | 1.25 V | 138 s |
| ss_099_hot | low | +1.99 deg | -1.58% | 106.2 mV | 270.8 mV | 38.0 dB | 508.6 uW | 0.16 mV | 1.27 V | 130 s |
| tt_081_cold | full | +2.04 deg | -2.11% | 236.8 mV | 292.4 mV | 35.5 dB | 703.6 uW | 0.20 mV | 1.14 V | 145 s |
| tt_081_cold | low | +3.97 deg | -3.20% | 103.6 mV | 267.5 mV | 35.5 dB | 387.3 uW | 0.12 mV | 1.15 V | 131 s |
| tt_081_hot | full | +1.25 deg | -0.03% | 229.9 mV | 304.4 mV | 37.9 dB | 771.0 uW | 0.18 mV | 1.17 V | 134 s |
| tt_081_hot | low | +3.35 deg | -1.55% | 89.3 mV | 275.4 mV | 37.3 dB | 388.3 uW | 0.11 mV | 1.19 V | 128 s |
| tt_099_cold | full | +1.02 deg | -1.72% | 290.1 mV | 309.1 mV | 35.6 dB | 1025.8 uW | 0.23 mV | 1.33 V | 152 s |
| tt_099_cold | low | +2.96 deg | -2.71% | 136.2 mV | 281.7 mV | 35.8 dB | 556.1 uW | 0.15 mV | 1.34 V | 151 s |
| tt_099_hot | full | -0.01 deg | +0.62% | 284.9 mV | 324.3 mV | 37.4 dB | 1138.1 uW | 0.21 mV | 1.36 V | 159 s |
| tt_099_hot | low | +2.08 deg | -1.03% | 121.7 mV | 292.3 mV | 37.5 dB | 564.2 uW | 0.12 mV | 1.38 V | 147 s |
| ff_081_cold | full | +3.02 deg | +1.23% | 254.8 mV | 294.6 mV | 36.5 dB | 728.1 uW | 0.18 mV | 1.18 V | 139 s |
| ff_081_cold | low | +5.06 deg | +0.09% | 111.7 mV | 269.3 mV | 36.8 dB | 380.5 uW | 0.12 mV | 1.20 V | 146 s |
| ff_081_hot | full | +1.99 deg | +2.21% | 253.5 mV | 307.7 mV | 38.0 dB | 840.1 uW | 0.17 mV | 1.20 V | 139 s |
| ff_081_hot | low | +4.07 deg | +1.12% | 101.9 mV | 279.5 mV | 37.1 dB | 406.4 uW | 0.10 mV | 1.23 V | 147 s |
| ff_099_cold | full | +1.95 deg | +1.66% | 309.1 mV | 310.2 mV | 36.2 dB | 1060.3 uW | 0.21 mV | 1.37 V | 126 s |
| ff_099_cold | low | +4.00 deg | +0.62% | 145.0 mV | 282.7 mV | 36.6 dB | 548.4 uW | 0.14 mV | 1.38 V | 126 s |

In full mode every row that the specification sets at every corner holds at all nine: phase imbalance at
most 3.02 deg, amplitude imbalance at most 2.21%, rejection at least 31.6 dB (9.6 GHz at ss_099_cold),
4.8 GHz at least 229.9 mV in full mode and 89.3 mV in low power, gate voltages at most 1.38 V and
drain-source at most 1.62 V. The power rows are set at typical only; at 0.99 V the supply power reaches
1138.1 uW in full mode and 564.2 uW in low power (tt_099_hot). As in the searches, signoff's own lines for
this run judge each mode's rows over both modes.

## Trim search before the 0.9 pF tap

`make tune` at commit 807c860, extracted core (`signoff sim signoff/aegle.toml tune --corner
typical,slow,slow_hot,fast --at lp=0,1`), which wrote circuit/tuning.csv. Shares are of vdd. The slopes are
of the phase and amplitude errors over vcb at the optimum. The tank is the lo2x tank's small-signal
resonance against 4.8 GHz at the vcd of peak output, taken where its impedance is real (the row vcd_tank),
with the peak of its magnitude beside it. Under drive is the same tank read from the phase of lo2x against
the pair's drive in a settled run, at the vcd of that run (the old table's, in this run) and turned into
a frequency through the small-signal phase slope. The branch is the lo2x varactor branch alone at the vcd of
peak output, small-signal, and what the settled run's own 4.8 GHz swing adds to it. Drift is the largest
distance of a slow node from its operating point over the settled runs. The CPU time is on one thread,
eight searches at once on eight cores.

| Corner | Mode | vcb | vcd | Phase error | Amplitude imbalance | Phase slope | Amplitude slope | 4.8 GHz | Tank | Tank, peak of abs(Z) | Under drive | Branch, shift | Drift | CPU | Runs (settled) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | full | 35.35% | 32.70% | +0.00 deg | 1.47% | -21.0 deg/V | -0.060 %/mV | 250.9 mV | -0.573% | -0.350% | -0.124% at 30.94% | 124.8 fF, -1.10 fF | 0.15 mV | 274 s | 29 (1) |
| typical | low | 42.72% | 31.53% | +0.73 deg | 3.50% | -18.4 deg/V | -0.056 %/mV | 112.9 mV | -0.224% | -0.025% | +0.069% at 31.13% | 122.8 fF, -0.24 fF | 0.20 mV | 262 s | 29 (1) |
| slow | full | 45.89% | 40.07% | +0.25 deg | 3.50% | -10.0 deg/V | -0.075 %/mV | 212.5 mV | +0.066% | +0.275% | +0.563% at 37.55% | 118.6 fF, +0.50 fF | 0.28 mV | 377 s | 35 (2) |
| slow | low | 44.39% | 40.30% | +2.44 deg | 3.50% | -15.6 deg/V | -0.082 %/mV | 95.2 mV | -0.013% | +0.175% | +0.072% at 40.28% | 119.4 fF, +0.02 fF | 0.27 mV | 262 s | 29 (1) |
| slow_hot | full | 30.18% | 30.77% | -0.09 deg | 3.50% | -16.1 deg/V | -0.060 %/mV | 195.0 mV | -0.068% | +0.150% | +0.085% at 29.42% | 119.6 fF, +0.04 fF | 0.19 mV | 272 s | 29 (1) |
| slow_hot | low | 40.85% | 30.68% | +1.18 deg | 3.50% | -10.0 deg/V | -0.065 %/mV | 76.7 mV | -0.001% | +0.200% | +0.077% at 31.29% | 119.4 fF, +0.02 fF | 0.29 mV | 262 s | 29 (1) |
| fast | full | 31.76% | 33.56% | -0.28 deg | 3.50% | -19.0 deg/V | -0.031 %/mV | 285.2 mV | -0.191% | +0.050% | -0.290% at 33.56% | 124.3 fF, -0.07 fF | 0.14 mV | 391 s | 31 (3) |
| fast | low | 42.94% | 31.05% | +0.01 deg | 1.53% | 0.0 deg/V | -0.035 %/mV | 135.3 mV | +0.001% | +0.200% | -0.056% at 31.05% | 123.4 fF, +0.00 fF | 0.11 mV | 542 s | 47 (4) |

vcd_tank is met at every entry, at most 0.57% (typical, full mode), where the commit before the tap read
1.65% at slow on the peak of abs(Z). The driven and small-signal readings agree within 0.5% wherever the
settled run sat at the vcd of peak output, and slow's +0.56% under drive was read 2.5% of vdd below it,
where the tank sits higher. At typical in full mode the tank lies 0.57% below 4.8 GHz at the output's peak
because the varactors' loss falls as they turn on, so the output keeps rising a little past the tank's
resonance. Where the phase error's zero lies beyond the amplitude row less its 0.5% margin (3.5%), the
search takes the edge of the range that meets it, so six entries sit at 3.50%, and at fast in low-power
mode the phase has a minimum rather than a zero, hence the zero slope.

The coarse scans (15 ns after the drive, the first nine rows of the tune bench's runs.csv) still show two
zeros. In full mode the phase and amplitude errors read, for vcb of 10 to 90% of vdd:

| Corner | 10% | 20% | 30% | 40% | 50% | 60% | 70% | 80% | 90% |
|---|---|---|---|---|---|---|---|---|---|
| typical | +3.79 | +2.68 | +0.81 | -1.07 | -2.02 | -0.11 | +2.11 | +3.05 | +3.46 deg |
| amplitude error | +7.83 | +7.54 | +4.55 | -0.68 | -5.45 | -7.22 | -6.27 | -5.62 | -5.32% |
| slow | +3.99 | +3.49 | +2.10 | +0.46 | -0.43 | -0.49 | +1.66 | +3.98 | +4.90 deg |
| amplitude error | +7.62 | +7.50 | +6.01 | +0.55 | -5.66 | -9.17 | -9.06 | -6.76 | -5.57% |
| slow_hot | +2.37 | +1.22 | -0.26 | -1.19 | -1.25 | +0.15 | +2.24 | +3.53 | +4.13 deg |
| amplitude error | +7.90 | +7.07 | +3.70 | -1.66 | -6.16 | -8.11 | -7.37 | -6.27 | -5.66% |
| fast | +3.06 | +1.70 | -0.08 | -1.78 | -1.74 | -0.59 | +0.17 | +0.62 | +0.91 deg |
| amplitude error | +7.50 | +6.66 | +4.26 | +0.91 | -2.39 | -3.71 | -4.13 | -4.32 | -4.42% |

The first zero, on the falling flank, lies where the amplitudes balance within a few percent, and the
second, near 60%, where lo_p is 7 to 9% below lo_n. The dip between them is the offset's over-correction
where the two tanks straddle 2.4 GHz. The flank is kept rather than the under-correction of the plan,
because on it the amplitude row is met at every corner with the phase error at its zero or within 0.3 deg
of it, and the search can't reach the second zero.

## Whole circuit at the table

`signoff sim signoff/aegle.toml lo --corner typical,slow,slow_hot,fast --at lp=0,1 --samples 0 -j 6` at
commit f221a73 with the table above, extracted core. Phase and amplitude errors are lo_p against lo_n,
drift is the largest distance of a slow node over the window from its value before the drive, and the CPU
time is on one thread with six runs at once.

| Corner | Mode | 4.8 GHz | Supply power | Phase error | Amplitude error | Rejection | 2.4, 7.2, 9.6 GHz below 4.8 GHz | LO swing | Drift | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | full | 250.7 mV | 860.5 uW | +0.01 deg | +1.48% | 35.7 dB | 38.6, 35.7, 37.3 dB | 311.2 mV | 0.19 mV | 69 s |
| typical | low | 112.9 mV | 442.5 uW | +0.73 deg | -3.50% | 36.3 dB | 44.2, 36.3, 41.1 dB | 284.3 mV | 0.20 mV | 66 s |
| slow | full | 212.5 mV | 621.8 uW | +0.25 deg | -3.51% | 32.5 dB | 40.3, 35.6, 32.5 dB | 278.3 mV | 0.30 mV | 72 s |
| slow | low | 95.2 mV | 331.4 uW | +2.44 deg | -3.49% | 37.0 dB | 45.0, 37.0, 38.3 dB | 254.1 mV | 0.26 mV | 67 s |
| slow_hot | full | 195.0 mV | 655.5 uW | -0.09 deg | +3.49% | 34.8 dB | 37.4, 37.4, 34.8 dB | 284.2 mV | 0.20 mV | 68 s |
| slow_hot | low | 76.7 mV | 332.4 uW | +1.18 deg | -3.49% | 38.0 dB | 47.7, 38.0, 39.9 dB | 259.4 mV | 0.29 mV | 65 s |
| fast | full | 285.2 mV | 1206.2 uW | -0.30 deg | +3.46% | 37.1 dB | 37.1, 37.2, 38.3 dB | 327.4 mV | 0.15 mV | 65 s |
| fast | low | 135.2 mV | 590.7 uW | +0.01 deg | -1.53% | 37.5 dB | 45.4, 37.5, 45.2 dB | 298.9 mV | 0.13 mV | 64 s |

With the varactor on its tap the 9.6 GHz line fell by 5 to 9 dB, and the worst rejection in full mode rose
from 28.6 to 32.5 dB (slow, where 9.6 GHz still binds). 7.2 GHz now binds at typical and 2.4 GHz at fast.
The 4.8 GHz output rose 2.7 to 5.2% in full mode and 3.3 to 3.8% in low power, which we take to be the
tap's lower loss (most of the branch's reactance is now in a MIM); no run separated that from the new vcd. Against the aims of at least 10% margin after extraction, amplitude_full has 30% at slow_hot,
amplitude_low 28% at slow_hot, power_low 11.5% at typical, and rejection 7.5 dB at slow.

The largest gate voltage and drain-source voltage over the same windows in full mode, 1.25, 1.05, 1.06
and 1.39 V and 1.52, 1.36, 1.37 and 1.65 V at typical, slow, slow_hot and fast, are the earlier record's
(commit 483f508) to 0.01 V, the largest forward junction voltage is 0.35 V (fast), and in low-power mode
the largest gate voltage is 1.43 V (fast).

## Stability

`signoff sim signoff/aegle.toml quiet --corner typical,slow,slow_hot,fast --at lp=0,1 --samples 0 -j 6`
at commit f221a73 (and the same for ports at commit 239ebc2, below), extracted core, pins from circuit/tuning.csv and the 50 ohm
source. Two runs went at once, each on one thread, and the CPU is ngspice's own for the run. quiet kicks the
circuit at 5.5 us after its 1 ns ramp. The swing is the largest peak-to-peak at lo_p, lo_n and lo2x from 20
to 25 ns after the kick, the decay the least from one 2 ns window to the next from 1 to 9 ns after it, at
the node named with the frequency of its tallest line, and the least kick the smallest peak-to-peak at an
output from 1 to 3 ns after the kick.

| Corner | Mode | Swing | Slowest ring | Decay | Least kick | Largest step | Bias ratio | CPU |
|---|---|---|---|---|---|---|---|---|
| typical | full | 2.27 uV | lo_n, 2.48 GHz | 6.65 dB/ns | 18.8 mV | 2.53 ps | 1.0000 | 42 s |
| typical | low | 1.47 uV | lo_n, 2.42 GHz | 6.39 dB/ns | 29.0 mV | 2.60 ps | 1.0000 | 43 s |
| slow | full | 1.39 uV | lo_n, 2.45 GHz | 6.56 dB/ns | 18.9 mV | 2.50 ps | 1.0000 | 45 s |
| slow | low | 0.88 uV | lo_n, 2.47 GHz | 6.43 dB/ns | 29.2 mV | 2.56 ps | 1.0000 | 44 s |
| slow_hot | full | 1.92 uV | gate, 2.51 GHz | 6.74 dB/ns | 19.7 mV | 2.62 ps | 1.0000 | 45 s |
| slow_hot | low | 1.24 uV | lo_n, 2.44 GHz | 6.52 dB/ns | 29.0 mV | 2.55 ps | 1.0000 | 43 s |
| fast | full | 3.95 uV | lo_n, 2.47 GHz | 6.63 dB/ns | 13.7 mV | 2.61 ps | 1.0000 | 41 s |
| fast | low | 2.61 uV | lo_n, 2.41 GHz | 6.54 dB/ns | 28.3 mV | 2.56 ps | 1.0000 | 42 s |

This table is the same command at commit f221a73, with the lo2x varactor on its tap, the renewed table and
the ring's pacer at 40 GHz (at 30 GHz the low-power run at typical took a 4.01 ps step once the whole-circuit
decks' trtol rose to 50, and the bench refused it). The figures below are those of commit 239ebc2. Its
swings and decays agree with this run within 0.01 uV and 0.01 dB/ns, the ports bench at commit f221a73
(`signoff sim signoff/aegle.toml ports tanks startup --corner typical,slow,slow_hot,fast --samples 0 -j 6`)
gives the same least conductances and gate figures as the table below to 0.05 uS, and `make stability` at
commit 9c2cf5a meets every row, with swings of at most 37.5 uV (fast, open input) and a least decay of
4.83 dB/ns (fast, low power, 10 ohm).

Every run's log names the trapezoidal method after its transient. All eight runs took 295 s of user time
in all, signoff's own included. The earlier quiet took 389 s at typical (`signoff sim signoff/aegle.toml
quiet --corner typical --samples 0` at commit bba77ef): it ran the circuit and its forced-start copy in one
deck for 6 us at a 40 ps step, about 150,000 steps of both. Now the forced copy runs on its own in about
1 s. ngspice on the bench's own deck at typical in full mode, run again by itself, took 11.2 s for the
5955 steps of the power-up to 2 ns before the kick and 40.8 s for the whole run, so the 27 ns at the fine
step cost about 30 s for 14,700 steps.

In the ports bench, the least is the real part of the admittance into each node from 0.1 to 20 GHz, with
the 50 ohm source or with the input open. The dip at the gate is how far the gate's conductance with the
input open falls below its value at 0.1 GHz, which is R_bias's. That dip is M1's negative conductance near
3 GHz, where the source tank is above its resonance and looks capacitive.

| Corner | Mode | Least | Where | Gate, open | Dip at the gate | Gate, 50 ohm | lo_n, open | lo2x | CPU |
|---|---|---|---|---|---|---|---|---|---|
| typical | full | 6.56 uS | rf_in, open, 20.0 GHz | 30.6 uS at 3.06 GHz | -3.0 uS at 3.06 GHz | 110 uS at 12.9 GHz | 483 uS at 8.2 GHz | 1942 uS at 5.14 GHz | 11 s |
| typical | low | 6.56 uS | rf_in, open, 20.0 GHz | 33.5 uS at 0.10 GHz | none | 114 uS at 13.0 GHz | 463 uS at 8.1 GHz | 1863 uS at 5.11 GHz | 12 s |
| slow | full | 6.57 uS | rf_in, open, 20.0 GHz | 30.8 uS at 0.10 GHz | none | 116 uS at 12.5 GHz | 444 uS at 8.1 GHz | 1910 uS at 5.14 GHz | 11 s |
| slow | low | 6.57 uS | rf_in, open, 20.0 GHz | 30.8 uS at 0.10 GHz | none | 118 uS at 12.6 GHz | 399 uS at 8.1 GHz | 1858 uS at 5.11 GHz | 10 s |
| slow_hot | full | 6.57 uS | rf_in, open, 20.0 GHz | 28.3 uS at 3.10 GHz | -2.0 uS at 3.10 GHz | 112 uS at 12.5 GHz | 465 uS at 8.1 GHz | 1940 uS at 5.14 GHz | 11 s |
| slow_hot | low | 6.57 uS | rf_in, open, 20.0 GHz | 30.3 uS at 0.10 GHz | none | 116 uS at 12.6 GHz | 435 uS at 8.1 GHz | 1860 uS at 5.11 GHz | 10 s |
| fast | full | 6.55 uS | rf_in, open, 20.0 GHz | 26.1 uS at 3.13 GHz | -10.5 uS at 3.13 GHz | 102 uS at 13.2 GHz | 544 uS at 8.3 GHz | 2003 uS at 5.14 GHz | 10 s |
| fast | low | 6.55 uS | rf_in, open, 20.0 GHz | 34.5 uS at 2.96 GHz | -2.1 uS at 2.96 GHz | 109 uS at 13.3 GHz | 514 uS at 8.2 GHz | 1873 uS at 5.11 GHz | 10 s |

lo_p is the node of most conductance (1.5 to 4.1 mS at its least), because its tank is loaded by M1's
source. On the schematic core (`signoff sim signoff/aegle.toml ports --corner typical,fast --schematic
--samples 0` at commit a5b8e35, whose ports bench and circuit are those of 239ebc2), with less wiring
capacitance at the gate, the dip is deeper. The gate's conductance with the input open falls to 7.1 uS at
3.28 GHz at fast in full mode, 29.6 uS below R_bias's, and to 15.1, 21.1 and 26.5 uS at typical in full
mode, fast in low-power mode and typical in low-power mode.

`make stability` at the same commit runs quiet at slow and fast in both modes with the idle source at
other impedances, 1 Tohm standing for an open input.

| Corner | Mode | Source | Swing | Slowest ring | Decay | Least kick | Bias ratio |
|---|---|---|---|---|---|---|---|
| slow | full | 10 ohm | 1.40 uV | gate, 2.45 GHz | 6.07 dB/ns | 16.5 mV | 1.0000 |
| slow | full | 200 ohm | 1.37 uV | lo_n, 2.46 GHz | 6.58 dB/ns | 16.0 mV | 1.0000 |
| slow | full | 1 kohm | 1.28 uV | lo_p, 2.46 GHz | 6.60 dB/ns | 15.6 mV | 1.0000 |
| slow | full | open | 18.52 uV | lo_p, 2.46 GHz | 6.67 dB/ns | 15.1 mV | 1.0000 |
| slow | low | 10 ohm | 0.89 uV | gate, 2.47 GHz | 6.34 dB/ns | 26.3 mV | 1.0000 |
| slow | low | 200 ohm | 0.87 uV | lo_p, 2.47 GHz | 6.29 dB/ns | 26.2 mV | 1.0000 |
| slow | low | 1 kohm | 0.81 uV | lo_p, 2.47 GHz | 6.26 dB/ns | 26.3 mV | 1.0000 |
| slow | low | open | 11.90 uV | lo_p, 2.47 GHz | 6.39 dB/ns | 26.2 mV | 1.0000 |
| fast | full | 10 ohm | 3.96 uV | lo_n, 2.47 GHz | 5.73 dB/ns | 12.7 mV | 1.0000 |
| fast | full | 200 ohm | 3.92 uV | lo_n, 2.47 GHz | 6.83 dB/ns | 15.2 mV | 1.0000 |
| fast | full | 1 kohm | 3.72 uV | lo_n, 2.47 GHz | 6.86 dB/ns | 15.7 mV | 1.0000 |
| fast | full | open | 37.53 uV | gate, 2.47 GHz | 6.77 dB/ns | 14.3 mV | 1.0000 |
| fast | low | 10 ohm | 2.62 uV | gate, 2.44 GHz | 4.85 dB/ns | 24.9 mV | 1.0000 |
| fast | low | 200 ohm | 2.58 uV | lo_n, 2.41 GHz | 6.74 dB/ns | 24.6 mV | 1.0000 |
| fast | low | 1 kohm | 2.44 uV | lo_n, 2.41 GHz | 6.79 dB/ns | 23.6 mV | 1.0000 |
| fast | low | open | 24.62 uV | gate, 2.41 GHz | 6.80 dB/ns | 19.5 mV | 1.0000 |

With the input open the swing rises to 12 to 38 uV. The charge that the kick leaves on the gate then
leaks through R_bias and the gate's 0.3 pF alone, a time constant of about 9 ns, where with a source
C_block's 2 pF joins them for about 70 ns. The gate then also rings at 8.3 to 8.4 GHz in the loop of L_G with the gate and gm
capacitances. A spectrum of the gate's waveform over 1 to 5 and 5 to 9 ns after the kick, tapered and with
its parabola taken out, puts that line at 0.58 to 0.71 of the 2.47 GHz line, decaying at 6.56 to 6.58 dB/ns
at fast and slow, which is a Q of 35, the lumped L_G's own at 8.4 GHz. At 10 ohm the gate rings more
slowly than at 50 ohm (4.85 dB/ns at fast in low-power mode), still above ring_decay's 3.3 dB/ns.

## Stability into other source impedances, earlier quiet

This record comes from the earlier quiet, which integrated by gear at a 40 ps step with no kick.

`make stability` at commit 8cd7dbe (`signoff sim signoff/aegle.toml quiet --corner slow,fast --at
source_ohm=10,200,1000,1e12 --samples 0 -j 2 --out build/stability`), extracted core. The whole circuit
powers up from a 1 ns ramp with the idle source at rf_in through each impedance, 1 Tohm standing for an
open input, and the swing is the largest peak-to-peak at lo_p, lo_n and lo2x over 5.5 to 6 us. The bias
ratio is the worst of the two replica currents and the supply current against a forced-start copy. No case
oscillates, and every bias ratio is 1.000.

| Corner | Source | Swing | Bias ratio | Supply current |
|---|---|---|---|---|
| slow | 10 ohm | 1.2e-6 mV | 1.000 | 132.5 uA |
| slow | 200 ohm | 1.2e-6 mV | 1.000 | 132.5 uA |
| slow | 1 kohm | 1.2e-6 mV | 1.000 | 132.5 uA |
| slow | open | 1.1e-6 mV | 1.000 | 132.5 uA |
| fast | 10 ohm | 2.3e-9 mV | 1.000 | 443.2 uA |
| fast | 200 ohm | 3.0e-9 mV | 1.000 | 443.2 uA |
| fast | 1 kohm | 3.1e-9 mV | 1.000 | 443.2 uA |
| fast | open | 1.4e-9 mV | 1.000 | 443.2 uA |

The same target at commit 483f508, when quiet still read 2.5 to 3 us, gave 0.10 mV of swing and a bias
ratio of 0.923 at slow with 10 ohm to 1 kohm (the supply current 7.7% below the forced start's), the bias
still settling (doc/failures.md).

## Mismatch

`make mismatch JOBS=5` at commit 8683c5d, extracted core, seed 1: `signoff sim records/mismatch.toml lo
--corner slow_hot --samples 30 --seed 1 -j 5 --out build/mismatch/full`, the same with `--at lp=1` and
`--out build/mismatch/low`, `signoff sim records/mismatch.toml lo --corner slow --at lp=1 --samples 30 --seed 1
-j 5 --out build/mismatch/slow_low`, and `signoff sim records/mismatch.toml lo --corner slow --samples 200
--seed 1 -j 5 --out build/mismatch/slow`, each followed by tools/sample_stats.py on its spec/values.csv.
Each sample also draws each inductor at 0.1% one sigma.

| Corner | Mode | Samples | Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Least | Greatest |
|---|---|---|---|---|---|---|---|---|---|
| slow_hot | full | 30 | 4.8 GHz amplitude | 195.2 mV | 4.73 mV | 181.0 mV | 209.4 mV | 184.6 mV | 201.9 mV |
| slow_hot | full | 30 | phase error | +0.03 deg | 0.84 deg | -2.48 deg | +2.55 deg | -1.91 deg | +1.27 deg |
| slow_hot | full | 30 | amplitude error | +3.33% | 1.01% | +0.29% | +6.37% | +1.86% | +5.64% |
| slow_hot | low | 30 | 4.8 GHz amplitude | 76.7 mV | 3.12 mV | 67.4 mV | 86.1 mV | 70.1 mV | 82.1 mV |
| slow_hot | low | 30 | phase error | +1.34 deg | 0.98 deg | -1.59 deg | +4.27 deg | -0.93 deg | +2.63 deg |
| slow_hot | low | 30 | amplitude error | -3.57% | 0.49% | -5.04% | -2.11% | -4.42% | -2.51% |
| slow | low | 30 | 4.8 GHz amplitude | 95.1 mV | 4.16 mV | 82.7 mV | 107.6 mV | 86.4 mV | 101.5 mV |
| slow | low | 30 | phase error | +2.59 deg | 0.98 deg | -0.34 deg | +5.53 deg | +0.28 deg | +3.91 deg |
| slow | low | 30 | amplitude error | -3.60% | 0.65% | -5.56% | -1.65% | -4.58% | -2.12% |
| slow | full | 200 | 4.8 GHz amplitude | 212.4 mV | 6.20 mV | 193.8 mV | 231.0 mV | 195.5 mV | 231.5 mV |
| slow | full | 200 | phase error | +0.27 deg | 0.91 deg | -2.47 deg | +3.01 deg | -3.12 deg | +2.71 deg |
| slow | full | 200 | amplitude error | -3.52% | 0.50% | -5.03% | -2.01% | -4.79% | -1.57% |

The mean less three sigma of the 4.8 GHz amplitude is 181.0 mV against 150 mV in full mode and 67.4 mV
against 60 mV in low power at slow_hot. The phase error's mean plus and minus three sigma at slow in full
mode, -2.47 to +3.01 deg, sits inside the 5 deg of phase_imbalance_mismatch. The amplitude error is
centred near the edge of the row less its margin (3.5%), where the search puts it, so 9 of 30 samples at
slow_hot in full mode, 5 of 30 at slow_hot and 8 of 30 at slow in low power, and 31 of 200 at slow in full
mode read more than 4%; the specification holds the amplitude imbalance at each corner after tuning, and no
row holds it under mismatch. In low-power mode at slow the phase error's mean plus three sigma is 5.53 deg,
since its nominal sits at +2.44 deg; the specification's mismatch row is in full mode, and low power has no
phase row of its own. The earlier records of commit 0a4a0a6 (the varactor on its old coupling) gave at slow
in full mode +0.28 +- 0.90 deg, -3.45 +- 0.50% and 206.8 +- 6.04 mV, with 27 of 200 beyond 4%.

`make mismatch-bare JOBS=5` at commit 8683c5d (`signoff sim records/mismatch.toml lo --corner slow --at
inductor_sigma=0 --samples 50 --seed 1 -j 5 --out build/mismatch/bare`) repeats the first 50 of the slow
samples with the inductors matched. Every other draw is the same, so the difference is what the inductors
add. Without them the phase error has a mean of +0.29 deg and a sigma of 0.52 deg (-1.27 to +1.85 deg at
three sigma), the amplitude error -3.53% and 0.25%, and the 4.8 GHz amplitude 212.6 mV and 6.08 mV. So at
0.1% the inductors carry about two thirds of the phase variance; the yield record below splits it.

## The lo2x varactor branch

`make varactor` at commit 8683c5d (`signoff sim signoff/aegle.toml varactor --corner
typical,slow,slow_hot,fast --at lp=0,1 --samples 0 -j 1 --out build/varactor`). The varactor bench runs the
lo2x branch of aegle_tuning alone (the 0.16 pF tap, the five 26/0.5 um units, the feed and the pin's filter,
with vcd through 10 kohm), drives lo2x at vdd plus a 4.8 GHz sine of 300 mV (full mode) or 150 mV (low
power), a little above the largest lo2x amplitude of each mode, and integrates by the trapezoidal rule at
2 ps so that no numerical loss reads as capacitance. Each cell is the branch's small-signal capacitance and
what the drive adds to it at the fundamental.

| Corner | Mode | vcd 0% | 10% | 20% | 25% | 30% | 35% | 40% | 45% | 50% | 60% | 80% | 100% |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | full | 92.7, +0.17 | 92.5, +1.48 | 97.4, +4.65 | 107.3, +2.27 | 119.7, -1.17 | 128.0, -1.24 | 132.5, -0.51 | 134.9, -0.19 | 136.3, -0.06 | 138.0, +0.01 | 139.5, +0.04 | 140.3, +0.04 fF |
| typical | low | 92.7, +0.05 | 92.5, +0.29 | 97.4, +1.57 | 107.3, +0.76 | 119.7, -0.41 | 128.0, -0.28 | 132.5, -0.09 | 134.9, -0.01 | 136.3, +0.02 | 138.0, +0.04 | 139.5, +0.04 | 140.3, +0.04 fF |
| slow | full | 96.1, +0.07 | 95.6, +0.13 | 95.3, +1.30 | 95.6, +3.52 | 97.3, +6.50 | 104.0, +6.75 | 118.4, +1.17 | 132.2, -2.63 | 139.8, -1.66 | 145.7, -0.23 | 149.1, +0.02 | 150.3, +0.04 fF |
| slow | low | 96.1, +0.04 | 95.6, +0.04 | 95.3, +0.19 | 95.6, +0.68 | 97.3, +1.96 | 104.0, +2.66 | 118.4, +0.24 | 132.2, -0.84 | 139.8, -0.35 | 145.7, -0.02 | 149.1, +0.04 | 150.3, +0.05 fF |
| slow_hot | full | 96.7, +0.33 | 96.6, +1.73 | 100.5, +4.53 | 107.3, +3.76 | 117.8, +0.74 | 128.2, -1.40 | 135.5, -1.33 | 139.9, -0.70 | 142.7, -0.33 | 145.8, -0.07 | 148.5, +0.03 | 149.7, +0.04 fF |
| slow_hot | low | 96.7, +0.08 | 96.6, +0.37 | 100.5, +1.42 | 107.3, +1.29 | 117.8, +0.17 | 128.2, -0.43 | 135.5, -0.31 | 139.9, -0.14 | 142.7, -0.05 | 145.8, +0.02 | 148.5, +0.04 | 149.7, +0.05 fF |
| fast | full | 89.2, +1.27 | 96.0, +2.48 | 114.3, -0.81 | 119.9, -0.49 | 122.9, -0.19 | 124.7, -0.06 | 125.9, -0.01 | 126.7, +0.01 | 127.2, +0.02 | 128.0, +0.03 | 128.9, +0.04 | 129.4, +0.04 fF |
| fast | low | 89.2, +0.30 | 96.0, +0.81 | 114.3, -0.20 | 119.9, -0.09 | 122.9, -0.02 | 124.7, +0.01 | 125.9, +0.03 | 126.7, +0.03 | 127.2, +0.04 | 128.0, +0.04 | 128.9, +0.04 | 129.4, +0.04 fF |

The shift is positive just below the C-V knee, where the drive reaches into inversion, and negative just above
it. The table's vcd (typical 32.7%, slow 40.1%, slow_hot 30.8% and fast 33.6% of vdd in full mode) lies on
or above the knee at every corner, and there the shift at this 300 mV drive is at most 1.2 fF. At the
settled runs' own swing (195 to 285 mV in full mode) the tune bench reads at most 1.10 fF (typical, make tune
at commit 807c860). The branch on the old 0.4 pF coupling read 43.9 fF small-signal and 55.2 fF under the
same 300 mV at slow's vcd of then (37.55%), 11.3 fF apart (the same bench on the circuit of commit bba77ef,
run before the tap).

## The lo2x tank before the tap


At slow the search's vcd of peak output leaves the lo2x tank's small-signal resonance 1.65% above 4.8 GHz,
against the 1% of vcd_tank. The output is flat there (204.9 to 205.7 mV over 0.32 to 0.42 of vdd in the
search's scans), and it keeps rising toward a tank above 4.8 GHz. Each variant below replaced the four
5/0.5 um lo2x varactors in a copy of that run's netlist; the scans were run with aegle.trim.Search from a
scratch script, outside signoff, at slow with vcb at 0.4576 of vdd, 15 ns after the drive, with the tank
from the same |Z| measure as the tune bench.

| lo2x bank | Tank at vcd 0.20 | Output at 0.20 | Output peak | Tank at the output peak |
|---|---|---|---|---|
| 4 x 5/0.5 um on 0.4 pF (the circuit) | +3.18% | 201.8 mV | 205.6 mV near 0.38 | about +1.4% |
| 10 x 5/0.2 um on 0.4 pF | -0.90% | 205.9 mV | at the pin's low end | -0.90% at best, no interior peak |
| 15 x 5/0.13 um on 0.4 pF | -3.55% | 195.4 mV | at the pin's low end | -3.55%, tunes almost nothing |
| 2 x 5/0.5 and 6 x 5/0.2 um on 0.4 pF | +0.18% | 206.8 mV | at the pin's low end | +0.18%, still rising |
| 4 x 5/0.5 and 4 x 5/0.2 um on 0.3 pF | +0.05% | 207.4 mV | at the pin's low end | +0.05%, still rising |

In every variant the output still rises where the small-signal tank passes 4.8 GHz, so a bank that moves
the tank's range moves the peak with it. That offset (about 1.4% at slow, 0.1% at typical, 0.9% at slow_hot
and -0.8% at fast in the search above) was the varactors' own swing, which every variant kept on the same
coupling: the branch's capacitance under drive differed from its small-signal value (below).

## Tanks and doubler

The tanks: `signoff sim signoff/aegle.toml ports tanks startup --corner typical,slow,slow_hot,fast --samples
0 -j 6` at commit f221a73 (what `make tanks` runs for the tanks), extracted core. The tank figures are
small-signal, with the circuit at its operating point and no drive, each where its node's impedance is real:
under drive the balun varactors see about 0.25 V of swing, so the large-signal optima of the table lie at
lower vcb than these crossings of 2.4 GHz. The balun tanks span 2.23 to 2.70 GHz over their pin. The lo2x
tank spans 4.58 to 5.08 GHz and passes 4.8 GHz with at least 1.0% to spare at either end of vcd (fast at
vdd). The doubler figures below are from commit 8cd7dbe, since the pair has not changed.

| Tank | Corner | 0% | 25% | 50% | 75% | 100% of vdd |
|---|---|---|---|---|---|---|
| drain | typical | 2.596 GHz | 2.557 GHz | 2.352 GHz | 2.298 GHz | 2.281 GHz |
| drain | slow | 2.539 GHz | 2.537 GHz | 2.397 GHz | 2.266 GHz | 2.242 GHz |
| drain | slow_hot | 2.541 GHz | 2.518 GHz | 2.353 GHz | 2.273 GHz | 2.250 GHz |
| drain | fast | 2.656 GHz | 2.507 GHz | 2.372 GHz | 2.342 GHz | 2.328 GHz |
| source | typical | 2.607 GHz | 2.571 GHz | 2.365 GHz | 2.307 GHz | 2.289 GHz |
| source | slow | 2.526 GHz | 2.524 GHz | 2.388 GHz | 2.254 GHz | 2.229 GHz |
| source | slow_hot | 2.544 GHz | 2.522 GHz | 2.362 GHz | 2.279 GHz | 2.255 GHz |
| source | fast | 2.698 GHz | 2.556 GHz | 2.416 GHz | 2.382 GHz | 2.367 GHz |
| doubler | typical | 5.028 GHz | 4.907 GHz | 4.690 GHz | 4.669 GHz | 4.662 GHz |
| doubler | slow | 4.981 GHz | 4.986 GHz | 4.652 GHz | 4.593 GHz | 4.582 GHz |
| doubler | slow_hot | 4.977 GHz | 4.891 GHz | 4.633 GHz | 4.597 GHz | 4.586 GHz |
| doubler | fast | 5.075 GHz | 4.824 GHz | 4.769 GHz | 4.758 GHz | 4.753 GHz |

The doubler pair's 4.8 GHz current over its DC current, driven in antiphase at 100, 150, 200, 250 and
300 mV a gate: typical 0.57, 0.76, 0.87, 0.94, 0.98; slow 0.71, 0.87, 0.96, 1.01, 1.04; slow_hot 0.54,
0.74, 0.85, 0.92, 0.97; fast 0.43, 0.63, 0.75, 0.84, 0.90.

## Crossings

`make crossings JOBS=3` at commit 8683c5d (`signoff sim records/crossings.toml startup tanks doubler --corner
slow_bcs,fast_low_bcs,fast_low_wcs,fast_cold --samples 0 -j 3 --out build/crossings`), extracted core.
records/crossings.toml includes signoff/aegle.toml and adds the corners below. The bias starts and settles
at every crossing, the doubler converts as well as at the CI corners, and every tank crosses its frequency
within its pin (small-signal, with no drive, where the tank's impedance is real, as in the tanks bench).
The bias and doubler figures are those of the run at commit 8cd7dbe to the digits below, since neither
block changed.

| Corner | Process, supply, temperature, passives | Bias ratio | Settling | 4.8 GHz over DC current at 100, 200, 300 mV a gate |
|---|---|---|---|---|
| slow_bcs | ss, 0.81 V, -20 C, bcs | 1.000 | 1.41 us | 0.67, 0.93, 1.02 |
| fast_low_bcs | ff, 0.81 V, 85 C, bcs | 1.000 | 0.00 us | 0.45, 0.79, 0.93 |
| fast_low_wcs | ff, 0.81 V, 85 C, wcs | 1.000 | 1.02 us | 0.49, 0.83, 0.96 |
| fast_cold | ff, 0.99 V, -20 C, bcs | 1.000 | 1.07 us | 0.59, 0.87, 0.98 |

| Tank | Corner | 0% | 25% | 50% | 75% | 100% of vdd |
|---|---|---|---|---|---|---|
| drain | slow_bcs | 2.676 GHz | 2.675 GHz | 2.523 GHz | 2.384 GHz | 2.359 GHz |
| source | slow_bcs | 2.686 GHz | 2.685 GHz | 2.535 GHz | 2.387 GHz | 2.359 GHz |
| doubler | slow_bcs | 5.080 GHz | 5.084 GHz | 4.806 GHz | 4.758 GHz | 4.749 GHz |
| drain | fast_low_bcs | 2.655 GHz | 2.552 GHz | 2.397 GHz | 2.354 GHz | 2.336 GHz |
| source | fast_low_bcs | 2.690 GHz | 2.592 GHz | 2.433 GHz | 2.385 GHz | 2.365 GHz |
| doubler | fast_low_bcs | 5.067 GHz | 4.855 GHz | 4.771 GHz | 4.756 GHz | 4.749 GHz |
| drain | fast_low_wcs | 2.520 GHz | 2.425 GHz | 2.278 GHz | 2.236 GHz | 2.220 GHz |
| source | fast_low_wcs | 2.529 GHz | 2.437 GHz | 2.291 GHz | 2.246 GHz | 2.228 GHz |
| doubler | fast_low_wcs | 4.963 GHz | 4.709 GHz | 4.606 GHz | 4.587 GHz | 4.580 GHz |
| drain | fast_cold | 2.656 GHz | 2.578 GHz | 2.366 GHz | 2.332 GHz | 2.320 GHz |
| source | fast_cold | 2.680 GHz | 2.605 GHz | 2.384 GHz | 2.346 GHz | 2.333 GHz |
| doubler | fast_cold | 5.084 GHz | 4.897 GHz | 4.766 GHz | 4.754 GHz | 4.750 GHz |

With the first circuit's varactors the drain tank came down only to 2.412 GHz at the top of vcb at slow_bcs;
with the three-length bank it passes 2.4 GHz near 75%, and at fast_low_wcs, the other end, near 30%. The
trim search and the whole circuit were not run at the crossings, since the tuning table has no entries for
them; the block benches above are each block's shortest bench, and no block stops working or misses a row
there.

## Model against the whole circuit

`signoff sim signoff/aegle.toml model --corner typical,slow,slow_hot,fast --samples 0 -j 2 --out build/after` at
commit 7f6a976, and the same run with `--out build/before` of the model and bench of commit f221a73, both on the
extracted core with the tuning table of f221a73. The model bench (benches/model.py, aegle/model.py) fits the
model from block runs at the corner and runs the whole circuit from its operating point at the tuning table's
pins, measured 250 ns after the drive starts, for comparison. The block runs are a power-up of the bias, DC
sweeps of the pair and of M1 over gate and drain and of M1 over its source, small-signal runs of the whole
circuit at 2.4, 4.8, 7.2 and 9.6 GHz with a unit current into gm, gate, lo_p, lo_n and lo2x in turn, sweeps of
each tank's impedance, and a charge curve of the tuning network at each tank node. Rejection is the 4.8 GHz
line at lo2x over the worst of the other lines, and each error is the model's less the whole circuit's.
Commit f221a73 is the model without M1's body terms, 7f6a976 the model with them (doc/failures.md).

| Corner | Rejection, circuit | Model, before | Error, before | Model, after | Error, after |
|---|---|---|---|---|---|
| typical | 35.74 dB (7.2 GHz) | 32.71 dB (7.2 GHz) | 3.03 dB, missed | 35.83 dB (7.2 GHz) | 0.09 dB |
| slow | 32.53 dB (9.6 GHz) | 32.37 dB (9.6 GHz) | 0.17 dB | 33.04 dB (9.6 GHz) | 0.50 dB |
| slow_hot | 34.79 dB (9.6 GHz) | 34.07 dB (7.2 GHz) | 0.72 dB | 34.97 dB (9.6 GHz) | 0.18 dB |
| fast | 37.13 dB (2.4 GHz) | 33.61 dB (7.2 GHz) | 3.51 dB, missed | 37.29 dB (2.4 GHz) | 0.16 dB |

Each line's error, before and after:

| Corner | 2.4 GHz | 7.2 GHz | 9.6 GHz |
|---|---|---|---|
| typical | -3.22, +0.20 dB | -3.03, +0.09 dB | +0.12, +0.79 dB |
| slow | -3.99, -0.39 dB | -3.03, -0.91 dB | -0.17, +0.50 dB |
| slow_hot | -2.35, -0.54 dB | -3.33, -0.45 dB | -0.17, +0.18 dB |
| fast | -2.20, +0.16 dB | -3.63, +0.39 dB | +0.42, +0.73 dB |

The other figures, model before, model after and circuit. The CPU time is the bench's own simulations on one
thread each, before and after, with two runs at once.

| Corner | 4.8 GHz | LO swing | Phase error | Amplitude error | CPU |
|---|---|---|---|---|---|
| typical | 273.8, 250.2, 250.7 mV | 323.6, 309.7, 311.2 mV | -0.68, +0.53, +0.01 deg | +2.08, +2.34, +1.48% | 101, 107 s |
| slow | 235.8, 213.5, 212.5 mV | 291.5, 278.1, 278.3 mV | -1.09, +0.14, +0.25 deg | -2.69, -2.32, -3.52% | 105, 111 s |
| slow_hot | 210.3, 197.8, 195.0 mV | 294.3, 285.4, 284.2 mV | -0.78, +0.08, -0.09 deg | +3.77, +3.98, +3.49% | 102, 119 s |
| fast | 301.2, 285.7, 285.2 mV | 335.8, 326.3, 327.4 mV | -0.76, +0.17, -0.30 deg | +3.39, +3.82, +3.46% | 98, 113 s |

With the body terms every line lies within 1 dB of the circuit's at every corner, the 4.8 GHz output within
1.5% and the LO swing within 0.5%. The model now binds on the same line as the circuit at all four corners.
The phase error stays within 0.6 deg of the circuit's, now above it at typical, and the amplitude error
within 1.2%.

No row holds the model in low-power mode. The same bench at commit 7f6a976 with `--corner slow,slow_hot --at
lp=1` gave 1.37 dB at slow and 1.50 dB at slow_hot, with the 7.2 GHz line binding in both and read 1.4 and
1.5 dB high, and the 4.8 GHz output 1.3 and 1.8% high (96.4 against 95.2 mV, 78.1 against 76.7 mV).

The node harmonics at typical show where the old model went wrong. The model bench saves M1's gate, the
doubler gates, lo_p, lo_n and lo2x in its whole-circuit run, and a scratch script outside signoff compared them
with the model's phasors (`signoff sim signoff/aegle.toml model --corner typical --samples 0` at commit 6d6e429,
the model of f221a73 with the table before it, extracted core, and the run at 7f6a976 above). M1's gate agreed
within 0.1 dB in both. The circuit's figures are those of the first run, and the second's lie within
0.06 mV of them. All figures are peak values.

| Node, line | Circuit | Model without body terms | Model with body terms |
|---|---|---|---|
| M1's gate, 2.4 GHz | 550.3 mV | 550.3 mV | 549.6 mV |
| lo_p, 2.4 GHz | 313.4 mV | 326.9 mV | 313.3 mV |
| lo_n, 2.4 GHz | 308.9 mV | 320.3 mV | 306.1 mV |
| lo_p less lo_n, 4.8 GHz | 18.4 mV | 24.6 mV | 19.2 mV |
| doubler gates, difference at 4.8 GHz | 16.9 mV | 22.6 mV | 17.6 mV |
| doubler gates, mean at 4.8 GHz | 26.9 mV | 28.6 mV | 26.6 mV |
| lo2x, 2.4 GHz | 2.94 mV | 4.65 mV | 2.87 mV |
| lo2x, 7.2 GHz | 4.14 mV | 6.43 mV | 4.05 mV |

Fed with the circuit's own node waves, the old model's pair and lo2x load gave the 2.4, 4.8 and 7.2 GHz lines
at lo2x within 0.7 dB (3.18, 250.0 and 4.15 mV), so the error arose in the balun. There its map gave 27.7 mV of
4.8 GHz between lo_p and lo_n against the circuit's 18.4 mV, and 22.9 mV of that came from M1's series.

The tank values are those seen at each node with everything else in place, fitted as a parallel L, C and
loss over 4% either side of the resonance at the operating point (the run at 7f6a976). The source tank's
fitted inductance sits below the 4.7 nH of L_S because M1, a source follower, loads lo_p through its gate.

| Corner | Drain tank | Source tank | lo2x tank | lo2x load at 2.4, 7.2, 9.6 GHz |
|---|---|---|---|---|
| typical | 4.44 nH, 940 fF, Q 9.5, 2.464 GHz | 3.49 nH, 1181 fF, Q 5.2, 2.478 GHz | 3.41 nH, 326 fF, Q 5.2, 4.773 GHz | 68, 118, 68 ohm |
| slow | 4.48 nH, 952 fF, Q 9.3, 2.437 GHz | 4.00 nH, 1077 fF, Q 5.4, 2.426 GHz | 3.41 nH, 322 fF, Q 5.2, 4.803 GHz | 68, 121, 69 ohm |
| slow_hot | 4.43 nH, 920 fF, Q 9.5, 2.492 GHz | 3.47 nH, 1170 fF, Q 5.2, 2.496 GHz | 3.41 nH, 323 fF, Q 5.1, 4.797 GHz | 68, 120, 69 ohm |
| fast | 4.41 nH, 960 fF, Q 9.8, 2.447 GHz | 3.01 nH, 1352 fF, Q 4.9, 2.496 GHz | 3.41 nH, 323 fF, Q 5.0, 4.791 GHz | 68, 119, 69 ohm |

The pair's fitted series at typical has a2 = 6.5 mA/V2 and a4 = 23.4 mA/V4 a device over a gate swing of
285 mV. M1's has a2 = 11.1 mA/V2 over 238 mV of gate-source swing, and its body terms c1 = -2.6 mA/V2 and
c2 = -7.7 mA/V3 over 337 mV of source swing, against a small-signal gmb of 0.25 mS beside its gm of 2.37 mS.
Fed with the circuit's own waves at typical, the old model's pair gave 2.6 mV of the 9.6 GHz line at lo2x and
the lo2x varactor bank 3.5 mV, so since the tap the bank makes only a little more of that line than the pair.

### Before the lo2x tap

`signoff sim signoff/aegle.toml model --corner typical,slow,slow_hot,fast --samples 0 -j 4 --out
build/model_all` at commit c150250, extracted core, with the lo2x varactor straight on the tank and the model
without M1's body terms.

| Corner | Rejection, model | Rejection, circuit | Error | 2.4 GHz error | 7.2 GHz error | 9.6 GHz error | 4.8 GHz, model | 4.8 GHz, circuit | CPU |
|---|---|---|---|---|---|---|---|---|---|
| typical | 27.9 dB | 28.6 dB | 0.69 dB | -3.2 dB | -3.1 dB | -0.69 dB | 264.6 mV | 243.2 mV | 149 s |
| slow | 28.6 dB | 29.5 dB | 0.95 dB | -4.2 dB | -2.9 dB | -0.95 dB | 231.3 mV | 207.0 mV | 150 s |
| slow_hot | 29.9 dB | 30.7 dB | 0.84 dB | -2.3 dB | -3.3 dB | -0.84 dB | 204.2 mV | 189.9 mV | 145 s |
| fast | 29.2 dB | 29.6 dB | 0.41 dB | -2.1 dB | -3.8 dB | -0.41 dB | 291.1 mV | 275.0 mV | 150 s |

In both the model and the circuit the 9.6 GHz line bound at every corner, so the 2.4 and 7.2 GHz lines, which
the model read 2 to 4 dB high, did not count. The model put the 4.8 GHz line 0.5 to 1 dB high, its LO swing 3
to 5% above the circuit's and the phase error 0.5 to 1.4 deg below it. The CPU time is per corner on one
thread, with four runs at once.

## Yield against inductor matching

`make yield` runs the model bench at slow and slow_hot in both modes and then tools/yield.py, with 1000
samples a point at 0.1, 0.2 and 0.5% inductor matching and seed 1. Each sample starts from the whole
circuit's figures in the model bench's own run at that corner and mode (the run from the operating point at
the tuning table's pins, read 250 ns after the drive starts). It adds the change that one draw of the four
inductors makes on the model, whose fitted circuit takes each drawn inductor exactly (a Sherman-Morrison
update of each harmonic's transimpedances), and a Gaussian draw of the transistor and capacitor spread for
each figure. The model thus gives only the spread, never the centre. The tool holds each sample to the
specification's rows: the phase and amplitude errors to 5 deg and 4% (low-power mode to the same rows, as
the trim search holds it), the rejection to 25 dB, and the 4.8 GHz amplitude to 150 mV in full mode and
60 mV in low power.

The transistor and capacitor spread at slow in full mode comes from `make mismatch-bare`, the first 50
samples of the slow record again with the inductors matched. The other three corners and modes have no
record with matched inductors. There the tool takes the variance of the record with 0.1% inductor draws
(`make mismatch`) less the model's own inductor variance at 0.1%, and floors it at zero. This assumes that
the model's inductor spread is right and independent of the transistors. At slow it was right within 6%
for the phase and read about 20% high for the amplitude error (below). Where it reads high, the transistor
part comes out low by as much, so the sweep's spread at 0.1% still matches the record's, and at wider
matching the yield reads a little low.

### The model and the circuit at the yield corners

`make yield` at commit a282443, extracted core, with the circuit and table of commits 807c860 and f221a73 (the
tapped lo2x varactor and the model with M1's body effect), and the records of `make mismatch` and `make
mismatch-bare` above. Its first step is `signoff sim signoff/aegle.toml model --corner slow,slow_hot --at
lp=0,1 --samples 0 -j 2 --out build/yield`. Errors are lo_p against lo_n, and rejection is the worst line.

| Corner | Mode | Phase error, model | Phase error, circuit | Amplitude error, model | Amplitude error, circuit | Rejection, model | Rejection, circuit | 4.8 GHz, model | 4.8 GHz, circuit | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| slow | full | +0.14 deg | +0.25 deg | -2.32% | -3.52% | 33.0 dB | 32.5 dB | 213.5 mV | 212.5 mV | 106 s |
| slow | low | +2.22 deg | +2.44 deg | -2.43% | -3.50% | 35.6 dB | 37.0 dB | 96.4 mV | 95.2 mV | 99 s |
| slow_hot | full | +0.08 deg | -0.09 deg | +3.98% | +3.49% | 35.0 dB | 34.8 dB | 197.8 mV | 195.0 mV | 102 s |
| slow_hot | low | +0.98 deg | +1.18 deg | -2.76% | -3.49% | 36.5 dB | 38.0 dB | 78.1 mV | 76.7 mV | 98 s |

The circuit's figures agree with the lo bench's from power-up within 0.01 deg and 0.03%. The model now
reads the phase error within 0.22 deg of the circuit's, but still reads the amplitude error 0.7 to 1.2% nearer
zero at three of the four and 0.5% further at slow_hot in full mode, which is why the sweep takes its centre
from the circuit.

### The sweep about the circuit

Yield at each matching, 1000 samples, seed 1, and at 0.1% beside the records (the Gaussian yield of each
record's mean and sigma, and its samples inside the row). Low-power mode is held to the full-mode balance
and rejection rows and to 60 mV.

| Corner | Mode | Amplitude at 0.1%, sweep | Amplitude at 0.1%, record | Phase at 0.1%, sweep | Phase at 0.1%, record | All four at 0.1, 0.2, 0.5% | Matching for 99.9% on phase |
|---|---|---|---|---|---|---|---|
| slow | full | 78.8% | 82.9%, 169 of 200 | 100.0% | 100.0%, 200 of 200 | 78.8, 65.1, 48.3% | 0.194% |
| slow | low | 79.6% | 72.9%, 22 of 30 | 99.8% | 99.3%, 30 of 30 | 79.6, 66.5, 54.8% | 0.068% |
| slow_hot | full | 70.3% | 74.5%, 21 of 30 | 100.0% | 100.0%, 30 of 30 | 70.3, 62.8, 48.2% | 0.219% |
| slow_hot | low | 87.2% | 80.8%, 25 of 30 | 100.0% | 100.0%, 30 of 30 | 87.2, 72.4, 55.1% | 0.149% |

The sweep and the records agree within 4 to 7% on the amplitude row and within 0.5% on the phase row, and
the amplitude row sets the joint yield everywhere, because the trim search parks the amplitude error near
3.5% at six of the eight table entries. With matched inductors the amplitude row's Gaussian yield is 97.6%
at slow in full mode (`make mismatch-bare`) and 88.7% at slow_hot in full mode, so it can't reach 99.9% at
any matching while the table sits there. At slow the shares of the phase variance at 0.1% are L_D and L_S
together about two thirds and the transistors about a third, and the inductor draws move the phase error of
the 50 paired samples by 0.78 deg one sigma against the model's 0.73 deg, and the amplitude error by 0.44%
against 0.54%. In low-power mode at slow the phase centre of +2.44 deg leaves room for only 0.068% of
inductor matching at 99.9%.

### Why the first cut read 99.4%

The first cut of `make yield` (commit c150250, at slow only) centred every sample on the model's own
figures. At slow its amplitude error of -2.60% with a sigma of 0.57% at 0.1% matching lies 2.46 sigma inside
the 4% row, which gave 99.4% on the amplitude row and on all four. The 200-sample slow record reads -3.45%
with a sigma of 0.50%, a Gaussian yield of 86.4%, and 27 of its samples lie beyond 4% (173 of 200 inside).
The spread was close, the centre 0.86% off. A Gaussian of the first cut's 0.57% about the circuit's -3.46%
gives 82.8%. At slow the model's inductor part of the amplitude sigma is 0.52% (the first cut's 0.57% less
the 0.24% of the samples with matched inductors, in quadrature), against 0.44% in the records (0.50% less
0.24%), and for the phase 0.74 deg against 0.70 deg. The other corners and modes sit at the same edge, since the trim search
parks the amplitude error at 3.5% (the row less its margin) at six of the eight table entries, so the
amplitude row sets the yield everywhere.

### The first cut's sweep at slow

`make yield` at commit c150250, on the model's own figures at slow (phase error -1.18 deg, amplitude error
-2.60%, rejection 28.6 dB, 4.8 GHz 231.3 mV), with the transistor and capacitor spread of `make
mismatch-bare` at the same commit (phase error 0.47 deg, amplitude error 0.24%, 4.8 GHz 6.0 mV and
rejection 0.15 dB, drawn independently). The spreads stand, and the means and yields are superseded by the
centring above.

| Inductor matching | Phase error, mean and sigma | Amplitude error, mean and sigma | Rejection, mean and sigma | 4.8 GHz, mean and sigma | Yield: phase, amplitude, rejection, 4.8 GHz, all four |
|---|---|---|---|---|---|
| 0.1% | -1.19, 0.84 deg | -2.60, 0.57% | 28.55, 0.15 dB | 231.4, 5.9 mV | 100.0, 99.4, 100.0, 100.0, 99.4% |
| 0.2% | -1.21, 1.51 deg | -2.58, 1.05% | 28.56, 0.15 dB | 231.3, 6.1 mV | 99.1, 91.3, 100.0, 100.0, 90.4% |
| 0.5% | -1.14, 3.59 deg | -2.59, 2.57% | 28.55, 0.21 dB | 230.7, 7.1 mV | 81.7, 68.9, 100.0, 100.0, 56.2% |

Shares of the phase sigma at 0.1% matching, from one-sigma draws of each source alone on the model (the MIM
units at 1% over the square root of their area in um2, as the kit's mismatch library draws cap_cmim):

| Source | Phase sigma | Share of the variance |
|---|---|---|
| L_D | 0.52 deg | 35% |
| L_S | 0.53 deg | 36% |
| L_G and L_R | under 0.01 deg | 0% |
| Tank MIM units | 0.19 deg | 5% |
| Transistors (the bare record less the MIM units) | 0.43 deg | 24% |
| All | 0.88 deg | |

L_G moves both outputs together and L_R only the doubler tank, so neither unbalances the LO. The first cut
put the matching for 99.9% on the phase row at 0.154% one sigma, a Gaussian estimate about the model's
-1.18 deg with 0.74 deg per 0.1% of matching and 0.47 deg from the transistors. About the circuit's
+0.26 deg the same estimate allows wider matching, and the tool now prints it.

Check of the 0.1% point at slow: the first 50 samples of the 200-sample slow record (with 0.1% inductor draws)
and the same samples with matched inductors differ in phase error by 0.70 deg one sigma, against the model's
0.74 deg for the inductors alone, and those 50 samples have a phase sigma of 0.87 deg against the sweep's
0.84 deg. The 200 samples give 0.90 deg.

## Added phase noise of the doubler

`make noise` at commit 420f9f3 (`signoff sim records/noise.toml noise --corner typical,slow,slow_hot,fast
--at lp=0,1 --samples 0 -j 2 --out build/noise`), extracted core. These figures are an estimate from a
small-signal `.noise` run, since ngspice has no periodic noise analysis and its devices make no noise in a
transient. The whole circuit sits at its operating point with the drive off and the pins at the tuning
table's values, and the output noise is read at lo2x from 4.0 to 5.6 GHz. The carrier A is the 4.8 GHz
amplitude of the bench's own settled run with the drive on, from the same operating point, which agrees
with the lo bench within 0.1%. Half of additive noise of one-sided density S_v is phase noise, so the added
single-sideband floor is L = S_v / A^2. An ideal doubler raises the input's phase noise by 6.02 dB, and the
last column is the input phase noise whose doubled value equals the added floor.

The pair is the 16 extracted devices of the doubler (each 8.75/0.13 um device with two fingers extracts as
two), and the tank is everything else on lo2x: L_R's loss resistor, the varactor bank on its tap with its feed, pin
filter and the vcd pin's 10 kohm, and the divider model's 40 ohm (the core holds no other device on lo2x). The rest (the balun, the bias, the pair's
gate resistors and the source) adds under 0.2%.

| Corner | Mode | Noise at 4.8 GHz | Pair | L_R | Varactors | Divider | Carrier | Added floor | Input at the floor |
|---|---|---|---|---|---|---|---|---|---|
| typical | full | 3.51 nV/rtHz | 25.9% | 37.3% | 6.9% | 29.7% | 250.7 mV | -157.1 dBc/Hz | -163.1 dBc/Hz |
| typical | low | 3.23 nV/rtHz | 3.9% | 48.2% | 9.5% | 38.4% | 112.9 mV | -150.9 dBc/Hz | -156.9 dBc/Hz |
| slow | full | 3.17 nV/rtHz | 18.5% | 39.8% | 9.8% | 31.7% | 212.5 mV | -156.5 dBc/Hz | -162.5 dBc/Hz |
| slow | low | 2.98 nV/rtHz | 2.5% | 47.7% | 11.8% | 38.0% | 95.2 mV | -150.1 dBc/Hz | -156.1 dBc/Hz |
| slow_hot | full | 3.87 nV/rtHz | 24.3% | 36.6% | 9.8% | 29.2% | 195.0 mV | -154.0 dBc/Hz | -160.1 dBc/Hz |
| slow_hot | low | 3.58 nV/rtHz | 3.6% | 46.6% | 12.5% | 37.2% | 76.7 mV | -146.6 dBc/Hz | -152.6 dBc/Hz |
| fast | full | 3.98 nV/rtHz | 38.3% | 32.7% | 2.8% | 26.1% | 285.2 mV | -157.1 dBc/Hz | -163.1 dBc/Hz |
| fast | low | 3.49 nV/rtHz | 7.2% | 49.0% | 4.7% | 39.0% | 135.3 mV | -151.8 dBc/Hz | -157.8 dBc/Hz |

The floor is set mostly by the lo2x tank's real part, and is highest at slow_hot in low-power mode, where the
carrier is smallest. The tank's bandwidth is about 480 MHz, so the floor is white over offsets of tens of
MHz. Each run took 61 to 69 s of CPU.

The estimate leaves out the pair's cyclostationary noise (each side conducts in pulses twice a period, so
its channel noise is modulated and noise near 2.4 and 7.2 GHz folds onto 4.8 GHz), the balun's noise near
2.4 GHz that the pair converts (M1, the balun tanks' losses and the source), flicker noise of the pair and of
the bias and low-frequency noise on vcd that modulate the output close to the carrier, and the divider's own
input noise. It also assumes that the divider ignores AM. No mismatch samples were run.

Before this, `signoff sim records/noise.toml rppd_noise` (same target) ran the doubler's 20 kohm rppd
(0.5/38.5 um) into a noiseless transconductance at 1 MHz. Its `.noise` density equals 4kTR within 0.6 ppm at
each corner (18.07 nV/rtHz for 19.69 kohm at 27 C), so the kit's rppd makes full thermal noise in .noise.
Both decks ask for `.option sparse`, and every analysis logs "Using SPARSE 1.3", so KLU is off (a copy with
`.option klu` stops with ngspice's "Noise simulation is not (yet) supported with 'option KLU'"), and the
noise bench stops if another solver is reported.

## Run times of the whole-circuit benches

A lo run spends nearly all of its CPU time in the 245 ns between the drive's start and the window, and a trim
search in its scans. These splits are from the extracted core at typical in full mode. The lo run is a copy of
the deck that `signoff sim signoff/aegle.toml lo --corner typical --samples 0` writes, run with ngspice 45 alone
and stopped at each boundary to read `rusage` (commits bba77ef and 31f2794). Device evaluation takes
93% of the analysis time, so the CPU follows the Newton iterations, about three for each step tried.

| Part of the lo run | Steps before (rejected) | Iterations before | CPU before | Steps after (rejected) | Iterations after | CPU after |
|---|---|---|---|---|---|---|
| supply ramp, 0 to 20 ns | 244 (110) | 975 | 0.6 s | 89 (37) | 370 | 0.2 s |
| power-up, to 6 us | 6125 (64) | 13450 | 8.5 s | 358 (20) | 947 | 0.5 s |
| settling, to 6.245 us | 33493 (14586) | 145948 | 93.8 s | 30125 (5) | 95865 | 52.1 s |
| pacer's lead and window, to 6.26 us | 8355 (3521) | 33408 | 21.1 s | 8197 (0) | 22897 | 12.4 s |
| whole run | 48217 (18281) | 193781 | 124.0 s | 38769 (62) | 120079 | 65.2 s |

Before, the power-up's step was held to the `tran` line's 1 ns, and once the drive was on the truncation
error let the step swing from 4 to 17 ps over each LO period (7.3 ps on average). ngspice proposes each step
from the last one and rejects it where the next point allows less than 0.9 of it, so a third of the steps
tried after the drive's start were thrown away. The old pacer, one 20 GHz sine into 1 pF, did the same in the
window, with steps of 1.1 to 4.1 ps. The trim search at commit bba77ef spent its time as follows (from the
times of the run folder's files, `signoff sim signoff/aegle.toml tune --corner CORNER --samples 0`, with two
searches at once):

| Corner | Mode | Bias power-up | Scans | Settled runs | Tank AC | CPU in all |
|---|---|---|---|---|---|---|
| typical | full | 11 s | 28 at 16.1 s | 2 at 98 s | 0.6 s | 659 s |
| typical | low | 18 s | 28 at 16.1 s | 2 at 101 s | 0.7 s | 670 s |
| slow | full | 10 s | 33 at 16.2 s | 3 at 106 s | 0.9 s | 856 s |
| slow | low | 9 s | 28 at 16.2 s | 2 at 107 s | 0.8 s | 672 s |

A scan ran 10 ns at the truncation error's steps and then 8.3 ns under the old pacer, which was three
quarters of its steps.

### What changed

- The power-up takes steps of up to 20 ns (POWER_UP_STEP_S). A sine's delay is no breakpoint in ngspice, and
  a copy of the lo deck with 100 ns steps and no breakpoint still took steps of up to 0.58 ns in the settling,
  so a PWL on a node of its own puts breakpoints at the drive's start and 10 ps after it.
- Step pacers of three sines 60 deg apart (aegle/bench.py) hold the step near 8 ps from the drive's start and
  near 1.8 ps from 5 ns before each window, with trtol raised from 7 to 50 so that the circuit's own
  truncation error stays clear of them. Each sine drives 1 fF with less charge than chgtol, so its tolerance
  is fixed and the step varies by a few percent. In the lo run at typical the settling's steps are 8.1 ps on
  average and at most 8.6 ps, and the window's 1.83 ps and at most 1.93 ps, with almost no step rejected.
  Every run checks that no step in its settling or window exceeds 1.25 times its pacer's.
- Trim scans are read over four periods from 15 ns after the drive, with the window's pacer from 2 ns before
  (it was 5 ns before and, since the stop time was written with six digits, seven periods from 15.4 ns).
  Settled runs now get their full eight periods.
- The doubler's fit takes its level from the balun's settled run, which ran at the table's vcd, wherever that
  vcd lies within the fit's span. A parabola of the 4.8 GHz line over the balun fit's scans carries the level
  from that run's vcb to the optimum's. This saves one settled run a search.

The window's step was checked against a reference of 0.9 ps on copies of a trim scan at typical (vcb 0.35,
vcd 0.3094, extracted core, read over seven periods from 15.4 ns). The uniform 1.86 ps lies closer to the
reference in every figure than the old pacer did, and a uniform 2.5 ps would not:

| Window step | Phase error | Amplitude error | 4.8 GHz | 9.6 GHz at lo2x |
|---|---|---|---|---|
| old pacer, 0.35 to 4.1 ps | -0.021 deg | -0.052% | +0.042% | -0.43% |
| three sines, 1.86 ps | -0.017 deg | -0.041% | +0.044% | -0.33% |
| a pacer of 2.5 ps | -0.032 deg | -0.094% | +0.034% | -0.81% |

Against the pacer's lead of 5 ns, a lead of 2 ns reads the phase of the five scans of a fit 0.082 to 0.085
deg lower, alike to 0.003 deg. The scans as they now stand read the base search's five local-fit scans at
typical (vcb 0.3309 to 0.3709) 0.156 to 0.164 deg lower, and the settled run's level takes that up. At slow
the new scans give a phase slope of -10.0 deg/V where the old gave -11.6, and the search's two settled runs
give -9.0 and -9.3, so the shape of the scans agrees with the settled runs at least as well as before.

### Figures and run times before and after

`signoff sim signoff/aegle.toml lo --corner typical,slow --samples 0 -j 2` at commits bba77ef and 31f2794,
extracted core, two runs at once on a shared machine:

| Corner | Mode | Commit | Phase error | Amplitude error | 4.8 GHz | Rejection (2.4, 7.2, 9.6 GHz) | Power | Drift | CPU |
|---|---|---|---|---|---|---|---|---|---|
| typical | full | bba77ef | -0.005 deg | +1.459% | 243.30 mV | 38.27, 35.81, 28.62 dB | 863.7 uW | 0.17 mV | 121 s |
| typical | full | 31f2794 | +0.000 deg | +1.460% | 243.34 mV | 38.29, 35.81, 28.61 dB | 863.8 uW | 0.21 mV | 71 s |
| typical | low | bba77ef | +0.738 deg | -3.493% | 109.32 mV | 43.87, 36.08, 32.46 dB | 443.0 uW | 0.22 mV | 129 s |
| typical | low | 31f2794 | +0.746 deg | -3.486% | 109.25 mV | 43.89, 36.07, 32.47 dB | 442.8 uW | 0.19 mV | 67 s |
| slow | full | bba77ef | +0.259 deg | -3.455% | 206.97 mV | 40.08, 35.48, 29.51 dB | 623.7 uW | 0.22 mV | 130 s |
| slow | full | 31f2794 | +0.258 deg | -3.447% | 206.75 mV | 40.10, 35.49, 29.50 dB | 623.0 uW | 0.15 mV | 71 s |
| slow | low | bba77ef | +2.445 deg | -3.479% | 92.41 mV | 44.73, 36.79, 33.03 dB | 331.7 uW | 0.27 mV | 131 s |
| slow | low | 31f2794 | +2.453 deg | -3.473% | 92.37 mV | 44.75, 36.79, 33.06 dB | 331.6 uW | 0.25 mV | 68 s |

Each figure moved by under 2% of its row's margin, except the drift, which moved by up to 0.07 mV (8% of the
0.83 mV that lo_steady leaves at typical) in either direction. The peak device voltages moved by under
0.2 mV. The largest moves against their margins are the amplitude error at slow (0.008% of 0.55%), the
4.8 GHz line at slow (0.22 mV of 57 mV) and power_low (0.26 uW of 57 uW).

`signoff sim signoff/aegle.toml tune --corner typical,slow --samples 0 -j 2` at the same commits:

| Corner | Mode | Commit | vcb | vcd | Table phase | Table amplitude | Tank | Drift | Runs (settled) | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | full | bba77ef | 35.338% | 30.957% | 0.012 deg | 0.000% | +0.100% | 0.15 mV | 30 (2) | 659 s |
| typical | full | 31f2794 | 35.319% | 31.065% | 0.015 deg | 0.000% | +0.075% | 0.20 mV | 29 (1) | 297 s |
| typical | low | bba77ef | 42.740% | 31.136% | 0.009 deg | 0.000% | +0.050% | 0.22 mV | 30 (2) | 670 s |
| typical | low | 31f2794 | 42.719% | 31.099% | 0.005 deg | 0.000% | +0.075% | 0.19 mV | 29 (1) | 290 s |
| slow | full | bba77ef | 45.811% | 37.542% | 0.005 deg | 0.000% | +1.650% | 0.22 mV | 36 (3) | 856 s |
| slow | full | 31f2794 | 45.830% | 37.455% | 0.006 deg | 0.000% | +1.675% | 0.15 mV | 35 (2) | 409 s |
| slow | low | bba77ef | 44.391% | 40.276% | 0.006 deg | 0.000% | +0.550% | 0.30 mV | 30 (2) | 672 s |
| slow | low | 31f2794 | 44.381% | 40.197% | 0.004 deg | 0.000% | +0.600% | 0.25 mV | 29 (1) | 280 s |

The table columns are the rows table_phase and table_amplitude against the new search: the optimum moved by
at most 0.02% of vdd in vcb and 0.11% in vcd, and the table made at commit 483f508 still lies 0.015 deg and
0.0002% from it, against 0.5 deg and 0.5%. A scan now takes 7 s and a settled run 67 to 85 s. The phase slopes
at the optimum read about 10% shallower (-21.0, -18.3, -10.0 and -15.6 deg/V), as the scans above explain.

The model bench (`signoff sim signoff/aegle.toml model --corner typical,slow --samples 0`, same commits) gave
a rejection error of 0.690 and 0.948 dB before and 0.677 and 0.985 dB after, at typical and slow, and took
149 to 151 s before and 100 to 108 s after. The mismatch samples, slow_hot, fast and the noise bench were not
run with the new benches, and CI has not been run.

### The settling's step and the bias's creep

The drift rows depend on the settling's step, which no affordable step settles. After the drive starts, vgd
first falls by about 0.36 mV and then creeps upward, and the doubler gates follow it. Copies of the lo deck of
commit bba77ef at typical, run with ngspice alone and read over their last 23 periods, with only the
settling's pacer changed:

| Settling | Step | vgd at the window | Drift of the doubler gate | 4.8 GHz | Phase error |
|---|---|---|---|---|---|
| truncation error, trtol 7 (before) | 4 to 17 ps | 0.10 mV | 0.13 mV | 243.21 mV | -0.001 deg |
| pacer, gear | 10.3 ps | 0.16 mV | 0.20 mV | 243.31 mV | +0.013 deg |
| pacer, gear | 8.5 ps | 0.18 mV | 0.22 mV | 243.36 mV | +0.000 deg |
| pacer, gear | 4.3 ps | 0.46 mV | 0.52 mV | 243.89 mV | -0.013 deg |
| pacer, gear | 2.2 ps | 0.61 mV | 0.68 mV | 244.21 mV | -0.033 deg |
| pacer, trapezoidal | 8.8 ps | 0.02 mV | 0.04 mV | 242.99 mV | +0.004 deg |

At 2.2 ps vgd is still rising by about 0.3 mV per 100 ns at the window. The creep is the bias's response to
what of the drive reaches it, which gear damps more at longer steps, so every figure of lo_steady and
tune_steady so far is optimistic, by about 0.5 mV on the doubler gates at typical. Settling at 2.2 ps
costs about 200 s a run. The benches keep an 8 ps settling, whose drift lies within 0.07 mV of the old one's.

With the lo2x varactor on its tap the creep is gone. Copies of the lo deck of commit f221a73 at typical in
full mode, run with ngspice alone for 750 ns of drive, give each node's mean over ten periods against its
value before the drive (mV):

| Settling | Node | 50 ns | 100 ns | 200 ns | 250 ns | 350 ns | 500 ns | 650 ns | 730 ns |
|---|---|---|---|---|---|---|---|---|---|
| pacer, gear, 8.1 ps (the benches') | vgd | -0.34 | -0.27 | -0.17 | -0.14 | -0.08 | -0.04 | -0.01 | -0.00 |
| | var_p | -2.94 | -1.61 | -0.36 | -0.10 | +0.14 | +0.23 | +0.25 | +0.25 |
| | var_x | +0.23 | +0.48 | +0.50 | +0.50 | +0.49 | +0.50 | +0.50 | +0.50 |
| pacer, gear, 1.8 ps | vgd | -0.35 | -0.28 | -0.18 | -0.14 | -0.09 | -0.04 | -0.02 | -0.01 |
| | var_p | -3.04 | -1.77 | -0.58 | -0.32 | -0.10 | -0.01 | +0.01 | +0.01 |
| | var_x | -0.18 | +0.05 | +0.07 | +0.07 | +0.07 | +0.07 | +0.07 | +0.07 |
| pacer, trapezoidal, 2.6 ps | vgd | -0.35 | -0.28 | -0.18 | -0.14 | -0.09 | -0.04 | -0.02 | -0.01 |
| | var_p | -3.03 | -1.76 | -0.56 | -0.31 | -0.08 | +0.01 | +0.02 | +0.03 |
| | var_x | -0.17 | +0.07 | +0.09 | +0.09 | +0.09 | +0.09 | +0.09 | +0.09 |

At 1.8 ps gear agrees with the trapezoidal rule within 0.02 mV, so that is the settled answer: vgd and the
doubler gates fall by 0.35 mV when the drive starts and recover toward their undriven values with no
creep, and at 250 ns the largest distance is var_p's 0.32 mV. The benches' 8 ps settling reads var_p
0.22 mV short there and var_x 0.43 mV high throughout, so its drift figure (the largest node) stays within
about 0.2 mV of the settled one, well inside the rows' 1 mV.

## Calibration loop: the rule on the model

tools/loop_yield.py runs the model's yield sweep with the loop's rule beside the table's, at slow in full
mode. It takes the model bench's fits at 2.402, 2.441 and 2.480 GHz (`signoff sim signoff/aegle.toml model
--corner slow --at lo_ghz=2.402,2.441,2.48 --at lp=0 --samples 0 -j 2 --out build/band`, extracted core, commit 3d18575, which has none of the loop's blocks or loads)
and draws 1000 samples a point at 0.1, 0.2 and 0.5% inductor matching, each centred on the whole circuit's
figures at that LO, with the transistor and capacitor spread of `make mismatch-bare` at slow (phase 0.47
deg, amplitude 0.24%, rejection 0.15 dB, 4.8 GHz 6.0 mV, one sigma). The table's rule keeps the pins of
circuit/tuning.csv, made at 2.4 GHz. The loop's rule, calibrated at each LO, moves the balun tanks' varactor
capacitance until the amplitude error as the detector reads it is zero (the detector path's mismatch and a
comparator offset drawn for each sample, seeded noise a decision), ends each of the two searches on the
code below its own threshold and takes their rounded mean, and sets vcd at the chord's midpoint on the
model's 4.8 GHz output against the vcd code, through the lo2x branch's C-V of `make varactor`. One vcb code
is vdd/256, 2.83 fF on each balun tank on the model (from the circuit's amplitude slope of -0.075 %/mV at
slow), and the chord is 16 codes either side. The samples keep the vcd code of the nominal calibration at
each LO, since a draw of L_R moves the lo2x hill by under one code. The command was `python3
tools/loop_yield.py build/band/spec/model/*/model.json --spread phase=0.47,amplitude=0.24,rejection=0.15,out=6.0
--amplitude-slope -0.075 --vcd 0.4007 --tank 0.066 --chord 16 --samples 1000 --jobs 2`, with `--detector 4.03
--offset 0.6` for the second table.

Nominal, with no mismatch (the loop's lo2x tank from its vcd through the same C-V, against twice the LO):

| LO | Rule | Phase error | Amplitude error | 4.8 GHz | vcd | lo2x tank |
|---|---|---|---|---|---|---|
| 2.402 GHz | table | +0.26 deg | -3.73% | 212.3 mV | 40.07% | |
| 2.402 GHz | loop | +1.14 deg | +0.04% | 205.5 mV | 42.27% | -0.95% |
| 2.441 GHz | table | +1.31 deg | -7.01% | 200.8 mV | 40.07% | |
| 2.441 GHz | loop | +1.81 deg | +0.36% | 191.7 mV | 36.41% | -0.01% |
| 2.480 GHz | table | +2.98 deg | -8.08% | 176.3 mV | 40.07% | |
| 2.480 GHz | loop | +2.01 deg | +0.46% | 177.1 mV | 30.55% | -0.09% |

Yield, 1000 samples a point, seed 1, with the detector path at 0.5% at three sigma (the plan's budget) and a
comparator offset of 2% of amplitude one sigma:

| LO | Inductor matching | Phase, table | Phase, loop | Amplitude, table | Amplitude, loop | All four, table | All four, loop |
|---|---|---|---|---|---|---|---|
| 2.402 GHz | 0.1% | 100.0% | 100.0% | 67.2% | 100.0% | 67.2% | 100.0% |
| 2.402 GHz | 0.2% | 99.8% | 98.0% | 59.9% | 100.0% | 59.9% | 98.0% |
| 2.402 GHz | 0.5% | 82.9% | 72.5% | 51.8% | 100.0% | 44.6% | 72.5% |
| 2.441 GHz | 0.1% | 100.0% | 100.0% | 0.0% | 100.0% | 0.0% | 100.0% |
| 2.441 GHz | 0.2% | 98.7% | 96.4% | 0.0% | 100.0% | 0.0% | 96.4% |
| 2.441 GHz | 0.5% | 77.6% | 72.2% | 0.3% | 100.0% | 0.0% | 72.2% |
| 2.480 GHz | 0.1% | 99.1% | 99.5% | 0.0% | 100.0% | 0.0% | 99.5% |
| 2.480 GHz | 0.2% | 90.5% | 94.6% | 0.0% | 100.0% | 0.0% | 94.6% |
| 2.480 GHz | 0.5% | 68.7% | 69.5% | 0.0% | 99.2% | 0.0% | 69.0% |

With the detector path's mismatch as the detector bench measured it (4.03% at three sigma over 30 samples
at typical) and the comparator's offset of the comparator bench (about 0.6% of amplitude one sigma, from
0.75 mV against det_b's 1.2 mV a percent), the loop's amplitude yield falls to 97.2 to 100%, and the phase
yield a little further:

| LO | Inductor matching | Phase, table | Phase, loop | Amplitude, table | Amplitude, loop | All four, table | All four, loop |
|---|---|---|---|---|---|---|---|
| 2.402 GHz | 0.1% | 100.0% | 99.9% | 67.2% | 99.8% | 67.2% | 99.7% |
| 2.402 GHz | 0.2% | 99.8% | 96.9% | 59.9% | 99.4% | 59.9% | 96.4% |
| 2.402 GHz | 0.5% | 82.9% | 73.2% | 51.8% | 99.9% | 44.6% | 73.1% |
| 2.441 GHz | 0.1% | 100.0% | 99.8% | 0.0% | 99.5% | 0.0% | 99.3% |
| 2.441 GHz | 0.2% | 98.7% | 95.0% | 0.0% | 99.9% | 0.0% | 94.9% |
| 2.441 GHz | 0.5% | 77.6% | 71.3% | 0.3% | 100.0% | 0.0% | 71.3% |
| 2.480 GHz | 0.1% | 99.1% | 99.4% | 0.0% | 98.5% | 0.0% | 97.9% |
| 2.480 GHz | 0.2% | 90.5% | 93.5% | 0.0% | 97.7% | 0.0% | 91.2% |
| 2.480 GHz | 0.5% | 68.7% | 69.2% | 0.0% | 97.2% | 0.0% | 67.1% |

Amplitude balance wins the joint yield at every LO and matching, because the table's one setting leaves the
amplitude error at -3.7% at 2.402 GHz and -7 to -8% across the rest of the band. It loses phase yield at
2.402 and 2.441 GHz at 0.2 and 0.5% matching (98.0 against 99.8% and 72.5 against 82.9% at 2.402 GHz). The
loop moves vcb to where the amplitudes balance, which at slow lies where the phase error is about 0.9 deg
higher, and it turns each sample's amplitude spread into phase spread along the tuning (0.85 to 1.00 deg
one sigma at 0.1%). At 2.480 GHz the loop gains phase yield, since there the table's setting sits further
from the phase zero than the balance point does. The phase spread is the inductors' in either rule, so the
loop keeps amplitude balance as its rule (doc/design_review.rst, fourth table, row 6).

The chord's width was chosen on the same model. With 16 codes of vdd/128 either side (12.5% of vdd) the
midpoint sat 4.5% of vdd above the lo2x peak at 2.402 GHz and the tank 1.9% low; with 16 codes of the
vdd/256 DAC (6.25%) the tank is 0.95% low there, and with 8 codes (3.1%) 0.62% low, but 8 codes give half
the difference a code against the comparator's offset, so the chord is 16 codes of the vdd/256 DAC. The
yield table is the same within 0.1% for 8 and 16 codes.

## Calibration loop: logic

rtl/aegle_cal_fsm.sv runs on clk (16 MHz, 62.5 ns a cycle). A rising edge of cal_start, through a
two-flop synchroniser and an edge flop, powers the sense path (det_en) and starts four 7-bit binary
searches in turn: vcb with lo_p held against lo_n live, vcb in the reverse order, then vcd with the
lo2x reading at k+16 held against k-16 live, and vcd in the reverse order. Each pair's rounded mean is
the code kept, so the comparator's offset and the hold's pedestal cancel. A decision waits for the DAC
to settle with the hold tracking, drops sample, moves to the live input (the other balun net, or the
other chord end), raises latch for one cycle and captures dec at the edge that ends it. The search
registers take the captured decision one cycle later. At the end the final code_d is loaded at the edge
at which cal_done rises, with no wait for the vcd DAC, and the sense path is powered down there. rtl/aegle_dac_select.sv turns each code into the DAC's one-hot
selects (two coarse nodes and one fine tap).

The waits are parameters in cycles. Each move of a DAC waits by the size of its step, from a table with
one entry for each step of up to 2^i codes; the times are the dac bench's at slow_hot, the slowest corner
(section "Calibration loop: DACs, switches and shifters").

| Step | Cycles | Derivation |
|---|---|---|
| cal_start to the first state | 3 | synchroniser and edge flop |
| Power-up of the sense path (POWER_WAIT) | 3 | the hold tracks det_b in about 40 ns |
| vcb settling, a step of up to 2^i codes (STEP_WAIT, i = 0 to 7) | 3, 7, 10, 13, 16, 19, 22, 25 | 271 ns ln(2^(i+1)), to 0.5 code |
| vcb, a 1-code step across a segment boundary (BOUNDARY_WAIT) | 7 | 402 ns, the boundary step being 2 LSB |
| vcb compare: hold falls, det_b switches nets (DETECT_WAIT) | 2 | det_b into the comparator's live input settles in up to 73 ns |
| vcd settling, a step of up to 2^i codes (CHORD_WAIT, i = 0 to 7) | 1, 2, 3, 3, 4, 5, 6, 6 | 69 ns ln(2^i) to 1 code, plus 30 ns for det_x |
| Latch, then the decision applied | 2 | |

In the testbench the full calibrations take up to 25.61 us from cal_start, which misses the plan's 16 us
budget (aegle_cal's cal_time row, listed in signoff/pending). The vcb settling alone is about 20 us of
it, so the budget needs a faster DAC output, a buffer on each string for instance. A short calibration
with the highest bit at 0 makes one decision a search; with the codes at their presets from reset it
takes 35 cycles.

`make rtl-test` (benches/fsm.py, Icarus 13) at the commit that added this table gave these results, from
RTL against the behavioural model:

| Run | Calibrations | Failures | Longest calibration |
|---|---|---|---|
| full (product parameters) | 22 | 0 | 25.61 us |
| short (presets 48 and 33, highest bit 2) | 3 | 0 | 8.67 us |
| last (presets 48 and 33, highest bit 0) | 3 | 0 | 2.17 us |
| reset test | 2935 checks | 0 | |
| planted fault cal_same_order (applied to a copy) | 22 + 3 + 3 | 20 | caught |

Yosys (`synth -top aegle_cal_fsm`, generic gates, no cell library) gives 811 cells.

The testbench (tests/rtl/aegle_cal_fsm_tb.sv) wraps the logic in a model of the loop. The amplitude
error against vcb is piecewise linear through the coarse scans of the trim search (typical, slow,
slow_hot and fast), carried on to the rails by the end segments, with the DACs' 128 codes from 20 to 70%
of vdd. The lo2x amplitude is a flat resonance with its peak at the tuning table's full-mode vcd (32.7%
of vdd at typical), 0.3% down at 5% of vdd either side, and 10% wider above the peak than below, so the
chord's midpoint is not exactly the peak. The DAC outputs settle with 271 ns and 69 ns, each detector
follows with 30 ns, the hold tracks while sample is high, and the comparator adds a pedestal, an offset
of one sign in both orders (0, +-1, +-1.5 and +-2% of amplitude) and seeded noise of 0.1% a decision. A
calibration passes when code_b lies within 2 codes (0.8% of vdd) of the model's zero of the amplitude
error and code_d within 4 codes (1.6% of vdd) of the peak, cal_done rises only at the end and falls at
cal_start, the sense path is powered down with both codes held afterwards, and each latch compares lo_p
with lo_n at one code_b or two chord ends 32 codes apart. The cases cover the four scans with several
offsets and seeds, a cal_start during a calibration, rst_n during one, and cal_en low, which aborts at
once and makes the logic ignore cal_start. The reset test (tests/rtl/aegle_cal_reset_tb.sv) checks every
output for x or z at every half cycle, in reset with the inputs toggling, through resets at random times
and through a calibration, and checks the reset values.

tests/test_cosim.py runs the same logic inside ngspice through d_cosim (aegle/cosim.py) with a 16 MHz
pulse clock, and cal_done rises on the 35th clock edge after cal_start, as the schedule gives for highest
bits of 0 with dec held high.

## Calibration loop: DACs, switches and shifters

Every figure here is from the schematic, at commit 20a8fe5, from
`signoff sim signoff/aegle.toml dac --corner X --samples 0` and the same for the switch and shifter benches,
with X each of typical, slow, slow_hot and fast. Every row of the three benches is met at every corner,
and the switch and shifter benches give the same figures as at commit 334ae7b. The drive path has 124 kit
devices against its budget of 130 (two DACs of 54, two pin switches of 4 and one up shifter of 8). Each
bench runs in about 10 s a corner or less.

### DAC

aegle_dac is a two-level rppd string. Sixteen coarse units of 3.75 kohm span 20 to 70% of vdd between
a top and a bottom resistor, and a fine string of eight equal units is switched across the chosen segment.
The fine string is turned end for end on every other segment, so each coarse node needs one switch only.
The logic decodes the code into one-hot selects (17 coarse lines s0 to s16 and 9 fine lines t0 to t8, in
place of c0 to c6 and their complements), since a switch tree would cost far more devices. Every switch is a
boosted NMOS (gate at vdd_dig levels, L of 0.5 um for the lowest threshold), which is why the range stops at
70%: above about 0.57 V at slow such a switch would need a PMOS beside it. The step is vdd/256 instead of
vdd/128, and the range still covers vcb 25 to 60% and vcd 25 to 50% with 5% of vdd to spare.

The order of the codes does not depend on any resistor value. Loading a segment with the fine string only
lowers that segment's resistance. The last code of segment k lies below that segment's top node, and that
node lies lower with segment k loaded than with segment k+1 loaded, which is where the next code sits.
The cost is a larger step across each boundary, about 2 LSB (vdd/128), because the loaded segment keeps
8/9 of its span and the coarse switches' drop takes a little more. That drop grows where the switches'
gate drive is least, so the coarse switches are 6 um wide below 45% of vdd, 12 um up to 57% and 20 um above.
With 6 um throughout the largest step was 2.36 LSB and the INL 1.35 LSB at slow_hot.

| Corner | Range | LSB | Least step | Largest step | INL | String current | Off | Output switch | Leak, table mode |
|---|---|---|---|---|---|---|---|---|---|
| typical | 20.02 to 70.12% | 3.55 mV | 0.87 LSB | 1.96 LSB | 0.85 LSB | 7.54 uA | 0.13 nA | 0.68 kohm | 1.3 nA |
| slow | 20.05 to 70.09% | 3.19 mV | 0.86 LSB | 1.97 LSB | 0.89 LSB | 6.21 uA | 0.007 nA | 1.08 kohm | 0.01 nA |
| slow_hot | 20.13 to 70.05% | 3.18 mV | 0.86 LSB | 2.05 LSB | 0.90 LSB | 6.11 uA | 0.10 nA | 1.21 kohm | 3.8 nA |
| fast | 20.08 to 70.12% | 3.90 mV | 0.87 LSB | 1.99 LSB | 0.87 LSB | 9.11 uA | 4.29 nA | 0.59 kohm | 52.8 nA |

The step and INL figures are the worse of the two DACs in the bench, and the current is one string's.
The leak in table mode is the current from a DAC with en low into a pin held at 0 or at vdd. Ten mismatch
samples at slow (`signoff sim signoff/aegle.toml dac --corner slow --samples 10`, same commit) keep the
least step between 0.83 and 0.85 LSB, the largest at 1.95 to 2.00 LSB and the INL at 0.88 to 1.02 LSB,
and the two DACs' outputs differ by at most 2.3 mV.

Settling is read at the varactor nodes behind the real tuning network (var_n for vcb, var_x for vcd), with
lo_p at vss and lo_n and lo2x at vdd. The 32-code step goes from code 56 to 88 and back and must come within 1 LSB,
and the 1-code steps (67 to 68 inside a segment, 71 to 72 across a boundary) within 0.5 LSB. The times
below count from the end of the select lines' 1 ns edge. The downward 32-code step is a little faster at
every corner (859 ns on vcb at slow, 906 ns at slow_hot).

| Corner | 32 codes, vcb | 32 codes, vcd | 1 code, vcb | 1 code, vcd | Boundary, vcb | Boundary, vcd |
|---|---|---|---|---|---|---|
| typical | 785 ns | 217 ns | 141 ns | 32 ns | 336 ns | 116 ns |
| slow | 893 ns | 229 ns | 157 ns | 31 ns | 377 ns | 121 ns |
| slow_hot | 934 ns | 241 ns | 164 ns | 34 ns | 401 ns | 129 ns |
| fast | 677 ns | 196 ns | 123 ns | 30 ns | 295 ns | 107 ns |

The bench reads settling as the last time the distance to the final value falls through the tolerance,
whichever way the step goes. The fault dac_taps_crossed (fine taps 3 and 4 crossed) gives a least step of
-0.88 LSB at typical, so dac_monotonic fails on it.

In 62.5 ns cycles the worst case is 15 cycles for a 32-code step on vcb (934 ns at slow_hot) and 7 for a
1-code step across a boundary. The string's own output resistance (about 30 kohm in mid-range, fixed by the 10 uA limit at fast)
sets most of this. The boundary step is slower than a step inside a segment because it is twice as large.

### Table-mode pin switch

aegle_switch is a transmission gate (NMOS 8/0.5 um, PMOS 16/0.13 um) whose complement is made by an
inverter on vdd_dig, so on the NMOS gate sits at vdd_dig and the PMOS gate at 0. The worst point is near
72% of vdd at slow, where both halves are weak. Off, the PMOS gate at vdd_dig is at or above any pin.

| Corner | On, 0 to vdd | On, 20 to 70% | Off leakage | vdd_dig current, on and off |
|---|---|---|---|---|
| typical | 0.41 kohm | 0.41 kohm | 4.0 nA | 0.03, 0.04 nA |
| slow | 1.15 kohm | 1.13 kohm | 0.04 nA | under 0.01 nA |
| slow_hot | 0.85 kohm | 0.85 kohm | 10.7 nA | 0.03, 0.02 nA |
| fast | 0.32 kohm | 0.32 kohm | 157.7 nA | 2.5, 0.8 nA |

The leakage at fast comes from the NMOS, whose 0.5 um length has the lowest threshold. It loads the DAC
like a conductance of about 0.2 uS, which changes its step by under 1% and keeps its order.

### Level shifters

aegle_shifter_down is two inverters on vdd, and aegle_shifter_up a cross-coupled PMOS pair on vdd_dig with
wide pull-downs driven from vdd. Both were run into 10 fF at the corner's own supplies and at two splits,
vdd 0.81 V against vdd_dig 1.32 V (wide) and vdd 0.99 V against vdd_dig 1.08 V (narrow). The delay is the
slower edge, and the static current is that of both shifters with the input held high or low.

| Corner | Up: corner, wide, narrow | Down: corner, wide, narrow | Static: corner, wide, narrow |
|---|---|---|---|
| typical | 0.55, 0.53, 0.63 ns | 0.18, 0.24, 0.14 ns | 0.21, 0.23, 0.21 nA |
| slow | 0.83, 0.63, 0.71 ns | 0.37, 0.37, 0.18 ns | 0.007, 0.013, 0.012 nA |
| slow_hot | 0.87, 0.66, 0.79 ns | 0.30, 0.31, 0.17 ns | 0.21, 0.25, 0.23 nA |
| fast | 0.42, 0.46, 0.55 ns | 0.11, 0.17, 0.11 ns | 13.9, 13.1, 12.4 nA |

The up shifter's falling output is its slower edge, because the long, narrow cross pair must pull its
node up. The static figures are leakage only.
## Calibration loop: detector and comparator

The figures below are from the schematics at commit 4a5a89e, from
`signoff sim signoff/aegle.toml detector --corner typical,slow,slow_hot,fast --samples 0 -j 2` and
`signoff sim signoff/aegle.toml comparator --corner X --samples 0` at each corner.

### Detectors

Each detector (circuit/aegle_detector.sp, 14 devices) is a 1/0.5 um PMOS in square law, fed through a
7.9 fF coupling capacitor and biased from a diode-connected replica, with an 88 kohm load and two RC
poles (60 fF, then 104 kohm with 15 fF) to filter the 2.4 and 4.8 GHz ripple. We chose a square law over a
peak-to-peak reading because it reads the mean square. In the lo runs the peak-to-peak reading of lo_p and
lo_n is 0.1 to 2.2% above the fundamental and differs between the two nets by up to 1.0%, because the
second harmonic's phase and the third harmonic enter it. A square law adds only the harmonics' power,
which is under 0.4% here and nearly the same on both nets. det_b is shared by lo_p and lo_n through two NMOS
switches behind the coupling capacitors. Their gates take sel_p and sel_n at vdd_dig directly, and each tap has its
own 51 kohm feed from the bias. det_x is the same circuit on lo2x with a 6 fF coupling capacitor.

The bench (benches/detector.sp) drives the detectors with sines carrying the second and third
harmonics (and for lo2x the 2.4, 7.2 and 9.6 GHz lines) typed in from `signoff sim signoff/aegle.toml lo
--corner X --samples 0` at typical, slow and fast in both modes. slow_hot uses slow's waveforms. Each
reading is turned into an amplitude through three pure sines 5% apart (3% for lo2x) read in the same
run, and compared with the fundamental.

| Figure | typical | slow | slow_hot | fast | Row |
|---|---|---|---|---|---|
| det_b against the sine fit, worst net and mode | 0.18% | 0.42% | 0.31% | 0.13% | at most 0.5% |
| lo_p error less lo_n error, worst mode | 0.25% | 0.45% | 0.46% | 0.12% | at most 0.5% |
| det_x against the sine fit, worst mode | 0.02% | 0.05% | 0.05% | 0.04% | at most 0.5% |
| Load on lo_p or lo_n, switch on | 4.60 fF | 4.71 fF | 4.67 fF | 4.41 fF | at most 5 fF |
| Load on lo_p or lo_n, switch off | 3.26 fF | 3.36 fF | 3.36 fF | 3.14 fF | at most 5 fF |
| Load on lo2x, detectors on (en low) | 3.77 (3.29) fF | 3.94 (3.43) fF | 3.92 (3.44) fF | 3.58 (3.14) fF | at most 4 fF |
| det_b reading of lo_p, full mode | 434 mV | 328 mV | 335 mV | 539 mV | |
| det_b change over 10% of amplitude, full and low power | 13.1, 11.0 mV | 15.3, 12.9 mV | 11.4, 9.6 mV | 9.3, 7.9 mV | |
| det_x change over 6% of amplitude, full and low power | 4.10, 0.84 mV | 4.23, 0.85 mV | 3.04, 0.61 mV | 3.47, 0.81 mV | |
| Ripple on det_b, peak to peak | 0.24 mV | 0.15 mV | 0.13 mV | 0.34 mV | |
| Settling to 0.1% of the reading after the switch | 39.0 ns | 44.4 ns | 42.7 ns | 32.7 ns | at most 30 ns, missed |
| The same with the comparator's 200 fF behind 5 kohm | 68.2 ns | 66.5 ns | 67.3 ns | 72.7 ns | at most 30 ns, missed |
| Current of one block, en high | 12.6 uA | 7.9 uA | 8.6 uA | 18.4 uA | |
| Current, en low | 0.05 nA | 0.97 nA | 0.06 nA | 3.5 nA | at most 50 nA |

The loads on lo_p and lo_n agree to within 1e-11 fF in these nominal runs, and the switch changes
them by 1.27 to 1.35 fF. det_x's load falls by about 0.5 fF when the detectors are powered down, so lo2x
is about 0.08% higher in frequency after a calibration than during it.

Settling misses at every corner. The load's 88 kohm with the 60 fF pole and the second pole make a slow
tail of about 7.6 ns, and the switch-over kicks det_b by about 9 mV. Loaded with the comparator's input it
takes 66 to 73 ns, since det_b's source resistance is about 190 kohm. The loop's logic must allow for
this until the detector gets a lower output resistance.

The path mismatch row (`samples = 30`, three sigma, at most 0.5%) misses. `signoff sim
signoff/aegle.toml detector --corner typical -j 2` at commit b9797a1 gave 4.03% at three sigma, with
samples from -3.90 to +4.03%. The coupling capacitors set a floor under any switch. The kit's cap_cmim
has a sigma of 1% over the root of its area in um2 (0.43% at 7.9 fF), and about 0.7 of it reaches the
path's gain, since the tap's own capacitance takes the rest. The two paths then differ by about 0.43%
sigma, 1.3% at three sigma, which a 5 fF load can't better. The rest comes from the switches. The gate
takes its DC through the selected switch, which rectifies part of its RF, so a switch's threshold moves
the gate's DC and with it the reading. Switches of 1.5 um cut the sigma from 1.52 to 0.52% in a scratch run of the same measure on signoff's sample headers (seeds 1 to 30), but load each net with 5.36 fF.

### Comparator

The comparator (circuit/aegle_comparator.sp, 28 devices) selects det_b or det_x with NMOS switches,
holds on 200 fF, and decides in a StrongARM latch with a PMOS input pair, followed by a NOR latch that
keeps dec. A 200 fF capacitor on the live input makes the latch's kick alike on both inputs. The tail is
not clocked, so the pair draws its current through the resets while latch is low (about 2.4 uA at
slow). The bench holds one level and steps det_b after the hold. Its searches plant 5 mV on the live
side, which acts as a comparator offset.

| Figure | typical | slow | slow_hot | fast | Row |
|---|---|---|---|---|---|
| dec, held 0.5 mV above live (1 is right) | 1 | 1 | 1 | 0 | at least 0.9, missed at fast |
| dec, held 0.5 mV below live (0 is right) | 0 | 0 | 0 | 0 | at most 0.1 |
| Search with the held side searched | 5.25 mV | 4.25 mV | 5.25 mV | 5.75 mV | |
| Search with the live side searched | -5.25 mV | -4.75 mV | -5.25 mV | -5.75 mV | |
| Mean of the two | 0 mV | -0.25 mV | 0 mV | 0 mV | within 0.5 mV |
| Current, en low | 0.18 nA | 0.01 nA | 0.27 nA | 13.3 nA | at most 50 nA |

The searches' spread gives the comparator's own offset as the spread's half less the 5 mV planted,
which is +0.25, -0.5, +0.25 and +0.75 mV. At fast the offset exceeds the 0.5 mV of the decision row, which
is why that row misses. The mean of the two searches cancels it at every corner, to the searches' 0.5 mV step.

## Calibration loop: whole circuit

The cal bench (benches/cal.py) runs the whole circuit in calibrated mode: every analog part of the loop on
transistors with the extracted core, and the logic (rtl/aegle_cal_cosim.sv) in Icarus inside ngspice
through d_cosim. The supply ramps, reset is released at 1 us with the clock running, the drive starts at
6 us, and cal_start rises 17 ns later. With the highest bits at 0 each of the four searches makes only its
last decision, from preset codes, so the short calibration picks between each preset and the code below
it. The figures are read over 24 periods that start 300 ns after cal_done at the latest, and the lo2x tank
comes from a small-signal run at the DAC outputs' voltages.

The presets come from scans of the table-mode circuit at typical (scratch runs of trim.Search.evaluate on
the netlist of `signoff sim signoff/aegle.toml tune --corner slow,typical --at lp=0`, with the tap of the
lo2x varactors at 0.161 pF), each read 15 ns after the drive as the trim search's scans are, with vcb at
38.04% of vdd, where the amplitudes balance:

| vcd code | 14 | 18 | 22 | 26 | 30 | 34 | 38 | 42 | 46 | 50 | 54 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| vcd, % of vdd | 25.47 | 27.03 | 28.59 | 30.16 | 31.72 | 33.28 | 34.84 | 36.41 | 37.97 | 39.53 | 41.09 |
| 4.8 GHz, mV | 250.47 | 251.68 | 252.62 | 253.23 | 253.50 | 253.46 | 253.21 | 252.83 | 252.41 | 252.00 | 251.62 |
| Amplitude error, % | -0.011 | -0.025 | -0.039 | -0.053 | -0.067 | -0.079 | -0.089 | -0.098 | -0.104 | -0.109 | -0.114 |

The output peaks near code 32, and the outputs 16 codes either side are equal near code 35, 1.2% of vdd
above the peak, as the model's C-V asymmetry predicts. The difference of the chord's ends changes by about
0.35 mV a code there, so the presets are 46 for vcb and 35 for vcd.

The cal bench at commit d8df5dd (`signoff sim signoff/aegle.toml cal --corner typical --samples 0`, extracted
core, the loop's blocks as schematics) held code_b 45 (vcb_t at 37.70% of vdd) and code_d 34 (33.48%), with
cal_done 2.14 us after cal_start. Over the window: amplitude error -0.12%, phase error -0.51 deg, 4.8 GHz
253.95 mV, rejection 35.5 dB, the lo2x tank 0.64% below 4.8 GHz at the held codes, supply power 880.3 uW and
drift 0.42 mV (var_x). The run simulated 2.63 us of drive and took 1395 s of CPU, against the plan's 2 us and
15 minutes. An earlier run at commit a88860f failed in the fresh clone because ngspice lowercased the
absolute path of the logic's VVP, so the logic never ran; the deck now names it from its own folder.

# Earlier records of the schematic


## Tank resonances over the tuning pins

`make tanks` at commit d0a092c. The whole circuit sits at its operating point with no drive, and a test
current at one node gives the frequency of its largest |Z|. These are small-signal figures: under drive the
varactors see about 0.25 V of swing, so the large-signal optimum (circuit/tuning.csv) lies at 43 to 51% of
vdd, while these small-signal curves cross 2.4 and 4.8 GHz at about 37 to 56%. The source tank reads above the drain tank here
because with no drive M1 loads its source as a follower.

| Tank | Corner | 0% | 25% | 50% | 75% | 100% of vdd |
|---|---|---|---|---|---|---|
| drain | typical | 2.800 GHz | 2.700 GHz | 2.388 GHz | 2.344 GHz | 2.328 GHz |
| drain | slow | 2.724 GHz | 2.726 GHz | 2.408 GHz | 2.306 GHz | 2.286 GHz |
| drain | slow_hot | 2.720 GHz | 2.664 GHz | 2.376 GHz | 2.314 GHz | 2.294 GHz |
| drain | fast | 2.878 GHz | 2.546 GHz | 2.422 GHz | 2.392 GHz | 2.378 GHz |
| source | typical | 2.798 GHz | 2.704 GHz | 2.418 GHz | 2.376 GHz | 2.360 GHz |
| source | slow | 2.712 GHz | 2.716 GHz | 2.418 GHz | 2.322 GHz | 2.300 GHz |
| source | slow_hot | 2.714 GHz | 2.658 GHz | 2.392 GHz | 2.332 GHz | 2.312 GHz |
| source | fast | 2.884 GHz | 2.586 GHz | 2.470 GHz | 2.442 GHz | 2.428 GHz |
| doubler | typical | 5.108 GHz | 5.020 GHz | 4.700 GHz | 4.648 GHz | 4.632 GHz |
| doubler | slow | 5.044 GHz | 5.048 GHz | 4.724 GHz | 4.612 GHz | 4.584 GHz |
| doubler | slow_hot | 5.044 GHz | 4.988 GHz | 4.692 GHz | 4.620 GHz | 4.596 GHz |
| doubler | fast | 5.172 GHz | 4.864 GHz | 4.732 GHz | 4.700 GHz | 4.684 GHz |

## Doubler pair over gate swing

`make doubler` at commit d0a092c. The pair is driven in antiphase at lo_p and lo_n through 10 ohm with vgd
from the bias in full mode and its drains held at vdd, M1 off. The 4.8 GHz current is the peak of the
drain current's second harmonic.

| Corner | Swing a gate | DC current | 4.8 GHz current | Ratio |
|---|---|---|---|---|
| typical | 100 mV | 95 uA | 56 uA | 0.59 |
| typical | 150 mV | 169 uA | 131 uA | 0.78 |
| typical | 200 mV | 278 uA | 245 uA | 0.88 |
| typical | 250 mV | 432 uA | 409 uA | 0.95 |
| typical | 300 mV | 637 uA | 631 uA | 0.99 |
| slow | 100 mV | 70 uA | 52 uA | 0.74 |
| slow | 150 mV | 141 uA | 126 uA | 0.89 |
| slow | 200 mV | 252 uA | 246 uA | 0.97 |
| slow | 250 mV | 414 uA | 423 uA | 1.02 |
| slow | 300 mV | 633 uA | 665 uA | 1.05 |
| slow_hot | 100 mV | 82 uA | 47 uA | 0.57 |
| slow_hot | 150 mV | 146 uA | 113 uA | 0.77 |
| slow_hot | 200 mV | 241 uA | 212 uA | 0.88 |
| slow_hot | 250 mV | 374 uA | 354 uA | 0.95 |
| slow_hot | 300 mV | 550 uA | 545 uA | 0.99 |
| fast | 100 mV | 136 uA | 63 uA | 0.46 |
| fast | 150 mV | 216 uA | 143 uA | 0.66 |
| fast | 200 mV | 331 uA | 260 uA | 0.79 |
| fast | 250 mV | 485 uA | 419 uA | 0.86 |
| fast | 300 mV | 685 uA | 629 uA | 0.92 |

## Stability into other source impedances

`make stability` with the code of commit dd65e0c (`signoff sim signoff/aegle.toml quiet --corner slow,fast --at
source_ohm=10,200,1000,1e12 --samples 0 -j 2`). The whole circuit powers up from a 1 ns ramp with the idle
source at rf_in through each impedance, 1 Tohm standing for an open input, and the swing is the largest
peak-to-peak at lo_p, lo_n and lo2x over 2.5 to 3 us. The bias ratio is the worst of the two replica currents
and the supply current against a forced-start copy. No case oscillates.

| Corner | Source | Swing | Bias ratio | Supply current |
|---|---|---|---|---|
| slow | 10 ohm | 0.0176 mV | 0.990 | 146.9 uA |
| slow | 200 ohm | 0.0176 mV | 0.990 | 146.9 uA |
| slow | 1 kohm | 0.0177 mV | 0.990 | 146.9 uA |
| slow | open | 0.0092 mV | 0.993 | 147.5 uA |
| fast | 10 ohm | 0.00017 mV | 1.000 | 353.6 uA |
| fast | 200 ohm | 0.00017 mV | 1.000 | 353.6 uA |
| fast | 1 kohm | 0.00017 mV | 1.000 | 353.6 uA |
| fast | open | 0.00010 mV | 1.000 | 353.6 uA |

At slow the replica behind vgb carries 0.7% less than the forced start's and the supply 1.0% less, in every
case, so quiet_bias holds at slow with 1% to spare.

## Steady-state figures and their run times

The lo bench and the trim search with the code of commit dd65e0c (`signoff sim signoff/aegle.toml lo --corner CORNER
--samples 0` and the same for tune), schematic. Drift is the largest distance of a slow node from its
undriven value over the window, and CPU time is on one thread. A lo run is over its 90 s budget until the
balun's varactor controls recover faster.

| Corner | Mode | lo drift | lo CPU | Search drift | Search CPU | Search runs |
|---|---|---|---|---|---|---|
| typical | full | 0.33 mV | 126 s | 0.68 mV | 521 s | 30 |
| typical | low | 0.57 mV | 120 s | | | |
| slow | full | 0.37 mV | 112 s | 0.33 mV | 520 s | 30 |
| slow | low | 0.25 mV | 118 s | 0.27 mV | 512 s | 30 |
| slow_hot | full | 0.36 mV | 118 s | 0.35 mV | 515 s | 30 |
| slow_hot | low | 0.12 mV | 122 s | 0.09 mV | 528 s | 30 |
| fast | full | 0.37 mV | 115 s | 0.36 mV | 545 s | 35 |
| fast | low | 0.30 mV | 111 s | 0.30 mV | 563 s | 35 |

The trim search's optimum and what the committed table loses against it:

| Corner | Mode | vcb | vcd | Phase slope | Amplitude slope | Amplitude error | 4.8 GHz peak | Tank | Table phase loss | Table amplitude loss |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | full | 45.10% | 40.78% | -52.6 deg/V | -0.042 %/mV | -1.62% | 241.8 mV | -0.975% | 0.26 deg | 0.089% |
| slow | full | 50.67% | 46.82% | -64.4 deg/V | -0.087 %/mV | -3.51% | 192.9 mV | -0.575% | 0.35 deg | 0.099% |
| slow | low | 51.89% | 45.95% | -68.3 deg/V | -0.087 %/mV | -4.19% | 94.4 mV | -0.225% | 0.32 deg | 0.109% |
| slow_hot | full | 43.53% | 39.22% | -52.1 deg/V | -0.066 %/mV | -1.59% | 160.3 mV | -0.325% | 0.23 deg | 0.104% |
| slow_hot | low | 45.10% | 37.94% | -53.6 deg/V | -0.070 %/mV | -2.39% | 62.9 mV | +0.075% | 0.30 deg | 0.101% |
| fast | full | 43.77% | 36.87% | -20.9 deg/V | -0.019 %/mV | +0.51% | 272.7 mV | -0.575% | 0.07 deg | 0.023% |
| fast | low | 48.85% | 32.52% | -7.3 deg/V | -0.019 %/mV | +0.32% | 128.7 mV | -0.025% | 0.13 deg | 0.047% |

At slow in low-power mode the phase zero lies at an amplitude error of -4.19%. The specification sets its
4% amplitude row in full mode only, so the search takes that zero, whose amplitude balance beats the
second zero's.

Peak voltages across the devices over the lo window, full mode (low-power mode within 0.03 V of these):

| Corner | M1 VGS | M1 VGD | M1 VDS | M1 source forward | Doubler VGS | Doubler VGD | Doubler VDS |
|---|---|---|---|---|---|---|---|
| typical | 0.74 V | 1.24 V | 1.52 V | 0.34 V | 0.62 V | 0.81 V | 1.13 V |
| slow | 0.79 V | 1.01 V | 1.37 V | 0.30 V | 0.67 V | 0.59 V | 0.99 V |
| slow_hot | 0.76 V | 1.04 V | 1.35 V | 0.29 V | 0.60 V | 0.64 V | 0.96 V |
| fast | 0.66 V | 1.41 V | 1.63 V | 0.33 V | 0.54 V | 1.02 V | 1.25 V |

No drain junction is forward-biased (M1's drain stays at least 0.50 V, and lo2x 0.60 V, above vss).

## Crossings

`make crossings JOBS=1` with the code of commit dd65e0c (`signoff sim records/crossings.toml startup tanks
doubler --corner slow_bcs,fast_low_bcs,fast_low_wcs,fast_cold --samples 0 -j 1`), schematic. records/crossings.toml
includes signoff/aegle.toml and adds the corners below. The bias starts and settles at every crossing, and the
doubler converts as well as at the CI corners.

| Corner | Process, supply, temperature, passives | Bias ratio | Settling | 4.8 GHz over DC current at 100, 200, 300 mV a gate |
|---|---|---|---|---|
| slow_bcs | ss, 0.81 V, -20 C, bcs | 1.000 | 1.38 us | 0.70, 0.95, 1.03 |
| fast_low_bcs | ff, 0.81 V, 85 C, bcs | 1.000 | 1.02 us | 0.48, 0.81, 0.94 |
| fast_low_wcs | ff, 0.81 V, 85 C, wcs | 1.000 | 1.05 us | 0.51, 0.84, 0.97 |
| fast_cold | ff, 0.99 V, -20 C, bcs | 1.000 | 1.07 us | 0.60, 0.88, 0.99 |

Tank resonances over the pins, small-signal as in the record above:

| Tank | Corner | 0% | 25% | 50% | 75% | 100% of vdd |
|---|---|---|---|---|---|---|
| drain | slow_bcs | 2.902 GHz | 2.906 GHz | 2.544 GHz | 2.436 GHz | 2.412 GHz |
| source | slow_bcs | 2.902 GHz | 2.906 GHz | 2.578 GHz | 2.474 GHz | 2.450 GHz |
| doubler | slow_bcs | 5.168 GHz | 5.172 GHz | 4.844 GHz | 4.728 GHz | 4.704 GHz |
| drain | fast_low_bcs | 2.878 GHz | 2.616 GHz | 2.442 GHz | 2.404 GHz | 2.386 GHz |
| source | fast_low_bcs | 2.882 GHz | 2.646 GHz | 2.486 GHz | 2.448 GHz | 2.430 GHz |
| doubler | fast_low_bcs | 5.164 GHz | 4.928 GHz | 4.748 GHz | 4.704 GHz | 4.688 GHz |
| drain | fast_low_wcs | 2.702 GHz | 2.474 GHz | 2.314 GHz | 2.276 GHz | 2.260 GHz |
| source | fast_low_wcs | 2.698 GHz | 2.482 GHz | 2.334 GHz | 2.298 GHz | 2.282 GHz |
| doubler | fast_low_wcs | 5.036 GHz | 4.808 GHz | 4.628 GHz | 4.584 GHz | 4.564 GHz |
| drain | fast_cold | 2.886 GHz | 2.674 GHz | 2.414 GHz | 2.382 GHz | 2.370 GHz |
| source | fast_cold | 2.890 GHz | 2.698 GHz | 2.460 GHz | 2.430 GHz | 2.418 GHz |
| doubler | fast_cold | 5.176 GHz | 4.988 GHz | 4.720 GHz | 4.688 GHz | 4.676 GHz |

At slow_bcs the drain tank comes down only to 2.412 GHz at the top of vcb, so the balun may not reach
2.4 GHz within vcb's range there. The trim search and the whole circuit have not been run at the crossings,
since the tuning table has no entries for them.

## Bias and replica matching

The 4.8 GHz amplitude at slow_hot had the least margin of any row (157.8 mV full, 61.7 mV low power in
the CI run of commit b482d7f), and mismatch spread it by 4.1% one sigma. The figures below come from the
schematic with estimated wire loads. Unless a table says otherwise, each was printed by
`signoff sim signoff/aegle.toml lo --corner typical,slow_hot --at lp=0,1 --samples 0 -j 3` at the commit
named, and the start-up figure by `signoff sim signoff/aegle.toml startup --corner slow --samples 0 -j 3`.

### Where the spread came from

We reran the 30 mismatch samples of `signoff sim signoff/aegle.toml lo --corner slow_hot --samples 30 -j 3`
at commit 41e0a91 (the circuit of b482d7f) with the kit's mismatch switched off (mm_ok=0) on every device
outside one group, and the inductor draw off except in the last group. These decks were written from the
lo bench's and run with ngspice directly, outside signoff, and the first sample with nothing switched off
reproduced signoff's to 0.1 mV. The groups add up to the whole (6.47 against 6.53 mV, root sum of
squares), so the two replicas carry 80% of the variance.

| Group with mismatch on | Sigma of 4.8 GHz amplitude, full mode |
|---|---|
| all devices (signoff's own run) | 6.53 mV on a mean of 158.4 mV |
| vgb replica (one 2/0.13 um device) | 4.33 mV |
| vgd replica (one 10/0.13 um device) | 3.91 mV |
| balun (M1 and its capacitors) | 1.83 mV |
| reference, start-up and mode switch | 1.46 mV |
| doubler (pair, coupling, bias resistors, C_M) | 1.40 mV |
| tuning network and inductors | 0.61 mV |
| PMOS mirror legs of the replicas | 0.22 mV |

### Attempts

Each attempt copies the RF fingers in the replicas (four M1 fingers for vgb, one copy of each pair device
for vgd) and lifts the bias with the drop of the PTAT reference current across an offset resistor, so that
the RF current rises toward 85 C instead of holding its density. Amplitudes are at lo2x, power at typical.

| Attempt | Commit | Change | Typical full | Typical low power | slow_hot full | slow_hot low power | Start-up at slow |
|---|---|---|---|---|---|---|---|
| before | 41e0a91 | single-device replicas | 238.4 mV, 847.5 uW | 113.6 mV, 474.1 uW | 157.8 mV | 61.7 mV | 1.52 us |
| 1 | e12a881 | two M1 fingers and eight pair copies, rppd offsets | 242.2 mV, 864.5 uW | 101.9 mV, 425.2 uW | 163.8 mV | 59.1 mV | 2.22 us |
| 2 | ccb0287 | vgb offset in rsil, vgd shifted toward low power | 244.4 mV, 872.5 uW | 109.6 mV, 441.7 uW | 181.3 mV | 72.0 mV | 2.06 us |
| 3 | 6d18d9a | two PMOS units a side in the reference, four M1 fingers | 246.0 mV, 879.6 uW | 105.0 mV, 430.3 uW | 194.6 mV | 72.7 mV | 1.52 us |
| 4 | 61b6bb5 | rsil offset in low power only, tuning table at fast and three low-power entries | 243.2 mV, 868.9 uW | 108.7 mV, 434.0 uW | 172.8 mV | 72.5 mV | 1.69 us |

Attempt 1 failed on amplitude. A replica at a lower density loses Vgs with heat, which cancels most of a
PTAT drop, so slow_hot gained only 6 mV in full mode and lost 3 mV in low power. Attempt 2 met every aim
on the nominal run, but its 30 low-power samples at slow_hot (`signoff sim signoff/aegle.toml lo --corner
slow_hot --at lp=1 --samples 30 -j 3`) gave a mean of 71.3 mV and a sigma of 3.80 mV, so the mean less
three sigma was 59.9 mV against 60 mV. The reference's PMOS pair and the two-finger replica set most of it.
Attempt 3 failed on balance. Its vgb fell 19 mV at slow, and the trim search there
(`signoff sim signoff/aegle.toml tune --corner slow --samples 0 -j 3`) chose vcb at 51.5% of vdd with
4.09% amplitude imbalance against the 4% row. Attempt 4 keeps the rsil slope to low-power mode and
meets the aims of 170 mV and 68 mV at slow_hot and at most 440 uW in low power, with 869 uW in full
mode. The same search at slow now gives 3.53% (2.61% at commit 41e0a91), and low-power mode, which has
no imbalance row, shows 6.0% at slow at the table's pins.

### Mismatch records of attempt 4

Thirty samples at each corner and mode, commit 61b6bb5, from `signoff sim signoff/aegle.toml lo --corner
slow_hot --at lp=0 --samples 30 -j 3` and the same with `--at lp=1`. The 4.8 GHz amplitude's mean less
three sigma must reach 150 mV in full mode and 60 mV in low power.

| Mode | Mean | Sigma | Lowest sample | Mean less three sigma |
|---|---|---|---|---|
| full | 174.3 mV | 5.16 mV | 164.9 mV | 158.8 mV |
| low power | 73.5 mV | 3.71 mV | 66.7 mV | 62.4 mV |

At slow (30 samples, `signoff sim signoff/aegle.toml lo --corner slow --samples 30 -j 3` at commit 61b6bb5)
the phase error's mean less and plus three sigma is -1.34 to +3.20 deg, against -2.49 to +3.36 deg in
the CI run of commit b482d7f. The LO amplitude error spans -1.71 to -4.33% (one sample beyond 4%, as
before), and the 4.8 GHz amplitude has a sigma of 6.85 mV on 183.3 mV.

### Attempt 4 at the four corners

`signoff sim signoff/aegle.toml lo --corner typical,slow,slow_hot,fast --at lp=0,1 --samples 0 -j 3` at
commit 61b6bb5. Imbalance and rejection are the rows' figures in full mode. The start-up figures come from
`signoff sim signoff/aegle.toml startup --corner typical,slow,slow_hot,fast --samples 0 -j 3` at the same
commit (bias_ratio 1.000 at every corner).

| Corner | 4.8 GHz full | 4.8 GHz low power | Power full | Power low | Phase | Amplitude imbalance | Rejection | vgb full, low | vgd full, low | Settling |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 243.2 mV | 108.7 mV | 868.9 uW | 434.0 uW | 0.31 deg | 1.23% | 29.0 dB | 491, 447 mV | 354, 274 mV | 1.04 us |
| slow | 181.3 mV | 80.9 mV | 579.7 uW | 305.7 uW | 0.98 deg | 2.82% | 28.6 dB | 541, 502 mV | 435, 372 mV | 1.69 us |
| slow_hot | 172.8 mV | 72.5 mV | 631.6 uW | 335.2 uW | 0.09 deg | 0.93% | 30.2 dB | 526, 494 mV | 374, 288 mV | 1.02 us |
| fast | 298.3 mV | 146.5 mV | 1254.4 uW | 626.0 uW | 0.02 deg | 1.02% | 32.5 dB | 448, 404 mV | 275, 181 mV | 0 us |

Rejection gains little. Its 9.6 GHz line grows with the drive, so the lower drive at slow moves the worst
case from 28.5 to 28.6 dB only. In the group runs above, each mV of vgd or of LO swing at slow_hot cost
about 0.05 dB. A larger L_R would buy amplitude for no power but costs rejection. On attempt 1's circuit,
4.0 nH with C_M removed gave 7% more 4.8 GHz at slow_hot and 2.4 dB less rejection at slow, and 3.6 nH
with C_M at 29 fF gave 3.4% and 1.1 dB (the table's vcd, decks run with ngspice as for the groups above).
L_R therefore stays at 3.3 nH.
