ZCD start with VRECT up

* VRECT ramps in 50 ns, EN rises at 2 us, LS turns on at 3 us
Vrect vrs 0 PWL(0 0 50n {vrect})
Ven ens 0 PWL(0 0 2u 0 2.002u {vrect})
Ren ens en 100
Vlsg lsgs 0 PWL(0 0 3u 0 3.002u {vrect})
Rlsg lsgs lsg 100

* LX: the low side's drop at 20 mA, falling through zero from 3.5 us
Vlx lx 0 PWL(0 -0.025 3.5u -0.025 3.7u 0.025)

xzcd lx lsg en z vrs 0 zcd

* next stage: one gate input
xload ldo z 0 0 sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.control
set num_threads=1
save v(vrs) v(en) v(z) v(lx) i(Vrect)
tran 0.2n 4u 0 0.5n uic

* bias: current with EN low, then its rise after EN
meas tran i_off avg i(Vrect) from=1.5u to=2u
meas tran i_on avg i(Vrect) from=2.8u to=3u
let off_ua = -i_off*1e6
let on_ua = -i_on*1e6
let bias_ua = on_ua - off_ua
let bias_90 = -(i_off + 0.9*(i_on - i_off))
let i_now = -i(Vrect)
meas tran t_bias when i_now=$&bias_90 rise=1 td=2u
let bias_ns = (t_bias - 2u)*1e9

* release: LX where Z rises
meas tran rail find v(vrs) at=3u
let z_mid = rail/2
meas tran t_z when v(z)=$&z_mid rise=1 td=3.2u
meas tran lx_release find v(lx) at=$&t_z
let release_mv = lx_release*1e3

echo "zcd_bias_ua = $&bias_ua"
echo "zcd_off_ua = $&off_ua"
echo "zcd_bias_ns = $&bias_ns"
echo "zcd_release_mv = $&release_mv"
if bias_ua < 0.5
  echo "failure: ZCD bias did not start"
end
meas tran z_end find v(z) at=4u
if z_end < z_mid
  echo "failure: ZCD does not release"
end

* Report the run
let run_end = time[length(time) - 1] * 1e6
echo "run: simulated $&run_end us"
rusage all
.endc
.end
