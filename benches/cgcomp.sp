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
xcomp coil supply gate ground cgcomp

* Load it with one rectifier switch and its well switches
xswitch coil gate vrect well sg13_hv_pmos w=660u l=0.5u ng=66 as=128.4p ad=125.4p ps=705.7u pd=685.1u
xwell_c well vrect coil well sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwell_r well coil vrect well sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Mark half of VRECT
Bhalf half 0 V=0.5*v(vrect)

.control
set num_threads=1
save coil gate vrect half i(Vsupply) i(Vground)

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
