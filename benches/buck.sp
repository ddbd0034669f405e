buck switching path, delivering and skipped cycles
.include ../ip/buck.sp

* rectified supply
VSUP SUP 0 {vrect}
RSUP SUP VRECT 1
CRECT VRECT 0 200n
VMEAS VRECT VBUCK 0

* phases and skip decision, each through 100 ohm
VPH1 PH1S 0 PULSE(0 {vdd} 0 2n 2n 98n 1u)
RPH1 PH1S PH1 100
VPH2 PH2S 0 PULSE(0 {vdd} 110n 2n 2n 778n 1u)
RPH2 PH2S PH2 100
VSKIP SKIPS 0 PULSE({vrail} 0 1.92u 2n 2n 998n 3u)
RSKIP SKIPS SKIP 100

XBUCK PH1 PH2 SKIP VBUCK LX 0 buck

* output filter and load
LOUT LX LM 4.7u
RL LM VOUT 1.48
COUT VOUT 0 100n
ILOAD VOUT 0 PWL(0 0 10n 0.5m)

* Start without an operating point: the latches settle in the first skipped cycle.
* The level-shifter rails start near their settled values because their bias is only tens of nA.
.ic v(VOUT)=1.0 v(VRECT)={vrect} v(VBUCK)={vrect}
.ic v(XBUCK.XLS1.VL)=0.9 v(XBUCK.XLS2.VL)=0.9 v(XBUCK.XLS3.VL)=0.9
.ic v(XBUCK.XLS1.VC)=1.3 v(XBUCK.XLS2.VC)=1.3 v(XBUCK.XLS3.VC)=1.3

.control
set num_threads=1
save v(VRECT) v(LX) v(VOUT) i(VMEAS) i(LOUT) v(XBUCK.HSG) v(XBUCK.LSG) v(XBUCK.XZCD.VG) v(XBUCK.Z) v(XBUCK.XDRVH.N3) v(XBUCK.XDRVL.N3) v(XBUCK.XZCD.OA) v(XBUCK.XZCD.OC)
tran 0.1n 10u uic

* count high-side pulses and low-side turn-ons without one
let vr = mean(v(VRECT))
let half = vr/2
let hs_pulses = 0
let ls_without_hs = 0
let cycle = 1
while cycle < 10
  let t1 = cycle*1u + 0.05n
  let t2 = cycle*1u + 999n
  meas tran hsmin min v(XBUCK.HSG) from=$&t1 to=$&t2
  meas tran lsmax max v(XBUCK.LSG) from=$&t1 to=$&t2
  if hsmin < half
    let hs_pulses = hs_pulses + 1
  end
  if lsmax > half
    if hsmin >= half
      let ls_without_hs = ls_without_hs + 1
    end
  end
  let cycle = cycle + 1
end

* charge into VOUT over the delivering cycle at 5 us
meas tran qpulse integ i(LOUT) from=5u to=5.98u
let pulse_nc = qpulse*1e9

* gate stress on the power stage, drivers and ZCD input
let vgs_hs = abs(v(XBUCK.HSG) - v(VRECT))
let vgd_hs = abs(v(XBUCK.HSG) - v(LX))
let vgs_ls = abs(v(XBUCK.LSG))
let vgd_ls = abs(v(XBUCK.LSG) - v(LX))
let vgs_zcd = abs(v(XBUCK.XZCD.VG) - v(LX))
let vgd_drvh = abs(v(XBUCK.XDRVH.N3) - v(XBUCK.HSG))
let vgd_drvl = abs(v(XBUCK.XDRVL.N3) - v(XBUCK.LSG))
meas tran s1 max vgs_hs from=1u to=10u
meas tran s2 max vgd_hs from=1u to=10u
meas tran s3 max vgs_ls from=1u to=10u
meas tran s4 max vgd_ls from=1u to=10u
meas tran s5 max vgs_zcd from=1u to=10u
meas tran s6 max vgd_drvh from=1u to=10u
meas tran s7 max vgd_drvl from=1u to=10u
let hv_stress_v = s1
foreach part s2 s3 s4 s5 s6 s7
  let hv_stress_v = (hv_stress_v + $part + abs(hv_stress_v - $part))/2
end
echo "stress parts hs $&s1 $&s2 ls $&s3 $&s4 zcd $&s5 drv $&s6 $&s7"

* reverse current after the ZCD releases
meas tran imin min i(LOUT) from=1u to=10u
let neg_current_ua = imin*1e6

* time on the low-side body diode
let diode = v(LX) lt -0.3
meas tran tdiode integ diode from=1u to=10u
let lx_diode_ns = tdiode*1e9/hs_pulses

* supply current over two skipped cycles
meas tran iskip avg i(VMEAS) from=6u to=8u
let static_ua = iskip*1e6

meas tran vend find v(VOUT) at=10u
echo "hs_pulses = $&hs_pulses"
echo "ls_without_hs = $&ls_without_hs"
echo "pulse_nc = $&pulse_nc"
echo "hv_stress_v = $&hv_stress_v"
echo "neg_current_ua = $&neg_current_ua"
echo "lx_diode_ns = $&lx_diode_ns"
echo "static_ua = $&static_ua"
echo "vout_end_v = $&vend"
.endc
.end
