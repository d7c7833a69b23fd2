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

That run read its figures 40 ns (lo) and 15 ns (trim) after the drive starts, before the varactor controls
had recovered. Since commit dd65e0c both benches read them in steady state, the project row tuning_table has
given way to table_phase and table_amplitude, and new project rows bound the slow nodes' drift, the device
voltages and quiet's bias. doc/records.md holds those runs, corner by corner. In steady state the amplitude
error at slow grows from -2.64% to -3.07% at the table's vcb and to -3.51% at the search's optimum, and a lo
run takes 111 to 126 s of CPU.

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

## Layout

The core (aegle_core: the balun and the doubler, without the inductors, the bias and the tuning network) is
drawn by layout/aegle_core.py with klayout.db and the PDK's PCells, and `make layout` writes
build/gds/aegle_core.gds. A size table at the top of the script mirrors circuit/aegle_balun.sp and
circuit/aegle_doubler.sp, so a size change is one line there, and LVS refuses a table that disagrees with the
netlists. signoff/aegle_core.toml (kind analog) holds DRC, LVS and extraction of the core, and one row on the
core alone. `make layout-png` draws doc/aegle_core.png from the GDS.

The core is drawn about a vertical axis, with lo_n on the left and lo_p on the right. M1 sits on the axis with
its fingers across it and its gate fed from both ends. Its drain strips leave to the left and its source
strips to the right, and from there the two nets' trunks down to the tank array and the coupling caps are
mirror images on TopMetal2. The gate network (C_match over M1, C_block above it, R_bias on the left edge) is
at the top, and the doubler at the bottom. Matching is drawn as follows:

- C_D and C_S units share one array of two columns, ABBA down the left and BAAB down the right, so both nets
  have their centroid at its middle. In the two middle rows each net crosses to its unit on its own
  TopMetal2 track over a plate of the other net, lo_n on the upper track in one row and on the lower in the
  other, so each net has one crossing of each kind.
- The source tank offset has a matching dummy. Each offset unit sits outside the lo_p trunk, and a twin with
  both plates on vss sits outside the lo_n trunk, so both trunks pass the same plates. LVS drops the twin as a
  shorted device.
- The doubler pair is one row, ABBA BAAB with M2 as A, between two dummies whose gate, source and drain are on
  vss. Each half of the row has the near gate bus for its own inner devices, so gate_p and gate_n are mirror
  images but for one Metal3 bridge where they cross.

| Port | Edge | Layer |
|---|---|---|
| rf_in | top | TopMetal2 |
| gm, gate | left | Metal5, TopMetal2 |
| vgb | left | Metal3 |
| lo_n, lo_p | left, right | TopMetal2 |
| lo2x, vgd | bottom | TopMetal2, Metal3 |
| vss | ring of substrate ties round the core | Metal1 |

The core is 56.06 x 151.66 um (8502 um2). The wiring capacitance of its nets comes from the extracted core
(`signoff extract signoff/aegle_core.toml` at commit 65559ea, build/extracted/aegle_core.spice) and is
compared with the estimates of circuit/aegle_wires.sp, which the models configuration still uses.

| Net | To vss | To every other net | Estimate |
|---|---|---|---|
| lo_p | 15.09 fF | 30.53 fF | 15 fF |
| lo_n | 14.58 fF | 29.58 fF | 15 fF |
| lo2x | 13.36 fF | 14.63 fF | 10 fF |
| gate | 10.35 fF | 14.93 fF | 5 fF |
| gm | 15.98 fF | 19.43 fF | 5 fF |
| gate_p (doubler) | 10.57 fF | 15.31 fF | |
| gate_n (doubler) | 10.60 fF | 15.38 fF | |

Between lo_p and lo_n the extraction gives 12.60 fF, which the estimates do not have. It loads both tanks
alike in the differential mode, so it moves the tuning rather than the balance. lo_p carries 0.51 fF more than
lo_n to vss, about 0.2 deg by the design review's 2.7 fF a degree, and the gate couples 1.38 fF to lo_p against
0.95 fF to lo_n, since M1 has three source strips and two drain strips.

