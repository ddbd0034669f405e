power gate drivers into the power switches

* VRECT from a source, up at 50 ns
vsupply vrect 0 PWL(0 0 50n {vrect})

* inputs at the VRECT level with 1 ns edges: HS on from 300 to 400 ns, LS on from 405 to 440 ns
vhsin hsin 0 PWL(0 0 50n {vrect} 300n {vrect} 301n 0 400n 0 401n {vrect})
vlsen lsen 0 PWL(0 0 405n 0 406n {vrect} 440n {vrect} 441n 0)

xdrvh hsin hsg vrect 0 driver
xdrvl lsen lsg vrect 0 driver
* damping switch held off (DEN low)
xpwr hsg lsg 0 vrect lx vout 0 powerstage

* board inductor into VOUT held at the rail
lbuck lx lbuck 4.7u
rbuck lbuck vout 1.48
vout vout 0 {vrail}

.control
set num_threads=1
save v(vrect) v(hsin) v(lsen) v(hsg) v(lsg) v(lx)
tran 0.1n 500n 0 0.1n uic

* edges from 10 to 90 % of VRECT
meas tran rail find v(vrect) at=290n
let low = 0.1*rail
let middle = 0.5*rail
let high = 0.9*rail
meas tran hs_fall_start when v(hsg)=$&high fall=1 td=300n
meas tran hs_fall_end when v(hsg)=$&low fall=1 td=300n
meas tran hs_rise_start when v(hsg)=$&low rise=1 td=400n
meas tran hs_rise_end when v(hsg)=$&high rise=1 td=400n
meas tran ls_rise_start when v(lsg)=$&low rise=1 td=405n
meas tran ls_rise_end when v(lsg)=$&high rise=1 td=405n
meas tran ls_fall_start when v(lsg)=$&high fall=1 td=440n
meas tran ls_fall_end when v(lsg)=$&low fall=1 td=440n
let hs_fall_ns = (hs_fall_end - hs_fall_start)*1e9
let hs_rise_ns = (hs_rise_end - hs_rise_start)*1e9
let ls_rise_ns = (ls_rise_end - ls_rise_start)*1e9
let ls_fall_ns = (ls_fall_end - ls_fall_start)*1e9
let edge_ns = hs_fall_ns
foreach part hs_rise_ns ls_rise_ns ls_fall_ns
  let edge_ns = (edge_ns + $part + abs(edge_ns - $part))/2
end

* delays from input to output at half of VRECT
meas tran hs_on_delay trig v(hsin) val=$&middle fall=1 td=300n targ v(hsg) val=$&middle fall=1 td=300n
meas tran hs_off_delay trig v(hsin) val=$&middle rise=1 td=400n targ v(hsg) val=$&middle rise=1 td=400n
let hs_on_delay_ns = hs_on_delay*1e9
let hs_off_delay_ns = hs_off_delay*1e9

echo "hs_fall_ns = $&hs_fall_ns"
echo "hs_rise_ns = $&hs_rise_ns"
echo "ls_rise_ns = $&ls_rise_ns"
echo "ls_fall_ns = $&ls_fall_ns"
echo "edge_ns = $&edge_ns"
echo "hs_on_delay_ns = $&hs_on_delay_ns"
echo "hs_off_delay_ns = $&hs_off_delay_ns"

* Report the run
let run_end = time[length(time) - 1] * 1e6
echo "run: simulated $&run_end us"
rusage all
.endc
.end
