Design review
=============

The plan was reviewed before design work by working concrete cases through it.
Each finding below is kept with its severity, the fix taken into the design (or
the reason there is none) and the bench or run that now covers it. A second
reading of the plan added findings 13 to 15. A review of the first cut added
findings 16 to 27, and a review of the changed plan findings 28 to 32. A review
of the drawn core's landing added findings 33 to 41, and a review of the plan
changed after it findings 42 to 49. Faults found later in the landed design
added findings 50 and 51.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 3.0 V peak most cycles skip. A gate latch open while only PH1 is
       low reads the precharged StrongARM as "deliver" when PH2 rises, so LS
       and the ZCD switch in skipped cycles.
     - Serious
     - The hold latch in the gate is open only while PH1 and PH2 are both
       low, and it gates HS, LS and the ZCD enable for the whole cycle.
     - Row ls_without_hs (loop bench, 3.0 V peak, 0 and 70 C).
   * - 2
     - The set-point follows the pair's threshold. The short-channel VT
       spread alone moves VOUT by about -14 % and +10 %, and VOUT falls with
       temperature at every inversion level.
     - Serious
     - A subthreshold diode in the alpha leg, whose falling VGS cancels the
       pair's drift at typical. Trips at ss and ff, 0 and 70 C, before and
       after, are in the design notes. The process spread still exceeds the
       window.
     - Setpoint bench at the four crossings; rows vout_low, vout_high and
       the 3-sigma goals.
   * - 3
     - Between PH1 falling and PH2 rising LX sits on the LS body diode at
       -0.7 V while the HS gate is at VRECT, so HS sees 3.65 V gate to drain
       at 3.0 V peak. A late ZCD release lets LX fly above VRECT.
     - Serious
     - LS turns on once the HS gate is sensed off, the ZCD releases just
       before zero current, and stressed HV devices use the rated lengths.
     - Row hv_stress (loop bench, 3.0 V peak).
   * - 4
     - With dynamic body bias no body diode charges VRECT from 0 V, and
       comparators powered from VRECT cannot drive the switches at first.
     - Serious
     - A small cross-coupled passive path charges VRECT, and the switch
       gates are held off while the comparators are unpowered.
     - Rows cold_start and cold_start_peak (coldstart bench).
   * - 5
     - The benches the rows imply need about 240 CPU-minutes, over the CI
       time on two cores.
     - Serious
     - The drift comes from the loop's typical runs through a goal, set-point
       samples step VOUT near the trip, and loop runs are kept short.
     - CPU per bench, printed by CI and listed in the closing record.
   * - 6
     - A comparator tail fed from VRECT through a resistor cannot give 2 ns
       at 1.45 V and stay under 25 uA at 2.9 V, fast, 70 C.
     - Serious
     - Both ends are budgets of the rectifier comparator. A tail mirrored
       from VOUT is the mend if the 3.0 V efficiency margin falls under
       5 points.
     - Comparator bench at both ends; rows rect_ratio and efficiency.
   * - 7
     - At 3.0 V peak the forward window is only about 4 ns each side, so a
       3 ns turn-off delay lets reverse current flow.
     - Minor
     - Turn-off delay of 2 ns at most, and a built-in turn-off offset.
     - Row efficiency.
   * - 8
     - Pulse charge was computed without the path resistance and the body
       diode time, at VOUT = 1.0 V. At the top of the window a pulse at
       VRECT 1.45 V carries only 0.40 nC.
     - Minor
     - VRECT must stay at or above 1.52 V (1.8 V peak) and 1.78 V (2.2 V
       peak) under load, with a path of 4.5 ohm at most.
     - Rows deliver, deliver_tt and efficiency at 1.8 V.
   * - 9
     - Ripple was budgeted at VOUT = 1.0 V, but the step grows as VOUT falls.
     - Minor
     - Ripple is budgeted at each corner's lowest trip.
     - Row ripple at 0 and 70 C.
   * - 10
     - The SKIP level shifter was never run at its lowest input, because the
       cosimulation bridge drives SKIP at a fixed level.
     - Minor
     - The bridge output is rebuilt by a kit buffer powered from VOUT, and a
       level-shifter bench runs a 0.80 V input at ss, 0 C.
     - Level-shifter bench, outside the locked rows.
   * - 11
     - TRIP was unknown until the first PH1 edge.
     - Minor
     - TRIP is held low while TEST is low.
     - Row logic_reset.
   * - 12
     - A clock stopped with PH1 high outside test mode leaves HS on, and
       VOUT passes 1.25 V within about 350 ns.
     - Minor
     - None in the first cut. This is outside the operating conditions. A
       one-shot limiting the on-time is an open point.
     - No run yet.
   * - 13
     - A loop run measured 20 us after a preset VRECT can pass while VRECT is
       still falling, because the rectifier and its capacitor have a time
       constant near 100 us.
     - Serious
     - Every loop run starts VRECT where a rectifier run at the buck's mean
       input current has no net capacitor current and VOUT at the core's
       static trip, and takes its figures over whole pulse periods. Rows
       fail when the net current into either capacitor exceeds 2 % of the
       load.
     - Loop and test-mode benches; figure cap_current_pct in each run.
   * - 14
     - With a strong-inversion diode in the alpha leg, VOUT follows 1/(beta R),
       so mobility and the absolute rhigh value move it by far more than the
       window allows.
     - Serious
     - The diode runs about 200 mV below its threshold, where beta R enters
       only as a logarithm. Its trips were run with rhigh crossed against
       the MOS corners.
     - Setpoint bench; the crossed-corner runs in the design notes.
   * - 15
     - A short-L pair in strong inversion across VOUT draws about 25 uA.
     - Serious
     - M1 and M2 are series stacks of 48 and 24 separate 0.15/0.13 um units
       (L/W of 42 and 21). The pair draws 0.78 uA at VOUT = 1.0 V.
     - Setpoint bench with 30 mismatch samples at 0 and 70 C; control
       bench.
   * - 16
     - Every closed-loop run of the first cut stopped with 'timestep too
       small' (tt, 2.2 V peak, 1 mA at 4.2 us). Newton iterates on small
       latch nodes ran to kilovolts at a 10 ns step and PSP103 returned NaN.
     - Serious
     - 10 fF on every net (one cshunt), a 0.5 ns maximum step wherever the
       rectifier or buck switches, gear integration at reltol 1e-3,
       precharged starts, 1 pF coil pads. The gear setting reads the
       rectifier charge 5 to 7 % high against a 0.1 ns reference. The
       test-mode ramp, where nothing switches but the latch, runs at a 2 ns
       step since it stopped at tt with 5 ns. In the sign-off run of revision
       9d68a6d every loop, start-up, cold-start and test-mode run reaches its
       end.
     - Every loop, start-up, cold-start and test-mode row reaching its end.
   * - 17
     - At a 10 ns step the rectifier skipped 24 of 41 half cycles, which it
       does not do in continuous time.
     - Serious
     - As finding 16. The rectifier bench keeps a 0.1 ns step.
     - Row rect_ratio and every loop row.
   * - 18
     - Efficiency at 3.0 V peak, fast, 70 C was about 34.6 %, because the
       comparators' 10 MHz drive of the 660 um switches cost 526 uW.
     - Serious
     - Each switch is split into a 300 um part, always driven, and a 360 um
       part in the same well that is parked above VRECT 2.2 to 2.5 V. The
       rectifier's loss at fast, 3.0 V peak fell from 679 to 505 uW, and the
       sign-off run of revision 9d68a6d gives 42.4 to 46.5 % at 3.0 V peak.
       Two earlier repairs are on the branches rectifier-trial and
       rectifier-second (design notes).
     - Row efficiency at 3.0 V peak, every corner, 0 and 70 C.
   * - 19
     - The rectifier bench's tank started at 0 A, so a decaying DC current
       overstated its loss by 84 to 212 uW.
     - Minor
     - The rectifier bench measures the loss at the rectifier's pins
       (679 uW at fast, 70 C, 3.0 V peak, 0.5 mA before the switch split,
       505 uW with it).
     - The rectifier bench's loss figure.
   * - 20
     - The set-point tripped from 0.843 V (ff, 70 C) to 1.128 V (ss, 0 C)
       with a 34.6 mV sigma, so the window was missed at both ends with three
       sigma.
     - Serious
     - A pair of 1/8 um units against an alpha-leg diode of 480 narrow 0.3/16
       um fingers, whose larger threshold shift cancels the pair's. Eleven
       corner points 0.946 to 1.052 V, sigma 13.4 and 14.0 mV (design notes).
     - Rows vout_low and vout_high, trip_sigma, the 3-sigma goals and the
       drift goal; core_trip on the drawn core.
   * - 21
     - The core's device count sets the CPU of every loop run (115 CPU-s for
       a 4 us loop run with the first set-point).
     - Serious
     - The set-point has 32 MOS instances instead of 73. CI prints a run list
       with each run's simulated time and CPU against its budget.
     - The run list printed by CI.
   * - 22
     - The loop bench started VRECT from a guess and could not settle it in
       22 us, and at 3.0 V peak its window held one pulse.
     - Minor
     - VRECT starts where a rectifier run at the buck's mean input current
       has no net capacitor current, VOUT at the core's static trip, and the
       figures come from at least two whole pulse periods.
     - Rows loop_settled and loop_settled_full_load.
   * - 23
     - After each pulse at 1.8 and 2.2 V peak LX rang up to about twice VOUT,
       above VRECT, and the ZCD released 12.7 ns late at ss.
     - Minor
     - A CMOS LX-to-VOUT damping switch, on from LX rising past VOUT after
       the release to the next PH1, and a ZCD with a 118/150 um2 input pair
       enabled from PH1's rise.
     - Row hv_stress; project row zcd_error; the buck bench's
       lx_over_vrect_v.
   * - 24
     - The switch wells dipped 0.37 V below VRECT at each turn-on.
     - Minor
     - Open in the netlists. With the switch split the rectifier bench gives
       0.205 V at fast, 3.0 V peak (a signoff sim run), and at 2.0 V peak 0.298 V (fast), 0.323 V
       (tt) and 0.348 V (slow) in the sign-off run of revision 9d68a6d. The
       second repair on the branch rectifier-second ties the wells through
       gated devices (0.261 V fast, 0.191 V tt, 0.212 V slow).
     - The rectifier bench's well forward-bias figure.
   * - 25
     - make typ stopped, the buck bench lacked a parameter, notes disagreed
       with netlists, sizing reasons were missing and CI built the logic
       twice.
     - Minor
     - The loop runs to its end, so make typ prints its table (it exits 1
       while a row it runs misses); the buck bench
       sets its own VRECT; sizing comments beside every device; CI builds
       once. The bench drivers stay in scripts/.
     - make typ; signoff sim on each bench.
   * - 26
     - At 3.0 V peak the HS gate saw 3.49 V (tt) and 3.63 V (fast) gate to
       drain while LX sat on the LS body diode after HS turn-off.
     - Serious
     - A stronger HS-off sensing inverter (12/0.5 um pMOS against 0.5/0.6 um
       nMOS) turns LS on before LX reaches the body diode.
     - Row hv_stress at 3.0 V peak, 0 and 70 C.
   * - 27
     - At slow, 1.8 V peak, 0.5 mA the loop delivered every cycle and still
       lost charge, because the slow trip (1.128 V) asked for more than a
       pulse carries.
     - Serious
     - The new set-point trips near 1.02 V at ss, 0 C, which raises the pulse
       charge.
     - Rows loop_settled and vout_low at slow, 1.8 V peak.
   * - 28
     - The simulation budget did not close: about 520 instances and 843
       CPU-minutes for CI.
     - Serious
     - A 32-instance set-point, a run list printed by CI against each bench's
       budget, and the specification's 30-minute aim printed as unmet.
     - The run list and CI's wall time.
   * - 29
     - With 300 um run switches alone the cold start takes about 190 us.
     - Serious
     - The switch split keeps the whole 660 um a side in the cold start,
       driven by the coil-powered detector, and the start pair of finding 33
       charges VRECT until the comparators can drive. The bench runs to 5 us
       past the first skip decision or 150 us. The whole cold start reaches
       0.84 V in 82.1 us (slow), 73.2 us (tt) and 69.1 us (fast), with VOUT
       peaks of 1.034, 1.019 and 0.961 V (``signoff sim`` runs, schematic
       blocks, extracted core). The attempts are in the design notes.
     - Rows cold_start and cold_start_peak.
   * - 30
     - The ZCD's mismatch (about 27 ns at 3 sigma) and an nMOS damping switch
       turn release errors into lost charge.
     - Serious
     - A ZCD with a 118 and a 150 um2 input device (60 um2 gave 16.7 ns at
       3 sigma) and the CMOS damping switch of finding 23.
     - Project row zcd_error_spread: 30 samples of the buck bench at slow,
       VRECT 1.55 V.
   * - 31
     - Comparator tails fed 1:1 from VOUT would draw about 16 uA from VOUT.
     - Minor
     - None needed. The plan now biases the comparator tails from VRECT
       (finding 49), so no comparator current comes from VOUT.
     - Row control_current.
   * - 32
     - Whole-loop runs passed only with 10 fF a net, not the 3 fF of the
       wire-load rule.
     - Minor
     - A 10 fF floor on every net (cshunt).
     - Every loop row reaching its end.
   * - 33
     - From VRECT = 0 with the buck idle the rectifier stalled at 0.898 V at
       slow, 0 C, 1.8 V peak (its unloaded level is 1.57 V), because the
       starved comparator turned its switch off about 25 ns after COIL fell
       below VRECT. The whole cold start left VOUT at 0 V at slow.
     - Serious
     - A cross-coupled pMOS start pair (600 um a side) charges VRECT from
       the opposite coil end through a 900 um series pMOS, which a flag set
       by an rhigh ratio of VRECT against one hv nMOS threshold opens at
       1.45 V (slow), 1.30 V (tt) and 1.09 V (fast), with 30 to 80 mV of
       hysteresis. From 0 V the rectifier reaches 0.95 of its unloaded
       level in 86.7 us (slow), 89.6 us (tt) and 84.6 us (fast); revision
       3418206 stalled at 0.898 V (slow) and reached 1.514 V of 1.543 V
       (tt) in 100 us.
     - Project rows rectstart_time and rectstart_well (rectstart bench, every
       corner); rows cold_start and cold_start_peak, run to 150 us.
   * - 34
     - At fast, VRECT 2.75 V, the ZCD released LS about 10 ns after turn-on,
       leaving the pulse on its body diode.
     - Serious
     - XNA's source joins LX only while LS conducts.
     - Row efficiency_settled; release rows at 2.9 V open.
   * - 35
     - At VRECT 2.8 V, slow, 70 C a correct release still gave 3.57 V on the
       HS gate from the dead-time undershoot, and the loop at 3.0 V peak had
       only 40 mV of margin (3.26 V).
     - Serious
     - Open, built in a later step.
     - Row hv_stress in the loop; the buck bench's gate-stress row is open.
   * - 36
     - loop_settled reads VOUT's burst quantisation (5 to 21 %) whatever the
       loop does, and VRECT starts off its balance because its start assumes a
       fixed buck efficiency.
     - Minor
     - Open, built in a later step: VRECT judged by its net current over
       whole pulse periods, VOUT by its burst-start levels, and VRECT started
       from the buck's measured input current.
     - Rows loop_settled and loop_settled_full_load, pending.
   * - 37
     - The integration setting read the rectifier's efficiency 0.9 points
       low at fast, 70 C, 3.0 V peak, and 5 to 7 % of charge high at tt,
       2.0 V peak.
     - Minor
     - Open, built in a later step: the comparison at the worst point of
       each efficiency row.
     - The design notes, once that comparison is run.
   * - 38
     - The same bench list took 684 CPU-min in one sign-off run and 364 in
       another, so CI's time depends on the machine.
     - Minor
     - The run list holds each run to the plan's caps and prints each run's
       CPU. The loop, start-up, cold-start and test-mode runs are still over
       their caps.
     - The run list that CI prints.
   * - 39
     - ip/gate.sp gave 46 of its 80 devices no sizing reason, ip/driver.sp
       none beside its devices, and the bench drivers sit in scripts/.
     - Minor
     - Open, done in a later step.
     - Reading the netlists.
   * - 40
     - The test-mode bench's LX figure included LX's start from 0 V, so it
       read 0.99 V at every corner and could not show a switching event.
     - Minor
     - Open, done in a later step: the figure taken after the start,
       against VOUT.
     - The test-mode bench.
   * - 41
     - make typ stopped at 3.0 V peak with 'timestep too small' at 4.33 us
       (tt, 27 C) and printed a Python traceback.
     - Serious
     - The COILP comparator's enable latch flipped faster than one 0.5 ns
       step with 18 fF on its nodes, and PSP103's iterates ran to NaN. A
       38 fF cap_cmim on the enable node holds the loop gain a step under
       0.6. Command benches end a failed run in one line, and make typ
       judges as the sign-off does.
     - make typ; every loop row reaching its end.
   * - 42
     - A cross-coupled pMOS start pair stalls about 0.3 V below the peak
       (about 1.50 V at slow, 1.43 V at fast, 1.8 V peak) and, left in the
       path, returns 14 to 19 mA at 3.0 V peak.
     - Serious
     - The pair leaves the path through its series device between the
       comparators' working level and its own stall (flag levels in
       finding 33). At fast, 3.0 V peak, 0.5 mA the path returns 0.11 uA on
       average (0.66 uA at most), and the rectifier's loss at the pins fell
       from 504.6 to 478.2 uW.
     - rectstart at every corner; row efficiency at 3.0 V peak.
   * - 43
     - A bench that holds VRECT at fixed levels can pass a rectifier that
       stalls in its hand-over band.
     - Serious
     - The rectstart bench runs the rectifier alone from VRECT = 0 with the
       buck idle until 0.95 of its unloaded level or 100 us.
     - Project row rectstart_time at every corner.
   * - 44
     - The ZCD blanking had only a lower bound. LS conducts for only about
       34 ns at slow, VRECT 1.52 V, VOUT 1.10 V, and the buck bench took VOUT
       from vrail, so it never ran that case.
     - Serious
     - Open, built in a later step.
     - Open: the buck bench at VRECT 1.55 and 2.9 V with VOUT as a condition.
   * - 45
     - At VRECT 2.9 V an LX undershoot of -0.4 V in the dead time gives
       exactly 3.30 V on the HS and damping gates, and no run saw VRECT above
       2.8 V.
     - Serious
     - Open, built in a later step with finding 35.
     - Open: the buck bench's gate-stress row at 2.9 V.
   * - 46
     - The plan's bench caps summed to 775 CPU-min, over the 720 that
       90 minutes on 8 cores give.
     - Serious
     - Caps set to about 630 CPU-min with the faults, held in the run list.
     - The run list that CI prints, and CI's wall time.
   * - 47
     - A returning field pulses the buck backwards while VRECT is below VOUT.
     - Minor
     - Open, built in a later step: HS enabled only while VRECT exceeds VOUT
       by a pMOS threshold.
     - Open: a field-return case beside the cold start.
   * - 48
     - The start path can forward-bias the switch wells, since the well
       switches tie a well only once COIL and VRECT differ by a threshold.
     - Minor
     - Open. The well chargers are 40 um and the well drains weak, which
       brought the start's well bias from 0.432 V to 0.331 to 0.423 V. The
       first rising coil edge charges the wells through the source junction
       until COIL leads VRECT by a pMOS threshold, so the row stays pending
       with its attempts in the design notes.
     - Project row rectstart_well at every corner.
   * - 49
     - The plan asked for a comparator tail from VOUT in one row and
       assumed it in its loss table, while the design biases it from VRECT.
     - Minor
     - The plan now biases the tails from VRECT and cites the measured
       efficiency at 3.0 V peak.
     - Row efficiency.
   * - 50
     - In RTL, TRIP read unknown when TEST, low from time zero with no edge,
       rose before the first PH1 rise.
     - Minor
     - The register's clear is a copy of TEST made at time zero.
     - Row logic_reset, with that case.
   * - 51
     - The README gave no PH2 timing, and LX's range too narrowly.
     - Minor
     - The Ports table gives PH2's edges and LX's body-diode range.
     - README, Ports.
