cgcomp start from an unpowered VRECT

* VRECT ramps from 0 V over 20 us with COIL held at it, then COIL swings
* from 22 us as in the cgcomp bench
Vrect vrect 0 PWL(0 0 20u {vrect})
Vsupply vrect supply 0
Vground ground 0 0
Bcoil wave 0 V=time < 22u ? v(vrect) : max(0, {vrect/0.88}*sin(2*pi*10e6*time))
Rcoil wave coil 20

xcomp coil supply gate gate_b ground cgcomp

* both parts of one rectifier switch and the well switches
xswitch coil gate vrect well sg13_hv_pmos w=300u l=0.5u ng=30 as=60p ad=57p ps=332u pd=311.4u
xswitch_b coil gate_b vrect well sg13_hv_pmos w=360u l=0.5u ng=36 as=71.4p ad=68.4p ps=394.28u pd=373.68u
xwell_c well vrect coil well sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwell_r well coil vrect well sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1
save v(vrect) v(coil) v(gate) i(Vground)

* Hold the step at 0.5 ns: the switch runs from 22 us
tran 0.5n 22.5u 0 0.5n uic

* tail while COIL sits at VRECT, and VRECT where it reaches 90 % of that
meas tran tail_avg avg i(Vground) from=21u to=22u
let tail_ua = tail_avg*1e6
let tail_90 = 0.9*tail_avg
meas tran t_tail when i(Vground)=$&tail_90 rise=1
meas tran tail_vrect find v(vrect) at=$&t_tail

* switch pulses over the last three coil periods: gate below half of VRECT
let low_gate = v(gate) lt 0.5*v(vrect)
meas tran on_time integ low_gate from=22.2u to=22.5u
let on_ns = on_time*1e9/3
meas tran gate_high find v(gate) at=22.46u

echo "cg_tail_ua = $&tail_ua"
echo "cg_tail_from_v = $&tail_vrect"
echo "cg_on_ns = $&on_ns"
if tail_ua < 0.1
  echo "failure: cgcomp bias did not start"
end
if on_ns < 5
  echo "failure: cgcomp does not turn the switch on"
end
if on_ns > 45
  echo "failure: cgcomp holds the switch on"
end

* Report the run
let run_end = time[length(time) - 1] * 1e6
echo "run: simulated $&run_end us"
rusage all
.endc
.end
