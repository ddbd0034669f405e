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

Set-point corner spread
-----------------------

The diode of the first set-point (37/0.13 um) cancelled the pair's drift at
typical only: the trips still ran from 0.843 V (ff, 70 C) to 1.128 V (ss, 0 C),
with a mismatch sigma of 34.5 mV. Cause: the trip is VOUT = VT_pair +
(VT_pair - VD)/(x - 1), with x the pair's slope over the divider ratio, so the
pair's threshold shift reaches VOUT about 2.4 times while a wide diode's shift
cancels little of it. In this kit the ss-to-ff shift of VT grows as the device
narrows, so a diode of narrow fingers shifts more than a pair of wide units.

Fix: the pair is built from 1/8 um units (4 in M2, 24 in M1, so gamma is
1/6), which shift only about 73 mV from ss to ff, and the alpha-leg
diode is 480 fingers of 0.3/16 um in four equal instances, whose drop moves
about 87 mV over the MOS corners. Alpha takes 6/11 of VOUT less that drop
(R2 of 5 and R1 of 6 segments of 1/250 um rhigh), so it moves as far as xi.
0.15 um fingers overcompensated against the long units. The finger count sets
how far below threshold the diode runs, and with it the drift over temperature.
The set-point has 32 MOS instances (73 before) and draws 0.71 uA at typical,
27 C (0.59 to 0.85 uA over the corner points).

Static trips (setpoint bench with the latch, no mismatch, one run a point,
schematic / extracted core: ``signoff sim signoff/core.toml setpoint``
with and without ``--schematic`` on revision 2493b27, and the same decks with
the rhigh corner swapped for ss with bcs and ff with wcs):

.. list-table::
   :header-rows: 1

   * - Point
     - 0 C
     - 27 C
     - 70 C
   * - tt
     - 1.005 / 1.007 V
     - 1.013 / 1.013 V
     - 1.015 / 1.017 V
   * - ss, wcs rhigh
     - 1.028 / 1.028 V
     -
     - 1.052 / 1.054 V
   * - ss, bcs rhigh
     - 0.948 / 0.948 V
     -
     - 0.952 / 0.952 V
   * - ff, wcs rhigh
     - 1.032 / 1.032 V
     -
     - 1.030 / 1.030 V
   * - ff, bcs rhigh
     - 0.966 / 0.968 V
     -
     - 0.952 / 0.952 V

The eleven points lie between 0.948 and 1.054 V. The rhigh sheet corner now
dominates: wcs against bcs moves the trip by 66 to 100 mV. The trip sigma over 30 samples at typical
(``signoff sim signoff/postcoilregulator.toml setpoint --samples 30``, with
and without ``--schematic``, revision 2493b27) is 11.8 mV at 0 C and 12.5 mV
at 70 C on the schematic, 13.5 mV and 13.9 mV on the extracted core, every sample
of the four runs complete, about 13.6 CPU-s a sample. About 11 mV of it
is the latch's own offset (1.05 mV at its input over a slope of 0.096 V/V),
6.3 mV the pair and 4.1 mV the resistors (split taken with the 10 ns bench). A 52-instance variant (1/4 um units,
4 x 92 fingers of 0.3/8 um) reached 11.4 and 12.0 mV, but its bench at ss,
0 C stopped with 'timestep too small', so it was not taken.

The setpoint bench bisects on the second decision of a two-cycle run, eight
halvings of 0.6 to 1.25 V (a 2.5 mV bracket), and caps its step at 2 ns. At a 10 ns cap gear
integration damps the latch's regeneration: on one mismatch sample the trip
came out 1.017 V against 1.007 V with a 1 ns cap (1.006 V at 2 ns, 1.005 V at
5 ns), other samples moved by up to 9 mV, and one sample in 30 stopped with
'timestep too small' near the trip, which left the sigma row without a
figure. The first decision now comes 100 ns into the run, since nothing moves
before it, which cut the time points by about 40 %. Figures above from
before this change were read with the 10 ns cap.

The decision is read 90 ns after PH2 falls (60 ns before). With that change
the planted fault that shortens R1 by one segment tripped below the first
search range of 0.75 V at fast, 0 C, and a run that ends in a range error
does not count as a caught fault, so the search now starts at 0.6 V. The
fault then trips at 0.698 / 0.695 V (fast), 0.769 / 0.766 V (tt) and
0.837 / 0.840 V (slow) at 0 / 70 C (``signoff run signoff/core.toml --only
faults,spec``, revision bd1839e). The trips and sigma in the tables above
were taken with the 0.75 V start, whose bracket was 2 mV.

Drawn core
----------

The core is drawn by layout/core.py from the kit's PCells and extracted with
Magic (capacitance only). Magic writes every finger as a transistor of its own
(about 540 for the core), and ngspice then crawls through the decisions, so
``make layout`` merges parallel fingers of one size into one instance with ng
and drops dummies shorted on all three terminals, and the sign-off simulates
that netlist. Traps met while drawing:

- The nmos and pmos PCells take the total width, so a strip of K units needs
  w = K times the unit width and ng = K.
- A multi-finger PCell wired only at its end columns is a series stack. Its
  floating middle contacts fail M1.d and are padded.
- ptap1 and ntap1 draw vertically and are turned for strips. ntap1 also draws
  nBuLay, so it is 1 um wide (NBL.a).
- Long neighbouring latch tracks coupled clk to outa and outxb to ALPHA
  unevenly (+45 mV on the trip). Grounded shield tracks around each pair and
  matched drop lengths cut the imbalance to 0.2 fF.
- The rhigh segments' pitch follows their width: 1 um segments at the 0.5 um
  segments' 1.6 um pitch broke pSD.b, EXTB.b, EXTB.c and Sal.b.
- Two KLayout runs at once (the planted faults are built in parallel) broke
  each other, because the kit's PCell library writes fixed file names into
  the temporary folder. The layout fault then went uncaught in a clean clone.
  Each run of scripts/layout.py now gets a temporary folder of its own.

Closed loop stops with 'timestep too small'
-------------------------------------------

In the sign-off run of the first cut most closed-loop runs stopped with
'timestep too small' between 0.1 and 16 us. The cause is not stiffness. The
kit's PSP103 has no Newton limiting, so with a 10 ns maximum step the iterates
on small regenerative nodes (comparator latches, keepers, driver inputs) run
to kilovolts, the model returns NaN and every retry starts from it. Looser or
tighter reltol, trtol, itl4 and a second cshunt option (which ngspice ignores)
did not change it. The same large steps also made the rectifier skip half
cycles that it does not skip in continuous time.

The fix has three parts, set once in the sign-off configuration's spice
options and in the decks:

* every net carries at least 10 fF (cshunt, set once), as the wire-load floor
  of the plan,
* every transient in which the rectifier or the buck switches has a maximum
  step of 0.5 ns,
* integration is gear at ngspice's default reltol of 1e-3.

The integration setting was compared on the rectifier bench's circuit
(rectifier, board tank, 1 pF pads and 200 nF, VRECT started at 0.87 of the
peak, 0.5 mA load, mean capacitor current from 1 to 2 us) against a reference
run with a 0.1 ns step, gear and reltol 1e-4.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt (uA)
     - slow (uA)
     - fast (uA)
     - Points a us, tt
   * - 0.1 ns, gear, reltol 1e-4 (reference)
     - +112.4
     - -193.7
     - +265.0
     - 11400
   * - 0.5 ns, gear, reltol 2e-4
     - +125.6
     - not run
     - not run
     - 4190
   * - 0.5 ns, gear, reltol 1e-3 (used)
     - +143.7
     - -165.6
     - +300.3
     - 2760
   * - 0.5 ns, trapezoidal, reltol 1e-3
     - +114.1
     - -193.2
     - +265.0
     - 2290

The setting in use does not give the same rectifier charge as the reference.
It overstates the rectifier's output by 5 to 7 % (28 to 35 uA of about
600 uA), so the loop's VRECT and efficiency read slightly high. The rectifier
bench itself runs with a 0.1 ns step, where reltol 1e-3 stays within 0.5 % of
the reference. Trapezoidal integration matches the reference within 0.3 % at a
fifth of its time points, but it stopped the closed loop at 3.0 V peak (tt,
'timestep too small' at 0.48 us with node srcp, at 15.7 us inside a rectifier
switch, and at 20.5 us with 1 pF pads). The buck alone stopped with it too
when LS turned on with LX near 0 V at ss and ff, where gear ran through. Gear
at reltol 2e-4 comes within 2.2 % but needs 1.5 times the time points, which
the CI budget does not allow. The first 2 us of a loop run (tt, 2.2 V peak,
1 mA) cost 36 CPU-s per simulated us at the setting in use and 74 CPU-s with
gear at reltol 1e-4.

Every bench with the coil has 1 pF from each coil terminal to VSS, which the
bond pads give anyway. Without them the coil's common mode floats between the
rectifier's conduction edges, held to VSS only by the 10 fF floor.

The 10 fF floor slows the comparators. The rectifier bench's ratio at 2.0 V
peak, 0.5 mA fell from 0.914 to 0.879 at typical (0.854 slow, 0.889 fast).

Loop start
----------

A loop run started from capacitor IC values stopped on its first time step
(tt, 2.2 V peak, 1 mA, at 0.6 ps) with a NaN in a level shifter's local rail,
because every inner node starts at 0 V against the full VRECT. The benches now
start from 0 V and precharge VRECT and VOUT with current pulses in the first
50 ns.

