level shifter into the cycle gate
* The input high level sits 40 mV below the lower of the phase level and the VOUT rail:
* 0.80 V at the slow corner.

* supplies, the shifter on its own source
* Ramp both from 0 V and start the input once the local rail is up. An operating
* point at the full rail ends in a NaN on the local rail (PSP103 has no Newton limiting).
VLS VRS 0 PWL(0 0 50n {vrect})
VGATE VRG 0 PWL(0 0 50n {vrect})

* input from the core domain through 100 ohm
VIN INS 0 PULSE(0 {min(vdd, vrail)-0.04} 8.1u 2n 2n 400n 1u)
RIN INS IN 100

XLS IN P1 P1B VRS 0 levelshift

* next stage: the cycle gate with its other inputs idle
VP2 P2 0 0
VS S 0 0
VSB SB 0 {vrect}
VHSG HSG 0 {vrect}
VZ Z 0 0
XGATE P1 P2 S SB HSG Z HSIN LSEN ZEN DEN VRG 0 gate

.control
set num_threads=1
save v(IN) v(P1) i(VLS)
tran 0.02n 9u 7.9u 0.5n uic

* delays from input to shifted output, both edges
meas tran vhalf_in max v(IN) from=8.3u to=8.4u
meas tran vhalf_out max v(P1) from=8.3u to=8.4u
let in_mid = vhalf_in/2
let out_mid = vhalf_out/2
meas tran trise trig v(IN) val=$&in_mid rise=1 targ v(P1) val=$&out_mid rise=1
meas tran tfall trig v(IN) val=$&in_mid fall=1 targ v(P1) val=$&out_mid fall=1
let delay_rise_ns = trise*1e9
let delay_fall_ns = tfall*1e9
let delay_ns = (delay_rise_ns + delay_fall_ns + abs(delay_rise_ns - delay_fall_ns))/2

* static current in both states, after the edges have settled
meas tran ihigh avg i(VLS) from=8.4u to=8.5u
meas tran ilow avg i(VLS) from=8.8u to=9u
let static_high = -ihigh*1e6
let static_low = -ilow*1e6
let static_ua = (static_high + static_low + abs(static_high - static_low))/2

echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "static_high_ua = $&static_high"
echo "static_low_ua = $&static_low"
echo "static_ua = $&static_ua"

* Report the run
let run_end = time[length(time) - 1] * 1e6
echo "run: simulated $&run_end us"
rusage all
.endc
.end
