* Set-point network

* Pair unit: short L keeps the relative VT spread at its smallest
.subckt setpoint_unit d g s b
xm d g s b sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends setpoint_unit

* Eight units in series, common gate
.subckt setpoint_stack d g s b
x1 d g n1 b setpoint_unit
x2 n1 g n2 b setpoint_unit
x3 n2 g n3 b setpoint_unit
x4 n3 g n4 b setpoint_unit
x5 n4 g n5 b setpoint_unit
x6 n5 g n6 b setpoint_unit
x7 n6 g n7 b setpoint_unit
x8 n7 g s b setpoint_unit
.ends setpoint_stack

* Equal rhigh segment, 250 kohm
.subckt setpoint_segment a b bn
xr a b bn rhigh w=0.5u l=85u
.ends setpoint_segment

.subckt setpoint VOUT ALPHA XI VSS

* M2 diode: 24 units, L/W 21
xm2a VOUT VOUT m2a VSS setpoint_stack
xm2b m2a VOUT m2b VSS setpoint_stack
xm2c m2b VOUT mid VSS setpoint_stack

* M1 triode: 48 units, gamma 0.5 so m = 0.42
xm1a mid VOUT m1a VSS setpoint_stack
xm1b m1a VOUT m1b VSS setpoint_stack
xm1c m1b VOUT m1c VSS setpoint_stack
xm1d m1c VOUT m1d VSS setpoint_stack
xm1e m1d VOUT m1e VSS setpoint_stack
xm1f m1e VOUT VSS VSS setpoint_stack

* Alpha-leg diode: subthreshold, so the divider current enters only as a logarithm
xmd VOUT VOUT TOP VSS sg13_lv_nmos w=37u l=0.13u ng=1 as=12.6p ad=12.6p ps=74.7u pd=74.7u

* R2, 12 segments
xr2a TOP r2a VSS setpoint_segment
xr2b r2a r2b VSS setpoint_segment
xr2c r2b r2c VSS setpoint_segment
xr2d r2c r2d VSS setpoint_segment
xr2e r2d r2e VSS setpoint_segment
xr2f r2e r2f VSS setpoint_segment
xr2g r2f r2g VSS setpoint_segment
xr2h r2g r2h VSS setpoint_segment
xr2i r2h r2i VSS setpoint_segment
xr2j r2i r2j VSS setpoint_segment
xr2k r2j r2k VSS setpoint_segment
xr2l r2k ALPHA VSS setpoint_segment

* R1, 4 segments
xr1a ALPHA r1a VSS setpoint_segment
xr1b r1a r1b VSS setpoint_segment
xr1c r1b r1c VSS setpoint_segment
xr1d r1c VSS VSS setpoint_segment

* Xi source resistance equal to the divider's, so latch kickback moves both inputs alike
xrxa mid rxa VSS setpoint_segment
xrxb rxa rxb VSS setpoint_segment
xrxc rxb XI VSS setpoint_segment

* Filters: 0.5 pF each, about 400 ns
xca ALPHA VSS cap_cmim w=18u l=18u
xcx XI VSS cap_cmim w=18u l=18u

.ends setpoint
