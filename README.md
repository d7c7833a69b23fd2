# AEGLE

AEGLE is a differential LO generator for a 2.4 GHz low-power radio on IHP SG13G2. It takes the single-ended
2.4 GHz output of an on-chip parametric frequency divider and makes a balanced LO (lo_p, lo_n) from it, and a
push-push doubler returns 4.8 GHz (lo2x) to the divider's feedback input. It runs from one supply of 0.81 to
0.99 V, and a static pin (lp) selects full or low-power bias.

The IP has two modes. In table mode (cal_en low) the radio drives the tuning pins vcb and vcd from a table,
circuit/tuning.csv, with one setting for each corner of process, supply and temperature, and every row of
the specification is judged in that mode. Each row holds at its own supply and temperature: the radio
applies the row of the die's present process, supply and temperature and changes it when they move. In
calibrated mode (cal_en high) an amplitude-detect loop on the die sets both tuning voltages and then holds
them; so far it has been shown on transistors only in a short calibration at typical, from preset codes
with the sense path already running (see "Calibrated mode"). The radio raises cal_start after power-up and
after every channel change, and cal_done rises as the final vcd code is loaded. The loop runs on the
radio's digital supply vdd_dig and its 16 MHz reference clock.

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

In calibrated mode the pins are disconnected and two DACs drive the tuning network instead:

```
 lo_p ─[7.9 fF]─[sw_p]─┐                                          ┌─> aegle_dac (vcb) ─┐
 lo_n ─[7.9 fF]─[sw_n]─┴─> det_b ─┬─[S/H]─┐                        │                    ├─> tuning network
 lo2x ─[6 fF]─────────────> det_x ─┴───────┴─> comparator ─> shifter ─> aegle_cal_fsm ─> aegle_dac (vcd) ─┘
                                                (vdd)                   (vdd_dig, clk)
 table mode: vcb, vcd ─[pin switches, on with cal_en low]─> tuning network
```

## Results

`.ci/run` of commit a805e99 in a fresh clone with an empty HOME (`make setup test`, `make layout`, then
`signoff run` on each configuration) ended green in 59.1 minutes on 8 cores, with 254 minutes of CPU (29.1
minutes over the 30-minute aim and 74 minutes over the 180 CPU-minute budget). On 2 cores it would take at
least 127 minutes, past the 120 at which CI stops, so CI as it stands does not fit a 2-core machine.
signoff/aegle.toml and signoff/aegle_cal.toml ended SIGNOFF OPEN with only pending items failing,
signoff/aegle_core.toml SIGNOFF PASS, exit 0. Every row's figure below equals that of the fresh-clone run of
commit 661805d (50.5 minutes, 233 minutes of CPU on the same machine), which differs from a805e99 in
documents, comments and the text of signoff/pending only; the commit after a805e99 changes this README and the
text of signoff/pending only.

Table mode. Each figure is the worst over the corners that its row names: typical (tt, 0.9 V, 27 C), slow
(ss, 0.81 V, -20 C), slow_hot (ss, 0.81 V, 85 C) and fast (ff, 0.99 V, 85 C), with passives at wcs for the
slow corners and bcs for fast. Every figure comes from the extracted core, with the bias, the tuning
network, the calibration loop's blocks, the inductors and the routes outside the core as schematics;
signoff's own lines call these runs "on the schematic" because those blocks are not drawn. The loop's
blocks are in every whole-circuit run, in table mode with cal_en low. The nine other corners of the
specification's ranges are run outside CI (doc/records.md, "Trim search at thirteen corners" and "Whole
circuit at the corners outside CI"): in full mode every row that the specification sets at every corner
holds there too.

| Row | Figure | Limit | Worst | Corner |
|---|---|---|---|---|
| phase_imbalance | Phase imbalance after tuning, full mode | at most 5 deg | 1.73 deg | slow |
| amplitude_imbalance | Amplitude imbalance after tuning, full mode | at most 4% | 2.50% | fast |
| phase_imbalance_mismatch | Phase error, mean -/+ 3 sigma, 30 mismatch samples | within +-5 deg | -0.90 to +4.55 deg | slow |
| rejection | 4.8 GHz over 2.4, 7.2 and 9.6 GHz | at least 25 dB | 32.6 dB | slow |
| amplitude_full | 4.8 GHz amplitude, full mode | at least 150 mV | 205.6 mV | slow_hot |
| amplitude_low | 4.8 GHz amplitude, low-power mode | at least 60 mV | 77.0 mV | slow_hot |
| power_full | Supply power, full mode | at most 1000 uW | 902.2 uW | typical |
| power_low | Supply power, low-power mode | at most 500 uW | 468.5 uW | typical |
| vcb_optimum | vcb of least phase imbalance, share of vdd | 10 to 90% | 25.5 to 43.1% | all four |
| vcd_tank | lo2x tank from 4.8 GHz at the vcd of peak output, where its impedance is real | at most 1% | 0.41% | typical |
| function_typical | Whole circuit from power-up, 4.8 GHz amplitude | at least 150 mV | 266.3 mV | typical |
| startup | Replica currents against a forced start | 0.95 to 1.05 | 1.000 | all four |
| startup_time | Bias settling after the 10 us ramp | at most 5 us | 1.71 us | slow |
| stability | Output swing 20 to 25 ns after a kick, no drive | at most 1 mV | 4.0e-3 mV | fast |
| model_agreement | Model against transistors, rejection | at most 3 dB | 0.86 dB | fast |
| phase_imbalance_stretch | Stretch: phase imbalance at typical | at most 2 deg | 0.92 deg | typical |
| rejection_stretch | Stretch: harmonic rejection | at least 35 dB | 32.6 dB, missed | slow |

The phase imbalance at slow is the least that vcb reaches there, since the phase error's dip does not reach
zero, and the mismatch samples at slow spread about a mean of 1.83 deg with a sigma of 0.91 deg. Low-power
mode has no imbalance row; there the phase error at the least phase imbalance is 2.75 to 3.82 deg and the
amplitude error reaches -5.13% at slow, beyond the 4% that the specification sets in full mode.

The project's own rows in the same run, table mode:

