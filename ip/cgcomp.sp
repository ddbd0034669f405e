* Common-gate comparator for one rectifier switch

.subckt cgcomp COIL VRECT GATE VSS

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
* VRECT. The stack mirror trims that offset back at high VRECT, where the driver is fast.
xfollow follow follow COIL COIL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID 7 at 5 uA, kept small for the sense node
xfollow_sink follow bias VSS VSS sg13_hv_nmos w=7u l=1u as=2.38p ad=2.38p ps=14.68u pd=14.68u ; 7 units, drawn from COIL only
xsense sense follow VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xfollow
xsense_sink sense bias VSS VSS sg13_hv_nmos w=0.4u l=1u as=0.14p ad=0.14p ps=1.48u pd=1.48u ; sink left while on, sets the turn-off offset
xsense_high sense stack VSS VSS sg13_hv_nmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u ; shrinks the offset at high VRECT
xsense_extra split bias VSS VSS sg13_hv_nmos w=6.6u l=1u as=2.24p ad=2.24p ps=13.88u pd=13.88u ; brings the off-state sink to 7 units
xsense_switch sense stage2 split VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, a switch

* Request the switch
xrequest_p request sense VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; single device for the turn-on edge
xrequest_n request sense VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; low threshold for the turn-off edge
xforce sense enable VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; beats the full sink

* Drive the switch gate
xinv2_p stage2 request VRECT VRECT sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; fanout 4
xinv2_n stage2 request VSS VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fanout 4
xinv3_p stage3 stage2 VRECT VRECT sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; fanout 4
xinv3_n stage3 stage2 VSS VSS sg13_hv_nmos w=13u l=0.6u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u ; fanout 4, sized up for the turn-off edge
xdrive_p GATE stage3 VRECT VRECT sg13_hv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; fanout 4 into the 660 um switch
xdrive_n GATE stage3 VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; turn-on edge is less critical

* Clamp the gate while COIL is low
xclamp GATE COIL VRECT VRECT sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; only has to beat a dead driver

* Start from the coil
* Below about 1 V the logic is too slow, so a coil-powered detector turns the switch on
* while COIL exceeds VRECT by a threshold and keeps the latch reset meanwhile.
xstart_sense overdrive VRECT COIL COIL sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=17.36u pd=17.36u ; trips near one Vt of overdrive
xstart_res overdrive VSS VSS rppd w=0.5u l=78u b=9 ; 400 kohm, overdrive stays below 0.1 V in normal use
xstart_pull GATE overdrive VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; pulls the gate low against Miller kicks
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

.ends cgcomp
