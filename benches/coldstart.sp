* Cold-start bench

.include ../ip/postcoilregulator.sp
.include ../build/logic/control.sp

* Coil: source through 1 ohm, board tank across the terminals
vcoil srcp srcn SIN(0 {coil_peak} 10MEG)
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

* Phases
vph1 ph1s 0 PULSE(0 {vdd} 0 2n 2n 98n 1u)
rph1 ph1s ph1 100
vph2 ph2s 0 PULSE(0 {vdd} 110n 2n 2n 778n 1u)
rph2 ph2s ph2 100
vtest tests 0 0
rtest tests test 100

* Board parts from 0 V, 2 kohm load
crect vrect 0 200n IC=0
lbuck lx lbuck 4.7u
rbuck lbuck vout 1.48
cout vout 0 100n IC=0
rload vout 0 2k

xdut coilp srcn vrect lx vout 0 ph1 ph2 test trip postcoilregulator

.control
set num_threads=1
set numdgt=15
save v(vout) v(vrect) v(xdut.above)

* Hold the step at 0.5 ns: larger steps let PSP103 iterates run away on latch nodes
* The bench script resumes the run until 5 us past the first skip decision.
stop when time > $FIRST
tran 0.5n $TSTOP 0 0.5n uic
.endc
.end
