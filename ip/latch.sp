* StrongARM decision latch

.subckt latch ALPHA XI PH2 ABOVE VOUT VSS

* Clock buffer: evaluate while PH2 is low
xck1p ph2b PH2 VOUT VOUT sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck1n ph2b PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xck2p clk ph2b VOUT VOUT sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xck2n clk ph2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Tail
xmt tail clk VOUT VOUT sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Input pair: WL 8 um2 each for about 1.5 mV offset sigma
xmia p ALPHA tail VOUT sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xmix q XI tail VOUT sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* Cross-coupled pMOS
xmpa outa outx p VOUT sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpx outx outa q VOUT sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cross-coupled nMOS
xmna outa outx VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnx outx outa VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Reset to VSS while PH2 is high
xrpa p clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xrpx q clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xroa outa clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xrox outx clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* Output inverters, one each side for equal loads
xiap outab outa VOUT VOUT sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xian outab outa VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xixp outxb outx VOUT VOUT sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xixn outxb outx VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* ABOVE: alpha side won, so VOUT is above the crossing
xobp ABOVE outab VOUT VOUT sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xobn ABOVE outab VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Dummy load on the other side, to avoid a systematic offset
xodp dum outxb VOUT VOUT sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xodn dum outxb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends latch
