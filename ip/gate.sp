* Cycle gate, VRECT domain
.subckt gate P1 P2 S SB HSG Z HSIN LSEN ZEN DEN VRECT VSS

* window flag, set by P2 or a skipped cycle and cleared by P1
XPW1 W1 P1 VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPW2 W WB W1 VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNW1 W P1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNW2 W WB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPV1 V1 P2 VRECT VRECT sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPV2 V2 K V1 VRECT sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPV3 WB W V2 VRECT sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNV1 WB P2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNV2 WB K VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNV3 WB W VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* end of window, where the low side must stay off
XPE1 E1 WB VRECT VRECT sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPE2 E2 P2 E1 VRECT sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPE3 EOW P1 E2 VRECT sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNE1 EOW WB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNE2 EOW P2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNE3 EOW P1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold latch clock, open while both phases are low
XPO1 O1 P1 VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPO2 OPEN P2 O1 VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNO1 OPEN P1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNO2 OPEN P2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold latch, K high skips the cycle
XPA1 A S VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPA2 A OPEN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNA1 A S A1 VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNA2 A1 OPEN VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPB1 B SB VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPB2 B OPEN VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNB1 B SB B1 VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNB2 B1 OPEN VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPK1 K A VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPK2 K KB VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNK1 K A K1 VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNK2 K1 KB VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPL1 KB B VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPL2 KB K VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNL1 KB B L1 VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNL2 L1 K VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* high-side command, low turns the high side on
XPH1 HSIN P1 VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPH2 HSIN KB VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNH1 HSIN P1 H1 VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNH2 H1 KB VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* high-side gate sense, trips near 1.8 V on a 2.8 V VRECT
* Keep the nMOS short so HSON falls within a few hundred ps. With a 3 um nMOS it took
* 1.5 ns, and the low side came on only after LX had dropped onto its body diode.
XPS HSON HSG VRECT VRECT sg13_hv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; sets the trip against XNS
XNS HSON HSG VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; short, fast fall of HSON

* zero-current flag, set by Z or a skipped cycle and cleared by P1
XPZ1 Z1 P1 VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPZ2 ZT ZTB Z1 VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNZ1 ZT P1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNZ2 ZT ZTB VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPY1 Y1 Z VRECT VRECT sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPY2 Y2 K Y1 VRECT sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPY3 ZTB ZT Y2 VRECT sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNY1 ZTB Z VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNY2 ZTB K VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNY3 ZTB ZT VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* low-side window: delivering cycle, P1 low, window not ended
XPG1 G1A K VRECT VRECT sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPG2 G1B P1 G1A VRECT sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPG3 G1 EOW G1B VRECT sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNG1 G1 K VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNG2 G1 P1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNG3 G1 EOW VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* low-side timing: high side sensed off and no zero crossing yet
* Z also enters here directly, two gates ahead of its latch, to release the low side sooner.
XPF1 F1 HSON VRECT VRECT sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPF2 F2 ZT F1 VRECT sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPF3 G2 Z F2 VRECT sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNF1 G2 HSON VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNF2 G2 ZT VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNF3 G2 Z VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* low-side enable
XPN1 LSENB G1 VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPN2 LSENB G2 VRECT VRECT sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNN1 LSENB G1 N1 VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNN2 N1 G2 VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPL3 LSEN LSENB VRECT VRECT sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNL3 LSEN LSENB VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u


* ZCD enable, from P1 rising in a delivering cycle to the zero crossing or the window end
* It starts with the high-side pulse because the large ZCD input pair needs most of that
* pulse to settle its bias. The output stays blanked until the low side is on.
XPJ1 J1 K VRECT VRECT sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series NOR stack of three, 4 um so ZEN rises in a few ns
XPJ2 J2 EOW J1 VRECT sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series NOR stack, matches XPJ1
XPJ3 ZEN ZT J2 VRECT sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series NOR stack, matches XPJ1
XNJ1 ZEN K VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, one of three parallel pull-downs
XNJ2 ZEN EOW VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, one of three parallel pull-downs
XNJ3 ZEN ZT VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, one of three parallel pull-downs

* damping enable: P1 low and ZCD done
* P1 drops DEN at the start of every cycle, ahead of the high-side driver.
XPD1 D1 ZEN VRECT VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series NOR pair, DEN only drives 0.2 pF
XPD2 DEN P1 D1 VRECT sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series NOR pair, matches XPD1
XND1 DEN ZEN VSS VSS sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, DEN falls through XND2 at P1
XND2 DEN P1 VSS VSS sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; fast fall at P1 into 0.2 pF
.ends
