* Buck switching path, delivering and skipped cycles

.include ../ip/buck.sp

* Rail of the 3.0 V peak case, where the gate stress is largest
* Set vrect to 1.55 for the 1.8 V peak case.
.param vrect=2.8
.param load_ma=0.5

* rectifier reservoir
* Ramp the source and charge the reservoir with a matching current pulse, so the
* 1 ohm feed carries no current and VRECT reaches its value at 50 ns.
vsupply supply 0 PWL(0 0 50n {vrect})
rsupply supply vrect 1
crect vrect 0 200n
iprecharge_rect 0 vrect PWL(0 {200n * vrect / 50n} 50n {200n * vrect / 50n} 50.1n 0)
vmeas vrect vbuck 0

* phases and skip decision, each through 100 ohm
* SKIP changes only while PH2 is high, away from the hold latch window.
* Cycles 0 to 2 and 5 are skipped, cycles 3 and 4 deliver. The level shifters'
* local rails need about 2 us after VRECT steps up at slow, so the figures start
* with cycle 2.
vph1 ph1s 0 PULSE(0 {vdd} 0 2n 2n 98n 1u)
rph1 ph1s ph1 100
vph2 ph2s 0 PULSE(0 {vdd} 110n 2n 2n 778n 1u)
rph2 ph2s ph2 100
vskip skips 0 PWL(0 {vrail} 2.5u {vrail} 2.502u 0 4.5u 0 4.502u {vrail})
rskip skips skip 100

xbuck ph1 ph2 skip vbuck lx vout 0 buck

* board inductor, output capacitor and load
lbuck lx lbuck 4.7u
rbuck lbuck vout 1.48
cout vout 0 100n
iload vout 0 PWL(0 0 20n {load_ma * 1m})

* Charge VOUT with a triangular current pulse over 400 ns.
* The smooth ramp leaves almost no ring in the LX tank, which a step would excite
* for many microseconds.
iprecharge_out 0 vout PWL(0 0 200n {2 * 100n * vrail / 400n} 400n 0)

.control
set num_threads=1
set numdgt=6
save v(vrect) v(vbuck) v(lx) v(vout) i(vmeas) i(lbuck) v(xbuck.hsg) v(xbuck.lsg)
+ v(xbuck.xgate.hson) v(xbuck.xgate.g2) v(xbuck.hsin) v(xbuck.lsen) v(xbuck.z) v(xbuck.zen) v(xbuck.xgate.k)
+ v(xbuck.xpwr.dmp) v(xbuck.xpwr.dmpb)

* run six cycles from rest
* Start every node at 0 V: an operating point does not converge with the latches and PSP103.
echo "bench: transient 0 to 6 us"
tran 0.5n 6u 0 0.5n uic

* check that the run reached its end
echo "bench: measuring"
let run_end_us = time[length(time) - 1]*1e6
echo "run_end_us = $&run_end_us"
if run_end_us < 5.999
  echo "bench: run stopped early, figures below are not valid"
end

* gate oxide stress on the power switches
let vgs_hs = abs(v(xbuck.hsg) - v(vrect))
let vgd_hs = abs(v(xbuck.hsg) - v(lx))
let vgs_ls = abs(v(xbuck.lsg))
let vgd_ls = abs(v(xbuck.lsg) - v(lx))
let turnoff_stress = 0

* classify each cycle
meas tran vr avg v(vrect) from=2u to=6u
let half = vr/2
let hs_pulses = 0
let ls_pulses = 0
let ls_without_hs = 0
let dead_worst = 0
let hs_ls_worst = 0
let zcd_error_ns = 0
let cycle = 2
while cycle < 6
  let t1 = cycle*1u + 1n
  let t2 = cycle*1u + 999n
  meas tran hsmin min v(xbuck.hsg) from=$&t1 to=$&t2
  meas tran lsmax max v(xbuck.lsg) from=$&t1 to=$&t2
  if hsmin < half
    let hs_pulses = hs_pulses + 1
  end
  if lsmax > half
    let ls_pulses = ls_pulses + 1
    if hsmin >= half
      let ls_without_hs = ls_without_hs + 1
    end
  end
  if hsmin < half
    if lsmax > half
      meas tran tsense when v(xbuck.xgate.hson)=half fall=1 from=$&t1 to=$&t2
      meas tran thsoff when v(xbuck.hsg)=half rise=1 from=$&t1 to=$&t2
      meas tran tlson when v(xbuck.lsg)=half rise=1 from=$&t1 to=$&t2
      let dead = (tlson - tsense)*1e9
      let hs_ls = (tlson - thsoff)*1e9
      let e1 = cycle*1u + 100n
      let e2 = cycle*1u + 140n
      meas tran edge max vgd_hs from=$&e1 to=$&e2
      echo "cycle $&cycle: sense to LS $&dead ns, HS gate to LS gate $&hs_ls ns, HS gate to drain at turn-off $&edge V"
      let turnoff_stress = (turnoff_stress + edge + abs(turnoff_stress - edge))/2
      let dead_worst = (dead_worst + dead + abs(dead_worst - dead))/2
      let hs_ls_worst = (hs_ls_worst + hs_ls + abs(hs_ls_worst - hs_ls))/2

      * Take the zero crossing from the current's slope just before the release, so an
      * early release is not timed by the slower fall on the body diode that follows.
      meas tran trelease when v(xbuck.lsg)=half fall=1 from=$&tlson to=$&t2
      meas tran irelease find i(lbuck) at=$&trelease
      let tslope = trelease - 25n
      if tslope < tlson + 2n
        let tslope = tlson + 2n
      end
      meas tran islope find i(lbuck) at=$&tslope
      let span_ns = (trelease - tslope)*1e9
      let zcd_error = irelease*span_ns/(irelease - islope)
      echo "cycle $&cycle: release with $&irelease A, $&zcd_error ns after zero current"
      if abs(zcd_error) > abs(zcd_error_ns)
        let zcd_error_ns = zcd_error
      end
    end
  end
  let cycle = cycle + 1
