Design review
=============

The plan was reviewed before design work by working concrete cases through it.
Each finding below is kept with its severity, the fix taken into the design (or
the reason there is none) and the bench or run that now covers it. A second
reading of the plan added findings 13 to 15.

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
