* Zero-current detector on LX
.subckt zcd LX LSG EN Z VRECT VSS

* enable
XPI ENB EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
XNI ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter

* bias from an rppd resistor
XPD PB PB VRECT VRECT sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=22.04u pd=8.76u ; mirror diode, 64 um2 for matching
XR1 PB R1 VSS rppd w=0.5u l=57.5u ; 30 kohm, bias follows VRECT
XNE R1 EN VSS VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bias switch, delivering cycles only
XPBR PB EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parks the mirror while off

* reference branch, a copy of the input branch with its source near VSS
XPB VG PB VRECT VRECT sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=22.04u pd=8.76u ; copies the bias, matches XPA
XNB VG VG NB VSS sg13_hv_nmos w=35.64u l=4.2u ng=2 as=12.12p ad=6.77p ps=37u pd=18.58u ; reference diode, 150 um2 for matching
XRB NB VSS VSS rppd w=2u l=5.24u ; about 0.7 kohm, trims the trip at VRECT 2.8 V
XNG VG ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls VG down while off

* common-gate input stage, source on LX
* XNA is drawn 21 % narrower than XNB so it trips below zero, ahead of the release delay.
* XRB takes back part of that early margin as the bias and the gate speed rise with VRECT.
XPA OA PB VRECT VRECT sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=22.04u pd=8.76u ; matches XPB
XNA OA VG LX VSS sg13_hv_nmos w=28u l=4.2u ng=2 as=9.52p ad=5.32p ps=29.36u pd=14.76u ; 118 um2, 21 % narrower than XNB
XNAR OA LSGB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds OA low until LS is on
XNAE OA ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds OA low while off

* second stage
XPC OC PB VRECT VRECT sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; half the bias
XNC OC OA VSS VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gain stage
XPCR OC LSG VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; presets OC high while LS is off
XPCE OC EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; presets OC high while off

* low-side gate sense
* The LS turn-on draws charge from VG through XNA's gate, so LSGB falls slowly and keeps
* the output blanked until VG has recovered.
XPL LSGB LSG VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
XNL LSGB LSG VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, slow LSGB fall

* output, blanked until the low side is on
XPZ1 Z1 OC VRECT VRECT sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair, wide for a fast Z rise
XPZ2 Z LSGB Z1 VRECT sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair, wide for a fast Z rise
XNZ1 Z OC VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
XNZ2 Z LSGB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
.ends
