# AEGLE

AEGLE is a differential LO generator for a 2.4 GHz low-power radio on IHP SG13G2. It takes the single-ended
2.4 GHz output of an on-chip parametric frequency divider and makes a balanced LO (lo_p, lo_n) from it, and a
push-push doubler returns 4.8 GHz (lo2x) to the divider's feedback input. It runs from one supply of 0.81 to
0.99 V, and a static pin (lp) selects full or low-power bias.

The balun is a single common-source NMOS with an LC tank at its drain and another at its source. The same
channel current flows through both tanks, so the two outputs match as well as the passives do. The source
tank is tuned slightly below the drain tank, and its phase cancels the imbalance that the device's own
capacitances cause. The doubler is a matched common-source pair whose drains share a 4.8 GHz tank. MOS
varactors on all three tanks are set by two pins (vcb for both balun tanks, vcd for the doubler tank), and a
beta-multiplier bias with its own start-up sets the RF devices near threshold through replicas.

```
                   vcb ───────────────┐            vcd ──────────┐
                                      v                          v
 rf_in ─[2 pF]─ L_G ─┬─ M1 ─ lo_n (drain tank, L_D to vdd) ──[0.6 pF]─ M3 ─┐
   50 ohm source     │       │                                             ├─ lo2x (tank, L_R to vdd) ─ divider
                     │      lo_p (source tank, L_S to vss) ──[0.6 pF]─ M2 ─┘
               vgb ──┘                                   varactors on lo_p, lo_n, lo2x
 lp ─> aegle_bias (beta multiplier, start-up, mode) ─> vgb, vgd
```

## Results

These are the figures of the CI runs of commits 51ce7d7, 990d1ef and b482d7f (`signoff run signoff/aegle.toml`, verdict
SIGNOFF OPEN, 12 to 14 minutes on 8 cores), which gave the same table. Each is the worst over the corners that each row names: typical (tt, 0.9 V, 27 C), slow
(ss, 0.81 V, -20 C), slow_hot (ss, 0.81 V, 85 C) and fast (ff, 0.99 V, 85 C), with passives at wcs for the slow
corners and bcs for fast. Every figure comes from the schematic, with the core's wire loads estimated
(aegle_wires), because the core is not drawn yet. The rows that the specification sets on the extracted core are
therefore met on the schematic only.

| Row | Figure | Limit | Worst | Corner |
|---|---|---|---|---|
| phase_imbalance | Phase imbalance after tuning, full mode | at most 5 deg | 0.47 deg | slow |
| amplitude_imbalance | Amplitude imbalance after tuning, full mode | at most 4% | 2.64% | slow |
| phase_imbalance_mismatch | Phase error, mean -/+ 3 sigma, 30 mismatch samples | within +-5 deg | -2.49 to +3.36 deg | slow |
| rejection | 4.8 GHz over 2.4, 7.2 and 9.6 GHz | at least 25 dB | 28.5 dB (9.6 GHz) | slow |
| amplitude_full | 4.8 GHz amplitude, full mode | at least 150 mV | 157.8 mV | slow_hot |
| amplitude_low | 4.8 GHz amplitude, low-power mode | at least 60 mV | 61.7 mV | slow_hot |
| power_full | Supply power, full mode | at most 1000 uW | 847.5 uW | typical |
| power_low | Supply power, low-power mode | at most 500 uW | 474.1 uW | typical |
| vcb_optimum | vcb of least phase imbalance, share of vdd | 10 to 90% | 42.9 to 50.0% | all four |
| vcd_tank | lo2x tank from 4.8 GHz at the vcd of peak output | at most 1% | 0.58% | typical |
| function_typical | Whole circuit from power-up, 4.8 GHz amplitude | at least 150 mV | 238.4 mV | typical |
| startup | Replica currents against a forced start | 0.95 to 1.05 | 1.000 | all four |
| startup_time | Bias settling after the 10 us ramp | at most 5 us | 1.52 us | slow |
| stability | Output swing with no drive | at most 1 mV | 0.026 mV | slow_hot |
| model_agreement | Model against transistors, rejection | at most 3 dB | not built (pending) |  |
| phase_imbalance_stretch | Stretch: phase imbalance at typical | at most 2 deg | 0.32 deg | typical |
| rejection_stretch | Stretch: harmonic rejection | at least 35 dB | 28.5 dB, missed | slow |
| tuning_table | Trim search against circuit/tuning.csv (project row) | at most 10 mV | 5.4 mV | typical |

In the same run the LO outputs swing 306 mV at typical. A whole-circuit run from power-up took 61 to 89 s of
CPU on one thread (the budget is 90 s), and a trim search 382 to 430 s over 22 to 25 runs (the budget is
10 minutes). The low-power amplitude (3% above its limit) and the full-mode amplitude at slow_hot (5%) have
the least margin, ahead of extraction.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.81 to 0.99 V, nominal 0.9 V |
| rf_in | input | 2.4 GHz from the divider, AC-coupled inside the IP by a 2 pF cap_cmim, so the divider's DC level does not reach M1 |
| lo_p, lo_n | output | balanced 2.4 GHz LO; lo_p is the source tank (in phase with rf_in), lo_n the drain tank |
| lo2x | output | 4.8 GHz to the divider's feedback input |
| vcb | analog input | balun tank tuning, 0 V to vdd |
| vcd | analog input | doubler tank tuning, 0 V to vdd |
| lp | static input | 0 V selects full bias, vdd selects low-power bias |

