* Set-point network

* Pair unit: 1 um wide to keep mismatch low, 8 um long so that 28 units
* carry about 0.5 uA
.subckt setpoint_unit d g s b
xm d g s b sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends setpoint_unit

* Four units in series, common gate
.subckt setpoint_stack d g s b
x1 d g n1 b setpoint_unit
x2 n1 g n2 b setpoint_unit
x3 n2 g n3 b setpoint_unit
x4 n3 g s b setpoint_unit
.ends setpoint_stack

* Equal rhigh segment, 354 kohm, 1 um wide to keep the ratio spread low
.subckt setpoint_segment a b bn
xr a b bn rhigh w=1u l=250u
.ends setpoint_segment

.subckt setpoint VOUT ALPHA XI VSS

* M2 diode: 4 units
xm2a VOUT VOUT mid VSS setpoint_stack

* M1 triode: 24 units, gamma 1/6
xm1a mid VOUT m1a VSS setpoint_stack
xm1b m1a VOUT m1b VSS setpoint_stack
xm1c m1b VOUT m1c VSS setpoint_stack
xm1d m1c VOUT m1d VSS setpoint_stack
xm1e m1d VOUT m1e VSS setpoint_stack
xm1f m1e VOUT VSS VSS setpoint_stack

* Alpha-leg diode: 480 fingers of 0.3/16 um in four equal instances. Over
* the MOS corners its drop moves about 87 mV and alpha 6/11 of that, as far
* as xi moves, so the pair's threshold cancels. The finger count sets how far
* below threshold it runs, and so the drift with temperature.
xmda VOUT VOUT TOP VSS sg13_lv_nmos w=36u l=16u ng=120 as=6.93p ad=6.84p ps=82.8u pd=81.6u
xmdb VOUT VOUT TOP VSS sg13_lv_nmos w=36u l=16u ng=120 as=6.93p ad=6.84p ps=82.8u pd=81.6u
xmdc VOUT VOUT TOP VSS sg13_lv_nmos w=36u l=16u ng=120 as=6.93p ad=6.84p ps=82.8u pd=81.6u
xmdd VOUT VOUT TOP VSS sg13_lv_nmos w=36u l=16u ng=120 as=6.93p ad=6.84p ps=82.8u pd=81.6u

* R2, 5 segments
xr2a TOP r2a VSS setpoint_segment
xr2b r2a r2b VSS setpoint_segment
xr2c r2b r2c VSS setpoint_segment
xr2d r2c r2d VSS setpoint_segment
xr2e r2d ALPHA VSS setpoint_segment

* R1, 6 segments, so alpha is 6/11 of VOUT less the diode drop
xr1a ALPHA r1a VSS setpoint_segment
xr1b r1a r1b VSS setpoint_segment
xr1c r1b r1c VSS setpoint_segment
xr1d r1c r1d VSS setpoint_segment
xr1e r1d r1e VSS setpoint_segment
xr1f r1e VSS VSS setpoint_segment

* Xi source resistance near the divider's, so latch kickback moves both inputs alike
xrxa mid rxa VSS setpoint_segment
xrxb rxa rxb VSS setpoint_segment
xrxc rxb XI VSS setpoint_segment

* Filters: 0.5 pF each, about 500 ns
xca ALPHA VSS cap_cmim w=18u l=18u
xcx XI VSS cap_cmim w=18u l=18u

.ends setpoint
