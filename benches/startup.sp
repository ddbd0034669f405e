* Start-up bench

.include ../ip/postcoilregulator.sp
.include ../build/logic/control.sp

* Coil: source through 1 ohm, board tank across the terminals
vcoil srcp srcn SIN(0 {coil_peak} 10MEG)
rsource srcp coilp 1
rfloat srcn 0 10MEG
lcoil coilp tank 2u
rcoil tank srcn 0.5
ctank coilp srcn 127p

* Phases start at 10 us, after VRECT has settled unloaded
vph1 ph1s 0 PULSE(0 {vdd} 10u 2n 2n 98n 1u)
rph1 ph1s ph1 100
vph2 ph2s 0 PULSE(0 {vdd} 10.11u 2n 2n 778n 1u)
rph2 ph2s ph2 100
vtest tests 0 0
rtest tests test 100

* Board parts, 2 kohm load
crect vrect 0 200n IC={0.95 * coil_peak}
lbuck lx lbuck 4.7u
rbuck lbuck vout 1.48
cout vout 0 100n IC=0
rload vout 0 2k

xdut coilp srcn vrect lx vout 0 ph1 ph2 test trip postcoilregulator

* Looser step control: the rectifier alone needs over 2000 time points a
* microsecond at reltol=1e-4
.option reltol=1e-3 trtol=30

.control
set num_threads=1
save v(vout) v(vrect) v(xdut.above)

* Stop at the first skip decision, then run 5 us more for the overshoot
stop when v(xdut.above) > 0.4
tran 10n 60u uic
let tfirst = time[length(time) - 1]
let tend = tfirst + 5u
set tend = "$&tend"
delete all
stop when time > $tend
resume

meas tran vrect_unloaded_v find v(vrect) at=10u
meas tran tcross when v(vout)=0.84 rise=1
meas tran vout_peak_v max v(vout)
let startup_us = (tcross - 10u) * 1e6
echo "startup_us = $&startup_us"
echo "vout_peak_v = $&vout_peak_v"
echo "vrect_unloaded_v = $&vrect_unloaded_v"
.endc
.end
