# postcoilregulator

postcoilregulator is a hard macro on IHP SG13G2 for a wirelessly powered
implant. It turns the 10 MHz voltage of the receive coil (1.8 to 3.0 V peak)
into a 1.0 V rail with no voltage reference, no trim and no bias generator.
A full-wave active rectifier charges VRECT, and a pulse-skipping buck moves
charge from VRECT to VOUT in fixed 100 ns on-phases. Each cycle a StrongARM
latch on VOUT compares an rhigh ratio of VOUT with the ratio set by a stacked
sg13_lv nMOS pair, and the cycle delivers only while VOUT is below the point
where the two cross.

```
 COILP ─┐                               VRECT ── 200 nF
        ├─ rectifier (2 × cgcomp) ────────┬───────────────┐
 COILN ─┘                                 │            HS sg13_hv_pmos
 PH1 ── levelshift ─┐                     │               │
 PH2 ── levelshift ─┼─ gate ─ driver ×2 ──┼───────────── LX ── 4.7 uH ──┬── VOUT ── 100 nF, load
 SKIP ─ levelshift ─┘    ▲                │            LS sg13_hv_nmos  │
                        zcd ◄── LX        └─ (rectifier rail)           │
 VOUT domain: setpoint (alpha = rhigh ratio, xi = nMOS pair) ─ latch ─ ABOVE
              control.sv: SKIP = TEST or ABOVE, TRIP = ABOVE registered at PH1 rise
```

## Results

The figures below come from one sign-off run of these circuits and benches in
a clean clone (`.ci/run`, revision 74290f9, 63 minutes on 8 cores), at the
corners tt (27 C), slow (ss, 0 C, wcs passives) and fast (ff, 70 C, bcs
passives), unless a row names its own temperatures. The core (set-point and
latch) is simulated from its extracted layout; every other block is a
schematic with a 10 fF floor on every net for wire loads. Where a cell is
empty the run gave no figure, and the reason is in `signoff/pending`.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| mean VOUT, 1.8 V peak, 0.5 mA, 0 / 70 C (vout_low, vout_high) | 0.84 to 1.16 V | 1.007 / 1.018 V | 1.028 / 1.052 V | 0.969 / 0.954 V |
| mean VOUT, 3.0 V peak, 0.5 mA, 0 / 70 C | 0.84 to 1.16 V | 1.032 / 1.045 V | 1.054 / 1.081 V | 0.996 / 0.983 V |
| efficiency, 1.8 V peak, 0 / 70 C | ≥ 40 % | 57.1 / 58.0 % | 48.8 / 50.3 % | 58.6 / 58.0 % |
| efficiency, 3.0 V peak, 0 / 70 C | ≥ 40 % | 45.2 / 45.2 % | 45.7 / 45.7 % | 43.4 / 43.3 % |
| efficiency, 3.0 V peak, 0 C, VRECT from its settled 2.75 V, window from 25 us, PH2 high 400 ns (project row efficiency_settled) | ≥ 40 % | | | 44.1 % |
| ripple, 3.0 V peak, 0 / 70 C | ≤ 80 mV | 59.6 / 60.8 mV | 59.2 / 63.5 mV | 61.8 / 66.5 mV |
| mean VOUT, 2.2 V peak, 1 mA (deliver, deliver_tt) | 0.84 to 1.16 V | 1.012 V | 1.027 V | 0.955 V |
| rect_ratio, VRECT over peak at 2.0 V, 0.5 mA | ≥ 0.80 | 0.877 | 0.857 | 0.882 |
| rectifier run's net VRECT capacitor current (project row rect_settled) | ≤ 2 % of the load | 0.18 % | 0.04 % | 0.19 % |
| start-up to 0.84 V, 1.8 V peak, 2 kohm | ≤ 150 us | 25.2 us | 28.1 us | 22.1 us |
| start-up peak | ≤ 1.25 V | 1.018 V | 0.989 V | 0.958 V |
| cold start to 0.84 V, VRECT and VOUT from 0 V | ≤ 150 us | 73.1 us | 82.1 us | 69.1 us |
| cold-start peak | ≤ 1.25 V | 1.018 V | 1.034 V | 0.961 V |
| rectifier alone from 0 V to 0.95 of its unloaded level, 1.8 V peak (project row rectstart_time) | ≤ 100 us | 89.7 us | 87.1 us | 84.6 us |
| largest well forward bias in that start (project row rectstart_well) | ≤ 0.3 V | 0.384 V | 0.423 V | 0.331 V |
| test-mode trip against the loop's minimum | ≤ 30 mV | 7.9 mV | 11.1 mV | 8.8 mV |
| control current from VOUT | ≤ 2 uA | 1.37 uA | | |
| trip sigma, 0 / 70 C (stretch) | ≤ 53.3 mV | 13.4 / 13.7 mV | | |
| mean VOUT less / plus 3 sigma (goals) | 0.84 / 1.16 V | 0.913 / 1.122 V | | |
| gate stress at 3.0 V peak, 0 / 70 C (project row hv_stress) | ≤ 3.3 V | 3.00 / 3.16 V | 3.00 / 3.25 V | 3.28 / 3.23 V |
| LS without HS at 3.0 V peak (project row ls_without_hs) | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| ZCD release error, VRECT 1.55 V; 3 sigma of 30 samples (project rows zcd_error, zcd_error_spread) | ±5 ns; ±15 ns | | −1.58 ns; −14.2 to +13.9 ns | |
| net capacitor current over the loop's window (project row loop_settled) | ≤ 2 % of the load | 11.6 to 23.5 % | 18.4 to 27.6 % | 13.0 to 25.4 % |
| the same at 2.2 V peak, 1 mA (project row loop_settled_full_load) | ≤ 2 % of the load | 8.6 % | 17.5 % | 17.7 % |
| logic bench, reset test | 0 | 0, 0 | | |
| model against transistors, flow slacks and violations | | | | |

