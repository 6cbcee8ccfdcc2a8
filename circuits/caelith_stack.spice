* Caelith VGS-summing stack

.subckt caelith_stack VDD VSS PG ITRIM VREF

* feed of M3: 10 units, IP
* Each unit is 0.4 sq at 2.5 nA, 6 nA/sq: VSG near 266 mV at tt 27 C and 337 mV at ss 0 C, gm/ID 31
* (gm/ID table, 10 nA/sq column), which leaves the feeds 0.5 V or more of VSD at slow.
XMF1_1 G4 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF1_2 G4 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF1_3 G4 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF1_4 G4 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF1_5 G4 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF1_6 G4 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF1_7 G4 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF1_8 G4 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF1_9 G4 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF1_10 G4 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* feed of M5: 10 units, IP
XMF2_1 G6 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF2_2 G6 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF2_3 G6 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF2_4 G6 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF2_5 G6 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF2_6 G6 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF2_7 G6 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF2_8 G6 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF2_9 G6 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF2_10 G6 PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* feed of M7: 10 units, IP
XMF3_1 VREF PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF3_2 VREF PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF3_3 VREF PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF3_4 VREF PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF3_5 VREF PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF3_6 VREF PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF3_7 VREF PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF3_8 VREF PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF3_9 VREF PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF3_10 VREF PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ITRIM base: 30 units, 3 IP, into the drain of M4 where the trim units join
* M4 then carries 6 IP at code 0, so the half-unit LSB moves its current by under 1% a step
XMF4_1 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_2 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_3 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_4 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_5 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_6 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_7 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_8 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_9 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_10 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_11 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_12 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_13 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_14 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_15 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_16 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_17 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_18 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_19 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_20 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_21 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_22 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_23 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_24 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_25 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_26 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_27 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_28 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_29 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4_30 ITRIM PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* M3: diode at IP, two 1/10 units in series, W/L 0.05, about 450 nA/sq so that VGS stays above 4 UT at ff 70 C
XM3_1 G4 G4 N3A VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_2 N3A G4 ITRIM VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* M4: three 1/10 units in series, W/L 1/30, 6 IP plus the trim current
* Density 7.5 times M3's, so VDS(M4) = VGS4 - VGS3 stays near 4 UT (listing: 3.98 UT at slow, code 0)
XM4_1 ITRIM G4 N4A VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4_2 N4A G4 N4B VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4_3 N4B G4 VSS VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* M5: diode at IP, as M3
XM5_1 G6 G6 N5A VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5_2 N5A G6 S5 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* M6: three 0.4/10 units in series, W/L 1/75, 2 IP, density 7.5 times M5's as M4 against M3
XM6_1 S5 G6 N6A VSS sg13_lv_nmos w=0.4u l=10u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM6_2 N6A G6 N6B VSS sg13_lv_nmos w=0.4u l=10u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM6_3 N6B G6 ITRIM VSS sg13_lv_nmos w=0.4u l=10u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* M7: diode at IP, 0.6/3 um
* Its short channel sets the CTAT share: in trim sweeps at tt 0.4/2 um put the flat code above 15,
* 0.8/4 um and 1/5 um below 8 with VREF under 400 mV at code 0.
XM7 VREF VREF S5 VSS sg13_lv_nmos w=0.6u l=3u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends caelith_stack
