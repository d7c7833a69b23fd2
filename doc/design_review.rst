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
     - The needed offset was measured at each corner: 30.5 to 31 fF at the four CI corners and 33 fF at
       ff, 0.81 V, 85 C, so a MOS part that follows the transistor corner is not needed. The phase error
       falls steadily with vcb rather than peaking at the centred tanks (doc/failures.md), so the offset is
       sized to cancel at typical and the tune bench reports the amplitude imbalance at its vcb.
     - phase_imbalance and amplitude_imbalance at four corners; tune.amplitude_imbalance_pct; the project
       row tuning_table.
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
     - The model is not built yet. It must carry M1's power series and the balun tanks at 4.8 GHz.
     - model_agreement (pending with the model).
   * - 7
     - Inductor mismatch times tank Q: 0.5% one sigma gives 3 to 4 deg of phase sigma, which a schematic
       mismatch run with ideal inductors can't see.
     - high
     - aegle_inductor draws 0.1% one sigma per instance when the lo bench runs a mismatch sample
       (tests/test_inductor.py shows two instances drawing apart and a nominal run drawing nothing). The
       yield sweep over 0.1, 0.2 and 0.5% waits on the model.
     - phase_imbalance_mismatch; make yield (pending with the model).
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
     - The offset is a separate MIM (18 fF) beside the units. It is to be set again from the extracted
       core, with lo_p and lo_n routed as mirror images.
     - phase rows on the extracted core (pending with the layout).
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