end

meas tran s1 max vgs_hs from=2u to=6u
meas tran s2 max vgd_hs from=2u to=6u
meas tran s3 max vgs_ls from=2u to=6u
meas tran s4 max vgd_ls from=2u to=6u
let vgd_dp = abs(v(xbuck.xpwr.dmpb) - v(lx))
let vgs_dp = abs(v(xbuck.xpwr.dmpb) - v(vout))
let vgd_dn = abs(v(xbuck.xpwr.dmp) - v(lx))
let vgs_dn = abs(v(xbuck.xpwr.dmp) - v(vout))
meas tran s5 max vgd_dp from=2u to=6u
meas tran s6 max vgs_dp from=2u to=6u
meas tran s7 max vgd_dn from=2u to=6u
meas tran s8 max vgs_dn from=2u to=6u
let hv_stress_v = s1
foreach part s2 s3 s4 s5 s6 s7 s8
  let hv_stress_v = (hv_stress_v + $part + abs(hv_stress_v - $part))/2
end
echo "stress parts hs vgs $&s1 vgd $&s2, ls vgs $&s3 vgd $&s4, damping pmos $&s5 $&s6, nmos $&s7 $&s8"

* LX excursions and time on the body diodes
meas tran lx_min_v min v(lx) from=2u to=6u
meas tran lx_max_v max v(lx) from=2u to=6u
let below = v(lx) lt -0.3
meas tran tbelow integ below from=2u to=6u
let lx_diode_ns = tbelow*1e9/(hs_pulses + 1e-9)
let lx_over = v(lx) - v(vrect)
meas tran lx_over_vrect_v max lx_over from=2u to=6u

* overlap of the two switches
let hs_on = (v(vrect) - v(xbuck.hsg)) gt 0.5
let ls_on = v(xbuck.lsg) gt 0.5
let both = hs_on * ls_on
meas tran toverlap integ both from=2u to=6u
let overlap_ns = toverlap*1e9

* damping switch on while a power switch is on
let damp_on = (v(xbuck.xpwr.dmp) gt 0.5) + ((v(vrect) - v(xbuck.xpwr.dmpb)) gt 0.5)
let damp_both = (damp_on gt 0.5) * ((hs_on + ls_on) gt 0.5)
meas tran tdamp integ damp_both from=2u to=6u
let damp_overlap_ns = tdamp*1e9

* charge delivered and the reverse current after release
meas tran qdeliver integ i(lbuck) from=3u to=5u
let charge_nc = qdeliver*1e9/2
meas tran imin min i(lbuck) from=2u to=6u
let reverse_ua = imin*1e6
meas tran ipeak max i(lbuck) from=2u to=6u
let peak_ma = ipeak*1e3

* supply charge over one delivering and one skipped cycle
meas tran qsupply integ i(vmeas) from=4u to=5u
meas tran qskip integ i(vmeas) from=5u to=6u
let supply_nc = qsupply*1e9
let skip_nc = qskip*1e9

echo "vrect_v = $&vr"
echo "hs_pulses = $&hs_pulses"
echo "ls_pulses = $&ls_pulses"
echo "ls_without_hs = $&ls_without_hs"
echo "hv_stress_v = $&hv_stress_v"
echo "turnoff_stress_v = $&turnoff_stress"
echo "lx_min_v = $&lx_min_v"
echo "lx_max_v = $&lx_max_v"
echo "lx_over_vrect_v = $&lx_over_vrect_v"
echo "lx_diode_ns = $&lx_diode_ns"
echo "dead_time_ns = $&dead_worst"
echo "hs_gate_to_ls_gate_ns = $&hs_ls_worst"
echo "overlap_ns = $&overlap_ns"
echo "damp_overlap_ns = $&damp_overlap_ns"
echo "zcd_error_ns = $&zcd_error_ns"
echo "peak_current_ma = $&peak_ma"
echo "reverse_current_ua = $&reverse_ua"
echo "charge_per_pulse_nc = $&charge_nc"
echo "supply_charge_deliver_nc = $&supply_nc"
echo "supply_charge_skip_nc = $&skip_nc"

* Report the run
let run_end = time[length(time) - 1] * 1e6
echo "run: simulated $&run_end us"
rusage all
.endc
.end