Each loop figure is taken over at least two whole pulse periods from the loop
bench, each start-up and cold-start figure from its own bench. The drift at
typical (1.8 V peak, 0 to 70 C) is 11.1 mV. The trip sigma comes from 30
mismatch samples at each temperature. The ZCD rows are budgeted at slow,
0 C only.

The closed loop regulates inside the window at every corner and amplitude,
with the mismatch spread too, and meets 40 % efficiency at both amplitudes,
also at fast, 0 C, 3.0 V peak once VRECT has settled (row
efficiency_settled). From VRECT and VOUT at 0 V it reaches 0.84 V within 83 us
at every corner: a cross-coupled start pair charges VRECT until the
comparators can drive the switches, and then leaves the path. The open rows
are the wells' forward bias during that start (0.33 to 0.42 V against 0.3 V),
the capacitors' net current over the loop's short window, and the model and
the flow, which are not built yet. The ZCD no longer releases within the LS
turn-on, but at VRECT 2.75 to 2.9 V its release still lies between 18.6 ns
early (fast, 70 C) and 11.9 ns late (slow, 0 C) of zero current in the buck
bench (schematic, design notes 'ZCD release at the LS turn-on'), against a
budget of ±5 ns that holds at 1.55 V; the gate stress at fast, 0 C, 3.0 V
peak (3.28 V) comes from those early releases, with 20 mV of margin. In that
CI run two runs went over the plan's CPU cap a run: the loop at fast, 0 C,
3.0 V peak (731 CPU-s against 720) and the efficiency_settled case (1312
CPU-s for 60.6 us); the loop bench's 16 runs took 130 of its 180 CPU-minutes.
The design notes record each failure met so far with its cause and fix.

## Use

You need the tools of the chip machine on PATH (ngspice 45, Verilator,
Yosys, Icarus Verilog, KLayout, Magic), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
NumPy and pytest, and the sign-off command `signoff`. The project signs off
with `signoff` alone: its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list in
`signoff/pending`.

The benches share one set of simulation settings: gear integration at
reltol 1e-3, a maximum step of 0.5 ns wherever the rectifier or the buck
switches, 10 fF on every net, and 1 pF from each coil terminal to VSS for the
bond pads. The design notes give the reasons and what the settings cost.

| command | what it does |
|---|---|
| `make typ` | the closed loop at the typical corner, 27 C, with its results table; it passes when every row is measured and each missed row is on the pending list |
| `make test` | builds the logic and the core layout, runs the unit tests, then `signoff run` on each configuration |
| `make corners SEED=7` | every transistor bench at the slow and fast corners, mismatch seed 7 |
| `make crossings` | each block bench at the crossed corners and each self-biased block's start-up, with both tables (`BENCHES="cgcomp buck"` reruns some) |
| `make rectstart` | the rectifier alone from VRECT = 0 for 150 us at the crossed corners (1.8 V peak) and at slow for 2.2 and 3.0 V peak, with VRECT at 40, 90 and 150 us |
| `make testmode CORNER=slow` | the test-mode trip at one corner |
| `make sweeps` | the gm/ID tables in build/sweeps |
| `make logic` | the logic's self-checking bench and reset test in Icarus |
| `make layout` | the core's GDS, its picture and its extracted netlist |
| `make model`, `make datasheet` | not built yet; they exit non-zero |

## Ports

