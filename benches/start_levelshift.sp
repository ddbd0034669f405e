level shifter start from an unpowered VRECT

* VRECT ramps from 0 V over 40 us, about as fast as in a cold start
vrect vrs 0 PWL(0 0 40u {vrect})

* inputs: low, SKIP level less 40 mV, phase level
vlow ins_low 0 0
rlow ins_low in_low 100
vhigh ins_high 0 {vrail-0.04}
rhigh ins_high in_high 100
vphase ins_phase 0 {vdd}
rphase ins_phase in_phase 100

xlow in_low p_low pb_low vrs 0 levelshift
xhigh in_high p_high pb_high vrs 0 levelshift
xphase in_phase p_phase pb_phase vrs 0 levelshift

* next stage: one gate input each
xload_low ldo_low p_low 0 0 sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload_high ldo_high p_high 0 0 sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload_phase ldo_phase p_phase 0 0 sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.control
set num_threads=1
save v(vrs) v(p_low) v(p_high) v(p_phase) v(xlow.vl) i(vrect)
tran 2n 50u 0 2n uic

* local rail at the end, and VRECT where it reaches 90 % of that
meas tran vl_end find v(xlow.vl) at=50u
let vl_90 = 0.9*vl_end
meas tran t_vl when v(xlow.vl)=$&vl_90 cross=last
meas tran rail_vrect find v(vrs) at=$&t_vl

* last wrong output level against half of VRECT, and VRECT at that moment
let wrong_low = time*(v(p_low) gt 0.5*v(vrs))
let wrong_high = time*(v(p_high) lt 0.5*v(vrs))
let wrong_phase = time*(v(p_phase) lt 0.5*v(vrs))
let t_low = vecmax(wrong_low)
let t_high = vecmax(wrong_high)
let t_phase = vecmax(wrong_phase)
let right_low_v = 0
let right_high_v = 0
let right_phase_v = 0
if t_low > 0
  meas tran right_low_v find v(vrs) at=$&t_low
end
if t_high > 0
  meas tran right_high_v find v(vrs) at=$&t_high
end
if t_phase > 0
  meas tran right_phase_v find v(vrs) at=$&t_phase
end

* wrong high output with the input low, once VRECT passes 0.5 V
let powered = v(vrs) gt 0.5
let wrong_powered = time*powered*(v(p_low) gt 0.5*v(vrs))
let wrong_low_us = vecmax(wrong_powered)*1e6

* static current of the three at the end
meas tran istatic avg i(vrect) from=48u to=50u
let static_ua = -istatic*1e6/3
meas tran p_low_end find v(p_low) at=50u
meas tran p_high_end find v(p_high) at=50u
meas tran p_phase_end find v(p_phase) at=50u
meas tran vrs_end find v(vrs) at=50u

let right_low_us = t_low*1e6
echo "ls_rail_v = $&vl_end"
echo "ls_rail_from_v = $&rail_vrect"
echo "ls_right_low_us = $&right_low_us"
echo "ls_right_low_from_v = $&right_low_v"
echo "ls_right_high_from_v = $&right_high_v"
echo "ls_right_phase_from_v = $&right_phase_v"
echo "ls_static_ua = $&static_ua"
if wrong_low_us > 0
  echo "warning: with its input low the shifter reads high until $&wrong_low_us us (VRECT $&right_low_v V)"
end
if p_low_end > 0.5*vrs_end
  echo "failure: level shifter with its input low ends high"
end
if p_high_end < 0.5*vrs_end
  echo "failure: level shifter with its input at the SKIP level ends low"
end
if p_phase_end < 0.5*vrs_end
  echo "failure: level shifter with its input at the phase level ends low"
end

* Report the run
let run_end = time[length(time) - 1] * 1e6
echo "run: simulated $&run_end us"
rusage all
.endc
.end
