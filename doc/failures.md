# Design failures

## Bias

**Start-up kept injecting in normal operation.** In the first netlist the start-up sense node was pulled down by a 1/1 um NMOS on vgn. Its threshold at 1 um length is well above the 0.2 V that vgn sits at, so the sense node stayed at 0.62 V and the injection device fed the loop all the time. The reference read 2.8 uA a unit at tt, 27 C instead of about 1.1 uA, and the operating point depended on the start-up rather than on the resistor. The pull-down is now a copy of the loop's NMOS unit (10/5 um). It sinks about 1 uA against a pull-up of under 0.15 uA, the sense node sits at 3 to 4 mV, and the injection device is held at Vgs of about -0.2 V. Its leakage into the loop at ff, 0.99 V, 85 C is 0.1 nA, or 0.007% of the 1.44 uA reference.

**Start-up pull-up drew as much as the reference.** A single 0.5/10 um PMOS with its gate on vss drew 0.75 uA at tt and 1.07 uA at ff, 85 C. It was replaced by three 0.15/10 um devices in series, which draw 84 nA at tt and 121 nA at ff, 85 C. The sense node still charges within the 1 us that the loop needs to start after a 10 ns ramp.

**The loop starts without its start-up at most corners.** With the injection device disconnected, the beta multiplier still starts from subthreshold leakage at typical, slow_hot and fast, because with both NMOS devices in weak inversion the zero-current state has a loop gain of K = 8. Only at slow (ss, 0.81 V, -20 C) does it stay off, where the startup bench then gives bias_ratio = 2.5e-8 and settle_us = 24.6. So a missing or broken start-up is caught at the slow corner only, and that corner must stay in the startup rows.

**Low-power vgd sits above its first target.** At 0.1 uA/um the doubler replica gives vgd = 0.30 V at tt, 27 C, not the 0.27 V first target, while full mode (0.3 uA/um) gives 0.34 V against 0.33 V. With a 10 um finger a 3:1 density step moves Vgs by only about 38 mV in this kit, so both targets can't be met with one density pair. The densities were kept, since they are what the RF stages are sized for. The kit's narrow-width effect is strong at l = 0.13 um (at 0.3 uA/um, Vgs is 0.375 V for a 1 um finger and 0.325 V for a 20 um finger), so the replica's finger width must follow the doubler devices' once those are drawn. A 20 um finger gives 0.325 V and 0.287 V.

The last two notes above predate the RF sizing. The replicas were later replaced by copies of the RF fingers, as the notes below describe.

**Single replica devices set most of the 4.8 GHz spread.** In 30 mismatch samples at slow_hot the 4.8 GHz amplitude had a sigma of 6.5 mV on 158 mV, and runs with the mismatch of all but one group of devices switched off gave 4.3 mV to the vgb replica and 3.9 mV to the vgd replica, against 1.8 mV for the whole balun and 1.4 mV for the doubler (doc/records.md). Each replica was a single device, so one draw of its length and threshold moved the whole RF stage behind it. The vgb replica is now four M1 fingers (5/0.13 um) and the vgd replica one copy of each pair device (8.75/0.13 um, ng=2).

**A PTAT drop on the replica bought little at 85 C.** The wider fingers need a lower density to keep vgb and vgd, so an offset resistor on top of each replica makes up the difference with the PTAT reference current. With rppd alone the 4.8 GHz amplitude at slow_hot rose only from 158 to 164 mV, because a replica at lower density loses Vgs with heat and cancels most of the drop's rise. In weak inversion the two cancel exactly, since a PTAT drop of nVT ln(k) is the same as a density k times higher. The low-power offset of vgb is now partly rsil, whose +3100 ppm/K makes the drop rise faster than the current.

**The reference's PMOS pair carried its mismatch into vgb and vgd.** Once the offset drops made vgb and vgd follow the reference current in full, the 10/2 um pair xmp1 and xmp2 gave 2.1 to 2.4 mV of vgb sigma on its own, and the low-power mismatch record missed its limit by 0.1 mV. Each side is now two units, with xrs at 43 kohm for the same unit current.

