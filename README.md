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

This first cut is simulated on schematics only (no block is drawn yet). The
figures below come from one `signoff run signoff/postcoilregulator.toml` of this
revision in a fresh clone (`.ci/run`), at the corners tt (27 C), slow (ss, 0 C)
and fast (ff, 70 C) unless a row names another temperature. A row without a
figure did not produce one in that run, and the reason is in
`signoff/pending`.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| rect_ratio, VRECT/peak at 2.0 V, 0.5 mA | ≥ 0.80 | 0.914 | 0.910 | 0.912 | rectifier bench, schematic |
| control_current from VOUT | ≤ 2 uA | 1.40 uA | | | control bench, schematic |
| trip_sigma, 30 samples at 0 / 70 C | ≤ 53.3 mV (stretch) | 34.6 / 32.1 mV | | | setpoint bench, schematic |
| logic_bench, logic_reset | 0 | 0, 0 | | | Icarus benches, RTL |
| mean VOUT, 1.8 V peak, 0.5 mA, 0 / 70 C | 0.84 to 1.16 V | | 1.111 / 1.110 V, not settled | | loop bench, schematic |
| efficiency, 1.8 V peak, 0 / 70 C | ≥ 40 % | | 53.7 / 52.7 %, not settled | | loop bench, schematic |
| ripple, 1.8 V peak, 0 / 70 C | (3.0 V row: ≤ 80 mV) | | 9.1 / 11.3 mV | | loop bench, schematic |
| mean VOUT, 2.2 V peak, 1 mA (deliver) | 0.84 to 1.16 V | stopped | 1.103 V, not settled | stopped | loop bench, schematic |
| deliver_tt, 3.0 V peak and test-mode rows | | stopped | stopped | stopped | loop bench: 'timestep too small' |
| startup_time, cold_start | ≤ 150 us | stopped | start-up stopped, cold start not reached in 60 us | stopped | start-up and cold-start benches |

The set-point's trip (setpoint bench without mismatch, schematic) is 1.008 V at
tt, 1.128 V at ss, 0 C and 0.843 V at ff, 70 C. No run of the whole
loop has yet reached its end at typical, so the main row deliver_tt is not met.
A run of an earlier revision of the rectifier and buck (outside sign-off, tt,
2.2 V peak, 1 mA) held VOUT between 0.99 and 1.01 V, delivering two cycles in
three, for the 15.8 us it lasted. The design notes list the open problems.

## Use

You need the tools of the chip machine on PATH (ngspice 45, Verilator,
Yosys, Icarus Verilog), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
NumPy and pytest, and the sign-off command `signoff`. The project signs off
with `signoff` alone: its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list in
`signoff/pending`.

| command | what it does |
|---|---|
| `make typ` | the closed loop at the typical corner, with its results table |
| `make test` | builds the logic, runs the unit tests, then `signoff run` on each configuration |
| `make corners SEED=7` | every transistor bench at the slow and fast corners, mismatch seed 7 |
| `make testmode CORNER=slow` | the test-mode trip at one corner |
| `make sweeps` | the gm/ID tables in build/sweeps |
| `make logic` | the logic's self-checking bench and reset test in Icarus |
| `make layout`, `make model`, `make datasheet` | not built yet; they exit non-zero |

## Ports

| pin | type | range | function |
|---|---|---|---|
| COILP, COILN | analog in | ±3.0 V differential | coil terminals, with 127 pF across them on the board |
| VRECT | analog | 0 to 3.0 V | rectifier output, 200 nF to VSS |
| LX | analog | about −0.1 V to VRECT + 0.1 V | switch node, 4.7 uH to VOUT |
| VOUT | supply | 1.0 V | regulated rail, 100 nF to VSS |
| VSS | ground | | substrate and return |
| PH1, PH2 | digital in | 0 to 1.2 V | on-phase and low-side window, 1 MHz |
| TEST | digital in | VOUT level | holds both switches open |
| TRIP | digital out | VOUT level | decision registered at PH1 rise, low while TEST is low |

## Files

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the top levels `analog` and `postcoilregulator` |
| `rtl/` | `control.sv` and its cosimulation wrapper |
| `benches/` | ngspice decks, one a bench |
| `scripts/` | builds, bench drivers and make targets |
| `postcoil/` | measurement code |
| `tests/` | unit tests, their cases in `tests/cases/`, the logic benches in `tests/logic/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review and design notes |
