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
XNB VG VG NBS VSS sg13_hv_nmos w=35.64u l=4.2u ng=2 as=12.12p ad=6.77p ps=37u pd=18.58u ; reference diode, 150 um2 for matching
XSB NBS VRECT NB VSS sg13_hv_nmos w=40u l=0.6u ng=2 as=8.16p ad=6.8p ps=49.36u pd=40.68u ; copy of XSA, always on
XRB NB NB2 VSS rppd w=4u l=6.42u ; 0.43 kohm, trims the trip at high VRECT
XRS NB2 VSS VSS rsil w=1u l=37.2u ; 0.27 kohm, +3100 ppm/K against the width offset's rise
XNG VG ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls VG down while off

* common-gate input stage, source on LX while LS is on
* XNA is drawn 22 % narrower than XNB so it trips below zero, ahead of the release delay.
* XRB and XRS take back part of that early margin as the bias and the gate speed rise
* with VRECT; the width offset grows with temperature, and so does XRS.
* While LS is off XSP holds XNA's source at VSS, so XNA's channel stays formed and the
* LX fall at HS turn-off draws no charge from VG.
XPA OA PB VRECT VRECT sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=22.04u pd=8.76u ; matches XPB
XNA OA VG SA VSS sg13_hv_nmos w=27.85u l=4.2u ng=2 as=9.47p ad=5.29p ps=29.21u pd=14.69u ; 117 um2, 22 % narrower than XNB
XSA SA LSG LX VSS sg13_hv_nmos w=40u l=0.6u ng=2 as=8.16p ad=6.8p ps=49.36u pd=40.68u ; joins the source to LX while LS is on, 1 mV at the bias
XSP SA LSGB VSS VSS sg13_hv_nmos w=10u l=0.6u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; holds the source at VSS while LS is off
XNAR OA LSGB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds OA low until LS is on
XNAE OA ENB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds OA low while off

* second stage
XPC OC PB VRECT VRECT sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; half the bias
XNC OC OA VSS VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gain stage
XPCR OC LSG VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; presets OC high while LS is off
XPCE OC EN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; presets OC high while off

* low-side gate sense
* LSGB falls slowly and blanks the output for the first few ns of LS conduction.
XPL LSGB LSG VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
XNL LSGB LSG VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, slow LSGB fall

* output, blanked until the low side is on
XPZ1 Z1 OC VRECT VRECT sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair, wide for a fast Z rise
XPZ2 Z LSGB Z1 VRECT sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair, wide for a fast Z rise
XNZ1 Z OC VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
XNZ2 Z LSGB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
.ends
