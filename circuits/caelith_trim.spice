* Caelith PTAT trim

.subckt caelith_trim VDD VSS PG TRIM3 TRIM2 TRIM1 TRIM0 ITRIM

* units of bit 3: 4 units on PG, drains on U3
* Each unit has the squares of the mirror unit (W/L 0.4, IP/10 each) at 4 um2, so that the 15 units
* on PG add about 16 pA to the gate current on A at ff 70 C.
XMU3_1 U3 PG VDD VDD sg13_lv_pmos w=1.26u l=3.15u as=0.428p ad=0.428p ps=3.2u pd=3.2u
XMU3_2 U3 PG VDD VDD sg13_lv_pmos w=1.26u l=3.15u as=0.428p ad=0.428p ps=3.2u pd=3.2u
XMU3_3 U3 PG VDD VDD sg13_lv_pmos w=1.26u l=3.15u as=0.428p ad=0.428p ps=3.2u pd=3.2u
XMU3_4 U3 PG VDD VDD sg13_lv_pmos w=1.26u l=3.15u as=0.428p ad=0.428p ps=3.2u pd=3.2u

* units of bit 2
XMU2_1 U2 PG VDD VDD sg13_lv_pmos w=1.26u l=3.15u as=0.428p ad=0.428p ps=3.2u pd=3.2u
XMU2_2 U2 PG VDD VDD sg13_lv_pmos w=1.26u l=3.15u as=0.428p ad=0.428p ps=3.2u pd=3.2u

* unit of bit 1
XMU1_1 U1 PG VDD VDD sg13_lv_pmos w=1.26u l=3.15u as=0.428p ad=0.428p ps=3.2u pd=3.2u

* bit 0: two units in series, half a unit's current
XMU0_1 U0 PG V0 VDD sg13_lv_pmos w=1.26u l=3.15u as=0.428p ad=0.428p ps=3.2u pd=3.2u
XMU0_2 V0 PG VDD VDD sg13_lv_pmos w=1.26u l=3.15u as=0.428p ad=0.428p ps=3.2u pd=3.2u

* steering: SA passes a group to ITRIM while its pin is high, SD dumps it to VSS while low
* Both are long PMOS with their gates at a rail, so the group's drain sits one VSG up whichever
* way it steers and the units never see the code. That VSG must clear ITRIM by 4 UT at ff 70 C.
XSA3 ITRIM T3B U3 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSD3 VSS TRIM3 U3 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSA2 ITRIM T2B U2 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSD2 VSS TRIM2 U2 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSA1_1 ITRIM T1B A1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSA1_2 A1 T1B U1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSD1_1 VSS TRIM1 D1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSD1_2 D1 TRIM1 U1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSA0_1 ITRIM T0B A0 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSA0_2 A0 T0B U0 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSD0_1 VSS TRIM0 D0 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSD0_2 D0 TRIM0 U0 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pin inverters: a short PMOS and eight 0.15/10 um NMOS in series, 0.125 nA at ff 70 C with the pin low
XIP3 T3B TRIM3 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3_1 T3B TRIM3 T3S1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3_2 T3S1 TRIM3 T3S2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3_3 T3S2 TRIM3 T3S3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3_4 T3S3 TRIM3 T3S4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3_5 T3S4 TRIM3 T3S5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3_6 T3S5 TRIM3 T3S6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3_7 T3S6 TRIM3 T3S7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN3_8 T3S7 TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIP2 T2B TRIM2 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2_1 T2B TRIM2 T2S1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2_2 T2S1 TRIM2 T2S2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2_3 T2S2 TRIM2 T2S3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2_4 T2S3 TRIM2 T2S4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2_5 T2S4 TRIM2 T2S5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2_6 T2S5 TRIM2 T2S6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2_7 T2S6 TRIM2 T2S7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2_8 T2S7 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIP1 T1B TRIM1 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1_1 T1B TRIM1 T1S1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1_2 T1S1 TRIM1 T1S2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1_3 T1S2 TRIM1 T1S3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1_4 T1S3 TRIM1 T1S4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1_5 T1S4 TRIM1 T1S5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1_6 T1S5 TRIM1 T1S6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1_7 T1S6 TRIM1 T1S7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1_8 T1S7 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIP0 T0B TRIM0 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN0_1 T0B TRIM0 T0S1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN0_2 T0S1 TRIM0 T0S2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN0_3 T0S2 TRIM0 T0S3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN0_4 T0S3 TRIM0 T0S4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN0_5 T0S4 TRIM0 T0S5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN0_6 T0S5 TRIM0 T0S6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN0_7 T0S6 TRIM0 T0S7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN0_8 T0S7 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends caelith_trim