| pin | type | range | function |
|---|---|---|---|
| COILP, COILN | analog in | ±3.0 V differential | coil terminals, with 127 pF across them on the board |
| VRECT | analog | 0 to 3.0 V | rectifier output, 200 nF to VSS |
| LX | analog | from a body-diode drop below VSS to a body-diode drop above VRECT | switch node, 4.7 uH to VOUT |
| VOUT | supply | 1.0 V | regulated rail, 100 nF to VSS |
| VSS | ground | | substrate and return |
| PH1 | digital in | 0 to 1.2 V | on-phase, high for 100 ns of each 1 us |
| PH2 | digital in | 0 to 1.2 V | latch clock and low-side window, rising 10 ns after PH1 falls and falling 110 ns before PH1 rises, as in every bench but one efficiency case. A PH2 that falls only 10 ns before PH1 rises fails, because every cycle then delivers. The VOUT figures hold for this PH2. |
| TEST | digital in | VOUT level | holds both switches open |
| TRIP | digital out | VOUT level | decision registered at PH1 rise, low while TEST is low |

## Core layout

The core (set-point and latch) is the drawn block. `layout/core.py` places
the kit's PCells from SG13_dev one at a time and draws every wire as a
straight track. The pair's 28 units stand in four rows (three M1 units, the
M2 unit, three M1 units, with a dummy at each end), so the four M2 units share
the centroid of the M1 units. The alpha-leg diode's 480 fingers lie in four
blocks of mirrored five-finger rows, two below and two above the pair on the
same centre line. The 16 rhigh segments of R2, R1 and the xi resistance stand
side by side, interleaved, with a dummy at each end. The latch sits under the
resistors' ALPHA and XI ends with its input pair placed as A X X A, and its
cross-coupled nodes run on matched tracks next to the devices.

| port | layer | function |
|---|---|---|
| VOUT | Metal2 label | supply, 1.0 V, and the pMOS well |
| VSS | Metal2 label | ground and substrate |
| PH2 | Metal2 label | clock, the latch evaluates while it is low |
| ABOVE | Metal2 label | decision, high when VOUT is above the set-point |

![Core layout](doc/core.png)

*Core layout, 125 x 292 um, drawn by `layout/core.py` and pictured by
`layout/render.py` through `make layout`.*

`make layout` writes `build/gds/core.gds`, `doc/core.png` and
`build/extracted/core.spice`. Magic writes each finger as a transistor of its
own, so the make target folds parallel fingers of one size into one instance
with ng, as the schematic has them, and drops dummies shorted on all three
terminals. `signoff run signoff/core.toml` checks DRC and LVS, holds that
netlist against the schematic and Magic's capacitance, and runs the setpoint
bench on it. It also plants two faults: R1 one segment short in netlist and
drawing alike (caught by core_trip) and pair strips one unit short in the
drawing (caught by LVS).

| check (`signoff run signoff/core.toml`, CI run of revision d8a7232) | result |
|---|---|
| DRC, kit deck | no violation |
| LVS | 71 devices (parallel fingers merged) and 4 ports match |
| wiring capacitance, Magic | 2754 fF |
| planted faults | 2 of 2 caught |

| trip, setpoint bench, no mismatch | schematic 0 / 70 C | extracted 0 / 70 C |
|---|---|---|
| tt | 1.005 / 1.015 V | 1.005 / 1.015 V |
| slow | 1.028 / 1.052 V | 1.030 / 1.053 V |
| fast | 0.966 / 0.952 V | 0.967 / 0.952 V |

The extracted trips come from that CI run, the schematic trips from
`signoff sim signoff/core.toml setpoint --schematic` on the same bench with
its search started at 0.75 V (a 2 mV bracket, 2.5 mV now). The two agree
within 2 mV. The bench reads the latch's decision 90 ns after PH2 falls; read
at 60 ns, as before, the slower extracted latch made the trips differ by up
to 40 mV at ss with bcs rhigh. An earlier drawing with about 59 fF on each of
the latch's cross-coupled nodes moved the trip up by as much as 82 mV at
slow, 70 C.

## Files

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the top levels `analog` and `postcoilregulator` |
| `rtl/` | `control.sv` and its cosimulation wrapper |
| `benches/` | ngspice decks, one a bench |
| `scripts/` | builds, bench drivers and make targets |
| `postcoil/` | measurement code |
| `tests/` | unit tests, their cases in `tests/cases/`, the logic benches in `tests/logic/` |
| `layout/` | the core's layout script and its picture script |
| `signoff/` | the locked limits, the two configurations (regulator and drawn core) and the pending list |
| `crossings/` | the configuration of the crossed corners and start-up corners, outside the sign-off |
| `doc/` | design review, design notes and the core's picture |
