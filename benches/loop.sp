* Closed-loop bench

.include ../ip/analog.sp
.include ../build/logic/control.sp

* Coil: source through 1 ohm, board tank across the terminals
vcoil srcp srcn SIN(0 {coil_peak} 10MEG)
rsource srcp coilp 1
vsense srcn coiln 0
rfloat srcn 0 10MEG
lcoil coilp tank 2u
rcoil tank coiln 0.5
ctank coilp coiln 127p

* Phases through 100 ohm
vph1 ph1s 0 PULSE(0 {vdd} 0 2n 2n 98n 1u)
rph1 ph1s ph1 100
vph2 ph2s 0 PULSE(0 {vdd} 110n 2n 2n 778n 1u)
rph2 ph2s ph2 100
vtest tests 0 0
rtest tests test 100

* Board parts
crect vrect 0 200n IC={vrect_start}
lbuck lx lbuck 4.7u
rbuck lbuck vout 1.48
cout vout 0 100n IC={vout_start}
iload vout 0 {load_ma * 1m}

xdut coilp coiln vrect lx vout 0 ph1 ph2 skip above analog
xcontrol above ph1 test skip trip vout 0 control

* Looser step control: the rectifier alone needs over 2000 time points a
* microsecond at reltol=1e-4, and the loop runs for tens of microseconds
.option reltol=1e-3 trtol=30

.control
set num_threads=1
save v(vout) v(vrect) v(coilp) v(coiln) i(vsense) v(lx) v(xdut.xbuck.hsg) v(xdut.xbuck.lsg) v(ph1) v(xdut.xrect.gate_p) v(xdut.xrect.gate_n)
tran 10n $TSTOP uic
wrdata $WAVES v(vout) v(vrect) v(coilp) v(coiln) i(vsense) v(lx) v(xdut.xbuck.hsg) v(xdut.xbuck.lsg) v(ph1) v(xdut.xrect.gate_p) v(xdut.xrect.gate_n)
.endc
.end
