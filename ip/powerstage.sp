* Buck power switches
.subckt powerstage HSG LSG VRECT LX VSS

* high side, 1.7 ohm at VGS -1.45 V, 800 fingers of 10 um
XHS LX HSG VRECT VRECT sg13_hv_pmos w=8000u l=0.5u ng=800 as=1523p ad=1520p ps=8325u pd=8304u

* low side, 1.2 ohm at VGS 1.45 V, 370 fingers of 10 um
XLS LX LSG VSS VSS sg13_hv_nmos w=3700u l=0.6u ng=370 as=706p ad=703p ps=3861u pd=3841u

* LX snubber, 27 pF in four plates below the 8 pF limit per plate
* It slows the LX fall at turn-off so the low side is on before LX reaches its body diode,
* and it lowers the LX ring impedance so a small ZCD timing error cannot push LX past the rails.
XCS1 LX VSS cap_cmim w=66.7u l=66.7u
XCS2 LX VSS cap_cmim w=66.7u l=66.7u
XCS3 LX VSS cap_cmim w=66.7u l=66.7u
XCS4 LX VSS cap_cmim w=66.7u l=66.7u
.ends