**A steep vgb slope unbalanced the balun at slow.** With the rsil offset on vgb in both modes, vgb at slow fell 19 mV below the last CI run's, and the trim search's phase optimum there left 4.1% amplitude imbalance against the 4% row. Full mode now uses the rppd offset alone (vgb 541 mV at slow, 3.5% after the search), and only the four low-power legs cross the rsil segment. Low-power mode has no imbalance row, but note that its amplitude imbalance at slow is now 6.0% at the table's pins, against 3.4% before.

## Balun and tuning

**The doubler got too little swing.** The first core had a 3 nH tank at drain and source and an 8 nH L-match into a 0.5 pF shunt. The gate swung 0.34 V, the LO outputs 0.14 V, and the 4.8 GHz output was 42 mV at typical, far short of 150 mV. M1 works as a source follower into the source tank, so each LO output can swing no more than the gate does. The L-match was raised to 15 nH with 0.3 pF, a step-up of about 2.7 (0.54 V at the gate), and both balun tanks went to 4.5 nH, which at a Q of 10 gives 680 ohm and so the same swing for two thirds of the current. The LO outputs now swing about 0.3 V.

**The source varactor added to the offset.** With the source varactor scaled by C_S/C_D and the 30 fF offset found without varactors, the offset grew with vcb to about 40 fF. Phase crossed zero twice and sat at -6 deg where the amplitudes balance. The MIM offset was cut to 18 fF and the varactor scaling to 1.031, which puts the phase zero at the point of amplitude balance at typical.

**The least phase is not at the centred tanks.** The plan expected the phase error to have its smallest magnitude where the two tanks straddle 2.4 GHz, so that an offset that under-corrects leaves the least-phase vcb at the centre. In the simulated circuit the phase error falls steadily with vcb through that point (about -20 deg/V at typical and fast), while amplitude imbalance moves about 2.7% for each degree. At slow it is nearly flat (within 0.2 deg over 0.15 to 0.45 V). The offset is therefore sized to cancel the feedthrough at typical rather than to under-correct, and the trim search breaks ties within 0.2 deg by amplitude balance.

**The tuning range sat at one end.** Twelve 5/0.5 um varactors on 1.2 pF of coupling left the slow corner's optimum at 9% of vdd, because the wcs MIM corner moves the tank down by 5% while the slow threshold only shifts the varactor curve by 0.1 V. With 20 units on 2 pF and less fixed MIM, the capacitor and threshold corners almost cancel, and the optima lie at 39 to 48% of vdd in the first corner scans.

## Power

**Low-power mode drew 621 uW at typical.** The doubler replica's always-on leg of 1 uA held vgd at 0.30 V, which left the doubler at 340 uA. The leg is now 0.3 uA (vgd 0.26 V) and two of the ten vgb units are switched off too, for about 470 uW.

## Benches

**ngspice's own step was too coarse to measure.** With the default trtol the steps in the measured window were 12.5 ps, and the measures refuse anything over 5.2 ps for the 9.6 GHz line. A pulse source that forces breakpoints took four times the CPU. The lo bench now sets trtol to 0.2 (about 4.7 ps), and the trim runs, which read only 2.4 and 4.8 GHz, use trtol of 1.

**A trtol of 0.2 left no margin in low-power mode.** At slow_hot in low-power mode the largest step in the window reached 5.21 to 5.27 ps in 8 of 30 mismatch samples, so the measure refused them and the sample failed. The step grows about as the cube root of trtol, so the lo bench now uses 0.15, which holds the step near 4.8 ps for about 7% more CPU.

**The bias needs 1.7 us to start.** The whole circuit from a supply ramp therefore runs 3 us before the drive starts. The steps are free until then, so the power-up costs about a tenth of the run.
