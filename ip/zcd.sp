* Zero-current detector on LX
.subckt zcd LX LSG EN Z VRECT VSS

* enable
XPI ENB EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
XNI ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter

* bias from an rppd resistor
XPD PB PB VRECT VRECT sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror diode, long for matching
XR1 PB R1 VSS rppd w=0.5u l=115u ; 60 kohm, bias follows VRECT
XNE R1 EN VSS VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bias switch, delivering cycles only
XPBR PB EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parks the mirror while off

* reference branch, a copy of the input branch with its source on VSS
XPB VG PB VRECT VRECT sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copies the bias
XNB VG VG VSS VSS sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; reference diode
XNG VG ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls VG down while off

* common-gate input stage, source on LX
* Drawn 1.25 % narrower than XNB so it trips below zero, ahead of the release delay.
XPA OA PB VRECT VRECT sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XPB
XNA OA VG LX VSS sg13_hv_nmos w=3.95u l=0.6u as=1.343p ad=1.343p ps=8.58u pd=8.58u ; 1.25 % narrower than XNB
XNAR OA LSGB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds OA low until LS is on
XNAE OA ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds OA low while off

* second stage, trips where OA equals VG
XPC OC PB VRECT VRECT sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; quarter of the bias
XNC OC OA VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gain stage
XPCR OC LSG VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; presets OC high while LS is off
XPCE OC EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; presets OC high while off

* low-side gate sense
XPL LSGB LSG VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
XNL LSGB LSG VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter

* output, blanked until the low side is on
XPZ1 Z1 OC VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, twice the width
XPZ2 Z LSGB Z1 VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, twice the width
XNZ1 Z OC VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
XNZ2 Z LSGB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
.ends
