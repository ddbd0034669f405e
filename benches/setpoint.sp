* Set-point trip bench

.include ../ip/core.sp

* Phase: starts high so the operating point finds the latch in reset
* The first fall comes at 100 ns, since nothing moves before it.
vph2 ph2s 0 PULSE({vdd} 0 100n 2n 2n 218n 1u)
rph2 ph2s ph2 100

* VOUT: stepped by the search below
vbase vos 0 DC {vrail}
rout vos vout 1

xcore vout ph2 above 0 core

* Next stage: one logic input
xlp ldo above vout vout sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln ldo above 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

.control
set num_threads=1
save v(vout) v(above) i(vbase)

* Bisect on the second decision of a two-cycle run. Values live in
* variables, since each run starts a new plot. Eight halvings of the
* 0.6 to 1.25 V range leave a 2.5 mV bracket.
set low = 0.6
set high = 1.25
set moved_low = 0
set moved_high = 0
set step = 0
while $step < 8
  let middle = ($low + $high) / 2
  set level = "$&middle"
  alter vbase dc = $level

  * Cap the step at 2 ns. Gear at 5 or 10 ns damps the latch's regeneration,
  * so decisions near the trip came out up to 9 mV wrong against a 1 ns run,
  * and one in 30 stopped with 'timestep too small'.
  tran 20n 1.2u 0 2n
  let run_end = time[length(time) - 1] * 1e6
  echo "run: simulated $&run_end us"
  * Read the decision 90 ns after PH2 falls, where SKIP still has 20 ns to
  * reach the hold latch. Near the trip at ss, 0 C the latch needs over 60 ns.
  meas tran decision find v(above) at=1.19u
  meas tran supply find v(vout) at=1.19u
  let above = decision gt (supply / 2)
  if above
    set high = $level
    set moved_high = 1
  else
    set low = $level
    set moved_low = 1
  end
  let next = $step + 1
  set step = "$&next"
end

* Check that the trip lies inside the range
if $moved_high = 0
  echo "error: trip above the search range"
  quit 1
end
if $moved_low = 0
  echo "error: trip below the search range"
  quit 1
end

* Quiescent current over the last decision
meas tran iq avg i(vbase) from=0.11u to=1.11u
let trip = ($low + $high) / 2
let core_ua = -iq * 1e6
echo "trip_v = $&trip"
echo "core_ua = $&core_ua"
rusage all
.endc
.end