The loop bench takes its figures over whole pulse periods, from one delivery
burst to another, so the run length follows the pulse rate. ngspice runs in
pipe mode and the bench script resumes it one microsecond at a time until two
periods are complete. A start at the set-point's DC crossing instead of the
core's static trip made the first burst an approach, not a period: VOUT
still rose by 39 % of the load over the window (tt, 1.8 V peak). The core's
filters also need the first few microseconds, so the figures start 4 us in,
and VOUT starts where the load brings it down to the static trip at that
moment (the trip plus 20 mV at 0.5 mA). This cut the 3.0 V peak run at tt
from 32 to about 26 us of simulated time.

The project rows loop_settled and loop_settled_full_load ask for less than
2 % of the load into either capacitor over the window. Three starts were
tried:

.. list-table::
   :header-rows: 1

   * - Start
     - Run
     - VRECT capacitor
     - VOUT capacitor
   * - VRECT guessed at 1.746 V, 22 us run
     - tt, 2.2 V peak, 1 mA, schematic core, first cut
     - +127 %
     - not measured
   * - VRECT from a rectifier run at the buck's estimated input current, VOUT
       at the static trip, two pulse periods
     - sign-off run of revision 8e52754, every loop point
     - 6 to 30 %
     - 6 to 30 %
   * - as above, then a second run from the VRECT at which the rectifier
       carries the first run's measured buck current
     - tt, 0 C, 1.8 V peak, extracted core, revision 6157569, outside CI
     - -2.2 % (-24.1 % in its first run)
     - +20.4 % (+25.9 %)

The second run brings VRECT close to settled, at twice the CPU (21 CPU-min
a point against 10). VOUT cannot settle in such a window, because a burst
starts at the first decision below the trip, and VOUT at that decision varies
by up to one cycle of load, 0.5 mA x 1 us on 100 nF, or 5 mV. Over a window of
two 2.5 us periods that reads as up to 20 % of the load. A 2 % reading would
need a window of about 50 us at 1.8 V peak, over the loop bench's budget, so
both rows stay unmet. The mean VOUT moved by 0.9 mV and the efficiency by 1.9
points between the two runs above.

In the sign-off run (eight one-thread runs at a time on eight cores, wall
time a run) a loop run took 8 to 15 minutes at 1.8 and 2.2 V peak and 18 to
33 at 3.0 V peak, where a pulse comes only every 8 to 13 us. That is over the
plan's 17 CPU-minutes at 3.0 V peak. A start-up run took 22 to 44 minutes
(29 CPU-minutes at tt alone, over the plan's 30 with the contention), a cold
start 45 to 58 for its 110 us, a test-mode run 18 to 20, and a set-point
sample at most 12 s. The whole sign-off run took 81 minutes.

Some runs at 3.0 V peak still stop with 'timestep too small' with the gear
setting (in the sign-off run of revision 8e52754 the loop at tt and slow,
0 C, after 10 and 18 us, node srcp). The tt run was repeated outside CI with
every node saved from 10.2 us (``signoff sim ... loop --corner tt --at
temp=0 --at coil_peak=3.0``, then the same deck with ``save all``). It
stopped at the same 10.4294 us. Over its last accepted steps (0.25 to 0.5 ns)
nothing is out of range, and the fastest node is the enable latch of the
COILP comparator, which was flipping at 1.4 V/ns (enable falling from 2.0 to
1.4 V, disable rising) as the comparator ended a conduction near the coil's
peak. Newton then fails at every step down to 6e-22 s, which points to the
model's evaluation at that state rather than to stiffness. srcp is only the
node that ngspice names, since it follows COILN through the source.

The loop at tt, 27 C, 3.0 V peak, 0.5 mA stopped the same way at 4.3291 us
(node srcp, revision 3418206). It was rerun by hand with every node saved from
4.1 us and ``set ngdebug``, and stopped at the same time. ngspice then reports
only that srcp is NaN, because the NaN fills the whole solution and srcp
comes first. The buck was idle (PH2 high, both switches off) and the second
switch parts were parked. The COILP comparator had turned its switch on near
the coil's peak with COILP only 0.2 V above VRECT (2.743 V). With so little
overdrive, sense stays near 1.05 V through the conduction, above the
threshold of xreset_a, so the enable latch is reset while the switch
conducts, and xforce then turns the switch off. Over the last accepted steps
enable fell from 2.53 to 1.71 V and sense rose from 1.04 to 1.19 V, while the
step grew from 0.11 to 0.44 ns, and the next step failed. The two earlier
peaks in the saved window passed the same reset with steps of at most
0.23 ns once enable was below 1.9 V.

Sense and enable form a positive-feedback loop (sense drives enable through
xreset_a, enable drives sense through xforce), and each node carried only
about 18 fF (the 10 fF floor and the gates on it). The loop's gain over one
0.5 ns gear step was worked out from the devices' gm at the node voltages of
an earlier reset in the same run (an operating point with the terminals held)
against each node's companion conductance of 1.5 C/h. Where the gain exceeds 1, the
Newton matrix of the step passes through singular on the way, and the
iterates run away.

.. list-table::
   :header-rows: 1

   * - enable (V)
     - sense (V)
     - Gain, 18 fF on enable (before)
     - Gain, 56 fF on enable (fixed)
   * - 2.05
     - 1.08
     - 0.12
     - 0.05
   * - 1.77
     - 1.16
     - 0.58
     - 0.20
   * - 1.45
     - 1.33
     - 1.27
     - 0.43
   * - 1.22
     - 1.47
     - 1.65
     - 0.56
   * - 0.85
     - 1.72
     - 1.24
     - 0.48
   * - 0.50
     - 2.01
     - 0.12
     - 0.07

Fix: each comparator has a 38 fF cap_cmim (5 x 5 um, xenable_cap) from
enable to VSS. A longer xforce also lowers the gain, but it weakens the hold
on sense at low VRECT (4.5 uA at l = 2 um against 20 uA now, VRECT 1.45 V,
tt), so it was not tried in the loop.

The capacitor slows the reset, so at high VRECT the switch turns off later.
In the loop at 3.0 V peak it conducts for 4.7 ns a peak instead of 3.0 ns. The
cgcomp bench at tt gives a turn-off delay of -0.74 ns instead of -3.26 ns at
VRECT 2.9 V (supply 60.5 uA instead of 58.0 uA) and 3.66 ns instead of
3.68 ns at 1.45 V. The loop runs with the capacitor (``signoff sim ... loop
--corner tt``, 0.5 mA, CPU from the run list):

.. list-table::
   :header-rows: 1

   * - Point
     - Mean VOUT
     - Efficiency
     - Ripple
     - Gate stress
     - Loop run
   * - 27 C, 3.0 V peak
     - 1.043 V
     - 44.1 %
     - 62.8 mV
     - 3.00 V
     - 23 us, 1331 CPU-s (without the capacitor: stopped at 4.33 us, 315 CPU-s)
   * - 0 C, 3.0 V peak
     - 1.032 V (1.032 V without)
     - 43.8 % (44.5 % without)
     - 59.6 mV (59.5 mV without)
     - 3.00 V (3.00 V without)
     - 24 us, 1360 CPU-s
   * - 70 C, 3.0 V peak
     - 1.045 V (1.045 V without)
     - 44.2 % (45.0 % without)
     - 60.9 mV (61.2 mV without)
     - 3.15 V (3.15 V without)
     - 22 us, 1206 CPU-s
   * - slow, 0 C, 3.0 V peak
     - 1.053 V (1.054 V without)
     - 44.4 % (45.7 % without)
     - 59.0 mV (59.8 mV without)
     - 3.00 V (3.00 V without)
     - 23 us, 1265 CPU-s
   * - 27 C, 1.8 V peak
     - 1.012 V (1.012 V without)
     - 59.3 % (59.1 % without)
     - 10.3 mV (10.3 mV without)
     - 2.26 V (2.26 V without)
     - 10 us, 410 CPU-s (450 CPU-s without)

Rows are at tt unless named. The figures without the capacitor at 3.0 V peak
are those of the sign-off run of revision 9d68a6d, whose netlists are the
same, and at 1.8 V peak those of a run of revision 3418206 beside the one with
the capacitor. At 3.0 V peak the efficiency is 0.7 to 1.3 points lower with
the capacitor. The switch's gate now stays below half of VRECT for about 0.4
ns after COILP falls below VRECT, so some current flows back, but the loss was
not split by cause. The fast corner, the other loop points, the crossed
corners of the cgcomp bench, the start-up and the cold start were not rerun
with the capacitor.

Start-up run past its time-out
------------------------------

The start-up and cold-start decks stopped the transient with three 'stop when'
conditions (VOUT at 0.84 V, the first skip decision, 5 us later) and resumed
it from the control block. Once those resumes were wrapped in 'if' blocks, so
that a finished run was not resumed, the start-up run at tt and at slow no
longer ended within 60 minutes (60 CPU-minutes at tt against about 38 before,
``signoff sim ... startup --corner tt,slow``), and the sign-off run failed on
the start-up rows. The cause inside ngspice was not found. Both benches are now
command benches like the loop: ngspice runs in pipe mode, the bench script
resumes it one microsecond at a time, and it stops 5 us after the first skip
decision that follows VOUT's crossing of 0.84 V, or at the bench's end
(60 us, 90 us for the cold start).

High-side gate stress at 3.0 V peak
-----------------------------------

At 3.0 V peak (VRECT 2.8 V, 38 mA at HS turn-off) LX fell onto the LS body
diode (-0.89 V at tt) before LS turned on, while the HS gate was already back
at VRECT, so HS saw 3.64 V gate to drain at tt, 3.73 V at ss and 3.58 V at ff
in the buck bench, against the kit's 3.3 V. Cause: the HS-off sense inverter
had a 0.5/3 um nMOS, so HSON fell about 1.5 ns after the HS gate crossed its
trip, and LS came on after LX had reached the diode. Fix: the sense nMOS is
0.5/0.6 um against a 12/0.5 um pMOS, which keeps the trip near 1.8 V on a
2.8 V rail and lets HSON fall within a few hundred ps. The largest gate stress
in the buck bench (benches/buck.sp, VRECT 2.8 V, two delivering cycles) is
then 3.01 V at tt, 3.07 V at ss and 3.05 V at ff (trapezoidal runs), and
3.00 V at tt with the gear setting now in use. LX stays above -0.35 V. At
VRECT 1.55 V the stress stays at 2.21 V. The largest figure is now the LX ring
after the ZCD release, which leaves 3.4 mA of reverse current at 2.8 V and
5.4 mA at 1.55 V (buck bench, tt), so the ZCD releases late. The ZCD itself
was not changed here.

ZCD release and LX damping
--------------------------

The ZCD's input pair is 28/4.2 um against 35.64/4.2 um (118 and 150 um2), so
its mismatch stays small where LX moves only about 0.2 mV/ns near zero
current. With 60 um2 devices the release error's 3 sigma was 16.7 ns (slow,
VRECT 1.55 V, 30 samples). Failures met on the way:

