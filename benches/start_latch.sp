latch start from an unpowered VOUT

.include ../ip/core.sp

* VOUT ramps from 0 V at 100 mV/us to 0.8 V, then at 10 mV/us to 1.2 V, clock running
vout vos 0 PWL(0 0 8u 0.8 48u 1.2)
rout vos vout 1
vph2 ph2s 0 PULSE({vdd} 0 890n 2n 2n 218n 1u)
rph2 ph2s ph2 100

xcore vout ph2 above 0 core

* next stage: one logic input
xlp ldo above vout vout sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln ldo above 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

.control
set num_threads=1
save v(vout) v(above)

* Cap the step at 10 ns, as in the setpoint bench
tran 20n 48u 0 10n uic

* Read each decision at the end of its evaluation, 60 ns before PH2 rises
* A decision has resolved when ABOVE is within 10 % of a rail.
let cycle = 0
let first_high_v = 0
let resolved_from_v = 0
let low_after_high = 0
let wrong_low_v = 0
let unresolved = 0
while cycle < 46
  let t_read = cycle*1u + 1.95u
  meas tran supply find v(vout) at=$&t_read
  meas tran decision find v(above) at=$&t_read
  let high = decision gt 0.9*supply
  let low = decision lt 0.1*supply
  if (high + low) = 0
    let resolved_from_v = 0
    if supply > 0.5
      let unresolved = unresolved + 1
    end
  else
    if resolved_from_v = 0
      let resolved_from_v = supply
    end
  end
  if high
    if first_high_v = 0
      let first_high_v = supply
    end
    if supply < 0.9
      let wrong_low_v = supply
    end
  end
  if low
    if first_high_v > 0
      let low_after_high = low_after_high + 1
    end
  end
  let cycle = cycle + 1
end

echo "latch_resolved_from_v = $&resolved_from_v"
echo "latch_first_high_v = $&first_high_v"
echo "latch_unresolved_above_half = $&unresolved"
echo "latch_low_after_high = $&low_after_high"
if wrong_low_v > 0
  echo "failure: ABOVE high at VOUT $&wrong_low_v V, below the trip window"
end
if first_high_v = 0
  echo "failure: ABOVE never rose on the ramp"
end
if resolved_from_v = 0
  echo "failure: latch does not resolve"
end

* Report the run
let run_end = time[length(time) - 1] * 1e6
echo "run: simulated $&run_end us"
rusage all
.endc
.end