## Design

Each block is one hand-written SPICE file under circuit/, with the reason for each size beside the device.

| File | Block |
|---|---|
| aegle_balun.sp | M1 (20/0.13 um), its L-match shunt and DC block, C_D and C_S, and the source tank offset |
| aegle_doubler.sp | the pair (4 instances of 8.75/0.13 um a side), its coupling and bias resistors, C_M |
| aegle_core.sp | balun and doubler together, the block that will be drawn |
| aegle_tuning.sp | NMOS varactors (20 units a balun tank, 4 on lo2x) with source and drain on vss, pin filters |
| aegle_bias.sp | beta multiplier, start-up, the lp switch and the replicas behind vgb and vgd |
| aegle_inductor.sp | lumped inductor, L with series R for a Q of 10 at its own frequency, with a mismatch draw |
| aegle_wires.sp | estimated wire loads on the core's nets, until the core is drawn |
| aegle.sp | the top level, wiring only, and the four inductors (L_G 15 nH, L_D and L_S 4.5 nH, L_R 3.3 nH) |
| tuning.csv | vcb and vcd for each corner and mode, written by `make tune` |

The L-match (15 nH and 0.3 pF) steps the 0.2 V drive up to about 0.54 V at M1's gate, and since M1 works as a
source follower into its source tank, the LO outputs swing about 0.3 V. That swing is what lets the doubler
convert efficiently: at 0.28 V a gate its 4.8 GHz current is 0.88 to 0.99 of its DC current at typical (the
doubler bench). Design failures met along the way are in doc/failures.md, and the review of the plan with the
run that covers each finding is in doc/design_review.rst.

The replicas behind vgb and vgd copy the RF devices' fingers (four M1 fingers, and one copy of each of
the eight pair devices), so their own mismatch averages as the RF devices' does. A drop of the PTAT
reference current across an offset resistor rides on each replica's Vgs, and the RF bias therefore rises
toward 85 C, where the kit's mobility has fallen. In low-power mode part of vgb's offset is rsil, whose
positive temperature coefficient makes the rise steeper. doc/records.md gives the runs behind these
choices.

## Testbenches

| Bench | Form | Figures |
|---|---|---|
| lo | benches/lo.py | the whole circuit from a supply ramp, pins from circuit/tuning.csv: phase and amplitude imbalance, 4.8 GHz amplitude, rejection of 2.4, 7.2 and 9.6 GHz, supply power |
| tune | benches/tune.py | trim search from the operating point: vcb for least phase imbalance, vcd for the largest 4.8 GHz output, the lo2x tank's distance from 4.8 GHz, and the distance from the table |
| startup | benches/startup.sp | replica currents after a 10 ns and a 10 us ramp and after lp returns to full, against a forced start |
| quiet | benches/quiet.sp | peak-to-peak swing at the outputs after power-up with no drive |
| tanks | benches/tanks.sp | each tank's resonance at 0, 25, 50, 75 and 100% of its pin |
| doubler | benches/doubler.sp | the pair's DC and 4.8 GHz currents over 100 to 300 mV a gate |

The source is a 0.2 V peak sine through 50 ohm, DC-coupled. Each LO output carries 50 fF (a mixer's switch
gates), lo2x carries 150 fF in series with 40 ohm (the divider's pump port), the tuning pins are driven
through 10 kohm and lp through 1 kohm. Phase and amplitude come from a least-squares sine fit over the last
whole periods after the tanks settle, and harmonics from a DFT over the same window on a uniform grid
(aegle/measure.py, with its tests). In a mismatch sample the lo bench also draws each inductor at 0.1% one
sigma.

## Commands

Two commands do all the set-up and the work on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make setup signoff` | installs NumPy, runs `signoff run` whole on every configuration in signoff/, and prints signoff/pending |
| `make setup test` | installs NumPy and runs the project's tests (measurement code, trim search helpers, inductor model) |

CI runs both through `.ci/run`. Longer records are make targets and are not in CI: `make tune` renews
circuit/tuning.csv from the trim search at every corner and mode (about 10 minutes on 8 cores), and
`make tanks` and `make doubler` print the tank and doubler records at the four corners (doc/records.md
holds their last results).

The project needs `signoff`, the machine's sign-off command (with ngspice 45 and the IHP SG13G2 PDK under
$PDK_ROOT). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands on the pending list.

## Pending

signoff/pending lists every row and part that is not met or not built yet, with its reason. At present these
are: the drawn and extracted core (so every row that names the extracted core is met on the schematic only),
the model and its agreement row, the datasheet, the planted faults that come with the model and the layout,
and the runs at the crossings outside CI.