- With its bias enabled at PH1's fall, the larger pair released the low side
  within 8 ns of its turn-on at 38 mA (tt, VRECT 2.8 V), because VG had not
  settled behind the larger gates. The ZCD is now enabled from PH1's rise in
  delivering cycles, with 16/4 um mirrors and a 30 kohm bias resistor.
- It then released 26 ns late at 2.8 V and 50 ns late at 1.55 V (tt). With
  XNA 10 % narrower than XNB the release was on time at 1.55 V but 90 ns early
  at 2.8 V, where LX fell onto the low-side diode and the high side saw 3.57 V
  gate to drain. The width offset grows with the bias current (8.5 mV at 5 uA,
  22 mV at 57 uA) while the delay it covers shrinks as VRECT rises. An rppd of
  about 0.7 kohm in the reference source takes back part of that early margin.
- The large pair released falsely at LS turn-on, because the gate charge
  drawn through XNA dips VG by about 75 mV. A capacitor on VG made it worse.
  A long nMOS (0.5/4 um) in the LSG sense inverter keeps the output blanked
  until VG has recovered.

The damping switch joins LX to VOUT from the moment LX rises above VOUT less
one threshold after the release until the next PH1. A pMOS with its well at
VRECT is weak at high VRECT because of body effect (10 um gave 6.7 kohm at
VRECT 1.45 V and 61 kohm at 2.0 V), and an nMOS with its gate at VRECT is off
at 1.45 V, so the switch is a 200 um pMOS in parallel with a 30 um nMOS. A
first detector with a 0.5/3 um pull-up turned the switch on 16 ns after the
release, when LX had already reached VRECT + 0.6 V. DEN (PH1 or ZEN low)
drives the pMOS pull-up directly, so the switch is off one stage after PH1,
about 0.5 ns ahead of the high side at tt, 2.8 V.

The buck bench (benches/buck.sp) prints the release error (zcd_error_ns,
signed, positive late, worst delivering cycle, zero crossing taken from the
current's slope in the 25 ns before the release) and LX's largest excursion
above VRECT (lx_over_vrect_v). Its cycles now start after 2 us, since at slow
the level shifters' local rails take that long after VRECT steps up, and a
sample that delivered in its first skipped cycle read a 67 ns error.

.. list-table::
   :header-rows: 1

   * - Buck bench, schematic
     - tt, VRECT 2.8 V
     - tt, VRECT 1.55 V
     - slow, VRECT 1.55 V
   * - zcd_error_ns
     - +5.92
     - +0.68
     - +1.26
   * - lx_over_vrect_v
     - -0.001
     - -0.001
     - -0.001
   * - hv_stress_v
     - 2.89
     - 2.23
     - 2.30
   * - reverse current at release
     - 1.37 mA
     - 0.15 mA
     - 0.23 mA

The tt columns come from ``signoff sim ... buck`` runs of the bench before
its cycles moved by 1 us, the slow column from a run of the present bench.
Before this change the release left 3.4 mA of reverse current at 2.8 V and
5.4 mA at 1.55 V (tt). The buck gained 16 MOS instances.

ZCD release at the LS turn-on
-----------------------------

At fast, 0 C, 3.0 V peak, once VRECT had settled near 2.75 V, the ZCD let LS go
about 10 ns after its turn-on at every pulse, with most of the 38 mA peak
still flowing; the rest freewheeled on the LS body diode with LX near -0.9 V,
and the HS gate saw 3.64 V against its drain. Cause: while HS conducts, XNA's
source sits on LX at VRECT and its channel is off. When LX falls at the HS
turn-off, XNA's channel forms, and the gate charge it needs pulls VG down by
about 0.11 V for a few ns. Once the LSG sense inverter ends the blanking, OA
rises on the weakened XNA and Z fires. It is a race: in the buck bench at
fast, 0 C, VRECT 2.75 V it fires at VOUT 1.015 V and above, not at 0.95 V, and
at 0.99 V in the second of two pulses only. The loop bench's phases (PH2 high
780 ns) settle VOUT at 0.997 V there, and its loop at VRECT 2.75 V showed no
early release (43.1 % with the window from 5 us, 43.6 % from 30 us). With PH2
high for 400 ns the loop settles near 1.016 V, and there it gave:

.. list-table::
   :header-rows: 1

   * - Loop, fast, 0 C, 3.0 V peak, 0.5 mA, VRECT from 2.75 V, PH2 high 400 ns
     - efficiency
     - mean VOUT
     - gate stress
     - LS conduction a pulse
   * - ZCD of revision 109df94
     - 39.25 %
     - 1.017 V
     - 3.64 V
     - 10 ns
   * - ZCD now
     - 44.09 %
     - 1.022 V
     - 3.27 V
     - 146 ns

Both rows are ``signoff sim ... loop --corner fast`` runs of the project row
efficiency_settled, which keeps the case: VRECT from 2.75 V, the window from
25 us (two whole pulse periods, 25 to 42 us and 29 to 50 us), schematic blocks
with the extracted core. They took 1160 and 1379 CPU-s. Fix: XNA's source
joins LX through XSA, a 40 um switch driven by LSG, and XSP holds it at VSS
while LS is off, so XNA's channel stays formed through the HS pulse and the LX
fall draws no charge from VG (VG moves by under 10 mV at LS turn-on). XSB, a
copy of XSA with its gate at VRECT, sits in the reference branch. With the kick
gone, the trip's trim had to move: part of XRB became an rsil resistor (XRS,
+3100 ppm/K), whose rise with temperature offsets the width offset's; with XRB
all rppd the release was 7 to 17 ns late at 0 C and 7 to 15 ns early at 70 C
(VRECT 2.75 V). XNA is now 27.85 um, 0.5 % narrower than before, which centres
the release error's mismatch spread at slow, VRECT 1.55 V (at 28 um it read
-12.5 to +15.1 ns, past the row's 15 ns).

The release error in the buck bench (schematic), VOUT at the corner's rail, two
consecutive delivering cycles (``signoff sim ... buck --corner C --at
temp=0,70 --at vrect=1.55,2.75,2.9 --samples 0``), in ns, with the ZCD of
revision 109df94 in brackets (the same points of the same bench):

.. list-table::
   :header-rows: 1

   * - corner, temp
     - VRECT 1.55 V
     - VRECT 2.75 V
     - VRECT 2.9 V
   * - tt, 0 C
     - +0.5 (-1.0)
     - -7.3 (+12.3)
     - +3.9 (+24.5)
   * - tt, 70 C
     - +4.7 (+2.2)
     - -10.5 (-10.6)
     - -3.8 (-4.1)
   * - slow, 0 C
     - -1.6 (+1.3)
     - -0.9 (+16.5)
     - +11.9 (+29.8)
   * - slow, 70 C
     - +4.5 (+4.3)
     - -4.1 (-7.4)
     - +5.3 (+1.5)
   * - fast, 0 C
     - +4.6 (-13.7)
     - -15.5 (-124)
     - -6.4 (-136)
   * - fast, 70 C
     - +7.7 (-6.5)
     - -18.6 (-114)
     - -12.9 (-133)

No release falls within the LS turn-on any more. What is left is the
comparator's own balance of offset against delay: the trip is set a few
millivolts below zero to cover the comparator's delay, and that delay and LX's
slope near zero current (0.1 to 0.2 mV/ns) move with the corner. The fast
corner releases early at high VRECT, with up to 14 ns on the LS body diode
(fast, 70 C, 2.75 V), and slow, 0 C releases late at 2.9 V (+11.9 ns). A hand
run of the same bench at VRECT 2.9 V with the rail set to VOUT 0.9 V gave
-21.4 ns at fast, 70 C. The largest gate stress in the bench is 3.32 V at
fast, 70 C, 2.9 V, and 3.61 to 3.67 V at slow, 70 C, 2.75 and 2.9 V, where LX
undershoots in the dead time before LS turns on (design review finding 35),
as it did before. The ZCD gained three MOS devices and a resistor.

