* Caelith PTAT trim

.subckt caelith_trim VDD VSS PG TRIM3 TRIM2 TRIM1 TRIM0 ITRIM

* units of bit 3: 4 units, IP/2.5
* Each unit is the mirror's 4/10 um PMOS, 6 nA/sq, as the stack feeds. The LSB is half a unit,
* because the positive feedback through VREF and MR roughly triples the TC step of a whole unit.
XMU3_1 ITRIM G3 VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU3_2 ITRIM G3 VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU3_3 ITRIM G3 VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU3_4 ITRIM G3 VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* units of bit 2
XMU2_1 ITRIM G2 VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU2_2 ITRIM G2 VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* unit of bit 1
XMU1_1 ITRIM G1 VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bit 0: two units in series, half a unit's current
XMU0_1 ITRIM G0 U0 VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU0_2 U0 G0 VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate switches: pass PG when TRIMn is high, else pull the gates to VDD
* Each inverter NMOS is eight 0.15/10 um units in series. One unit leaked 1.11 nA from VDD to VSS
* at ff 70 C 1.32 V with TRIMn low, nearly all of it channel current at VGS = 0 (gate 1.6 pA,
* junction and GIDL under 0.03 pA). The string leaks 0.125 nA there. Narrow units leak least per
* unit of length: a 1/10 um unit leaked 1.62 nA and a 0.5/10 um unit 1.02 nA.
XIP3 T3B TRIM3 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3_1 T3B TRIM3 T3S1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3_2 T3S1 TRIM3 T3S2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3_3 T3S2 TRIM3 T3S3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3_4 T3S3 TRIM3 T3S4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3_5 T3S4 TRIM3 T3S5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3_6 T3S5 TRIM3 T3S6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3_7 T3S6 TRIM3 T3S7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3_8 T3S7 TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSP3 G3 T3B PG VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSU3 G3 TRIM3 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

XIP2 T2B TRIM2 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2_1 T2B TRIM2 T2S1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2_2 T2S1 TRIM2 T2S2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2_3 T2S2 TRIM2 T2S3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2_4 T2S3 TRIM2 T2S4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2_5 T2S4 TRIM2 T2S5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2_6 T2S5 TRIM2 T2S6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2_7 T2S6 TRIM2 T2S7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2_8 T2S7 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSP2 G2 T2B PG VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSU2 G2 TRIM2 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

XIP1 T1B TRIM1 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1_1 T1B TRIM1 T1S1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1_2 T1S1 TRIM1 T1S2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1_3 T1S2 TRIM1 T1S3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1_4 T1S3 TRIM1 T1S4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1_5 T1S4 TRIM1 T1S5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1_6 T1S5 TRIM1 T1S6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1_7 T1S6 TRIM1 T1S7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1_8 T1S7 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSP1 G1 T1B PG VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSU1 G1 TRIM1 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

XIP0 T0B TRIM0 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN0_1 T0B TRIM0 T0S1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN0_2 T0S1 TRIM0 T0S2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN0_3 T0S2 TRIM0 T0S3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN0_4 T0S3 TRIM0 T0S4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN0_5 T0S4 TRIM0 T0S5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN0_6 T0S5 TRIM0 T0S6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN0_7 T0S6 TRIM0 T0S7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN0_8 T0S7 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSP0 G0 T0B PG VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSU0 G0 TRIM0 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads
XCG3 G3 VSS cparasitic c=10f
XCG2 G2 VSS cparasitic c=5f
XCG1 G1 VSS cparasitic c=3f
XCG0 G0 VSS cparasitic c=2f
XCT3 T3B VSS cparasitic c=1f
XCT2 T2B VSS cparasitic c=1f
XCT1 T1B VSS cparasitic c=1f
XCT0 T0B VSS cparasitic c=1f
XCU0 U0 VSS cparasitic c=1f
XCT3S1 T3S1 VSS cparasitic c=1f
XCT3S2 T3S2 VSS cparasitic c=1f
XCT3S3 T3S3 VSS cparasitic c=1f
XCT3S4 T3S4 VSS cparasitic c=1f
XCT3S5 T3S5 VSS cparasitic c=1f
XCT3S6 T3S6 VSS cparasitic c=1f
XCT3S7 T3S7 VSS cparasitic c=1f
XCT2S1 T2S1 VSS cparasitic c=1f
XCT2S2 T2S2 VSS cparasitic c=1f
XCT2S3 T2S3 VSS cparasitic c=1f
XCT2S4 T2S4 VSS cparasitic c=1f
XCT2S5 T2S5 VSS cparasitic c=1f
XCT2S6 T2S6 VSS cparasitic c=1f
XCT2S7 T2S7 VSS cparasitic c=1f
XCT1S1 T1S1 VSS cparasitic c=1f
XCT1S2 T1S2 VSS cparasitic c=1f
XCT1S3 T1S3 VSS cparasitic c=1f
XCT1S4 T1S4 VSS cparasitic c=1f
XCT1S5 T1S5 VSS cparasitic c=1f
XCT1S6 T1S6 VSS cparasitic c=1f
XCT1S7 T1S7 VSS cparasitic c=1f
XCT0S1 T0S1 VSS cparasitic c=1f
XCT0S2 T0S2 VSS cparasitic c=1f
XCT0S3 T0S3 VSS cparasitic c=1f
XCT0S4 T0S4 VSS cparasitic c=1f
XCT0S5 T0S5 VSS cparasitic c=1f
XCT0S6 T0S6 VSS cparasitic c=1f
XCT0S7 T0S7 VSS cparasitic c=1f

.ends caelith_trim
