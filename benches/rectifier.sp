rectifier bench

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

* Load the rectifier
xrect coilp coiln vrect 0 rectifier
Vcap vrect reservoir 0
Creservoir reservoir 0 200n
Iload vrect 0 {load_ma*1m}
Vload_ref load_ref 0 {load_ma*1m}

* Start VRECT near its settled level
.param start=0.9
.ic v(vrect)={start*coil_peak}

.control
set num_threads=1
save vrect load_ref coilp coiln srcp i(Vcap) i(Ltank)

* Search the start level with no net reservoir current
* Each pass runs 12 coil periods and averages the last 5. Settling by itself would take
* hundreds of periods, because the time constant is about 30 us.
let guess = 0.9
let previous = 0
let previous_current = 0
let ratio = 0
let percent = 100
let pass = 0
while pass < 6
  alterparam start = $&guess
  reset
  tran 0.1n 1.2u
  let run_end = time[length(time) - 1] * 1e6
  echo "run: simulated $&run_end us"
  meas tran vrect_start find v(vrect) at=0
  meas tran vrect_mean avg v(vrect) from=0.7u to=1.2u
  meas tran net_current avg i(Vcap) from=0.7u to=1.2u
  meas tran load_current find v(load_ref) at=0
  let peak = vrect_start/guess
  let ratio = vrect_mean/peak
  let percent = 100*abs(net_current)/load_current
  echo "pass $&pass: start $&guess ratio $&ratio net current $&percent %"
  if percent < 1
    break
  end

  * Step by secant, by a 150 ohm slope on the first pass
  if pass = 0
    let next = guess + net_current*150/peak
  else
    let next = guess - net_current*(guess - previous)/(net_current - previous_current)
  end
  let step = next - guess
  if step > 0.05
    let next = guess + 0.05
  end
  if step < -0.05
    let next = guess - 0.05
  end
  let previous = guess
  let previous_current = net_current
  let guess = next
  let pass = pass + 1
end
echo "dc_ratio = $&ratio"
echo "cap_current_pct = $&percent"

* Compare the rectifier input power, less the tank loss, with the load power
let coil_power = (v(coilp) - v(coiln))*(v(srcp) - v(coilp))/1 - 0.5*i(Ltank)*i(Ltank)
meas tran input_power avg coil_power from=0.7u to=1.2u
let output_power = vrect_mean*load_current
let loss = (input_power - output_power)*1e6
let efficiency = 100*output_power/input_power
echo "rect_loss_uw = $&loss"
echo "rect_efficiency_pct = $&efficiency"
rusage all
.endc
.end
