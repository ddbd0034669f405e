* Full-wave active rectifier

.subckt rectifier COILP COILN VRECT VSS

* Connect the coil to VRECT
xswitch_p COILP gate_p VRECT well_p sg13_hv_pmos w=300u l=0.5u ng=30 as=60p ad=57p ps=332u pd=311.4u ; near the 260 to 330 um optimum of conduction against drive loss
xswitch_n COILN gate_n VRECT well_n sg13_hv_pmos w=300u l=0.5u ng=30 as=60p ad=57p ps=332u pd=311.4u ; near the 260 to 330 um optimum of conduction against drive loss

* Bias each well at the higher of COIL and VRECT
xwell_pc well_p VRECT COILP well_p sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; only charges the well
xwell_pr well_p COILP VRECT well_p sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; only charges the well
xwell_nc well_n VRECT COILN well_n sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; only charges the well
xwell_nr well_n COILN VRECT well_n sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; only charges the well

* Tie each well to its coil end while the switch conducts
* At turn-on COIL is close to VRECT, so neither well switch above conducts and the
* falling gate would pull the well below VRECT through the gate capacitance.
xwell_pt well_p gate_p COILP well_p sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; holds the well against the gate edge
xwell_nt well_n gate_n COILN well_n sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; holds the well against the gate edge
xwell_pcap well_p VRECT cap_cmim w=25u l=25u ; about 1 pF against the gate's 1.8 V edge
xwell_ncap well_n VRECT cap_cmim w=25u l=25u ; about 1 pF against the gate's 1.8 V edge

* Start from the coil
* The start switch also switches at 10 MHz below the starved level, so its well is
* tied to COIL like the run well.
xstart_p COILP start_p VRECT swell_p sg13_hv_pmos w=660u l=0.5u ng=66 as=128.4p ad=125.4p ps=705.7u pd=685.1u ; carries the cold start and joins the run switch while the floor stack starves, parked above
xstart_n COILN start_n VRECT swell_n sg13_hv_pmos w=660u l=0.5u ng=66 as=128.4p ad=125.4p ps=705.7u pd=685.1u ; carries the cold start and joins the run switch while the floor stack starves, parked above
xswell_pc swell_p VRECT COILP swell_p sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; only charges the well
xswell_pr swell_p COILP VRECT swell_p sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; only charges the well
xswell_nc swell_n VRECT COILN swell_n sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; only charges the well
xswell_nr swell_n COILN VRECT swell_n sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; only charges the well
xswell_pt swell_p start_p COILP swell_p sg13_hv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; twice xwell_pt for the 660 um gate edge
xswell_nt swell_n start_n COILN swell_n sg13_hv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; twice xwell_pt for the 660 um gate edge
xswell_pcap swell_p VRECT cap_cmim w=36u l=36u ; about 2 pF, twice xwell_pcap
xswell_ncap swell_n VRECT cap_cmim w=36u l=36u ; about 2 pF, twice xwell_pcap

* Return the low coil end to VSS
xlow_p COILP COILN VSS VSS sg13_hv_nmos w=240u l=0.6u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; 19 ohm at 1.5 V
xlow_n COILN COILP VSS VSS sg13_hv_nmos w=240u l=0.6u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; 19 ohm at 1.5 V

* Add a small passive path
xpassive_p COILP COILN VRECT well_p sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reverse leak 2 uA mean, 7 uA peak at tt
xpassive_n COILN COILP VRECT well_n sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reverse leak 2 uA mean, 7 uA peak at tt

* Control the switches
xcomp_p COILP VRECT gate_p start_p VSS cgcomp
xcomp_n COILN VRECT gate_n start_n VSS cgcomp

.ends rectifier
