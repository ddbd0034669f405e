* Control current bench

.include ../ip/core.sp
.include ../build/logic/control.sp

* VOUT from a source, clock running
vout vouts 0 {vrail}
rout vouts vout 1
vph1 ph1s 0 PULSE(0 {vdd} 0 2n 2n 98n 1u)
rph1 ph1s ph1 100
vph2 ph2s 0 PULSE(0 {vdd} 110n 2n 2n 778n 1u)
rph2 ph2s ph2 100
vtest tests 0 0
rtest tests test 100

xcore vout ph2 above 0 core
xcontrol above ph1 test skip trip vout 0 control

* Next stage: the SKIP level shifter input, as a gate load
xload ldo skip 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save i(vout) v(above) v(skip)
tran 5n 12u
meas tran iq avg i(vout) from=2u to=12u
let control_ua = -iq * 1e6
echo "control_ua = $&control_ua"

* Report the run
let run_end = time[length(time) - 1] * 1e6
echo "run: simulated $&run_end us"
rusage all
.endc
.end
