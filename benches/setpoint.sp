* Set-point trip bench

.include ../ip/core.sp

* Phase: starts high so the operating point finds the latch in reset
vph2 ph2s 0 PULSE({vdd} 0 890n 2n 2n 218n 1u)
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
* variables, since each run starts a new plot.
set low = 0.75
set high = 1.25
set step = 0
while $step < 11
  if $step = 0
    set level = $low
  else
    if $step = 1
      set level = $high
    else
      let middle = ($low + $high) / 2
      set level = "$&middle"
    end
  end
  alter vbase dc = $level

  * Cap the step at 10 ns. At the default 20 ns some decisions within a
  * fraction of a millivolt of the trip stopped with 'timestep too small'.
  tran 20n 2u 0 10n
  let run_end = time[length(time) - 1] * 1e6
  echo "run: simulated $&run_end us"
  meas tran decision find v(above) at=1.95u
  meas tran supply find v(vout) at=1.95u
  let above = decision gt (supply / 2)
  if $step = 0
    if above
      echo "error: trip below the search range"
      quit 1
    end
  else
    if $step = 1
      if above = 0
        echo "error: trip above the search range"
        quit 1
      end
    else
      if above
        set high = $level
      else
        set low = $level
      end
    end
  end
  let next = $step + 1
  set step = "$&next"
end

* Quiescent current over the last decision
meas tran iq avg i(vbase) from=0.9u to=1.9u
let trip = ($low + $high) / 2
let core_ua = -iq * 1e6
echo "trip_v = $&trip"
echo "core_ua = $&core_ua"
rusage all
.endc
.end
