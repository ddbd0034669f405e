* Closed-loop bench

.include ../ip/analog.sp
.include ../build/logic/control.sp

* Coil: source through 1 ohm, board tank across the terminals
* The coil starts at its steady current (peak over 125.66 ohm, its reactance at
* 10 MHz), so no decaying DC term enters the input power.
vcoil srcp srcn SIN(0 {coil_peak} 10MEG)
rsource srcp coilp 1
vsense srcn coiln 0
rfloat srcn 0 10MEG
lcoil coilp tank 2u IC={-coil_peak / 125.66}
rcoil tank coiln 0.5
ctank coilp coiln 127p

* Pads: 1 pF from each coil terminal to VSS
* They set the coil's common mode, which the rectifier alone leaves floating
* between its conduction edges.
cpadp coilp 0 1p
cpadn coiln 0 1p

* Phases through 100 ohm
* PH2 is high from 110 to 890 ns unless a row sets its high time.
vph1 ph1s 0 PULSE(0 {vdd} 0 2n 2n 98n 1u)
rph1 ph1s ph1 100
vph2 ph2s 0 PULSE(0 {vdd} 110n 2n 2n {ph2_high - 2n} 1u)
rph2 ph2s ph2 100
vtest tests 0 0
rtest tests test 100

* Board parts
crect vrect 0 200n IC=0
lbuck lx lbuck 4.7u
rbuck lbuck vout 1.48
cout vout 0 100n IC=0
iload vout 0 {load_ma * 1m}

* Precharge both capacitors in the first 50 ns
* A start from capacitor IC values alone leaves every inner node at 0 V against
* the full rails, and PSP103 then fails on the first time step.
iprecharge_rect 0 vrect PWL(0 0 1n {200n * vrect_start / 49n} 49n {200n * vrect_start / 49n} 50n 0)
iprecharge_out 0 vout PWL(0 0 1n {100n * vout_start / 49n} 49n {100n * vout_start / 49n} 50n 0)

xdut coilp coiln vrect lx vout 0 ph1 ph2 skip above analog
xcontrol above ph1 test skip trip vout 0 control

.control
set num_threads=1
set numdgt=15
save v(vout) v(vrect) v(coilp) v(coiln) i(vsense) v(lx) v(xdut.xbuck.hsg) v(xdut.xbuck.lsg) v(ph1) v(xdut.xrect.gate_p) v(xdut.xrect.gate_n)
+ v(xdut.xbuck.xpwr.dmp) v(xdut.xbuck.xpwr.dmpb) v(xdut.xrect.gate_p_b) v(xdut.xrect.gate_n_b)

* Hold the step at 0.5 ns: larger steps let PSP103 iterates run away on latch nodes
* The bench script resumes the run until it holds two whole pulse periods.
stop when time > $FIRST
tran 0.5n $TSTOP 0 0.5n uic
.endc
.end
