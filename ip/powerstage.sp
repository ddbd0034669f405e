* Buck power switches
.subckt powerstage HSG LSG DEN VRECT LX VOUT VSS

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

* LX above VOUT less one threshold, with the low side off
XDN LXH VOUT LX VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds LXH low while LX is near VSS
XDP LXH LSG VRECT VRECT sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pull-up, off while the low side is on

* damping switch drive
XSP1 DMX DEN VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small, keeps LXH light
XSP2 DMX LXH VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; NAND input, matches XSP1
XSN1 DMX DEN SN1 VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series NAND pair, 2 um for the slow LXH edge
XSN2 SN1 LXH VSS VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series NAND pair, 2 um for the slow LXH edge
XSP3 DMP DMX VRECT VRECT sg13_hv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; taper 6
XSN3 DMP DMX VSS VSS sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; taper 6, pull-down half the pMOS

* pMOS switch gate
* DEN drives the pull-up directly, so the pMOS is off one stage after P1, ahead of the high side.
XSP4 DMPB DEN VRECT VRECT sg13_hv_pmos w=24u l=0.5u ng=2 as=6.36p ad=4.56p ps=37.06u pd=24.76u ; 0.5 pF of switch gate
XSP5 DMPB DMP VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; NAND input, DEN's pull-up does the fast edge
XSN4 DMPB DMP SN4 VSS sg13_hv_nmos w=12u l=0.6u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; series pair, turns the 200 um pMOS on within a few ns
XSN5 SN4 DEN VSS VSS sg13_hv_nmos w=12u l=0.6u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; series pair, matches XSN4

* LX-to-VOUT damping switch
* The pMOS carries it at low VRECT and the nMOS at high VRECT. The well stays at VRECT,
* so no junction can connect VRECT to VOUT.
XDSP LX DMPB VOUT VRECT sg13_hv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=244.4u pd=203.8u ; 0.45 kohm at VRECT 1.55 V (tt, 0 C)
XDSN LX DMP VOUT VSS sg13_hv_nmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=22.2u pd=22.2u ; 0.3 kohm at VRECT 2.3 V (tt, 0 C), near the tank impedance
.ends
