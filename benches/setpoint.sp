* Set-point trip bench

.include ../ip/core.sp

* Phase: starts high so the operating point finds the latch in reset
vph2 ph2s 0 PULSE({vdd} 0 890n 2n 2n 218n 1u)
rph2 ph2s ph2 100

* VOUT: base level plus a 36 mV ramp, 1.5 mV a decision
vbase vmid 0 DC {vrail}
vramp vos vmid PWL(0 0 24u 0.036)
rout vos vout 1

xcore vout ph2 above 0 core

* Next stage: one logic input
xlp ldo above vout vout sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln ldo above 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

.control
set num_threads=1
save v(vout) v(above) v(xcore.alpha) v(xcore.xi) i(vbase)

* Find the static crossing with the latch in reset
dc vbase 0.7 1.3 10m
meas dc vcross when v(xcore.xi)=v(xcore.alpha)
if vcross = 0
  echo "error: no static crossing"
  quit 1
end

* Start the ramp 45 mV below it, since kickback trips the latch early
let vstart = vcross - 0.045
set start = "$&vstart"
set cross = "$&vcross"
alter vbase dc = $start
tran 20n 25u

* Take VOUT at the first decision that reads above
meas tran tup when v(above)=0.5 rise=1
if tup < 1.5e-6
  echo "error: trip below the ramp"
  quit 1
end
meas tran trip find v(vout) at=tup
meas tran iq avg i(vbase) from=2u to=24u
let offset_mv = (trip - $cross) * 1000
let core_ua = -iq * 1e6
echo "trip_v = $&trip"
echo "static_crossing_v = $cross"
echo "kickback_offset_mv = $&offset_mv"
echo "core_ua = $&core_ua"
.endc
.end
