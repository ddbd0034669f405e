Design notes
============

Each entry is a design failure met while building the first cut, with its
cause and its fix. Figures are schematic simulations with ngspice 45 on the
kit's models, from the run named in each entry.

Set-point spread as specified
-----------------------------

The set-point was first built exactly as specified: the rhigh divider straight
from VOUT (R1 of 3, R2 of 13 equal 250 kohm segments) against the stacked
nMOS pair, with the filters of the final core and the first latch (8/1 um
input pair, see Latch offset). The setpoint bench
(``signoff sim ... setpoint --corner C --at temp=T --samples 0``, ramp
version) gave these trips:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip, as specified (V)
     - Trip, subthreshold alpha-leg diode (V)
   * - tt, 27 C
     - 1.002
     - 0.990
   * - ss, 0 C
     - 1.206
     - 1.112
   * - ss, 70 C
     - 1.116
     - 1.112
   * - ff, 0 C
     - 0.850
     - 0.831
   * - ff, 70 C
     - 0.740
     - 0.823

Cause: with both gates at VOUT the crossing follows the pair's threshold in
proportion (about 2:1 in VOUT), and the threshold also falls with temperature.
The ss and ff models of sg13_lv_nmos move the threshold by about 63 mV at
L = 0.13 um and 50 mV at L = 1 um, so the spread (466 mV) cannot fit the
window.

Fix: a diode-connected sg13_lv_nmos is placed between VOUT and the top of the
divider (R1 of 4, R2 of 12 segments). It was 30/0.13 um in the runs above and
is 37/0.13 um in the final core, which raised every trip by about 20 mV
(1.011 V at tt, 1.131 V at ss, 0 C and 0.844 V at ff, 70 C). It carries only
the divider's 0.17 uA, so it runs about 200 mV below its threshold. There the
divider current (and with it the absolute rhigh value and the mobility) enters
only through a logarithm, and the diode's falling VGS cancels the pair's
temperature drift at typical. The spread falls to 289 mV. With the final
latch (bisection version of the bench) the trips are 1.008 V at tt, 1.128 V at
ss, 0 C and 0.843 V at ff, 70 C. It still does not fit
the window at the process corners (ff trips near 0.84 V), so rows vout_low and
vout_high stay open at the fast corner.

Crossing rhigh against the MOS corners (static crossing, DC sweep of the
set-point alone, diode 30/0.13 um) moved the trip by 32 mV at ff, 70 C (0.816 V
with bcs rhigh, 0.848 V with wcs) and by 26 mV at ss, 0 C.

Latch kickback
--------------

