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

* Place the rectifier behind pin ammeters
Vpin_p coilp pin_p 0
Vpin_n coiln pin_n 0
xrect pin_p pin_n vrect 0 rectifier

* Load the rectifier
Vcap vrect reservoir 0
Creservoir reservoir 0 200n
Iload vrect 0 {load_ma*1m}
Vload_ref load_ref 0 {load_ma*1m}

* Start VRECT near its settled level
.param start=0.9
.ic v(vrect)={start*coil_peak}

.control
set num_threads=1
save vrect load_ref srcp srcn coilp coiln i(Vcap) i(Vpin_p) i(Vpin_n) xrect.well_p xrect.well_n

* Search the start level with no net reservoir current
* Each pass runs 12 coil periods and averages the last 5. Settling by itself would take
* hundreds of periods, because the time constant is about 30 us.
let guess = 0.9
let previous = 0
let previous_current = 0
let ratio = 0
let percent = 100
let best_ratio = 0
let best_percent = 1e9
let best_guess = 0.9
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

  * Stop at a pass whose operating point lost the start level
  * PSP103's operating point can fail near a latch's switching point, and
  * ngspice's transient fallback then drops the .ic on VRECT.
  let drive = v(srcp) - v(srcn)
  meas tran source_peak max drive from=0 to=0.2u
  let missed = abs(vrect_start - guess*source_peak)
  if missed > 0.01*source_peak
    echo "pass $&pass: operating point missed the start level, rerun the best pass"
    let ratio = best_ratio
    let percent = best_percent
    alterparam start = $&best_guess
    reset
    tran 0.1n 1.2u
    let run_end = time[length(time) - 1] * 1e6
    echo "run: simulated $&run_end us"
    break
  end
  if percent < best_percent
    let best_ratio = ratio
    let best_percent = percent
    let best_guess = guess
  end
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
if best_ratio = 0
  echo "error: no pass kept its start level"
  quit 1
end
echo "dc_ratio = $&ratio"
echo "cap_current_pct = $&percent"

* Compare the power into the rectifier's pins with its output
* The pins see no tank, so the decaying DC current of an inductor started at 0 A
* does not count as loss. The output includes the reservoir's energy change.
let pin_power = v(coilp)*i(Vpin_p) + v(coiln)*i(Vpin_n)
let out_power = v(vrect)*(i(Vcap) + v(load_ref))
meas tran input_power avg pin_power from=0.7u to=1.2u
meas tran output_power avg out_power from=0.7u to=1.2u
let loss = (input_power - output_power)*1e6
let efficiency = 100*output_power/input_power
echo "rect_loss_uw = $&loss"
echo "rect_efficiency_pct = $&efficiency"

* Find the largest forward bias of a switch well
let high_p = v(coilp)*(v(coilp) gt v(vrect)) + v(vrect)*(v(coilp) le v(vrect))
let high_n = v(coiln)*(v(coiln) gt v(vrect)) + v(vrect)*(v(coiln) le v(vrect))
let forward_p = high_p - v(xrect.well_p)
let forward_n = high_n - v(xrect.well_n)
meas tran p_forward max forward_p from=0.2u to=1.2u
meas tran n_forward max forward_n from=0.2u to=1.2u
let forward = p_forward*(p_forward ge n_forward) + n_forward*(p_forward lt n_forward)
echo "well_forward_v = $&forward"
rusage all
.endc
.end