| Row | Figure | Limit | Worst | Corner |
|---|---|---|---|---|
| lo_steady, lo_steady_low | Slow nodes' drift over the lo window | at most 1 mV | 0.27 mV, 0.18 mV | slow, slow low |
| tune_steady | Slow nodes' drift over the settled trim runs | at most 1 mV | 0.28 mV | slow |
| tune_amplitude | Amplitude imbalance at the trim search's vcb of least phase imbalance, full mode | at most 4% | 2.50% | fast |
| gate_oxide, gate_oxide_low | Peak gate-source or gate-drain voltage of M1 and the pair | at most 1.65 V | 1.42 V | fast, low power |
| drain_source, drain_source_low | Peak drain-source voltage of M1 and the pair | at most 2.0 V | 1.63 V | fast |
| table_phase, table_amplitude | Table's phase error from the optimum's, 4.8 GHz lost at the table's vcd | 0.5 deg, 0.5% | 2.7e-8 deg, 7.8e-7% | typical, slow |
| table_phase_low, table_amplitude_low | The same in low-power mode | 0.5 deg, 0.5% | 3.6e-10 deg, 2.3e-9% | slow_hot |
| lo2x_varactor_drive, lo2x_varactor_drive_low | lo2x varactor branch under drive less small-signal | at most 1.5 fF | 1.12 fF, 0.03 fF | typical, slow_hot low |
| stability_low, ring_decay, ring_decay_low | Swing after the kick, low power; the ring's least decay | 1 mV; at least 3.3 dB/ns | 2.7e-3 mV; 6.45, 6.17 dB/ns | fast; typical, slow low |
| quiet_bias | Replica and supply currents after quiet's 1 ns ramp, against a forced start | 0.98 to 1.02 | 0.952 (supply), missed and pending | fast |
| admittance, admittance_low | Least real part of the admittance into the ports, 0.1 to 20 GHz | above 0 | 6.55 uS | fast |
| doubler_tank_top, doubler_tank_bottom | lo2x tank with vcd at 0 V and at vdd | at least and at most 4.8 GHz | 4.966, 4.764 GHz | slow_hot, fast |
| dac_monotonic, dac_largest_step, dac_inl | DAC's least and largest step, INL | 0.5 to 2.5 LSB, 2 LSB | 0.86, 2.05, 0.90 LSB | slow_hot |
| dac_current, dac_table_leak | String current; leak into a table-mode pin | 10 uA, 200 nA | 9.11 uA, 52.8 nA | fast |
| dac_settle_32_vcb, dac_settle_boundary_vcb | vcb DAC settling, 32 codes and a boundary step | 1000 ns, 500 ns | 680, 300 ns | slow_hot |
| switch_on, switch_off_leak | Pin switch on-resistance and off leak | 2 kohm, 200 nA | 1.15 kohm, 158 nA | slow, fast |
| shifter delays and static current | Both shifters at the corner's and the widest supply splits | 5 ns, 50 nA | 0.87 ns, 13.9 nA | slow_hot, fast |
| detector_balun_fit, detector_balun_match, detector_doubler_fit | Detector against the sine fit; lo_p's error less lo_n's | at most 0.5% | 0.42, 0.46, 0.05% | slow, slow_hot |
| detector_load_on, detector_load_off, detector_load_doubler | Load on each balun net with its switch on and off; on lo2x | 5, 5, 4 fF | 4.71, 3.36, 3.94 fF | slow |
| detector_settle, detector_settle_loaded | det_b after the switch-over, alone and into the comparator | at most 30 ns | 44.4, 72.7 ns, missed and pending | slow, fast |
| detector_path_mismatch | Shared detector path, 30 samples | at most 0.5% at 3 sigma | 4.03%, missed and pending | typical |
| comparator_held_larger, comparator_search_mean | A decision on 0.5 mV; two searches' mean about a 5 mV offset | correct; within 0.5 mV | wrong in one order at fast (pending); -0.25 mV | fast, slow |
| core_rejection, core_steady (signoff/aegle_core.toml) | The core alone at the table's pins | 25 dB, 1 mV | 32.6 dB, 0.30 mV | slow |

Calibrated mode at typical: the cal bench in the same run, with every analog part of the loop on
transistors, the extracted core and the logic in Icarus. It is the short calibration from presets 46 and
35 with the sense path already running, and it held code_b 45 and code_d 34; the figures hold for that
calibration alone (see "Calibrated mode").

