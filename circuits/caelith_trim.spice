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
* Inverter NMOS are long, 0.015 sq, meant to hold leakage near 0.1 nA at ff 70 C. The operating-point
* listing shows 1.1 nA at fast, from VDD to VSS; it does not reach ITRIM.
XIP3 T3B TRIM3 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3 T3B TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSP3 G3 T3B PG VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSU3 G3 TRIM3 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

XIP2 T2B TRIM2 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2 T2B TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSP2 G2 T2B PG VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSU2 G2 TRIM2 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

XIP1 T1B TRIM1 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1 T1B TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSP1 G1 T1B PG VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSU1 G1 TRIM1 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

XIP0 T0B TRIM0 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN0 T0B TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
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

.ends caelith_trim
