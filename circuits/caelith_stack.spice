* Caelith VGS-summing stack

.subckt caelith_stack VDD VSS PG ITRIM VREF

* feed of M3: 10 units, IP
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

* ITRIM base: 24 units, 2.4 IP, into the drain of M4 where the trim units join
* 2.4 IP rather than 2 IP puts the flattest code at 10 at tt and 11 at slow; with 2 IP it
* was 14 and 15 once the Miller string stopped drawing leakage from B.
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

* M3: diode at IP, W/L 0.1
XM3 G4 G4 ITRIM VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* M4: three 1/10 units in series, W/L 1/30, carries 5.4 IP plus the trim current
* VDS(M4) = VGS4 - VGS3
XM4_1 ITRIM G4 N4A VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4_2 N4A G4 N4B VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4_3 N4B G4 VSS VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* M5: diode at IP, W/L 0.1
XM5 G6 G6 S5 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* M6: three 1/10 units in series, W/L 1/30, carries 2 IP
XM6_1 S5 G6 N6A VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6_2 N6A G6 N6B VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6_3 N6B G6 ITRIM VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* M7: diode at IP, W/L 0.05, drives VREF
* L = 4 um sets where the flat TC falls: with a 2 IP base, 3 um moved it past code 15 and 6 um to
* code 0 in trim sweeps at tt. VREF is near 480 mV at code 8.
XM7 VREF VREF S5 VSS sg13_lv_nmos w=0.2u l=4u as=0.068p ad=0.068p ps=1.08u pd=1.08u

* wire loads
XCG4 G4 VSS cparasitic c=5f
XCG6 G6 VSS cparasitic c=5f
XCS5 S5 VSS cparasitic c=5f
XCN4A N4A VSS cparasitic c=1f
XCN4B N4B VSS cparasitic c=1f
XCN6A N6A VSS cparasitic c=1f
XCN6B N6B VSS cparasitic c=1f

.ends caelith_stack