Logic in the closed loop
------------------------

The cosimulated logic (d_cosim) held the time step near 0.5 ns for the whole
cycle, so every closed-loop bench runs the gate-level netlist of the logic on
the kit's cell SPICE, which is also what the silicon does at low VOUT. The
d_cosim build is kept and checked by its own bench (logic_cosim).

TRIP unknown after a quiet start
--------------------------------

The register behind TRIP was cleared on the event ``negedge TEST`` only. In
Icarus, with TEST held low from time zero by a declaration initializer (no
edge), ABOVE rising at 1 ns, TEST at 6 ns and PH1 first at 16 ns, TRIP read x
from 6 to 15 ns, while the gate-level netlist, whose flop is held in reset at
TEST's level, read 0. The reset test missed it because its instances either
drove TEST from an initial block, whose x-to-0 step counts as an edge, or never
raised TEST. The reset test now has that case (instance ``held``); on the
control logic before the fix it counted 10 unknown outputs. Fix: the
register's clear is ``clear_n``, a copy of TEST made by an ``always_comb``
block, which runs once at time zero after the register's ``always_ff`` block
has started, so the clear sees TEST's level at time zero as an edge. The
synthesized netlist is the same three cells as before (sg13g2_dfrbpq_1 with
RESET_B on TEST, and2, or2). Two other repairs were tried first: a declaration
initializer on the register, which Yosys rejects for the kit's cells
(unprocessed init attribute), and the register written as two latches, each
cleared while TEST is low, which Yosys maps to plain latches with their enables
and data gated by TEST, so at a TEST rise while PH1 is low the second latch
closes while its data input changes, a race that the flop does not have.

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
switch starts faster but costs gate drive at 3.0 V peak. That bench ran with a
1 ns maximum step and without the 10 fF floor, so its figure predates the
present simulation settings.

The whole-circuit cold start (coldstart bench, tt, 1.8 V peak, 2 kohm, with
the present settings) brought VOUT only to 0.81 V in 110 us, the length that
the cold-start budget of 60 CPU-minutes allows (48 CPU-minutes at tt), so the
cold-start rows have no figure yet. The separate start switch of the plan is
the intended mend.

The comparator's turn-off delay is negative at most corners, because turn-off
is started early by design. A row on it therefore needs a lower bound too.

Rectifier drive at 3.0 V peak, first trial
------------------------------------------

The comparators' drive of the 660 um switches is the largest loss at 3.0 V
peak (about 526 uW of some 650 uW in the rectifier at fast). A trial of the
planned repair, kept on the branch rectifier-trial and not in the netlists of
this revision, stopped the switch gate about 1.6 V below VRECT (three diodes
and a follower), cut the run switches to 300 um, added a 660 um start switch
a side driven only by the coil-powered detector, and tied each run well to
its coil end through a 16 um device gated by the switch gate. At fast, 3.0 V
peak, 0.5 mA the rectifier's loss at its pins fell to 412 uW with a ratio of
0.885, and the well forward bias stayed at or below 0.285 V at every corner
(0.37 V before). It failed elsewhere, so it was not taken:

- Its cold start (coldstart_rect, tt, 1.8 V peak) stalled at VRECT 0.956 V.
  The start gate is released late, so the start switch conducts backwards
  after each peak near 1 V.
- The ratio at slow, 1.8 V peak fell to 0.837 (0.86 budgeted), the turn-off
  delay at slow, VRECT 1.45 V was 2.92 ns (2 ns budgeted; 5.94 ns in the
  same bench before the trial), and the comparator's supply current at fast,
  VRECT 2.9 V was 38.9 uA (35 uA budgeted).
- The tail fed from VOUT was not built. A DC run of rhigh into a 0.5/1 um HV
  diode from the corner rail gave 0.12 uA at slow and 0.67 uA at fast, the
  opposite of the spread the two comparator budgets need.
- The rectifier grew from 74 to 106 MOS instances.

Rectifier drive at 3.0 V peak, second repair
--------------------------------------------

The second repair is kept on the branch rectifier-second and is not in the
netlists of this revision (see the end of this section). Each side has a
300 um run switch whose
gate stops about 1.6 V below VRECT at high VRECT, and a 660 um start switch.
The coil-powered detector turns both switches on while COIL exceeds VRECT by
about one threshold. Below the level at which the floor stack starves (about
2.1 to 2.6 V, fast to slow) the start switch also follows the run switch, so
the rectifier has 960 um a side where the on-resistance matters. Above that
level the start gate is parked at VRECT and costs no drive. Both wells are
tied to their coil end while their switch conducts.

The trial's failures were met as follows:

- Cold start stall at VRECT 0.956 V (tt, 1.8 V peak). The detector's 400 kohm
  load kept overdrive up for tens of nanoseconds after the coil peak, and the
  4 um park device could not lift the 660 um gate at VRECT 1 V, so the start
  switch conducted backwards for most of the falling half cycle (up to 8 mA
  with VRECT held at 0.95 V). The load is now 100 kohm, the detector also
  forces the run driver on, and the start gate has its own inverter
  (48/32 um), driven from the run driver below the starved level.
- Turn-off delay at slow, VRECT 1.45 V. The sense node slewed too slowly at
  the low unit current of the slow corner. A 1.2 Mohm resistor now adds half
  again the bias current while the floor stack starves, which costs nothing
  at high VRECT.
- Slow gate fall at high VRECT. The floor follower idles below its threshold
  and took about 5 ns to sink the gate's charge, a large part of the 10 ns
  conduction at 3.0 V peak. A 1.9 pF capacitor on the floor now takes that
  charge at the edge, and the gate falls within about 1 ns.
- Early turn-off at fast. With 0.4 units left on the sense node while the
  switch conducts, sense stayed near 0.9 V and the latch reset during
  conduction. The on-state sink is now one unit.
- Well forward bias of the start switch. Once the start switch switches at
  10 MHz its gate edge pulled its well 0.31 V below the coil (tt, 2.0 V peak).
  Its well now has the run well's tie device and capacitor, scaled to its
  width.

The results, with the rectifier and cgcomp benches at the corners shown
(``--samples 0``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner and condition
     - Trial
     - Now
     - Budget
   * - Rectifier loss at its pins
     - fast, 70 C, 3.0 V peak, 0.5 mA
     - 412 uW
     - 410.7 uW
     - near 330 uW
   * - dc_ratio
     - fast, 70 C, 3.0 V peak, 0.5 mA
     - 0.885
     - 0.897
     -
   * - dc_ratio
     - tt, 27 C, 2.0 V peak, 0.5 mA
     -
     - 0.904
     - 0.86 (row 0.80)
   * - dc_ratio
     - slow, 0 C, 1.8 V peak, 0.5 mA
     - 0.837
     - 0.888
     - 0.86
   * - well_forward_v
     - worst of the three rectifier runs above
     - 0.285 V
     - 0.261 V
     - 0.3 V
   * - Turn-off delay
     - slow, 0 C, VRECT 1.45 V
     - 2.92 ns
     - 1.54 ns
     - 2 ns
   * - Comparator supply, drive included
     - fast, 70 C, VRECT 2.9 V
     - 38.9 uA
     - 40.3 uA
     - 35 uA
   * - VRECT to 0.86 of the peak (coldstart_rect)
     - tt, 27 C, 1.8 V peak
     - stalled at 0.956 V
     - 101.1 us (93.1 us before the start wells were tied)
     - about 60 us
   * - VRECT to 0.86 of the peak (coldstart_rect)
     - slow, 0 C, 1.8 V peak
     -
     - not reached in 150 us
     - no stall

Two budgets are still missed. The comparator draws 40.3 uA at fast, VRECT
2.9 V, against 35 uA, and its tail with COIL held at VRECT is 28.0 uA. About
half of it is the gate drive (switch gate and driver), and 5.5 uA is the bias
resistors' own current, which grows with VRECT. The tail fed from VOUT, which
would take that part out, was not built. The rectifier's loss at 3.0 V peak
is therefore about 80 uW above the 330 uW that 40 % efficiency needs. The cold
start at slow did not reach 1.548 V within the bench's 150 us (run before the
start wells were tied), although the settled ratio at slow, 1.8 V peak is
0.888. Whether the slow run stalls or is only slow was not measured. The bench
now prints VRECT at its end (vrect_end_v) to tell the two apart. With VRECT
held at 0.9 V (slow, 1.8 V peak, after 1 us) the rectifier delivered only
0.33 mA, against 1.72 mA at 1.1 V. There the comparator turns the switches on
after the coil peak and holds them until COIL is near VSS, so they conduct
backwards for part of the falling half cycle. The wells were also 0.52 V
forward at that point, so the 0.3 V limit holds only in the settled runs
above.

The cold start at tt also misses the 60 us aim. Tying the start wells
lengthened it from 93.1 to 101.1 us and raised the largest current through
both switches at once from 5.0 to 8.5 mA. The cause was not studied.

The rectifier has 128 MOS instances (trial 106, before the trial 74), which
brings the whole circuit to about 384.

In the closed loop (loop bench, extracted core, with the buck of this
revision, ``signoff sim`` runs outside CI) the repair lifted the efficiency at
slow, 0 C, 1.8 V peak from 46.3 to 58.5 % (VRECT 1.62 V against 1.47 V). The
rectifier bench at fast, 70 C, 3.0 V peak gives 679 uW of loss at the pins
for the netlists of this revision against 410.7 uW for the repair. Three
faults kept it out of this revision:

