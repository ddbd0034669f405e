* Common-gate comparator for one rectifier switch

.subckt cgcomp COIL VRECT GATE GATE_B VSS

* Bias a unit current of about 1 uA
* The stack branch only conducts above two Vgs and is subtracted three times, so the
* unit rises by less than half from 1.45 V to 2.9 V instead of tripling.
xbias_res VRECT bias VSS rppd w=0.5u l=117u b=9 ; 600 kohm sets the unit below the knee
xbias_diode bias bias VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 13 at 1 uA
xstack_res VRECT stack_top VSS rppd w=0.5u l=117u b=19 ; twice the bias resistor
xstack_top stack_top stack_top stack VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the bias diode
xstack_bottom stack stack VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the bias diode
xsubtract bias stack VSS VSS sg13_hv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 3x cancels the VRECT slope, swept
xbias_cap bias VSS cap_cmim w=6u l=6u ; holds the mirror gate against drain kicks

* Compare COIL with VRECT
* While the switch is on, the split sink is off, so sense rises before COIL reaches
* VRECT. That early margin is not trimmed at high VRECT, because there only the 300 um part
* conducts and its larger drop needs the whole margin to turn off before the current reverses.
xfollow follow follow COIL COIL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID 7 at 5 uA, kept small for the sense node
xfollow_sink follow bias VSS VSS sg13_hv_nmos w=7u l=1u as=2.38p ad=2.38p ps=14.68u pd=14.68u ; 7 units, drawn from COIL only
xsense sense follow VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xfollow
xsense_sink sense bias VSS VSS sg13_hv_nmos w=0.4u l=1u as=0.14p ad=0.14p ps=1.48u pd=1.48u ; sink left while on, sets the turn-off offset
xsense_extra split bias VSS VSS sg13_hv_nmos w=6.6u l=1u as=2.24p ad=2.24p ps=13.88u pd=13.88u ; brings the off-state sink to 7 units
xsense_switch sense stage2 split VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, a switch

* Request the switch
xrequest_p request sense VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; single device for the turn-on edge
xrequest_n request sense VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; low threshold for the turn-off edge
xforce sense enable VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; beats the full sink

* Drive the switch gates
xinv2_p stage2 request VRECT VRECT sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; fanout 4
xinv2_n stage2 request VSS VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fanout 4
xinv3_p stage3 stage2 VRECT VRECT sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; fanout 4 into both drivers
xinv3_n stage3 stage2 VSS VSS sg13_hv_nmos w=13u l=0.6u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u ; fanout 4, sized up for the turn-off edge
xdrive_p GATE stage3 VRECT VRECT sg13_hv_pmos w=72u l=0.5u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u ; fanout 4 into the 300 um switch part
xdrive_n GATE stage3 VSS VSS sg13_hv_nmos w=18u l=0.6u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u ; turn-on edge is less critical

* Drive the second part while VRECT is low
* Once parked, the open enable device leaves only the pull-up, so GATE_B stays at VRECT
* and the second switch part takes no gate charge. While stage3 is high, GATE_B floats
* there on its own capacitance, and xclamp_b holds it once COIL falls.
xdrive_b_p GATE_B stage3 VRECT VRECT sg13_hv_pmos w=88u l=0.5u ng=8 as=20.02p ad=16.72p ps=113.64u pd=91.04u ; fanout 4 into the 360 um switch part
xdrive_b_n GATE_B stage3 drive_b_low VSS sg13_hv_nmos w=26u l=0.6u ng=2 as=8.84p ad=4.94p ps=53.36u pd=26.76u ; turn-on edge is less critical
xenable_b drive_b_low active VSS VSS sg13_hv_nmos w=60u l=0.6u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; static gate, wide to keep the series pair fast

* Park the second part above 2.2 to 2.5 V
* The sense device sees VRECT over one nMOS Vgs and works in strong inversion against a
* copy of the stack current. Their corner shifts nearly cancel, so the level moves by
* about 0.26 V from slow to fast, where a Vgs stack alone would move by 0.5 V.
xpark_sense park stack VRECT VRECT sg13_hv_pmos w=0.5u l=31u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; swept, sets the level with the sink
xpark_sink park stack VSS VSS sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a third of the stack current, under 0.5 uA at 2.9 V
xactive_p active park VRECT VRECT sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, since park stops 0.4 to 0.7 V below VRECT
xactive_n active park VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; threshold well below half of VRECT

* Clamp the gate while COIL is low
xclamp GATE COIL VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; only has to beat a dead driver
xclamp_b GATE_B COIL VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; only has to beat a dead driver

* Start from the coil
* Below about 1 V the logic is too slow, so a coil-powered detector turns the switch on
* while COIL exceeds VRECT by a threshold and keeps the latch reset meanwhile.
xstart_sense overdrive VRECT COIL COIL sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=17.36u pd=17.36u ; trips near one Vt of overdrive
xstart_res overdrive VSS VSS rppd w=0.5u l=78u b=9 ; 400 kohm, overdrive stays below 0.1 V in normal use
xstart_pull GATE overdrive VSS VSS sg13_hv_nmos w=10u l=0.6u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; pulls the gate low against Miller kicks
xstart_pull_b GATE_B overdrive VSS VSS sg13_hv_nmos w=12u l=0.6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; the same per um of switch
xstart_force stage2 overdrive VSS VSS sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; turns the driver on with the pull-down
xstart_reset enable overdrive VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, beats the keeper

* Allow one conduction per half cycle
xset enable COIL VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum
xreset_a enable sense reset_mid VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, beats the keeper
xreset_b reset_mid stage3 VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, beats the keeper
xkeep_p enable disable VRECT VRECT sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper
xkeep_n enable disable VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper
xlatch_p disable enable VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum
xlatch_n disable enable VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum

* Load the enable node
* At high VRECT the reset can start during a conduction, and sense and enable then regenerate
* through xreset_a and xforce faster than the 0.5 ns simulation step. PSP103's Newton iterates
* ran to NaN there, so the node carries more than its 10 fF floor.
xenable_cap enable VSS cap_cmim w=5u l=5u ; 38 fF, twice the node's own, holds the loop gain a step below 0.6

.ends cgcomp