| Row | Figure | Limit | Result |
|---|---|---|---|
| cal_amplitude | Amplitude imbalance after cal_done | at most 1% | 0.80% |
| cal_phase | Phase imbalance after cal_done | at most 5 deg | 0.92 deg |
| cal_output | 4.8 GHz amplitude after cal_done | at least 150 mV | 266.4 mV |
| cal_tank | lo2x tank from 4.8 GHz at the held codes (zero phase) | at most 1% | 0.65% |
| cal_short_time | cal_start to cal_done, short calibration | at most 16 us | 2.14 us |
| cal_steady | Slow nodes' drift over the window | at most 1 mV | 0.51 mV |
| cal_drive | Drive simulated | at most 2 us | 2.63 us, missed and pending (1233 to 1613 s of CPU against the plan's 15 minutes) |
| cal_time (signoff/aegle_cal.toml) | Full calibration in the logic's testbench | at most 16 us | 25.6 us, missed and pending |
| cal_bench, cal_reset (signoff/aegle_cal.toml) | Failures of the logic's testbench and reset test | 0 | 0, 0 |

Supply power after calibration is 914.9 uW against 902.2 uW in table mode at typical; the two DAC strings
draw 7.5 uA each at typical in the dac bench (13.6 uW from 0.9 V), about the 12.7 uW difference.

The planted faults lo2x_inductor_copied (caught by doubler_tank_top), startup_gate_on_vss (startup),
dac_taps_crossed (dac_monotonic), cal_same_order (cal_bench) and pair_gate_on_other_bus (LVS) were each
caught; quiet_dead_bias could not be judged, since its row fails at fast without it. With the loop's 166
devices in every whole-circuit run, a lo run took 129 to 168 s of CPU in the run of a805e99 (122 to 154 s in
that of 661805d; the plan's budget is 90 s), a trim search 545 to 631 s (510 to 620 s; budget 10 minutes), a
quiet run 75 to 85 s (79 to 99 s) and the cal bench 1613 s (1233 s); the spec group of signoff/aegle.toml
took 3156 s of the run (2689 s).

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
| vdd_dig | supply | 1.08 to 1.32 V, the radio's digital supply, for the calibration logic |
| clk | input | 16 MHz reference clock, vdd_dig levels |
| rst_n | input | asynchronous reset, low active: both codes to mid-scale, loop idle |
| cal_en | static input | high: calibrated mode, the DACs drive the tuning network and vcb and vcd are disconnected; low: table mode, and the loop's analog parts draw nothing |
| cal_start | input | a rising edge starts a calibration; one during a calibration restarts it |
| cal_done | output | rises at the clock edge that loads the final vcd code, before the vcd DAC has settled to it; low from cal_start until then; vdd_dig levels |

## Design

Each block is one hand-written SPICE file under circuit/, with the reason for each size beside the device.

| File | Block |
|---|---|
| aegle_balun.sp | M1 (20/0.13 um), its L-match shunt and DC block, and the four equal MIM units of C_D and of C_S |
| aegle_doubler.sp | the pair (4 instances of 8.75/0.13 um a side), its coupling and bias resistors |
| aegle_core.sp | balun and doubler together, the block that will be drawn |
| aegle_tuning.sp | NMOS varactors with source and drain on vss (25 units a balun tank in three lengths on a 0.9 pF tap, and five 26/0.5 um units on a 0.16 pF tap from lo2x), the offset tracker on lo_n, pin filters |
| aegle_bias.sp | beta multiplier, start-up, the lp switch and the replicas behind vgb and vgd |
| aegle_inductor.sp | lumped inductor, L with series R for a Q of 10 at its own frequency, with a mismatch draw |
| aegle_wires.sp | estimated wire loads of the routes outside the drawn core, with the basis of each |
| aegle_detector.sp | the loop's two square-law detectors: det_b, shared by lo_p and lo_n through equal 7.9 fF taps and matched switches, and det_x on lo2x (14 devices) |
| aegle_comparator.sp | input select, a 200 fF hold, a StrongARM latch with a PMOS pair and a NOR latch for dec (28 devices) |
| aegle_dac.sp | 7-bit DAC: a two-level rppd string of 16 coarse segments and an 8-unit fine string, one-hot selects from the logic, 20 to 70% of vdd in steps of vdd/256, monotonic by construction (54 devices, two instances) |
| aegle_switch.sp | table-mode pin switch, a transmission gate of at most 1.2 kohm at slow (4 devices) |
| aegle_shifter_up.sp, aegle_shifter_down.sp | level shifters between vdd and vdd_dig |
| aegle_logic_held.sp | the logic's outputs as they stand with cal_en low, for the table-mode benches |
| aegle.sp | the top level, wiring only, the four inductors (L_G 15 nH, L_D 4.5 nH, L_S 4.8 nH, L_R 3.3 nH) and the loop |
| ../rtl/aegle_cal_fsm.sv | the calibration state machine, and aegle_dac_select.sv the DACs' select decoder; aegle_cal_cosim.sv wraps both for ngspice's d_cosim |
| tuning.csv | vcb and vcd for each corner and mode, written by `make tune` (tools/tuning_table.py) from the trim search on the extracted core |

The L-match (15 nH and a 0.28 pF shunt) steps the 0.2 V drive up to about 0.54 V at M1's gate,
and since M1 works as a source follower into its source tank, the LO outputs swing about 0.3 V. That swing
is what lets the doubler convert efficiently: at 0.28 V a gate its 4.8 GHz current is 0.88 to 0.99 of its
DC current at typical (the doubler bench). The source tank's 4.8 nH against the drain tank's 4.5 nH and a
source varactor bank 0.4% smaller than the drain's set the offset that cancels M1's feedthrough, so the
drawn tank array holds equal units on both nets. The larger L_S also gives lo_p 6.7% more swing for the
same current, which centres the amplitude error at the least phase over the corners.

Two things move the balance with the corner, and the tuning network holds both in check. The varactors'
C-V slope mixes each balun tank's second harmonic into its fundamental, and since lo_p and lo_n carry that
harmonic in opposite phase to their fundamentals, the mixing loads one tank and relieves the other by an
amount that follows the varactors' threshold. Each balun bank therefore sits behind a 0.9 pF tap and sees
only 45 to 65% of the swing. And M1's feedthrough falls as its current rises with its drain voltage (the
supply) and with heat, so a fixed offset over-corrects at 0.99 V and 85 C. The offset tracker, a 5/0.2 um
MOS capacitor on lo_n through 0.29 pF with its gate held at 0.55 of vdd, gains capacitance with the supply
and with heat and takes part of the offset back there. doc/failures.md gives the runs behind both.

The lo2x tank has no fixed MIM of its own. Its tuning is a 0.16 pF tap into a bank of 0.23 to 0.8 pF, so
the varactors see only 25 to 40% of the 4.8 GHz swing and their capacitance under drive stays within about
1 fF of the small-signal value at the vcd of peak output (the tune bench prints both). With the varactors
on 0.4 pF of coupling, as before, they saw about 90% of the swing, the tank under drive sat 1.3% below its
small-signal resonance at slow, and their charge made most of the 9.6 GHz line. Every other capacitance on
lo2x (the divider, the pair's drains and the wiring) is not a MIM, so the tap's own MIM corner is all that
vcd has to cover. Design failures met along the way are in
doc/failures.md, the reviews of the plan and of the first circuit, with the run that covers each finding,
in doc/design_review.rst, and the records of runs outside CI in doc/records.md.

The replicas behind vgb and vgd copy the RF devices' fingers (four M1 fingers, and one copy of each of
the eight pair devices), so their own mismatch averages as the RF devices' does. A drop of the PTAT
reference current across an offset resistor rides on each replica's Vgs, and the RF bias therefore rises
toward 85 C, where the kit's mobility has fallen. In low-power mode vgb's offset is larger (a
further 16 kohm of rppd), which keeps more of that rise. doc/records.md gives the runs behind these
choices.

## Calibrated mode

The loop reads amplitudes only. For vcb it seeks the code where the fundamentals of lo_p and lo_n read
equal on one shared detector, and for vcd the code k where the 4.8 GHz amplitudes at k-16 and k+16 read
equal, the midpoint of a chord across the flat top of the lo2x output. Each code comes from two
successive-approximation searches in opposite orders of the comparison (lo_p held against lo_n live, then
the reverse), and the code kept is their rounded mean, so the comparator's offset and the hold's pedestal
cancel. Each DAC move inside the searches waits for the DAC to settle, with waits in 62.5 ns cycles sized by
the step from the dac bench at slow_hot. The last move has no wait: the final code_d (the mean of the two
vcd searches) is loaded at the same clock edge at which cal_done rises, so cal_done comes before the vcd DAC
has settled to it. The detectors and comparator are powered down at that edge too.

A calibration started with the sense path off fails. That is the first one after power-up, and any one after
the detectors have powered down at the end of a calibration. det_en, sample and sel_p rise at the same edge,
and the first comparison is latched five cycles later, while det_b is still settling from its off level
through its output resistance of about 190 kohm (detector_settle_loaded in signoff/pending), so it reads lo_p
as the larger whatever the balance. The first vcb search then ends in the upper half of the codes, and the
kept mean lies off the balance. No bench runs such a calibration: the cal bench starts its short calibration
with the drive already on and each search's window at its last decision, and the calibrated figures in
"Results" come from that short calibration from presets 46 and 35 at typical and hold for it alone.

| Part | Design |
|---|---|
| det_b, det_x | a long PMOS in square law behind a 7.9 fF (6 fF on lo2x) tap, so the second harmonic's phase drops out and only its power reaches the reading; det_b's two taps and switches are equal, and each net carries 3.3 fF with its switch off and 4.6 fF with it on |
| comparator | det_b or det_x into a 200 fF hold and a PMOS-input StrongARM latch; the two searches' mean cancels its offset of at most 0.75 mV |
| DACs | 7-bit two-level rppd strings at most 10 uA each, only with cal_en high, each through a boosted NMOS output switch onto the tuning network's input |
| pin switches | transmission gates from the vcb and vcd pins, on with cal_en low |
| logic | rtl/aegle_cal_fsm.sv, on clk and vdd_dig, 811 generic gates after Yosys; the full calibration takes 25.6 us at 16 MHz in its testbench |

The rule was chosen on the model before the transistors. At slow and across the band, amplitude balance
within one code leaves the amplitude error within 0.5% of zero where the table's fixed setting, made at
2.4 GHz, sits at -3.7% at 2.402 GHz and -7 to -8% at 2.441 and 2.480 GHz, and it moves the phase error by
at most about one degree (doc/records.md, "Calibration loop: the rule on the model").

In simulation the logic runs inside ngspice as a d_cosim instance (Icarus), bridged to the comparator and
the DACs' select lines through XSPICE bridges with 100 ps delays and edges. ngspice runs a co-simulated
VVP only once a process and lowers trtol for the whole circuit when XSPICE devices are present, so only
the cal bench runs the RTL (with `set xtrtol` to keep the benches' step control), and the table-mode
benches hold the logic's outputs as they stand with cal_en low (circuit/aegle_logic_held.sp). A full
calibration at transistor level would take hours of CPU, so CI runs a short one at typical: from preset
codes, each of the four searches makes its last decision, then the codes are held and the figures are read
over a window after cal_done. `make calibrate` runs the full calibration from reset.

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
- The tanks' offset is in their inductors and varactors, outside the core, so the array has no offset
  unit. The script still draws one, with a twin whose plates are both on vss outside the other trunk, if
  its size table asks for any (the count is 0).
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

The core is 56.00 x 148.92 um (8352 um2 in signoff's report). signoff/aegle.toml gives aegle_core its layout,
so every run of that configuration simulates the extracted core, and circuit/aegle_wires.sp holds only the
routes outside it. The wiring capacitance of the core's nets, summed from the extracted core that the lo
runs of commit f221a73 simulated:

| Net | To vss | To every other net |
|---|---|---|
| lo_p | 14.77 fF | 15.99 fF |
| lo_n | 14.45 fF | 15.58 fF |
| lo2x | 11.88 fF | 1.24 fF |
| gate | 10.05 fF | 4.22 fF |
| gm | 15.95 fF | 3.41 fF |
| gate_p (doubler) | 9.98 fF | 4.74 fF |
| gate_n (doubler) | 9.95 fF | 4.82 fF |

Between lo_p and lo_n the extraction gives 13.17 fF. It loads both tanks alike in the differential mode,
so it moves the tuning rather than the balance. lo_p carries 0.32 fF more than lo_n to vss, about 0.1 deg
by the design review's 2.7 fF a degree, and the gate couples 1.35 fF to lo_p against 0.92 fF to lo_n, since
M1 has three source strips and two drain strips. The balun was retuned on the extracted core (doc/failures.md).

The core's own rows, core_rejection and core_steady, run benches/core.py: the extracted core between its
inductors, with the bias, the tuning network and the outside routes as schematics, the real loads and the
50 ohm source, the pins at the tuning table's values in full mode, from the operating point. It reads the
last 24 periods after 250 ns of drive, as the lo bench does, and holds the slow nodes within 1 mV of the
operating point. These figures are from `signoff sim signoff/aegle_core.toml core --corner typical,slow,fast`
at commit f221a73, extracted core:

| Corner | Rejection (at least 25 dB) | 4.8 GHz at lo2x | lo_p, lo_n at 2.4 GHz | Drift |
|---|---|---|---|---|
| typical | 35.7 dB | 250.7 mV | 313.5, 308.9 mV | 0.19 mV |
| slow | 32.5 dB | 212.5 mV | 273.3, 283.3 mV | 0.30 mV |
| fast | 37.1 dB | 285.2 mV | 333.0, 321.8 mV | 0.15 mV |

They agree with the whole circuit from power-up (the lo bench) within 0.1 dB and 0.1 mV.

## Testbenches

| Bench | Form | Figures |
|---|---|---|
| lo | benches/lo.py | the whole circuit from a supply ramp, pins from circuit/tuning.csv: phase and amplitude imbalance, 4.8 GHz amplitude, rejection of 2.4, 7.2 and 9.6 GHz, supply power, the slow nodes' drift, peak voltages across M1 and the doubler pair |
| tune | benches/tune.py | trim search from the operating point: vcb for least phase imbalance, vcd for the largest 4.8 GHz output, both slopes of vcb there, the lo2x tank's distance from 4.8 GHz where its small-signal impedance is real, the same tank under drive from a settled run, the lo2x varactor branch alone under that run's swing, what the table's values lose against the optimum, the slow nodes' drift |
| startup | benches/startup.sp | replica currents after a 10 ns and a 10 us ramp and after lp returns to full, against a forced start |
| quiet | benches/quiet.py | the whole circuit from a 1 ns supply ramp with no drive, pins from circuit/tuning.csv, kicked at 5.5 us: the swing 20 to 25 ns after the kick, the ring's decay in each window and per period, the largest step after the kick, and the replica and supply currents against a forced start |
| ports | benches/ports.py | from the operating point, pins from circuit/tuning.csv: the least real part of the admittance into rf_in, M1's gate, lo_p, lo_n and lo2x from 0.1 to 20 GHz, with the 50 ohm source and open, and where it falls |
| tanks | benches/tanks.sp | each tank's resonance, where its impedance is real, at 0, 25, 50, 75 and 100% of its pin; the rows doubler_tank_top and doubler_tank_bottom hold the lo2x tank's range across 4.8 GHz. lo_p is read with M1 in place, so the source tank's figure includes M1's gate network seen through the follower |
| varactor | benches/varactor.py | the lo2x varactor branch alone over vcd, small-signal and under a 4.8 GHz drive of 300 mV (full) or 150 mV (low power), by the trapezoidal rule (`make varactor`, no row) |
| core | benches/core.py (signoff/aegle_core.toml) | the extracted core at the table's pins from the operating point: rejection, output and drift |
| doubler | benches/doubler.sp | the pair's DC, 4.8 GHz and 9.6 GHz currents over 100 to 300 mV a gate |
| model | benches/model.py | the harmonic model fitted from block runs, its predicted rejection and each line's error against the whole circuit at the same corner, and the fitted series and tank values |
| dac | benches/dac.sp | both calibration DACs over all 128 codes into the tuning network: least and largest step and INL in LSB, range, string current with en high and low, the output switch's resistance and its leak into a table-mode pin, and settling at the varactor nodes after 32-code and 1-code steps |
| switch | benches/switch.sp | the table-mode pin switch over 0 to vdd: on-resistance, off leakage with the far side at 0 or vdd, and its gate drive's vdd_dig current |
| shifter | benches/shifter.sp | both level shifters into 10 fF at the corner's supplies and at vdd 0.81 V against vdd_dig 1.32 V and 0.99 V against 1.08 V: the slower edge's delay and the static current |
| detector | benches/detector.sp | both detectors on sines with the second and third harmonics of the lo runs, both modes: the reading against the sine fit after the detector's own transfer, lo_p against lo_n, the loads on lo_p, lo_n and lo2x with the switches on and off, settling after the switch-over alone and into the comparator, current with en low, and the shared path's mismatch over 30 samples |
| comparator | benches/comparator.sp | decisions on 0.5 mV in both orders at the detectors' levels, two binary searches in opposite orders about a planted 5 mV offset and their mean, current with en low |
| cal | benches/cal.py | the whole circuit in calibrated mode at typical, the logic in Icarus through d_cosim: from power-up and reset, a short calibration from preset codes, then over a window after cal_done the amplitude and phase imbalance, 4.8 GHz amplitude, rejection, power, the codes held, the lo2x tank at those codes (small-signal), cal_start to cal_done, drift and the drive simulated |
| fsm, fsm_reset | benches/fsm.py (signoff/aegle_cal.toml) | the logic's self-checking testbench around a model of the detectors and comparator, with the full calibration's time, and the reset test in Icarus; the Yosys cell count |

The source is a 0.2 V peak sine through 50 ohm, DC-coupled. Each LO output carries 50 fF (a mixer's switch
gates), lo2x carries 150 fF in series with 40 ohm (the divider's pump port), the tuning pins are driven
through 10 kohm and lp through 1 kohm. Phase and amplitude come from a least-squares sine fit over the last
whole periods, and harmonics from a DFT over the same window on a uniform grid (aegle/measure.py, with its
tests). In a mismatch sample the lo bench also draws each inductor at 0.1% one sigma.

### Steady state

The lo bench ramps the supply in 20 ns and starts the drive at 6 us, once the bias has settled at slow
(doc/failures.md). When the drive starts, the RF swing on the varactors, the doubler gates and M1's gate
moves their mean voltage at fixed charge, and the charge comes back through the pin filters and bias
resistors. The balun's varactor controls (var_n, var_p and vcb_f) are the slowest, with a time constant of
about 85 ns set by the pin's 10 kohm, so the lo window and every settled trim run start 250 ns after the
drive (SETTLE_S in aegle/bench.py). Both benches print drift_mv, the largest distance of any of these nodes
from its undriven value over the window (lo: the value just before the drive starts, trim runs: the
operating point), and one figure per node. The project rows lo_steady, lo_steady_low and tune_steady hold
it to 1 mV. In the extracted core the doubler gates are probed by their flattened names (xdoubler_gate_p),
and the benches stop if neither that name nor the schematic's is in the netlist.

ngspice keeps one maximum step for a whole run, so step pacers on nodes of their own set the step once the
drive is on. A pacer is three sines 60 deg apart, each into 1 fF with less charge than ngspice's chgtol, so
its truncation tolerance is fixed and the step it allows varies by a few percent over its period, which
leaves ngspice almost no step to reject. One pacer holds the step near 8 ps from the drive's start, and the
other near 1.8 ps from 5 ns before each window, which is what the measures need (a 2.4 and 4.8 GHz reading
good to 0.01%, and 9.6 GHz in the lo window). At 7.4 ps the phase error reads 0.6 deg low. trtol is 50, so
that the circuit's own truncation error stays out of the pacers' way, and the power-up takes steps of up
to 20 ns until a breakpoint at the drive's start. The benches stop if the settling or the window took
longer steps than its pacer allows. The drift figures depend on the settling's step, because the bias
(vgd and the doubler gates) creeps under the drive by an amount that shrinking the step does not settle
(doc/records.md).

### Trim search

The coarse scans (vcb and then vcd at 10 to 90% of vdd) and the local fits are short runs, measured over four
periods from 15 ns after the drive starts with the window's pacer from 2 ns before, and only place the
optimum. vcb is set for the least phase imbalance alone: a zero of the phase error, or its least magnitude
where it keeps its sign. The candidates are the zero crossings of the coarse scan and its minima, each
minimum placed where the parabola through its three scans turns. The least phase imbalance wins, and within
0.2 deg the candidate nearest the middle of the pin wins, since it leaves the most range for drift; the
amplitude error takes no part. The row tune_amplitude then holds the amplitude imbalance there to the
specification's 4% in full mode. The winner gets a least-squares parabola over five scans 0.01 of vdd apart,
moved until its optimum lies within a step of the middle, and vcd a parabola over five scans 0.025 apart
around the top of its scan. One settled run at the balun fit's optimum then sets that fit's level. It ran at
the table's vcd (35% of vdd at a corner the table does not hold yet), and where that lies within the doubler
fit's span the same run sets the doubler fit's level too, with a parabola of the 4.8 GHz line over the balun
fit's scans to carry it to the optimum's vcb. Otherwise the doubler's fit gets a settled run of its own at
its optimum. Over a fit's span the scans agree with settled runs in shape but read the phase error up to
0.5 deg and the 4.8 GHz line up to 0.6% off, so where the settled run moves the optimum out of the fit's
span, the coarse scan is ranked again with that level added. The balun's search refines at most four
candidates and the doubler's fit is made at most three times; then the search stops with an error. The
tune bench prints both levels (scan_phase_offset_deg, scan_out_offset_pct), and runs.csv in its run folder
lists every run.

What the table costs is read off the fits (the settled runs where its value lies outside a fit): how far the
phase error at the table's vcb lies from the optimum's, in either direction, and the 4.8 GHz amplitude lost
at the table's vcd against the peak. The rows table_phase and table_amplitude hold them to 0.5 deg and 0.5%
at the four corners in full mode, and table_phase_low and table_amplitude_low at slow_hot in low-power mode,
where amplitude_low binds.

The lo2x tank's resonance for vcd_tank is taken from a small-signal sweep at lo2x from the operating point,
at the optimum's vcb and vcd, where the impedance's phase falls through zero (aegle/measure.py resonance).
The peak of its magnitude lies up to 0.3% above that and is printed beside it. The tank under drive comes
from the settled run that set the doubler fit's level: the pair's current at 4.8 GHz follows the square of
its gate drive, so the phase of lo2x's second harmonic against twice the phase of the differential gate
drive, less 180 deg, is the tank's phase there, and the small-signal phase slope at the resonance turns it
into a frequency (driven_tank, with tests of tanks above and below 4.8 GHz). That run sits at the table's
vcd, so the figure names its vcd. The bench then runs the lo2x varactor branch alone (aegle/varactor.py) at
the optimum's vcd under that run's 4.8 GHz swing, and the rows lo2x_varactor_drive and
lo2x_varactor_drive_low hold what the swing adds to its capacitance to 1.5 fF, 0.23% of the tank's
frequency.

### Device voltages

The lo bench prints the peak gate-source, gate-drain and drain-source voltages of M1 and of each side of the
doubler over its window, and the peak forward voltage of each junction against the bulk on vss (the doubler's
sources are on vss). The rows gate_oxide and drain_source hold them to the kit's ratings for the thin-oxide
NMOS (SG13G2 Process Specification, section 2.1): VGS at most 1.65 V at 125 C, and BVDSS of at least 2.0 V.

BVDSS is a breakdown voltage, not an operating limit. The kit's documents give no drain-source operating
limit of their own for the thin-oxide devices, only that their oxide serves 1.2 V logic (the same
specification, section 1), and M1 passes 1.2 V from drain to source for part of each cycle. Hot-carrier
stress needs a high drain voltage and a high current at once, and in M1 the two fall apart in the cycle. In
a lo run at fast in full mode on the schematic core (the lo bench's deck with M1's drain current saved,
outside signoff), M1's drain-source voltage peaks at 1.62 V while it carries 85 uA, 7% of its 1.22 mA
peak, and its current peaks with 0.41 V across it. Above 1.2 V (38% of the cycle) it carries at most
426 uA, and above 1.5 V (19% of the cycle) at most 222 uA. The extracted core peaks at 1.65 V at the same
corner (the lo bench).

### Stability

M1 works as a source follower with 15 nH in its gate and a tank at its source, which is a Colpitts
arrangement, so the circuit is checked for oscillation twice: in the frequency domain by the ports bench,
and in time by quiet. Both run at the tuning table's pins in both modes, with the bench's real loads.

The ports bench starts from the operating point and checks its bias against a power-up's, as the trim
search does. It then drives a unit AC current into rf_in, M1's gate, lo_p, lo_n and lo2x in turn, from 0.1
to 20 GHz at 400 points a decade, once with the 50 ohm source at rf_in and once with the input open
(1 Tohm). The real part of the admittance that each node sees must stay above zero, since a node of
negative conductance can oscillate with a load other than the bench's. What a node sees is the whole
circuit with its loads and the source, so at rf_in the source's own 20 mS is included when it is
attached, and the open case gives the IP's own input. admittance_us is the least over all nodes and both
sources, admittance_ghz its frequency, and admittance_node and admittance_source its place (nodes 0 to 4 in
the order above, source 0 for 50 ohm and 1 for open). Each node has its own figures for each source, for
example gate_open_us and gate_open_ghz.

quiet powers up the whole circuit from a 1 ns ramp with the drive held at 0 V through 50 ohm. At 5.5 us,
when the bias has settled at slow, a 20 ps current pulse kicks lo_p, lo_n, lo2x and M1's gate (120, 40, 100
and 12 fC). Each node's ring is read in four 2 ns windows from 1 ns after the kick, as an amplitude under a
Hann taper with the window's parabola taken out. The taper keeps out the error of up to 4% in decay that a
rectangular window makes by where the periods fall, and the parabola the charge that the kick leaves on the
gate, which leaks away through R_bias. The decay from one window to the next is printed for every node
(decay_lo_n_2_db, for example), and decay_db_ns is the least of them, with the node and the frequency of
its tallest line (decay_node, ring_ghz). swing_mv is the largest peak-to-peak at lo_p, lo_n and lo2x from
20 to 25 ns after the kick. A ring that decays as the inductors alone damp it (6.55 dB/ns) has lost about
130 dB by then, while an undamped one keeps the 13.9 mV or more that the kick leaves at each output from 1 to
3 ns after it (the bench stops if any output rings at less than 10 mV there), so the stability row's 1 mV
lies more than 20 dB from both. The bias ratio compares the replica and supply currents over 5.3 to 5.5 us
with a forced-start copy, which runs as a deck of its own with its supply on from the start.

The ring is integrated by the trapezoidal rule, which adds no damping of its own. With method=gear at a
40 ps step, as quiet ran before, the integration's own damping is like a Q of 17 at 2.4 GHz, so a slowly
growing ring would still have read as quiet. Every simulation gets signoff's [spice] options, method=gear
among them, in its header, and a deck's own `.option method=trap` after the header overrides it. So does
`option method=trap` in .control, but only until a `reset`, which restores the deck's options. ngspice
prints its defaults until a first analysis has run, so quiet prints its options after the transient and
reads the method there (Integration Method = TRAPEZOIDAL in quiet.log). A 30 GHz sine into 1 pF on a node of
its own holds the step near 1.8 ps from 2 ns before the kick. The bench prints the largest step after the
kick (window_step_ps) and stops if it passes 4 ps.

| Row | Figure | Limit | Mode |
|---|---|---|---|
| stability (locked) | quiet.swing_mv | at most 1 mV | full |
| stability_low | quiet.swing_mv | at most 1 mV | low power |
| ring_decay, ring_decay_low | quiet.decay_db_ns | at least 3.3 dB/ns | full, low power |
| quiet_bias | quiet.bias_ratio | 0.98 to 1.02 | full |
| admittance, admittance_low | ports.admittance_us | at least 0 | full, low power |

Each inductor is a lumped model with a series resistor for a Q of 10 at 2.4 GHz (4.8 GHz for L_R), so its
loss alone damps a ring by R / 2L, 6.55 dB/ns, at any frequency. A ring that decays at 3.3 dB/ns or more
keeps at least half of that, so it would not yet oscillate with inductors of half the modelled loss. A
bound per period would judge the inductor model instead, because with the input open the gate's loop rings
at 8.4 GHz, where the same series resistor gives L_G a Q of 35.

The measuring code is aegle/stability.py. Its tests (tests/test_stability.py) run two tanks in ngspice
through the benches' own deck, run and reading code: a lossy tank whose decay of 5.13 dB/ns reads within
0.1%, and the same tank with a negative resistor across it, which grows at 1.07 dB/ns and reads as unstable
on both checks. A third run of the lossy tank without the deck's method line shows GEAR in its log.

The record in doc/records.md (commit 239ebc2, extracted core) met every row at the four corners in both
modes. The least conductance is 6.55 uS, at rf_in with the input open at 20 GHz, where the 15 nH of L_G
leaves the input almost purely reactive. The slowest ring decays at 6.39 to 6.74 dB/ns, the swing after it
is at most 4.0 uV, and a run takes 34 to 41 s of CPU for quiet and 10 to 12 s for ports, against 389 s for
the earlier quiet at typical. M1 itself does present a negative conductance at its gate near 3 GHz, above
the source tank's resonance. With the input open it takes the gate's conductance 10.5 uS below R_bias's
36.6 uS at fast in full mode, and 2 to 3 uS below at typical and slow_hot. On the schematic core, with less
wiring capacitance, it takes 29.6 uS at fast, which leaves 7 uS. In `make stability`, with the idle source
at 10 ohm to open, the slowest ring decays at 4.85 to 6.86 dB/ns, the least at 10 ohm. On a copy with the
planted fault quiet_dead_bias the bias stays off at slow, quiet_bias reads 9.4e-8 there, and the bench
runs through (`signoff sim signoff/aegle.toml quiet --corner typical,slow,slow_hot,fast --samples 0` on the
patched copy at commit 239ebc2).

### Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project; its first
lines say that it is a deliberate test bug.

| Fault | Configuration | Slip | Must fail |
|---|---|---|---|
| startup_gate_on_vss | signoff/aegle.toml | the start-up injector's gate tied to vss, so at slow the bias never starts | startup |
| quiet_dead_bias | signoff/aegle.toml | the same patch, seen from quiet's 1 ns ramp | quiet_bias |
| pair_gate_on_other_bus | signoff/aegle_core.toml | one letter of the doubler pair's pattern wrong in layout/aegle_core.py, so an M2 device sits on the gate_n bus | lvs |
| lo2x_inductor_copied | signoff/aegle.toml | the lo2x inductor's line copied from L_D's with its values unedited (4.5 nH), which moves the model's fitted lo2x inductance from 3.41 to 4.57 nH at typical | doubler_tank_top (4.23 GHz at slow) |
| dac_taps_crossed | signoff/aegle.toml | two fine taps of the DAC crossed, so one code lies below its neighbour | dac_monotonic |
| cal_same_order | signoff/aegle_cal.toml | the second vcb search run in the same order as the first, so the comparator's offset no longer cancels | cal_bench |

## Model

aegle/model.py is a harmonic model of the balun and doubler, and benches/model.py fits it at each corner from
block runs of the netlist that CI simulates: DC sweeps of the pair and of M1 over gate and drain and of M1 over
its source, small-signal transimpedances of the whole circuit at 2.4, 4.8, 7.2 and 9.6 GHz, each tank's
impedance, and a charge curve of the tuning network at each tank node. M1 and the pair get fourth-order power
series in their gate voltage with drain terms for their output conductance, M1's with body terms too because its
source swings about 0.3 V against its bulk, and each tank node a charge series for its varactors, all fitted over
the swings that the model finds. A harmonic balance over one LO period then gives every node's first four
harmonics. The bench also runs the whole circuit at the same corner and prints rejection_error_db, the model's
rejection against the circuit's, which model_agreement holds to 3 dB, and the error of each line.

The balun's 4.8 GHz content and the 9.6 GHz line at lo2x both come largely from the varactors' charge over their
own swing, so a model of the transistors alone put the 9.6 GHz line 15 dB low, and without M1's body terms the
2.4 and 7.2 GHz lines read 3 dB high (doc/failures.md). `make yield` runs the model with drawn inductors, and
`make noise` estimates the doubler's added phase noise from .noise. Both records and the model's per-corner
figures are in doc/records.md, and doc/datasheet.md gives the datasheet with its curves (doc/curves/, drawn by
tools/curves.py and tools/yield.py).

The calibration loop's rule was chosen on the model before its transistors: tools/loop_yield.py runs the yield
sweep with the loop calibrated at 2.402, 2.441 and 2.480 GHz beside the table's setting (doc/records.md).

## Commands

Two commands do all the set-up and the work on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make setup layout signoff` | installs NumPy and Matplotlib, draws the core's GDS, runs `signoff run` whole on every configuration in signoff/, and prints signoff/pending |
| `make setup test` | installs NumPy and Matplotlib and runs the project's tests (measurement code, stability measures, trim search helpers, inductor model, harmonic model, noise and curve readers, and the logic inside ngspice through d_cosim) |

CI runs both through `.ci/run`. `make layout-png` redraws doc/aegle_core.png from the GDS. Longer records are make targets and are not in CI, and doc/records.md holds
their last results:

| Command | What it does |
|---|---|
| `make tune` | renews circuit/tuning.csv from the trim search at the four CI corners and the nine others of the specification's ranges (records/corners.toml), in both modes; each search takes 8 to 14 minutes of CPU, and the 26 share signoff's default of cores |
| `make corners` | the lo bench at the table's pins at those nine corners in both modes |
| `make tanks`, `make doubler` | the tank and doubler records at the four corners |
| `make varactor` | the lo2x varactor branch alone over vcd at the four corners in both modes, small-signal and under drive |
| `make stability` | quiet at slow and fast in both modes with the idle source at 10 ohm, 200 ohm, 1 kohm and open (1 Tohm) |
| `make mismatch` | lo with 30 mismatch samples at slow_hot in each mode and at slow in low-power mode, and 200 at slow, then tools/sample_stats.py on each run's spec/values.csv (several CPU-hours) |
| `make mismatch-bare` | the first 50 slow samples of `make mismatch` again with the inductors matched |
| `make yield` | the model bench at slow and slow_hot in both modes, then tools/yield.py: 1000 samples at 0.1, 0.2 and 0.5% inductor matching about the whole circuit's figures, the share of each source in the phase and amplitude sigma, the matching for 99.9%, and the sweep beside the mismatch records at 0.1%; draws doc/curves/yield.png |
| `make rtl-test` | the logic's testbench and reset test in Icarus, outside signoff, into build/rtl |
| `make calibrate` | the cal bench with the product's logic, a full calibration from reset at typical (about 26 us of drive, several hours of CPU) |
| `python3 tools/loop_yield.py` | the loop's rule against the table's on the model across the band (its command line is in doc/records.md) |
| `make noise` | the doubler's added phase noise from .noise at every corner and mode, with the check that rppd makes thermal noise |
| `make curves` | the datasheet's records (tanks, doubler, spectrum, drive level, band) into build/curves and their plots into doc/curves; `make curve-NAME` redoes one |
| `make crossings` | startup, tanks and doubler at the crossings of records/crossings.toml, which includes signoff/aegle.toml and adds ss at 0.81 V and -20 C with bcs passives, ff at 0.81 V and 85 C with bcs and with wcs passives, and ff at 0.99 V and -20 C |
| `make curves` | the datasheet's curves in doc/curves, drawn by tools/curves.py: the tank and doubler records, the lo2x spectrum at typical, lo at -16 to -4 dBm of drive in both modes and across the band at typical and slow_hot, each run into its own folder under build/curves, and the trim search's runs.csv (from `make tune`, or `TUNE_RUNS=` another tree's); `make curve-drive` and the like redo one |

Most of these targets run two simulations at a time (`JOBS=2`); `make tune`, `make tanks`, `make doubler` and
`make calibrate` take signoff's default of cores. The mismatch runs take a fixed seed (`SEED=1`), and
`HOT_SAMPLES`, `LOW_SAMPLES` and `SLOW_SAMPLES` set their counts. records/mismatch.toml adds stretch rows that list every
sample of the 4.8 GHz amplitude, the phase error and the amplitude error, since a row without a statistic is
what puts each sample's value into spec/values.csv.

The project needs `signoff`, the machine's sign-off command (with ngspice 45 and the IHP SG13G2 PDK under
$PDK_ROOT), and Icarus Verilog and Yosys for the logic. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands on the pending list.

## Pending

signoff/pending lists every row and part that is not met or not built yet, with its reason. Table mode
meets every row of the specification at the four CI corners, and in full mode at the nine other corners of
its ranges, which are run outside CI. Of the project's own rows, quiet_bias misses at fast, and
lo2x_varactor_drive misses at tt_099_cold, one of the nine (1.66 fF against 1.5 fF). Low-power mode has no
imbalance row, and its amplitude error at the least phase imbalance reaches -5.13% at slow. In calibrated
mode the loop calibrates the whole circuit at typical in CI, in a short calibration with the sense path
already running; what stands open is the loop's corners and band on transistors, its full calibration time
(25.6 us against 16 us, set by waits sized for the vcb DAC's settling), the short calibration's drive and
CPU against the plan's 2 us and 15 minutes, the detector's settling and its shared path's mismatch (4.03%
at three sigma against 0.5%), the comparator's single decision at fast, the OpenROAD flow and the loop's
layout, and `make calibrate`, which has not been run and as the logic stands would fail, since a
calibration started with the sense path off reads lo_p as the larger (see "Calibrated mode"). The stretch
row on rejection (35 dB) is printed as missed and gates nothing. CI takes 59.1 minutes on 8 cores and 254
minutes of CPU, over its 30-minute aim and 180 CPU-minute budget, and would not finish on 2 cores within
its 120-minute stop (see "Results").
