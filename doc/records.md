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