The core's own row, core_rejection, runs benches/core.sp: the extracted core between its inductors, the
bias and the tuning network as schematics, the real loads and the 50 ohm source, with both pins at half of
vdd in full mode, for 50 ns from the operating point. These figures are from the extracted core
(`signoff run signoff/aegle_core.toml -j 2` at commit 7cfc9f3, SIGNOFF PASS):

| Corner | Rejection (at least 25 dB) | 4.8 GHz at lo2x | lo_p, lo_n at 2.4 GHz |
|---|---|---|---|
| typical | 33.7 dB | 232.5 mV | 291.2, 315.9 mV |
| slow | 30.2 dB | 174.9 mV | 257.2, 277.9 mV |
| fast | 40.2 dB | 271.0 mV | 312.4, 329.0 mV |

The replicas behind vgb and vgd copy the RF devices' fingers (four M1 fingers, and one copy of each of
the eight pair devices), so their own mismatch averages as the RF devices' does. A drop of the PTAT
reference current across an offset resistor rides on each replica's Vgs, and the RF bias therefore rises
toward 85 C, where the kit's mobility has fallen. In low-power mode vgb's offset is larger (a
further 16 kohm of rppd), which keeps more of that rise. doc/records.md gives the runs behind these
choices.

## Testbenches

| Bench | Form | Figures |
|---|---|---|
| lo | benches/lo.py | the whole circuit from a supply ramp, pins from circuit/tuning.csv: phase and amplitude imbalance, 4.8 GHz amplitude, rejection of 2.4, 7.2 and 9.6 GHz, supply power, the slow nodes' drift, peak voltages across M1 and the doubler pair |
| tune | benches/tune.py | trim search from the operating point: vcb for least phase imbalance, vcd for the largest 4.8 GHz output, both slopes of vcb there, the lo2x tank's distance from 4.8 GHz, what the table's values lose against the optimum, the slow nodes' drift |
| startup | benches/startup.sp | replica currents after a 10 ns and a 10 us ramp and after lp returns to full, against a forced start |
| quiet | benches/quiet.sp | peak-to-peak swing at the outputs after power-up with no drive, and the replica and supply currents against a forced start |
| tanks | benches/tanks.sp | each tank's resonance at 0, 25, 50, 75 and 100% of its pin |
| doubler | benches/doubler.sp | the pair's DC and 4.8 GHz currents over 100 to 300 mV a gate |

