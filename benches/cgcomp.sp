cgcomp bench

* Supply VRECT, the comparator through ammeters
Vrect vrect 0 {vrect}
Vsupply vrect supply 0
Vground ground 0 0

* Drive COIL with a half sine through the coil impedance
* The peak is VRECT/0.88, so COIL crosses VRECT about 28 degrees from the peak, as in the
* rectifier at 0.88 of the coil peak.
Bcoil wave 0 V=max(0, {vrect/0.88}*sin(2*pi*10e6*time))
Voffset wave source {-vrect}
Rcoil source coil 20

* Place the comparator
xcomp coil supply gate gate_b ground cgcomp

* Load it with both parts of one rectifier switch and the well switches
xswitch coil gate vrect well sg13_hv_pmos w=300u l=0.5u ng=30 as=60p ad=57p ps=332u pd=311.4u
xswitch_b coil gate_b vrect well sg13_hv_pmos w=360u l=0.5u ng=36 as=71.4p ad=68.4p ps=394.28u pd=373.68u
xwell_c well vrect coil well sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwell_r well coil vrect well sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Mark half of VRECT
Bhalf half 0 V=0.5*v(vrect)

.control
set num_threads=1
save coil gate gate_b vrect half i(Vsupply) i(Vground)

* Measure the tail with COIL held at VRECT
op
let tail = i(Vground)*1e6
echo "tail_ua = $&tail"
alter Voffset dc=0

* Time the second of three coil periods
tran 20p 300n
meas tran coil_fall when v(coil)=v(vrect) fall=1 td=110n
meas tran gate_rise when v(gate)=v(half) rise=1 td=110n
meas tran coil_rise when v(coil)=v(vrect) rise=1 td=100n
meas tran gate_fall when v(gate)=v(half) fall=1 td=100n
meas tran supply_avg avg i(Vsupply) from=100n to=300n
let turnoff = (gate_rise - coil_fall)*1e9
let turnon = (gate_fall - coil_rise)*1e9

* Take the later part of the switch while the second part is driven
meas tran gate_b_low min v(gate_b) from=100n to=300n
let half_level = 0.5*{vrect}
if gate_b_low < half_level
  echo "second switch part: driven"
  meas tran gate_b_rise when v(gate_b)=v(half) rise=1 td=110n
  meas tran gate_b_fall when v(gate_b)=v(half) fall=1 td=100n
  let turnoff_b = (gate_b_rise - coil_fall)*1e9
  let turnon_b = (gate_b_fall - coil_rise)*1e9
  echo "turnoff_delay_b_ns = $&turnoff_b"
  echo "turnon_delay_b_ns = $&turnon_b"
  if turnoff_b > turnoff
    let turnoff = turnoff_b
  end
else
  echo "second switch part: parked"
end
let supply = supply_avg*1e6
echo "turnoff_delay_ns = $&turnoff"
echo "turnon_delay_ns = $&turnon"
echo "supply_ua = $&supply"

* Report the run
let run_end = time[length(time) - 1] * 1e6
echo "run: simulated $&run_end us"
rusage all
.endc
.end
