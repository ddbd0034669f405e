* Common-gate comparator for one rectifier switch

.subckt cgcomp COIL VRECT GATE START VSS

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

* Raise the unit while the floor stack starves
* The sense node then slews faster at low VRECT, which sets the turn-off delay at slow.
* The extra current is gone at high VRECT, where the supply budget is set.
xboost_res VRECT boost VSS rppd w=0.5u l=117u b=19 ; 1.2 Mohm, half again the bias current
xboost boost ready bias VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, a switch

* Compare COIL with VRECT
* While the switch is on, the split sink is off, so sense rises before COIL reaches
* VRECT. The stack mirror trims that offset back at high VRECT, where the driver is fast.
* The split sink also waits for COIL to rise, because it only matters near the turn-on.
xfollow follow follow COIL COIL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID 7 at 5 uA, kept small for the sense node
xfollow_sink follow bias VSS VSS sg13_hv_nmos w=7u l=1u as=2.38p ad=2.38p ps=14.68u pd=14.68u ; 7 units, drawn from COIL only
xsense sense follow VRECT VRECT sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice xfollow, for the sense slew at the 10 fF floor
xsense_sink sense bias VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sink left while on, sets the turn-off offset; at 0.4 units sense stayed near 0.9 V at fast and reset the latch early
xsense_high sense stack VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trims the offset at high VRECT, swept on the rectifier bench at 3.0 V
xsense_extra split_low bias VSS VSS sg13_hv_nmos w=13.6u l=1u as=4.624p ad=4.624p ps=27.88u pd=27.88u ; brings the off-state sink to 14 units, matching xsense
xsense_coil split COIL split_low VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drops the off-state sink while COIL is near VSS
xsense_switch sense stage2 split VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, a switch

* Request the switch
xrequest_p request sense VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; single device for the turn-on edge
xrequest_n request sense VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; low threshold for the turn-off edge
xforce sense enable VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; beats the full sink

* Drive the switch gate
xinv2_p stage2 request VRECT VRECT sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; fanout 4
xinv2_n stage2 request VSS VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fanout 4
xinv3_p stage3 stage2 VRECT VRECT sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; fanout 7
xinv3_n stage3 stage2 VSS VSS sg13_hv_nmos w=7u l=0.6u as=2.38p ad=2.38p ps=14.68u pd=14.68u ; fanout 4, sized up for the turn-off edge
xdrive_p GATE stage3 VRECT VRECT sg13_hv_pmos w=56u l=0.5u ng=7 as=11.84p ad=11.84p ps=66.96u pd=66.96u ; fanout 5 into the 300 um switch, its charge counts at 10 MHz
xdrive_n GATE stage3 floor VSS sg13_hv_nmos w=24u l=0.6u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; turn-on edge, into the floor

* Stop the gate about 1.6 V below VRECT
* The gate's charge is shared with the floor capacitor at the turn-on edge, which sets
* the low level within a nanosecond. The follower alone idles below its threshold and
* took about 5 ns to sink that charge. Three diodes set vref, and the follower keeps the
* floor from climbing over cycles. Below about 2.1 to 2.6 V (fast to slow) the stack
* starves, and the bypass then takes the floor to VSS, so the switch gets the whole of
* VRECT where it needs it.
xfloor_a VRECT step_a step_a VRECT sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Vsg about 0.75 V at half a unit
xfloor_b step_a step_b step_b step_a sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xfloor_a
xfloor_c step_b vref vref step_b sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xfloor_a
xvref_cap vref VSS cap_cmim w=30u l=30u ; keeps the follower gate still at the gate edge
xfloor_sink vref bias VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half a unit
xfloor_follow floor vref VSS floor sg13_hv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; returns the shared charge within a period; own well
xfloor_cap floor VSS cap_cmim w=34u l=34u ; about 1.9 pF, 2.5 times the switch gate, so the gate stops about 1.6 V below VRECT at fast
xfloor_bypass floor starved VSS VSS sg13_hv_nmos w=24u l=0.6u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; matches xdrive_n

* Flag a starved stack
xfed_p fed step_a VRECT VRECT sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirrors xfloor_a
xfed_n fed bias VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a quarter unit
xstarved_p starved fed VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum
xstarved_n starved fed VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum

* Clamp the gate while COIL is low
xclamp GATE COIL VRECT VRECT sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; only has to beat a dead driver

* Start from the coil
* Below about 1 V the logic is too slow, so a coil-powered detector turns both switches
* on while COIL exceeds VRECT by a threshold and keeps the latch reset meanwhile. The
* detector lets go about one threshold above VRECT, and its 100 kohm load empties
* overdrive within a few nanoseconds, so both gates are back up before COIL falls to
* VRECT. With 400 kohm the start gate stayed low through the falling half cycle and the
* start switch returned the charge near VRECT 1 V.
xstart_sense overdrive VRECT COIL COIL sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; trips near one Vt of overdrive, wide for the 100 kohm load
xstart_res overdrive VSS VSS rppd w=0.5u l=19.5u b=9 ; 100 kohm, a few ns with the gates on overdrive
xstart_drain overdrive VRECT VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; empties overdrive fast once VRECT is up
xstart_pull START overdrive VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; pulls the 660 um start gate low
xstart_force stage2 overdrive VSS VSS sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; turns the run switch on with the start switch, so start_on agrees with overdrive
xstart_on START start_on VSS VSS sg13_hv_nmos w=32u l=0.6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; fanout 4 into the 660 um start switch
xstart_off START start_on VRECT VRECT sg13_hv_pmos w=48u l=0.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u ; releases the start gate 1.3 ns after the run gate at slow, 1.45 V, and parks it
xstart_clamp START COIL VRECT VRECT sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds the start gate at VRECT while COIL is low

* Follow the run switch while the floor stack starves
* The start switch then adds its width where the on-resistance matters. Above the
* starved level start_on stays low, so the start gate is parked at VRECT and costs no
* drive.
xready_p ready starved VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum
xready_n ready starved VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum
xtrack_ready follow_mid ready VRECT VRECT sg13_hv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; static, matches xtrack_run
xtrack_run start_on stage2 follow_mid VRECT sg13_hv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; fanout 4 into the start gate driver
xtrack_stop start_on stage2 VSS VSS sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; turn-off edge
xtrack_park start_on ready VSS VSS sg13_hv_nmos w=3u l=0.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; holds start_on low above the starved level
xstart_reset enable overdrive VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, beats the keeper

* Allow one conduction per half cycle
xset enable COIL VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum
xreset_a enable sense reset_mid VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, beats the keeper
xreset_b reset_mid stage3 VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, beats the keeper
xkeep_p enable disable VRECT VRECT sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper
xkeep_n enable disable VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper
xlatch_p disable enable VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum
xlatch_n disable enable VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum

.ends cgcomp
