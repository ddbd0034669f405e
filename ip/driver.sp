* Power gate driver, non-inverting
.subckt driver IN OUT VRECT VSS

* stage 1
XP1 N1 IN VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1 N1 IN VSS VSS sg13_hv_nmos w=0.8u l=0.6u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* stage 2, taper 5
XP2 N2 N1 VRECT VRECT sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XN2 N2 N1 VSS VSS sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* stage 3
XP3 N3 N2 VRECT VRECT sg13_hv_pmos w=48u l=0.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
XN3 N3 N2 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* output stage, 57 ohm up and 45 ohm down at 1.45 V into 12.7 pF
XP4 OUT N3 VRECT VRECT sg13_hv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
XN4 OUT N3 VSS VSS sg13_hv_nmos w=100u l=0.6u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
.ends