The source is a 0.2 V peak sine through 50 ohm, DC-coupled. Each LO output carries 50 fF (a mixer's switch
gates), lo2x carries 150 fF in series with 40 ohm (the divider's pump port), the tuning pins are driven
through 10 kohm and lp through 1 kohm. Phase and amplitude come from a least-squares sine fit over the last
whole periods, and harmonics from a DFT over the same window on a uniform grid (aegle/measure.py, with its
tests). In a mismatch sample the lo bench also draws each inductor at 0.1% one sigma.

### Steady state

When the drive starts, the RF swing on the varactors, the doubler gates and M1's gate moves their mean
voltage at fixed charge, and the charge comes back through the pin filters and bias resistors. The balun's
varactor controls (var_n, var_p and vcb_f) are the slowest, with a time constant of about 140 ns at slow,
so the lo window and every settled trim run start 450 ns after the drive (SETTLE_S in aegle/bench.py). Both
benches print drift_mv, the largest distance of any of these nodes from its undriven value over the window
(lo: the value just before the drive starts, trim runs: the operating point), and one figure per node. The
project rows lo_steady and tune_steady hold it to 1 mV. Once the core is drawn, the doubler gates are probed
by their flattened names (xdoubler_gate_p), and the benches stop if neither name is in the netlist.

ngspice's step is set by its truncation error alone (trtol 7), about 7.4 ps while the drive is on, and
ngspice can't change it during a run. A 20 GHz sine into 1 pF on a node of its own starts 5 ns before each
window and holds the step near 1.8 ps there, which is what the measures need (a 2.4 and 4.8 GHz reading
good to 0.01%, and 9.6 GHz in the lo window). At 7.4 ps the phase error reads 0.6 deg low.

### Trim search

The coarse scans (vcb and then vcd at 10 to 90% of vdd) and the local fits are short runs, measured 15 ns
after the drive starts, and only place the optimum. Over vcb the phase error can cross zero twice or have a
minimum that does not cross zero. Every such place whose amplitude error meets the specification's amplitude
row (read from signoff/aegle.limits.toml) is a candidate, the least phase imbalance wins, and amplitude
balance breaks ties within 0.2 deg. If no place meets the row, the search stops with an error. The winner gets
a least-squares parabola over five scans 0.01 of vdd apart, and vcd a parabola over five scans 0.025 apart
around the top of its scan. One settled run at each fit's optimum then sets the fit's level, and a candidate
whose settled amplitude error misses the row gives way to the next. The scans read the 4.8 GHz line 0.5 to
1.5% low and the phase error within 0.15 deg of a settled run, and over a fit's span they agree with settled
runs in shape, so the level alone is corrected. The tune bench prints both corrections
(scan_phase_offset_deg, scan_out_offset_pct). The specification sets the amplitude row in full mode only, so
in low-power mode no candidate is dropped and amplitude balance still breaks ties.

What the table loses is read off the fits (the settled runs where its value lies outside a fit): the phase
imbalance at the table's vcb over that at the optimum, and the 4.8 GHz amplitude at the table's vcd against
the peak.

### Device voltages

The lo bench prints the peak gate-source, gate-drain and drain-source voltages of M1 and of each side of the
doubler over its window, and the peak forward voltage of each junction against the bulk on vss (the doubler's
sources are on vss). The rows gate_oxide and drain_source hold them to the kit's ratings for the thin-oxide
NMOS (SG13G2 Process Specification, section 2.1): VGS at most 1.65 V at 125 C, and BVDSS of at least 2.0 V.

## Commands

Two commands do all the set-up and the work on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make setup layout signoff` | installs NumPy, draws the core's GDS, runs `signoff run` whole on every configuration in signoff/, and prints signoff/pending |
| `make setup test` | installs NumPy and runs the project's tests (measurement code, trim search helpers, inductor model) |

CI runs both through `.ci/run`. `make layout-png` redraws doc/aegle_core.png from the GDS. Longer records are make targets and are not in CI, and doc/records.md holds
their last results:

| Command | What it does |
|---|---|
| `make tune` | renews circuit/tuning.csv from the trim search at every corner and mode |
| `make tanks`, `make doubler` | the tank and doubler records at the four corners |
| `make stability` | quiet at slow and fast with the idle source at 10 ohm, 200 ohm, 1 kohm and open (1 Tohm) |
| `make mismatch` | lo with 30 mismatch samples at slow_hot in each mode and 200 at slow, then tools/sample_stats.py on each run's spec/values.csv |
| `make crossings` | startup, tanks and doubler at the crossings of records/crossings.toml, which includes signoff/aegle.toml and adds ss at 0.81 V and -20 C with bcs passives, ff at 0.81 V and 85 C with bcs and with wcs passives, and ff at 0.99 V and -20 C |

These targets run two simulations at a time (`JOBS=2`). The mismatch runs take a fixed seed (`SEED=1`), and
`HOT_SAMPLES` and `SLOW_SAMPLES` set their counts. records/mismatch.toml adds stretch rows that list every
sample of the 4.8 GHz amplitude, the phase error and the amplitude error, since a row without a statistic is
what puts each sample's value into spec/values.csv.

The project needs `signoff`, the machine's sign-off command (with ngspice 45 and the IHP SG13G2 PDK under
$PDK_ROOT). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands on the pending list.

## Pending

signoff/pending lists every row and part that is not met or not built yet, with its reason. At present these
are: the extracted core in the models configuration (the core is drawn and passes its own configuration,
but signoff/aegle.toml does not use its layout yet, so every row that names the extracted core is met on the
schematic only), the model and its agreement row, the datasheet, the planted fault that comes with the model,
and the runs at the crossings outside CI.