The first latch tripped 26 mV (tt) to 42 mV (ss, 0 C) below the static crossing
of alpha and xi. Cause: the input pair's gate charge kicks both inputs by about
120 mV when the tail turns on, and alpha (750 kohm from the divider) recovered
far more slowly than xi (the pair's midpoint). Fix: xi is taken through
three rhigh segments of its own, so both inputs see the same source resistance,
and both filters were raised to 0.5 pF. The remaining offset is +6 to +8 mV at
every corner.

Latch offset
------------

With 8/1 um input devices and 1/0.5 um cross-coupled pairs the latch alone had
an input-referred offset sigma of 6.2 mV (10 mismatch samples, ideal inputs at
0.2 V, VOUT = 1.0 V, bisection on the decision), which the 0.12 slope
difference at the crossing turns into about 50 mV at VOUT. Cause: the input
pair ran in strong inversion behind a strong tail switch, so its gain was low
and the offsets of the cross-coupled pairs and reset switches reached the
input almost undivided. A larger input pair alone did little, and a long
cross-coupled pMOS pair made it worse (31 mV).

Fix: the tail is starved (0.5/1 um), which moves the 16/1 um input pair near
weak inversion, the cross-coupled nMOS pair is 8/2 um and the reset switches
are 1.2/0.52 um. The offset sigma fell to 0.88 mV at 0.49 uA, against 1.45 mV
and 1.94 uA for the same latch with a 16/4 um input pair and a strong tail.

Set-point current
-----------------

The set-point draws 0.95 uA at VOUT = 1.0 V (0.78 uA in the pair, 0.17 uA in the
divider), over its 0.8 uA share of the budget. With the latch, the core takes
1.42 uA at typical (setpoint bench), still inside the 2 uA control-current row.
Longer stacks would trade area for current.

Set-point mismatch
------------------

The setpoint bench gave a trip sigma of 34.6 mV at typical, 0 C (30 samples).
A DC sweep of the set-point alone gave 26 mV with MOS mismatch only and 6 mV
with resistor mismatch only, so the 0.15/0.13 um pair units dominate. Four
times the unit width cut it to 16 mV at twice the current. The 3-sigma goals
need about a quarter of the present sigma, which at the same current means
units of twice the width in stacks of twice the length.

Convergence
-----------

One mismatch sample of the setpoint bench stopped with 'timestep too small' at
the PH2 edge while the latch sat at its balance point. The option cshunt=1e-17
(0.01 fF on every node) lets it through and left the typical trip unchanged
(1.0083 V), so it is set for every simulation.

Loop CPU time
-------------

The first closed-loop run took over 15 CPU-minutes for 50 us and did not finish.
Three things set the cost. The cosimulated logic held the time step near
0.5 ns for the whole cycle (7273 time points in 3 us with d_cosim, 3480 with
the gate-level netlist of the same logic). The tolerances reltol=1e-4 and
trtol=7 kept the step near 1 ns between switching edges. Each time point then
costs about 20 ms for some 190 PSP devices, a third of them in the core.

Fix: every closed-loop bench runs the gate-level netlist of the logic on the
kit's cell SPICE, which is also what the silicon does at low VOUT. The d_cosim
build is kept and checked by its own bench (logic_cosim). The loop's own
tolerances are loosened, which gave 528 time points and 13.7 s for the same
3 us without the rectifier.

Closed loop stops with 'timestep too small'
-------------------------------------------

In the sign-off run of this first cut most closed-loop runs stopped with
'timestep too small', most often reported at the coil source node (srcp) and
twice at LX, between 0.1 and 16 us into the run. The same deck stopped at the
same simulated time with reltol 1e-4 or 1e-3, trtol 7 or 30, cshunt 1e-17 or
1e-15 and itl4 10 or 60, and 2 pF of pad capacitance on each coil terminal made
it stop earlier. The rectifier bench alone (no buck) ran to its end. A run of
the same revision outside sign-off with a 1 ns maximum time step (tt, 2.2 V
peak, 1 mA, 22 us, 750 CPU-seconds) reached its end with a mean VOUT of
1.012 V, 28 mV of ripple and 52.8 % efficiency, while VRECT was still rising
(net capacitor current 127 % of the load, from a start at 1.746 V). The loop
benches still use a 10 ns maximum step, so the cause is not settled. The
rectifier's comparators and the buck's LX node are the suspects. Until it is
found the loop, deliver and test-mode rows stay open.

Rectifier comparator current
----------------------------

The comparator meets both of its budgets in the cgcomp bench: a turn-off delay
of 1.84 ns at slow, 0 C, VRECT 1.45 V (2 ns allowed) and a tail of 22.9 uA at
fast, 70 C, VRECT 2.9 V (25 uA allowed). Its whole supply current is larger,
84.6 uA at typical and 89.6 uA at fast with VRECT 2.9 V, because the gate driver
that it contains charges a 500 um switch at 10 MHz. Two comparators then cost
about 0.5 mW at 3.0 V peak, against the 160 uW that the efficiency budget gives
the comparators, which leaves the 40 % efficiency row out of reach at 3.0 V
peak. A smaller switch with a stronger gate swing, or a tail mirrored from
VOUT, is the planned mend.

Rectifier cold start
--------------------

With the switch gates left floating below about 1 V, VRECT charged at only
about 2.5 mA and the off-side switch conducted in reverse between 0.5 and
0.9 V, so VRECT was 0.44 V after 60 us. The comparator now clamps GATE to VRECT
while COIL is well below VRECT, and a detector powered from the coil turns the
switch on in the forward direction only, while COIL is about one threshold
above VRECT. The small cross-coupled passive path is a token. The
coldstart_rect bench (tt, 1.8 V peak) then brings VRECT to 0.86 of the peak in
91 us, against about 60 us in the budget, with at most 1.05 mA flowing through
both switches at once. The run takes about 21 CPU-minutes and timed out at the
slow corner, so there is no slow figure. A 500 um switch took 118 us. A wider
switch starts faster but costs gate drive at 3.0 V peak.

The comparator's turn-off delay is negative at most corners, because turn-off
is started early by design. A row on it therefore needs a lower bound too.
