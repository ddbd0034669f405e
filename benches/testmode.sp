* Test-mode trip bench

.include ../ip/postcoilregulator.sp
.include ../build/logic/control.sp

* Coil at rest during the ramp: TEST holds both switches open and VRECT
* holds on its capacitor, so the field does not enter the trip
vcoil srcp srcn 0
rsource srcp coilp 1
rfloat srcn 0 10MEG
lcoil coilp tank 2u
rcoil tank srcn 0.5
ctank coilp srcn 127p

* Pads: 1 pF from each coil terminal to VSS
* They set the coil's common mode, which the rectifier alone leaves floating
* between its conduction edges.
cpadp coilp 0 1p
cpadn srcn 0 1p

* Phases, TEST high through 100 ohm
vph1 ph1s 0 PULSE(0 {vdd} 0 2n 2n 98n 1u)
rph1 ph1s ph1 100
vph2 ph2s 0 PULSE(0 {vdd} 110n 2n 2n 778n 1u)
rph2 ph2s ph2 100
vtest tests 0 PWL(0 0 0.5u 0 0.502u {vrail})
rtest tests test 100

* Tester ramps VOUT from 0.8 to 1.2 V in 100 us
vtester tester 0 PWL(0 0.8 2u 0.8 102u 1.2)
rtester tester vout 10
crect vrect 0 200n IC=0
lbuck lx lbuck 4.7u
rbuck lbuck vout 1.48
cout vout 0 100n IC=0.8
iload vout 0 {load_ma * 1m}

* Precharge VRECT in the first 50 ns
* A start from a capacitor IC alone leaves every inner node at 0 V against the
* full rail, and PSP103 then fails on the first time step.
iprecharge 0 vrect PWL(0 0 1n {200n * vrect_start / 49n} 49n {200n * vrect_start / 49n} 50n 0)

xdut coilp srcn vrect lx vout 0 ph1 ph2 test trip postcoilregulator

.control
set num_threads=1
set numdgt=15
save v(vout) v(trip) v(ph1) v(lx)
* Neither the rectifier nor the buck switches here, but the latch still
* decides every cycle; at a 5 ns step its flip ran PSP103 to NaN at tt
tran 2n 103u 0 2n uic
wrdata $WAVES v(vout) v(trip) v(ph1) v(lx)

* Report the run
let run_end = time[length(time) - 1] * 1e6
echo "run: simulated $&run_end us"
rusage all
.endc
.end
