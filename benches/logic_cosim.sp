control logic on its d_cosim view

.include ../build/logic/control_cosim.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies
vvout vout 0 {vrail}
vvss vss 0 0

* On-phase clock, high from 0 to 100 ns of every 1 us period
vph1 ph1_drive 0 PULSE(0 {vdd} 0 2n 2n 98n 1u)
rph1 ph1_drive ph1 100

* Decision pattern, repeated every 8 us. ABOVE falls at PH2 rise (400 ns) and
* rises at the latch decision (600 ns) in the cycles that skip: 1101 1110.
vabove above_drive 0 PWL(
+ 0 0 600n 0 602n {vrail} 1400n {vrail} 1402n 0
+ 1600n 0 1602n {vrail} 2400n {vrail} 2402n 0
+ 3600n 0 3602n {vrail} 4400n {vrail} 4402n 0
+ 4600n 0 4602n {vrail} 5400n {vrail} 5402n 0
+ 5600n 0 5602n {vrail} 6400n {vrail} 6402n 0
+ 6600n 0 6602n {vrail} 7400n {vrail} 7402n 0
+ 8000n 0) r=0
rabove above_drive above 100

* Test mode from 24.2 us to 32.2 us, after the current window
vtest test_drive 0 PWL(0 0 24200n 0 24202n {vrail} 32200n {vrail} 32202n 0)
rtest test_drive test 100

* Logic under test, each output loaded by a gate input and its wire
xdut above ph1 test skip trip vout vss control_cosim
cskip skip vss 10f
ctrip trip vss 10f

.control
set num_threads=1
save v(skip) v(trip) v(above) v(test) v(vout)
tran 1n 35u

* Sample both outputs twice per cycle on a 1 ns grid
linearize v(skip) v(trip) v(above) v(test) v(vout)
let rail = v(vout)[0]
let failures = 0
let samples = 0
let cycle = 0
while cycle lt 35
  let start = cycle * 1000
  let test_edge = v(test)[start + 50] gt rail / 2
  let above_edge = v(above)[start + 50] gt rail / 2
  let offset = 300
  while offset lt 1000
    let index = start + offset
    let test_now = v(test)[index] gt rail / 2
    let above_now = v(above)[index] gt rail / 2
    let skip_want = test_now or above_now
    let trip_want = test_now and test_edge and above_edge
    let skip_level = v(skip)[index] / rail
    let trip_level = v(trip)[index] / rail
    let skip_good = skip_want * (skip_level gt 0.9) + (1 - skip_want) * (skip_level lt 0.1)
    let trip_good = trip_want * (trip_level gt 0.9) + (1 - trip_want) * (trip_level lt 0.1)
    let failures = failures + 2 - skip_good - trip_good
    let samples = samples + 2
    let offset = offset + 600
  end
  let cycle = cycle + 1
end
echo "logic_cosim: $&samples samples checked"
echo "failures = $&failures"
.endc

.end
