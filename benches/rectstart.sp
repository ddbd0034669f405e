rectifier start bench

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

* Start from 0 V with the buck idle
xrect coilp coiln vrect 0 rectifier
Creservoir vrect 0 200n
Iidle vrect 0 {idle_ua * 1u}
.ic v(vrect)=0

.control
set num_threads=1
save vrect coilp coiln xrect.well_p xrect.well_n xrect.middle_p xrect.middle_n
op

* Run until VRECT passes its finish level
* Hold the step at 0.5 ns: larger steps make the rectifier miss half cycles.
stop when v(vrect) > $FINISH
tran 0.5n $TSTOP 0 0.5n

* Keep VRECT at the sample times and at the end
let vrect_end = v(vrect)[length(time) - 1]
echo "vrect_end_v = $&vrect_end"
if $FULL = 1
  meas tran vrect_40us find v(vrect) at=40u
  meas tran vrect_90us find v(vrect) at=90u
  meas tran vrect_150us find v(vrect) at=150u
end

* Time the finish level, 1 s when never reached
let late = (v(vrect) lt $FINISH)
let reached = vecmin(time + late)*1e6
echo "finish_us = $&reached"

* Find the largest forward bias of a switch well
let high_p = v(coilp)*(v(coilp) gt v(vrect)) + v(vrect)*(v(coilp) le v(vrect))
let high_n = v(coiln)*(v(coiln) gt v(vrect)) + v(vrect)*(v(coiln) le v(vrect))
let forward_p = high_p - v(xrect.well_p)
let forward_n = high_n - v(xrect.well_n)
let forward = vecmax(forward_p)
let forward_other = vecmax(forward_n)
if forward_other > forward
  let forward = forward_other
end

* Take the start pair's middle nodes too, which sit in the same wells
let middle_p = v(xrect.middle_p) - v(xrect.well_p)
let middle_n = v(xrect.middle_n) - v(xrect.well_n)
let forward_other = vecmax(middle_p)
if forward_other > forward
  let forward = forward_other
end
let forward_other = vecmax(middle_n)
if forward_other > forward
  let forward = forward_other
end
echo "well_forward_v = $&forward"

* Repeat it from the second coil period on
* The wells start at 0 V, and on the first rising edge only their junctions and
* capacitances lift them, so that edge is kept apart.
meas tran late_p max forward_p from=0.1u
meas tran late_n max forward_n from=0.1u
meas tran late_middle_p max middle_p from=0.1u
meas tran late_middle_n max middle_n from=0.1u
let late = late_p
if late_n > late
  let late = late_n
end
if late_middle_p > late
  let late = late_middle_p
end
if late_middle_n > late
  let late = late_middle_n
end
echo "well_forward_late_v = $&late"

* Report the run
let run_end = time[length(time) - 1] * 1e6
echo "run: simulated $&run_end us"
rusage all
.endc
.end