- A loop run cost 74 CPU-s a simulated microsecond against 54 (slow, 1.8 V
  peak). Over CI's 15 loop runs, 3 start-ups, 3 cold starts and 3 test-mode
  runs that adds about 150 CPU-minutes, which would take CI past its two
  hours on 8 cores.
- The loop at fast, 70 C, 3.0 V peak stopped with 'timestep too small' at
  19.6 us (node srcp). With the netlists of this revision that point runs to
  its end.
- At slow, 0 C, 3.0 V peak the rectifier bench's level search gave 16.2 V.
  Its sixth pass lost the operating point (gmin and source stepping failed),
  and ngspice's transient fallback dropped the .ic on VRECT. The search now
  ends at such a pass and keeps its best pass, in both versions.

Rectifier switch split
----------------------

Each side's 660 um switch is split into two parts in one well. The 300 um part
(xswitch_p, xswitch_n) is always driven by its comparator. The 360 um part
(xswitch_p_b, xswitch_n_b) is driven exactly like it while VRECT is low and is
parked with its gate at VRECT once VRECT passes 2.2 to 2.5 V. At 3.0 V peak the
mean current is small, so the second part's gate charge costs more than its
lower on-resistance saves. At 2.2 V peak and 1 mA and during the cold start the
whole 660 um conducts.

The comparator drives the second part through its own driver (88/26 um), whose
pull-down runs through a 60 um enable device with a static gate. Once that
device is open, GATE_B is pulled to VRECT and floats there while stage3 is
high. The first part's driver is scaled to 300 um (72/18 um). The coil-powered
detector pulls both gates low (xstart_pull and xstart_pull_b, 10 and 12 um),
and each gate has its own 2 um clamp, so the cold start sees 660 um as before.

The park flag needs no reference. A 0.5/31 um pMOS with its gate on the stack
node works in strong inversion against a 1/3 um mirror of the stack current,
and a long inverter turns the result into the enable signal. The pMOS
overdrive grows with the stack current at the fast corner and shrinks at the
slow corner, which largely cancels the threshold shift.

.. list-table:: Park level, DC sweep of VRECT with COIL at VRECT
   :header-rows: 1

   * - Corner
     - Second part parked above
     - Flag current a side at 2.9 V
   * - tt, 27 C
     - 2.26 V
     - 0.35 uA
   * - slow, 0 C
     - 2.20 V
     - 0.28 uA
   * - fast, 70 C
     - 2.46 V
     - 0.49 uA

The rectifier has 92 MOS instances (74 before), 9 more a side.

Failures met while building it:

- Loss rose instead of falling. With only the 300 um part conducting at fast,
  3.0 V peak, the rectifier lost 708 uW at its pins against 679 uW before,
  although the comparators took 293 uW instead of 496 uW. The drop across the
  narrower part is about twice as large during conduction (200 mV against
  90 mV), so the sense node was driven lower and recovered late. The switch
  turned off about 3.5 ns after COIL crossed VRECT, with up to 10 mA flowing
  back. Fix: the stack mirror on the sense node (xsense_high), which trimmed the
  early turn-off margin at high VRECT, was removed. The switch now turns off before
  the current reverses. Moving that mirror onto the split sink, where it would
  only speed the turn-on edge, gave 535 uW and was not kept.
- Static current in the first gating. A NOR of stage2 and the raw flag first
  gated the second driver. The raw flag stops 0.4 to 0.7 V below VRECT, so the
  NOR's series pMOS stayed partly on and cost about 30 uW at fast, 3.0 V peak.
  The flag now drives an inverter, and the enable device sits in the driver's
  pull-down.
- Flag spread. A pMOS with its gate on the top of the stack (two nMOS Vgs)
  against a sink from the bias unit parked at 2.13 V at fast and 2.62 V at
  slow, which does not fit 2.1 to 2.6 V. Taking the gate one Vgs lower and the
  sink from the stack current cut the spread to 0.26 V.

.. list-table:: Before and after the split (``--samples 0``)
   :header-rows: 1

   * - Figure
     - Corner and condition
     - Before
     - After
     - Budget
   * - Rectifier loss at its pins
     - fast, 70 C, 3.0 V peak, 0.5 mA
     - 679.3 uW
     - 504.6 uW
     - near 330 uW
   * - dc_ratio
     - fast, 70 C, 3.0 V peak, 0.5 mA
     - 0.924
     - 0.889
     -
   * - well_forward_v
     - fast, 70 C, 3.0 V peak, 0.5 mA
     - 0.326 V
     - 0.205 V
     - 0.3 V
   * - Rectifier loss at its pins
     - tt, 27 C, 3.0 V peak, 0.5 mA
     - 638.9 uW
     - 466.6 uW
     -
   * - dc_ratio
     - tt, 27 C, 2.0 V peak, 0.5 mA
     - 0.878
     - 0.881
     - 0.86 (row 0.80)
   * - dc_ratio
     - slow, 0 C, 1.8 V peak, 0.5 mA
     - 0.803
     - 0.815
     - 0.86
   * - dc_ratio
     - slow, 0 C, 2.2 V peak, 1 mA
     - 0.847
     - 0.856
     -
   * - well_forward_v
     - tt, 2.0 V peak and slow, 1.8 V peak
     - 0.327 and 0.363 V
     - 0.323 and 0.357 V
     - 0.3 V
   * - Comparator supply, drive included
     - fast, 70 C, VRECT 2.9 V
     - 93.0 uA
     - 61.3 uA
     - 35 uA
   * - Turn-on delay
     - fast, 70 C, VRECT 2.9 V
     - 6.70 ns
     - 9.07 ns
     -
   * - Turn-off delay
     - slow, 0 C, VRECT 1.45 V
     - 5.94 ns
     - 5.56 ns
     - 2 ns
   * - VRECT at 1.0 V, 1.4 V and at 150 us (coldstart_rect)
     - tt, 27 C, 1.8 V peak
     - 41.1 us, 92.1 us, 1.514 V
     - 40.9 us, 87.6 us, 1.529 V
     - no slower than before

