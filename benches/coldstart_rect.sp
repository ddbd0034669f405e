rectifier cold start bench

.include ../ip/rectifier.sp

* Drive the coil with the board tank
Vcoil srcp srcn SIN(0 {coil_peak} 10MEG)
Rdc srcn 0 10MEG
Rsource srcp coilp 1
Vreturn srcn coiln 0
Ltank coilp tank 2u
Rtank tank coiln 0.5
Ctank coilp coiln 127p

* Pads: 1 pF from each coil terminal to VSS
* They set the coil's common mode, which the rectifier alone leaves floating
* between its conduction edges.
Cpadp coilp 0 1p
Cpadn coiln 0 1p

* Load the rectifier once VRECT passes 1 V
xrect coilp coiln vrect 0 rectifier
Creservoir vrect 0 200n
Bload vrect 0 I=0.5m*0.5*(1+tanh(50*(v(vrect)-1)))
.ic v(vrect)=0
Vpeak_ref peak_ref 0 {coil_peak}

.control
set num_threads=1
save vrect peak_ref coilp coiln @n.xrect.xswitch_p.nsg13_hv_pmos[ids] @n.xrect.xswitch_n.nsg13_hv_pmos[ids]
save @n.xrect.xswitch_p_b.nsg13_hv_pmos[ids] @n.xrect.xswitch_n_b.nsg13_hv_pmos[ids]
op
let level = 0.86*v(peak_ref)
let stop_level = level + 0.02
set target = "$&level"
set finish = "$&stop_level"

* Run until VRECT is just past the target, at most 150 us
stop when v(vrect) > $finish
tran 1n 150u
let target = $target

* Time VRECT to 0.86 of the coil peak, 1 s when never reached
let late = (v(vrect) lt target)
let up = vecmin(time + late)*1e6
echo "vrect_up_us = $&up"

* Time the lower levels and keep the last VRECT, for runs that stop short of the target
let late_1v0 = (v(vrect) lt 1.0)
let late_1v4 = (v(vrect) lt 1.4)
let up_1v0 = vecmin(time + late_1v0)*1e6
let up_1v4 = vecmin(time + late_1v4)*1e6
let vrect_end = v(vrect)[length(time) - 1]
echo "vrect_1v0_us = $&up_1v0"
echo "vrect_1v4_us = $&up_1v4"
echo "vrect_end_v = $&vrect_end"

* Split the switch currents, positive from the coil into VRECT
* The model reports the channel current unsigned, so it takes the sign of the drop.
* Both parts of a side share their drain and source, so their currents add.
let ids_p = @n.xrect.xswitch_p.nsg13_hv_pmos[ids] + @n.xrect.xswitch_p_b.nsg13_hv_pmos[ids]
let ids_n = @n.xrect.xswitch_n.nsg13_hv_pmos[ids] + @n.xrect.xswitch_n_b.nsg13_hv_pmos[ids]
let into_p = ids_p*(2*(v(coilp) gt v(vrect)) - 1)
let into_n = ids_n*(2*(v(coiln) gt v(vrect)) - 1)
let forward_p = into_p*(into_p gt 0)
let forward_n = into_n*(into_n gt 0)
let reverse_p = -into_p*(into_p lt 0)
let reverse_n = -into_n*(into_n lt 0)

* Take the short current, which one switch passes and the other returns to the coil
let short_pn = forward_p*(forward_p lt reverse_n) + reverse_n*(forward_p ge reverse_n)
let short_np = forward_n*(forward_n lt reverse_p) + reverse_p*(forward_n ge reverse_p)
let short_peak = vecmax(short_pn + short_np)*1e3
let reverse_peak = vecmax(reverse_p + reverse_n)*1e3
let forward_peak = vecmax(forward_p + forward_n)*1e3
echo "short_peak_ma = $&short_peak"
echo "reverse_peak_ma = $&reverse_peak"
echo "forward_peak_ma = $&forward_peak"

* Report the run
let run_end = time[length(time) - 1] * 1e6
echo "run: simulated $&run_end us"
rusage all
.endc
.end
