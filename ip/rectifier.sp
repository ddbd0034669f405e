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
xwell_pc well_p VRECT COILP well_p sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; only charges the well
xwell_pr well_p COILP VRECT well_p sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; only charges the well
xwell_nc well_n VRECT COILN well_n sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; only charges the well
xwell_nr well_n COILN VRECT well_n sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; only charges the well

* Return the low coil end to VSS
xlow_p COILP COILN VSS VSS sg13_hv_nmos w=240u l=0.6u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; 19 ohm at 1.5 V
xlow_n COILN COILP VSS VSS sg13_hv_nmos w=240u l=0.6u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; 19 ohm at 1.5 V

* Add a small passive path
xpassive_p COILP COILN VRECT well_p sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reverse leak 2 uA mean, 7 uA peak at tt
xpassive_n COILN COILP VRECT well_n sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reverse leak 2 uA mean, 7 uA peak at tt

* Control the switches
xcomp_p COILP VRECT gate_p gate_p_b VSS cgcomp
xcomp_n COILN VRECT gate_n gate_n_b VSS cgcomp

.ends rectifier