Neither version brings VRECT to 0.86 of the peak within the cold-start
bench's 150 us. The early margin kept at high VRECT turns the switch off early, 3.8 ns
before COIL crosses VRECT in the cgcomp bench at fast, VRECT 2.9 V, which
lowers the ratio at 3.0 V peak. The loss is still about 175 uW above the
330 uW that 40 % efficiency needs. Both comparators draw 296 uW at fast,
3.0 V peak (the rectifier bench's deck with ammeters in their supplies), and
their tails alone, 19.1 uA each with COIL held at VRECT, account for about
100 uW of it.

In the closed loop (loop bench, fast, 70 C, 3.0 V peak, 0.5 mA) the efficiency
was 42.7 % with VRECT at 2.72 V. The window was not settled (12.5 % net
current into VOUT's capacitor, 2 % allowed), so the figure is provisional. The
run took 2088 CPU-s for 25 us of loop, 83.5 CPU-s a microsecond, on a
loaded machine. The first 3 us of the same loop deck, run side by side with
and without the split, took 181 and 169 s, so the split costs about 7 % more
CPU in a loop run. The loop passes 40 % there although the rectifier bench's
loss stays above the 330 uW of the plan's loss table.

In the sign-off run of revision 9d68a6d the efficiency is 42.4 to 46.5 % at
3.0 V peak and 49.6 to 58.4 % at 1.8 V peak (46.4 % at slow, 0 C, 1.8 V peak
before the split), and every loop, start-up, cold-start and test-mode run
reaches its end.

Cold start, the attempts so far
-------------------------------

The cold-start rows (VOUT from 0 to 0.84 V into 2 kohm with VRECT and VOUT
starting at 0 V, 150 us allowed) had a figure only at fast until the start
pair (next section). The rectifier's own start from 0 V takes most of the
time, so each attempt was made there.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Rectifier start at tt, 1.8 V peak (coldstart_rect)
     - Whole cold start (coldstart bench)
   * - Coil-powered detector and gate clamp on the 660 um switches (first cut)
     - 0.86 of the peak in 91 us, with a 1 ns step and no 10 fF floor
     - VOUT 0.81 V at 110 us (tt)
   * - 300 um run switch and a 660 um start switch on the detector alone (branch rectifier-trial)
     - stalled at VRECT 0.956 V
     - not run
   * - Start switch following the run switch below the starved level (branch rectifier-second)
     - 0.86 of the peak in 101.1 us; slow not reached in 150 us
     - not run
   * - Switch split of this revision
     - 1.0 V at 40.9 us, 1.4 V at 87.6 us, 1.529 V at 150 us (1.514 V before the split, same bench); 0.86 of the peak (1.548 V) not reached
     - sign-off run
   * - Start pair (cross-coupled pMOS pair behind a flagged series pMOS)
     - 0.95 of its unloaded level at 89.6 us (rectstart bench, ``signoff sim`` at tt, schematic; 89.7 us in the d8a7232 CI run; 1.567 to 1.641 V unloaded over the corners)
     - 73.2 us at tt, 82.1 us at slow, 69.1 us at fast

Before the start pair, VRECT in coldstart_rect reached 1.0 V in about 41 us
and needed another 47 to 51 us for the next 0.4 V. The cold-start bench then
ended at 90 us, where the sign-off run of revision bd1839e found 78.1 us at
fast and no crossing at tt and slow.

With the start pair the bench runs, as the plan says, to 5 us past the first
skip decision or to 150 us. The whole cold start then meets both rows at
every corner (``signoff sim signoff/postcoilregulator.toml coldstart`` at each
corner with the start pair in place, schematic blocks with the extracted
core):

.. list-table::
   :header-rows: 1

   * - Corner
     - VOUT at 0.84 V
     - VOUT peak
     - Simulated
     - CPU
   * - slow
     - 82.1 us
     - 1.034 V
     - 135 us
     - 5528 CPU-s
   * - tt
     - 73.2 us
     - 1.019 V
     - 117 us
     - 4790 CPU-s
   * - fast
     - 69.1 us
     - 0.961 V
     - 94 us
     - 3937 CPU-s

The CPU figures come from this machine with four runs at a time. They are
above the plan's 40 CPU-minutes a run. The clean-clone CI runs of revisions
ceb9931 and d8a7232 met both rows at every corner too, with the same times
and peaks; in the second the three runs took 1622 to 2439 CPU-s.

Rectifier start pair
--------------------

The rectifier has to charge VRECT from 0 V before its comparators can drive
the switches. At slow, 0 C and 1.8 V peak the coil-powered detector alone
stalled at VRECT 0.898 V (rectstart bench, revision 3418206), because above
about 0.9 V the starved comparator turns its switch off about 25 ns late and
the reverse current cancels the forward charge. A cross-coupled pMOS pair
(xstart_p, xstart_n, 600 um each) now charges VRECT from the opposite coil
end, which holds its gate at VSS for the whole half cycle. Each pair device
reaches VRECT through a series pMOS (xstart_series_p, xstart_series_n, 900
um) whose gate is the start flag. Note that the pair also conducts backwards
on both flanks, so it stalls about 0.3 V below the peak and must leave the
path before VRECT gets there.

The rectstart bench fails on the rectifier of revision 3418206 at both
corners where it was run (``signoff sim signoff/postcoilregulator.toml
rectstart``, 1.8 V peak, buck idle at 5 uA, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Unloaded VRECT
     - Finish level (0.95 of it)
     - VRECT at 100 us
     - Well forward bias
     - CPU
   * - slow
     - 1.571 V
     - 1.492 V
     - 0.898 V (stalled)
     - 0.432 V
     - 804 CPU-s
   * - tt
     - 1.625 V
     - 1.543 V
     - 1.515 V
     - 0.400 V
     - 968 CPU-s

The comparators were kept running below the flag level. With VRECT held at
0.9 V at slow, turning them off raised the net charging current from 1.46 to
2.14 mA, but from 1.0 V up they add charge, so they drive the switches from
below the 1.15 V of the plan there.

The start flag (node started) rises once a 0.43 rhigh ratio of VRECT passes
the threshold of one hv nMOS against a 10 Mohm load. The level therefore
follows the comparators' own threshold across the corners. A hold device
shorts the top divider segment once the flag is up, which gives the
hysteresis. The levels below come from DC sweeps of the detector alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Flag rises at
     - Flag falls at
     - Pair stall (plan, square law)
   * - slow
     - 1.45 V
     - 1.37 V
     - about 1.50 V
   * - tt
     - 1.30 V
     - 1.23 V
     - not given
   * - fast
     - 1.09 V
     - 1.06 V
     - about 1.43 V

The series gates couple strongly to the middle nodes, which swing with the
coil, and at low VRECT the flag's inverter cannot hold them. An 8 pF MIM
capacitor (xstarted_cap) holds the flag low. Without it the flag rose by
0.45 V on every half cycle and the series devices limited the pair. With it
the flag stays between -0.03 and 0.21 V from 5 us on in a start from 0 V at
slow, where it rises at VRECT 1.477 V, 81 us into the run.

Each switch well is now drained to VRECT only slowly (xwell_pr and xwell_nr,
0.5/5 um). When the well was drained every low half cycle, COIL had to lift it
again through the junction until COIL led VRECT by a pMOS threshold, and while
VRECT was still far below the peak the wells were forward biased by 0.40 to
0.46 V. The charging devices (xwell_pc and xwell_nc) are 40 um wide so that
the first coil edges, where VRECT is still 0 V, lift the wells faster. In
0.3 us runs from 0 V at slow that edge biased the wells by 0.424 V, against
0.510 V with the 4 um devices.

The rectstart bench gives these figures at 1.8 V peak with the buck idle. Its
well figure covers the whole run, and a second figure leaves out the first
coil period, where the wells start at 0 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unloaded VRECT
     - 0.95 of it reached
     - Well forward bias, whole run
     - Well forward bias, from 0.1 us
     - CPU
   * - slow
     - 1.567 V
     - 86.7 us
     - 0.423 V
     - 0.317 V
     - 896 CPU-s
   * - tt
     - 1.622 V
     - 89.6 us
     - 0.384 V
     - 0.284 V
     - 912 CPU-s
   * - fast
     - 1.641 V
     - 84.6 us
     - 0.331 V
     - 0.216 V
     - 848 CPU-s

The well forward bias stays above 0.3 V on the first rising coil edge at
every corner. The whole-run figure was 0.432 V at slow for revision
3418206. There both wells are
still at 0 V, and the charging devices only conduct once COIL is a pMOS
threshold above VRECT, so until then the junction carries the charge. A
threshold-free well charger, gated from the opposite coil end, would pull the
well below VRECT on the falling flank once VRECT is up, so this was not
mended.

``make rectstart`` runs the same deck for 150 us at the crossed corners
(1.8 V peak) and at slow for 2.2 and 3.0 V peak, four runs at a time, one
ngspice thread each (schematic). The finish level is 0.95 of the unloaded
VRECT.

.. list-table::
   :header-rows: 1

   * - Corner
     - Coil peak
     - Unloaded VRECT
     - Finish level
     - VRECT at 40 us
     - VRECT at 90 us
     - VRECT at 150 us
     - Well forward bias
   * - slow_low
     - 1.8 V
     - 1.568 V
     - 1.489 V
     - 1.045 V
     - 1.494 V
     - 1.550 V
     - 0.423 V
   * - fast_low
     - 1.8 V
     - 1.641 V
     - 1.559 V
     - 1.283 V
     - 1.571 V
     - 1.629 V
     - 0.331 V
   * - ss_bcs_0
     - 1.8 V
     - 1.612 V
     - 1.531 V
     - 1.037 V
     - 1.502 V
     - 1.586 V
     - 0.422 V
   * - ss_bcs_70
     - 1.8 V
     - 1.611 V
     - 1.530 V
     - 0.996 V
     - 1.474 V
     - 1.575 V
     - 0.382 V
   * - ff_wcs_0
     - 1.8 V
     - 1.627 V
     - 1.546 V
     - 1.367 V
     - 1.582 V
     - 1.623 V
     - 0.372 V
   * - ff_wcs_70
     - 1.8 V
     - 1.615 V
     - 1.534 V
     - 1.263 V
     - 1.541 V
     - 1.603 V
     - 0.332 V
   * - slow
     - 2.2 V
     - 2.012 V
     - 1.911 V
     - 1.717 V
     - 1.964 V
     - 2.007 V
     - 0.431 V
   * - slow
     - 3.0 V
     - 2.768 V
     - 2.630 V
     - 2.481 V
     - 2.695 V
     - 2.751 V
     - 0.450 V

Every point passes its finish level within 150 us. At ss_bcs_0 and
ss_bcs_70 (slow transistors with the fast passives) VRECT is still below it
at 90 us, so the start there may take more than the project row's 100 us;
the deck prints no start time in this mode, and these crossings are not
locked corners. The well forward bias is above 0.3 V at every point, as at
the locked corners, and highest at slow, 3.0 V peak (0.450 V).

The rectifier bench at 0.5 mA gives these figures with the start pair in
place.

.. list-table::
   :header-rows: 1

   * - Corner, coil peak
     - dc_ratio
     - rect_loss_uw
     - Well forward bias
   * - slow, 2.0 V
     - 0.857
     - 353.3
     - 0.109 V
   * - tt, 2.0 V
     - 0.878
     - 280.6
     - 0.125 V
   * - fast, 2.0 V
     - 0.882
     - 280.2
     - 0.146 V
   * - fast, 3.0 V
     - 0.888
     - 478.2
     - 0.286 V

Before the change the ratio was 0.862 at slow, 0.882 at tt and 0.885 at fast
(2.0 V peak), and the loss at fast, 3.0 V peak was 504.6 uW with a well
forward bias of 0.205 V. At fast, 3.0 V peak the start path returns
0.11 uA on average (0.66 uA at most) from VRECT through the series
devices, which are off, read from the series devices' channel currents over the
bench's last 0.5 us.

The slow well drain has a cost at high VRECT. The pair's gate couples the
opposite coil end into the well, and the weak drain no longer holds the well
at VRECT, so at fast, 3.0 V peak the well now falls 0.285 V below VRECT
(0.205 V before). With the original 4/0.5 um drain devices
the same deck gives 0.112 V there, and with 2/0.5 um 0.178 V. The slow
start's 0.317 V after the first coil period is above the 0.3 V limit. In a
start from 0 V at slow with the waveforms kept (90 us, outside the bench) it
comes on the COIL side at VRECT 1.24 V, while the pair is in the path. The
same run with 2/0.5 and 4/0.5 um drain devices reached 1.488 V 4 to 5 us
sooner, but its wells were forward biased by 0.376 and 0.392 V there, so the
weak drain was kept. None of the three drain strengths keeps the start
within 0.3 V, so the coupling from the pair's gate into the well is the open
item.

The attempts on the well forward bias so far, each from a start from 0 V at
slow, 1.8 V peak (rectstart bench or the same deck with its waveforms kept):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Whole run
     - After the first coil period
   * - Revision 3418206 (4 um chargers, 4/0.5 um drains, no start pair)
     - 0.432 V
     - not taken
   * - Start pair with the 4 um chargers and 0.5/5 um drains
     - 0.510 V
     - not taken
   * - 40 um chargers, first coil edge alone (0.3 us run)
     - 0.424 V
     - not taken
   * - 40 um chargers, 4/0.5 um drains
     - not taken
     - 0.392 V
   * - 40 um chargers, 2/0.5 um drains
     - not taken
     - 0.376 V
   * - 40 um chargers, 0.5/5 um drains (this revision)
     - 0.423 V
     - 0.317 V

The whole-run figure is set by the first rising coil edge. Until COIL leads
VRECT (still 0 V) by a pMOS threshold, no device can lift the wells, so the
source junction of every switch and start device carries the wells' charging
current, and it needs about 0.3 to 0.4 V of forward bias to do so at 10 MHz.
The row rectstart_well stays on the pending list with these figures.

The change adds eight MOS devices and removes the two token passive devices,
a net six MOS instances, with four rhigh resistors and one MIM capacitor.

Test-mode trip read at the start
--------------------------------

With the set-point of this revision the test-mode bench read TRIP as high at
the first two PH1 edges (1 and 2 us, VOUT held at 0.8 V), before the ramp, and
took 0.797 V as the trip (211 mV from the loop's minimum at tt). Cause: the
test-mode run starts every node of the core from 0 V, and the alpha-leg
diode's large source node settles over the first microseconds. The core then
decides low from 3 us until VOUT reaches 1.015 V. Fix: the bench takes TRIP's
first rise from low among the PH1 edges of the ramp (from 2 us). On the
sign-off run's own test-mode waveforms this gives 6.5 mV at tt and 8.7 mV at
slow.

Test-mode ramp stop at tt
-------------------------

The test-mode ramp at tt stopped with 'timestep too small' at 1.96 us (node
srcp), in the sign-off run of revision bd1839e and again in a ``signoff sim``
run of revision 67ffdaa. The ramp ran at a 5 ns maximum step, because neither
the rectifier nor the buck switches in test mode. The latch still decides
every cycle, and the stop came 70 ns after PH2 fell, where it flips. This is
the PSP103 NaN of the simulation settings. Fix: the ramp runs at a 2 ns
maximum step. The same deck then ran its 103 us at tt in 1038 CPU-s (about
10 CPU-s a simulated us) and gave a trip of 1.0150 V, 7.9 mV above the
loop's minimum of that run (1.0071 V). A breakpoint every 1 ns for 120 ns
after each PH2 fall, with the 5 ns step elsewhere, cost more (16 CPU-s a
simulated us over the first 12 us) and was not taken.

Sign-off time
-------------

The sign-off run of the regulator with the extracted core (revision 8e52754,
eight one-thread runs at a time on eight cores) took 101 minutes of its
102-minute CI run and 666 CPU-minutes, against the plan's cap of 90 minutes
and CI's limit of 120. The run list that CI prints gives each run's CPU:
loop runs 547 to 1064 CPU-s at 1.8 and 2.2 V peak and 834 to 1870 at 3.0 V
peak (1020 budgeted), start-ups 2542 to 3140 (1800 budgeted, since each runs
53 to 66 us while VOUT creeps up to the trip), cold starts 3253 to 4312 for
110 us (3600 budgeted), test-mode runs 1158 to 1417 (1200), set-point samples
about 10 CPU-s (15). The simulated time in the list is the sum over every
ngspice run of a point, the static trip's and the rectifier's included.

The cold starts decide the end of the run, because the sign-off starts them
only after the first loop runs. None reached the skip decision in 110 us
(fast crossed 0.84 V at 77.2 us), so the cold-start bench now stops at 90 us.
That holds the fast figure and cuts about 18 % of each cold start.

The sign-off run of revision bd1839e took 98 minutes of its 99-minute CI run
and 714 CPU-minutes. Loop runs took 649 to 976 CPU-s at 1.8 and 2.2 V peak
and 1484 to 1934 at 3.0 V peak (1020 budgeted), where the two pulse periods
need 36 to 42 us. Start-ups took 2397 to 3464 CPU-s (1800), cold starts 2836
to 3944 for their 90 us (3600), test-mode runs up to 1543 (1200), set-point
samples at most 13 CPU-s (15) and the 31 buck runs 73 CPU-s each. The cold
starts begin about 30 minutes into the run and end it.

The sign-off run of revision 9d68a6d, with the switch split and the 2 ns
test-mode ramp, took 91 minutes of its 92-minute CI run and 684 CPU-minutes.
Loop runs took 617 to 964 CPU-s at 1.8 and 2.2 V peak and 1375 to 1944 at
3.0 V peak (1020 budgeted), start-ups 2254 to 3092 (1800), cold starts 2528
to 3371 for their 90 us (3600), test-mode runs 1409 to 1479 (1200), set-point
samples at most 14 CPU-s (15) and the 31 buck runs 78 CPU-s each. The cold
starts began 30 minutes into the run and the last test-mode run ended it.

The clean-clone CI run of revision ceb9931, with the start pair and cold
starts of up to 150 us, took 50 minutes on its host, and its run list summed
to 336 CPU-minutes. The rectstart runs took 378 to 396 CPU-s there against
848 to 912 CPU-s in the four-at-a-time ``signoff sim`` runs on this machine;
the d8a7232 run below, with nothing else running, shows this machine at about
the host's speed. On the host, start-ups took 938 to 1269 CPU-s (1800
budgeted), test-mode runs 645 to 662 (900) and loop runs at 3.0 V peak, tt,
580 and 682 (720). The loop run at fast, 0 C, 3.0 V peak was over its 720 CPU-s there.
The part of that run's output on record does not give the cold starts' CPU.

The clean-clone CI run of revision d8a7232 on this machine took 54 minutes
(3262 s) and its run list summed to 352 CPU-minutes. Cold starts took 1622
CPU-s at fast, 2094 at tt and 2439 at slow for 94, 117 and 135 us (2400
budgeted a run), rectstart runs 402 to 426 (600), start-ups 982 to 1316
(1800), test-mode runs 655 to 694 (900), loop runs 273 to 419 CPU-s at 1.8
and 2.2 V peak and 580 to 790 at 3.0 V peak (720), the 31 buck runs 34 CPU-s
each. Two runs went over their caps: the loop at fast, 0 C, 3.0 V peak by 70
CPU-s (39.4 us simulated, 19 us of it the two pulse periods) and the cold
start at slow by 39 CPU-s. The loop bench's 15 runs took 115 of their 180
CPU-minutes and the three cold starts 103 of their 120.

The clean-clone CI run of revision 74290f9 on this machine took 63 minutes
(3776 s) and its run list summed to 355 CPU-minutes. The loop bench has 16
runs now, the row efficiency_settled's with them: that run simulated 60.6 us
(VRECT from 2.75 V, two whole pulse periods from 25 us) in 1312 CPU-s, and
it ended last, so it set the run's end. The loop at fast, 0 C,
3.0 V peak took 731 CPU-s. Both are over the 720 CPU-s cap a run; the 16 loop
runs took 130 of their 180 CPU-minutes. Cold starts took 1606, 2039 and 2258
CPU-s (fast, tt, slow), inside their 2400.


Crossed corners
---------------

The locked corners move every device the same way. The crossings pair the
process ends with the lowest supply and with the opposite passive corner, so
you can see where a block depends on a ratio of a MOS to a resistor or a
capacitor. ``make crossings`` runs each block bench once at each crossing
through its own configuration, ``crossings/crossings.toml``, which holds
these corners, the same cells and spice options as the sign-off and no rows.
``make crossings BENCHES="cgcomp rectifier"`` reruns some benches and prints
both tables again, which ``build/crossings/tables.md`` also keeps.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Passives
     - Temperature
     - vdd, vrail
     - Coil peak, VRECT
   * - slow_low
     - ss
     - wcs
     - 0 C
     - 1.08 V, 0.84 V
     - 1.8 V, 1.45 V
   * - fast_low
     - ff
     - bcs
     - 70 C
     - 1.08 V, 0.84 V
     - 1.8 V, 1.55 V
   * - ss_bcs_0, ss_bcs_70
     - ss
     - bcs
     - 0 C, 70 C
     - 1.2 V, 1.0 V
     - 2.0 V, 1.75 V
   * - ff_wcs_0, ff_wcs_70
     - ff
     - wcs
     - 0 C, 70 C
     - 1.2 V, 1.0 V
     - 2.0 V, 1.75 V

The rectifier bench takes the coil peak, the other VRECT-domain benches take
VRECT. The core is the extracted netlist. Each corner is a ``signoff sim``
call of its own, because most of these decks have no supply at the phase
level and signoff refuses such a deck across corners whose vdd differs. The figures below come from one run of ``scripts/crossings.py`` on
revision 5d68cf4 with the benches of this entry, two one-thread runs at a
time, and the driver rows from a rerun of that deck alone. The crossings
took 22.2 minutes of ngspice time (its elapsed-time lines, one thread a run). The comparator and rectifier rows come from a rerun of
those benches after the switch split (``scripts/crossings.py cgcomp rectifier
start_cgcomp``, revision 7e2dc94). The buck and driver rows come from a rerun of those two
benches alone (``scripts/crossings.py buck driver``, revision 67ffdaa, with the
damping switch and the ZCD of the section on the ZCD release).

.. list-table::
   :header-rows: 1

   * - Figure (budget)
     - slow_low
     - fast_low
     - ss_bcs_0
     - ss_bcs_70
     - ff_wcs_0
     - ff_wcs_70
   * - level shifter delay, rise / fall (ns)
     - 3.36 / 12.19
     - 2.83 / 9.12
     - 2.38 / 7.95
     - 2.58 / 9.43
     - 1.84 / 5.99
     - 2.24 / 7.51
   * - level shifter static current (≤ 1 uA)
     - 0.021 uA
     - 0.100 uA
     - 0.067 uA
     - 0.086 uA
     - 0.154 uA
     - 0.144 uA
   * - cgcomp turn-off delay (≤ 2 ns)
     - 5.56 ns
     - 1.07 ns
     - 1.54 ns
     - 1.27 ns
     - 0.95 ns
     - 1.11 ns
   * - cgcomp supply current
     - 29.4 uA
     - 39.7 uA
     - 40.6 uA
     - 41.9 uA
     - 44.2 uA
     - 45.3 uA
   * - rectifier dc_ratio (≥ 0.86)
     - 0.815
     - 0.871
     - 0.879
     - 0.870
     - 0.887
     - 0.875
   * - driver edge, slowest of four, 10 to 90 % (≤ 5 ns)
     - 4.09 ns
     - 3.47 ns
     - 2.78 ns
     - 3.37 ns
     - 2.34 ns
     - 2.91 ns
   * - buck hv_stress_v (≤ 3.3 V)
     - 2.18 V
     - 2.20 V
     - 2.52 V
     - 2.49 V
     - 2.25 V
     - 2.31 V
   * - buck ls_without_hs (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - buck delivering cycles (2 of 2)
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - buck ZCD release error (±5 ns at slow, 0 C, 1.55 V)
     - +10.8 ns
     - −17.7 ns
     - −13.5 ns
     - −9.4 ns
     - −19.5 ns
     - −12.3 ns
   * - buck most negative inductor current
     - −3.06 mA
     - −2.88 mA
     - −3.61 mA
     - −3.16 mA
     - −3.68 mA
     - −3.52 mA
   * - control current (≤ 2 uA)
     - 0.89 uA
     - 1.22 uA
     - 1.36 uA
     - 1.33 uA
     - 1.52 uA
     - 1.54 uA
   * - core trip (0.90 to 1.10 V)
     - 1.028 V
     - 0.952 V
     - 0.948 V
     - 0.952 V
     - 1.032 V
     - 1.030 V
   * - core current (≤ 1.1 uA)
     - 1.30 uA
     - 1.52 uA
     - 1.21 uA
     - 1.21 uA
     - 1.60 uA
     - 1.62 uA

The driver deck (``benches/driver.sp``) is new. It drives both drivers into
the power switches with LX on the board inductor and VOUT held at the rail,
HS on for 100 ns and then LS for 35 ns, and takes the slowest of the four
gate edges, so the Miller plateau is included.

The core's trip stays inside its window at every crossing, the level
shifters and the drivers meet their budgets at each of them, and LS never
switched in a skipped cycle. These misses stand:

- The comparator turns its switch off 5.56 ns late at slow_low, which is the
  budget's own point (slow, 0 C, VRECT 1.45 V), and 0.95 to 1.54 ns late at
  the other crossings. Its supply current is 40 to 45 uA at VRECT 1.75 V,
  above the 35 uA that its budget allows at fast, 3.0 V peak (a point not run
  here).
- The rectifier reaches only 0.815 of the peak at slow_low (1.8 V peak). The
  specification's 0.80 holds at 2.0 V peak, the plan's 0.86 does not.
- The core draws 1.21 to 1.62 uA at its trip, over the 1.1 uA that the
  set-point and latch budgets add up to. The control bench holds VOUT at the
  corner rail, below the trip, so its figure is lower.
- The ZCD releases 9 to 20 ns early at every crossing but slow_low, where it
  is 10.8 ns late. Its budget (5 ns) is held at slow, 0 C, VRECT 1.55 V, the
  row zcd_error. The offset follows the bias resistor's corner (bcs releases
  early) and VRECT. An early release leaves the rest of the pulse on the LS
  body diode. The most negative inductor current (about 3 mA) is the peak of
  the LX ring as LX passes VOUT, where the damping switch closes, and it
  decays within about 80 ns (a rerun of the buck deck at ff_wcs_0 with its
  waves written).

The core rows come from a rerun of the setpoint bench alone
(``scripts/crossings.py setpoint``, revision 6157569) after the fix below.
In the first crossing run the extracted core seemed to follow the rhigh sheet
corner only half as far as the schematic (0.990 V against 0.945 V at
ss_bcs_0). Cause: the setpoint bench read the decision 60 ns after PH2 fell,
and near the trip at ss, 0 C the extracted latch, with its wiring, needs
66 ns (VOUT 0.97 V, 18 mV above the trip), against 53 ns for the schematic.
The DC crossing of alpha and xi is the same in both (0.952 V). Fix: the bench
reads the decision 90 ns after PH2 falls, where SKIP still has 20 ns to reach
the hold latch. Schematic and extracted trips then agree within 2 mV at every
point. The extracted core draws 0.2 to 0.3 uA more than the schematic, which
is the latch's wiring charged once a cycle (about 200 fF at 1 V and 1 MHz).

Start-up of the self-biased blocks
----------------------------------

Four short decks start each self-biased block from zero at the slow and fast
corners of ``crossings/crossings.toml`` (VRECT 1.45 V and 2.9 V, VOUT rail
0.84 V and 1.16 V). Each prints its figures and a line starting with
'failure:' when a block does not start.

.. list-table::
   :header-rows: 1

   * - Deck
     - What it does
   * - benches/start_levelshift.sp
     - ramps VRECT from 0 V over 40 us under three shifters, their inputs low, at the SKIP level less 40 mV and at the phase level
   * - benches/start_cgcomp.sp
     - ramps VRECT from 0 V over 20 us with COIL held at VRECT, then swings COIL for three periods
   * - benches/start_zcd.sp
     - raises EN at 2 us with VRECT up, turns LS on at 3 us and moves LX through zero
   * - benches/start_latch.sp
     - ramps VOUT from 0 V (100 mV/us to 0.8 V, then 10 mV/us to 1.2 V) with PH2 running, and reads every decision

The figures below come from a second run of ``scripts/crossings.py`` on
revision 5d68cf4, on the four start decks alone (2.9 minutes of ngspice time), and the
setpoint bench's trips from the crossing run.

.. list-table::
   :header-rows: 1

   * - Block, figure
     - slow
     - fast
   * - level shifter, input low: VRECT from which it reads low
     - 1.176 V
     - 1.087 V
   * - level shifter, input high: VRECT from which it reads high
     - 0.670 V
     - 0.365 V
   * - level shifter, local rail at the end
     - 1.010 V
     - 0.988 V
   * - level shifter, static current each
     - 0.013 uA
     - 0.522 uA
   * - cgcomp, tail reached (the cgcomp bench's operating point)
     - 9.10 uA (9.10 uA)
     - 19.1 uA
   * - cgcomp, switch on time a coil period, first three periods
     - 9.1 ns
     - 2.7 ns (the deck's floor is 5 ns)
   * - ZCD, current with EN high
     - 15.3 uA
     - 77.3 uA
   * - ZCD, EN to 90 % of that current
     - 5.6 ns
     - 3.1 ns
   * - ZCD, LX at release
     - 4.8 mV
     - 1.3 mV
   * - latch, VOUT from which every decision resolves
     - 0.49 V
     - 0.29 V
   * - latch, VOUT at the first high decision (setpoint bench trip)
     - 1.030 V (1.029 V)
     - 0.949 V (0.953 V)

The comparator's rows come from a rerun of its deck after the switch split
(revision 7e2dc94), the others from the run named above. At fast, VRECT 2.9 V the second switch part
is parked and the first part is on for only 2.7 ns a period (12.0 ns before
the split), so the deck reports that the comparator does not turn the switch
on. The cgcomp bench at that point turns the switch on 9.1 ns after COIL
crosses VRECT and off 3.8 ns before it crosses back, out of the 16 ns or so
for which COIL exceeds VRECT in that deck. The
rectifier bench (0.889 of the peak at fast, 3.0 V peak) and the closed loop at
3.0 V peak still work, so this was not mended. A faster turn-on at high VRECT
would raise VRECT there.

Every block starts, and ABOVE stays low on the whole ramp below the trip. The
level shifter reads a low input as high until VRECT reaches about 1.18 V at
slow and 1.09 V at fast. Its local rail stands on a diode stack fed by tens
of nA, and while the cascode gates are below threshold the cross-coupled
loads settle with the output high. In the regulator the SKIP shifter then
asks for a skip, so the buck cannot deliver until VRECT is past that level,
and the same lapse cost the buck bench its first delivering cycle at
slow_low. A faster
rail needs more current in the stack, which the 1 uA static budget limits at
2.9 V, so the shifter was not changed. A first version of the latch deck
ramped VOUT at 50 mV/us, and the first high decision at fast came at
0.897 V, about 55 mV early. Under a VOUT that rises that fast the core can
skip before the trip.
