* Level shifter, core domain to VRECT
.subckt levelshift IN OUT OUTB VRECT VSS

* local input rail
XPB VC VSS VRECT VRECT sg13_hv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, tens of nA into the diode stack
XD0 VC VC VL VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; VL one threshold below VC
XD1 VL VL N1 VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; HV diode, the stack stays below 1.5 V
XD2 N1 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; bottom diode
XCL VL VSS cap_cmim w=6u l=6u ; holds VL through the input edges
XCC VC VSS cap_cmim w=6u l=6u ; holds the cascode gates

* input inverter on the local rail
XPI INB IN VL VL sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, drives one gate
XNI INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, drives one gate

* pull-down branches
XNA A1 IN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; beats the load from a 0.8 V input
XCA XA VC A1 VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, keeps VRECT off the thin oxide
XNB B1 INB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XNA
XCB XB VC B1 VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XCA

* cross-coupled loads
XPA XA XB VRECT VRECT sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, so the pull-downs win
XPX XB XA VRECT VRECT sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, so the pull-downs win

* output inverters
XPO OUT XA VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the gate logic
XNO OUT XA VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the gate logic
XPOB OUTB XB VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XPO
XNOB OUTB XB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XNO
.ends
