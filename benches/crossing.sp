* Set-point static crossing

.include ../ip/core.sp

vout vout 0 1.0
xsetpoint vout alpha xi 0 setpoint

.control
set num_threads=1
dc vout 0.6 1.4 5m
meas dc crossing when v(xi)=v(alpha)
echo "crossing_v = $&crossing"
.endc
.end
