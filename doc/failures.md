# Design failures

## Bias

**Start-up kept injecting in normal operation.** In the first netlist the start-up sense node was pulled down by a 1/1 um NMOS on vgn. Its threshold at 1 um length is well above the 0.2 V that vgn sits at, so the sense node stayed at 0.62 V and the injection device fed the loop all the time. The reference read 2.8 uA a unit at tt, 27 C instead of about 1.1 uA, and the operating point depended on the start-up rather than on the resistor. The pull-down is now a copy of the loop's NMOS unit (10/5 um). It sinks about 1 uA against a pull-up of under 0.15 uA, the sense node sits at 3 to 4 mV, and the injection device is held at Vgs of about -0.2 V. Its leakage into the loop at ff, 0.99 V, 85 C is 0.1 nA, or 0.007% of the 1.44 uA reference.

**Start-up pull-up drew as much as the reference.** A single 0.5/10 um PMOS with its gate on vss drew 0.75 uA at tt and 1.07 uA at ff, 85 C. It was replaced by three 0.15/10 um devices in series, which draw 84 nA at tt and 121 nA at ff, 85 C. The sense node still charges within the 1 us that the loop needs to start after a 10 ns ramp.

**The loop starts without its start-up at most corners.** With the injection device disconnected, the beta multiplier still starts from subthreshold leakage at typical, slow_hot and fast, because with both NMOS devices in weak inversion the zero-current state has a loop gain of K = 8. Only at slow (ss, 0.81 V, -20 C) does it stay off, where the startup bench then gives bias_ratio = 2.5e-8 and settle_us = 24.6. So a missing or broken start-up is caught at the slow corner only, and that corner must stay in the startup rows.

**Low-power vgd sits above its first target.** At 0.1 uA/um the doubler replica gives vgd = 0.30 V at tt, 27 C, not the 0.27 V first target, while full mode (0.3 uA/um) gives 0.34 V against 0.33 V. With a 10 um finger a 3:1 density step moves Vgs by only about 38 mV in this kit, so both targets can't be met with one density pair. The densities were kept, since they are what the RF stages are sized for. The kit's narrow-width effect is strong at l = 0.13 um (at 0.3 uA/um, Vgs is 0.375 V for a 1 um finger and 0.325 V for a 20 um finger), so the replica's finger width must follow the doubler devices' once those are drawn. A 20 um finger gives 0.325 V and 0.287 V.
