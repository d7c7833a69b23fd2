# Records

These records come from make targets that CI does not run, copied from what each run printed. Each table
names its run. All figures are from the schematic, with estimated wire loads on the core.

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
