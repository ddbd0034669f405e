* StrongARM decision latch

.subckt latch ALPHA XI PH2 ABOVE VOUT VSS

* Clock buffer: evaluate while PH2 is low
xck1p ph2b PH2 VOUT VOUT sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck1n ph2b PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xck2p clk ph2b VOUT VOUT sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xck2n clk ph2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Tail: starved, so the input pair runs near weak inversion with high gain
xmt tail clk VOUT VOUT sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Input pair: 16 um2 each, 0.5 mV VT sigma
xmia p ALPHA tail VOUT sg13_lv_pmos w=16u l=1u ng=4 as=2.72p ad=2.72p ps=18.7u pd=18.7u
xmix q XI tail VOUT sg13_lv_pmos w=16u l=1u ng=4 as=2.72p ad=2.72p ps=18.7u pd=18.7u

* Cross-coupled pMOS: short, so they switch early and add little offset
xmpa outa outx p VOUT sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xmpx outx outa q VOUT sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* Cross-coupled nMOS: 16 um2, they decide once the outputs reach VT
xmna outa outx VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xmnx outx outa VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* Reset to VSS while PH2 is high, long enough to match
xrpa p clk VSS VSS sg13_lv_nmos w=1.2u l=0.52u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xrpx q clk VSS VSS sg13_lv_nmos w=1.2u l=0.52u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xroa outa clk VSS VSS sg13_lv_nmos w=1.2u l=0.52u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xrox outx clk VSS VSS sg13_lv_nmos w=1.2u l=0.52u as=0.41p ad=0.41p ps=3.08u pd=3.08u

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
