* Full-wave active rectifier

.subckt rectifier COILP COILN VRECT VSS

* Connect the coil to VRECT
xswitch_p COILP gate_p VRECT well_p sg13_hv_pmos w=660u l=0.5u ng=66 as=128.4p ad=125.4p ps=705.7u pd=685.1u ; 21 ohm at 1.5 V gate drive, sized for the cold start current
xswitch_n COILN gate_n VRECT well_n sg13_hv_pmos w=660u l=0.5u ng=66 as=128.4p ad=125.4p ps=705.7u pd=685.1u ; 21 ohm at 1.5 V gate drive, sized for the cold start current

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
xcomp_p COILP VRECT gate_p VSS cgcomp
xcomp_n COILN VRECT gate_n VSS cgcomp

.ends rectifier
