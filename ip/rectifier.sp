* Full-wave active rectifier

.subckt rectifier COILP COILN VRECT VSS

* Connect the coil to VRECT
* Each side is split in two parts in one well. The second part is parked once VRECT
* passes 2.2 to 2.5 V, where the mean current is small and its gate charge costs more
* than it saves.
xswitch_p COILP gate_p VRECT well_p sg13_hv_pmos w=300u l=0.5u ng=30 as=60p ad=57p ps=332u pd=311.4u ; the high VRECT optimum, 260 to 330 um
xswitch_p_b COILP gate_p_b VRECT well_p sg13_hv_pmos w=360u l=0.5u ng=36 as=71.4p ad=68.4p ps=394.28u pd=373.68u ; restores 660 um, 21 ohm at 1.5 V gate drive, for the cold start and 1 mA
xswitch_n COILN gate_n VRECT well_n sg13_hv_pmos w=300u l=0.5u ng=30 as=60p ad=57p ps=332u pd=311.4u ; the high VRECT optimum, 260 to 330 um
xswitch_n_b COILN gate_n_b VRECT well_n sg13_hv_pmos w=360u l=0.5u ng=36 as=71.4p ad=68.4p ps=394.28u pd=373.68u ; restores 660 um, 21 ohm at 1.5 V gate drive, for the cold start and 1 mA

* Bias each well at the higher of COIL and VRECT
* Pull the well down to VRECT only slowly. Drained every cycle, it has to follow COIL
* up through the junction until COIL leads VRECT by a threshold, which forward biased
* it by 0.40 to 0.46 V while VRECT was far below the peak.
xwell_pc well_p VRECT COILP well_p sg13_hv_pmos w=40u l=0.5u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u ; lifts the well on the first coil edges, when VRECT is still 0 V
xwell_pr well_p COILP VRECT well_p sg13_hv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the well is not drained every cycle
xwell_nc well_n VRECT COILN well_n sg13_hv_pmos w=40u l=0.5u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u ; lifts the well on the first coil edges, when VRECT is still 0 V
xwell_nr well_n COILN VRECT well_n sg13_hv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the well is not drained every cycle

* Return the low coil end to VSS
xlow_p COILP COILN VSS VSS sg13_hv_nmos w=240u l=0.6u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; 19 ohm at 1.5 V
xlow_n COILN COILP VSS VSS sg13_hv_nmos w=240u l=0.6u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; 19 ohm at 1.5 V

* Start from the opposite coil end
* Each pair device sees the whole coil swing on its gate, but it also conducts backwards
* on both flanks, so it stalls about 0.3 V below the peak. The series device takes it
* out of the path once the comparators drive the switches.
xstart_p COILP COILN middle_p well_p sg13_hv_pmos w=600u l=0.5u ng=60 as=117.8p ad=114p ps=643.6u pd=622.8u ; 0.95 of the unloaded level in 87 us at slow
xstart_series_p middle_p started VRECT well_p sg13_hv_pmos w=900u l=0.5u ng=90 as=174.8p ad=171p ps=955u pd=934.2u ; wider, its gate drive is only the middle node's level
xstart_n COILN COILP middle_n well_n sg13_hv_pmos w=600u l=0.5u ng=60 as=117.8p ad=114p ps=643.6u pd=622.8u ; 0.95 of the unloaded level in 87 us at slow
xstart_series_n middle_n started VRECT well_n sg13_hv_pmos w=900u l=0.5u ng=90 as=174.8p ad=171p ps=955u pd=934.2u ; wider, its gate drive is only the middle node's level

* Take the pair out above 1.45 V at slow
* The divider sets the level at a fixed multiple of one nMOS threshold, 1.30 V at tt and
* 1.09 V at fast, where the comparators already run. Once the flag is up, the hold
* device shorts the top segment, so the pair only returns 30 to 80 mV lower.
xlevel_top VRECT tap_high VSS rhigh w=0.5u l=100u b=3 ; hysteresis
xlevel_middle tap_high tap VSS rhigh w=0.5u l=100u b=22 ; sets the ratio, 0.43 of VRECT
xlevel_bottom tap VSS VSS rhigh w=0.5u l=100u b=19 ; 0.34 to 0.67 uA with the load at 2.8 V
xlevel_hold tap_high starting VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, a switch
xlevel_sense starting tap VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trips near its threshold against the load
xlevel_load VRECT starting VSS rhigh w=0.5u l=100u b=33 ; 10 Mohm
xstarted_p started starting VRECT VRECT sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; turns both series devices off, no speed needed
xstarted_n started starting VSS VSS sg13_hv_nmos w=10u l=0.6u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; holds the series gates low
xstarted_cap started VSS cap_cmim w=73u l=73u ; 8 pF against the series gates' coupling from the middle nodes

* Control the switches
xcomp_p COILP VRECT gate_p gate_p_b VSS cgcomp
xcomp_n COILN VRECT gate_n gate_n_b VSS cgcomp

.ends rectifier
