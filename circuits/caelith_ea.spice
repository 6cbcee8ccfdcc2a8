* Caelith error amplifier

.subckt caelith_ea VDD VSS PG INP INN OUT

* tail: 2 units, IP/5
XMT_1 TAIL PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT_2 TAIL PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair: 53 sq a side at IP/10, 1.7 decades below MP1, in its own n-well on TAIL
* 0.05 nA/sq is deep weak inversion; the tail keeps 127 mV of VSD at slow. L = 0.75 um, not less,
* for the amplifier's gain at fast, and W no larger, because each unit's gate-drain overlap draws
* about 32 pA from A or B at ff 70 C.
XMI1_1 D1 INP TAIL TAIL sg13_lv_pmos w=10u l=0.75u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI1_2 D1 INP TAIL TAIL sg13_lv_pmos w=10u l=0.75u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI1_3 D1 INP TAIL TAIL sg13_lv_pmos w=10u l=0.75u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI1_4 D1 INP TAIL TAIL sg13_lv_pmos w=10u l=0.75u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI2_1 OUT INN TAIL TAIL sg13_lv_pmos w=10u l=0.75u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI2_2 OUT INN TAIL TAIL sg13_lv_pmos w=10u l=0.75u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI2_3 OUT INN TAIL TAIL sg13_lv_pmos w=10u l=0.75u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI2_4 OUT INN TAIL TAIL sg13_lv_pmos w=10u l=0.75u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* load mirror: five 0.3/10 units in series a side, W/L 0.006, at M1's density so that D1 sits at NG
XML1_1 D1 D1 L1 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML1_2 L1 D1 L2 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML1_3 L2 D1 L3 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML1_4 L3 D1 L4 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML1_5 L4 D1 VSS VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML2_1 OUT D1 L5 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML2_2 L5 D1 L6 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML2_3 L6 D1 L7 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML2_4 L7 D1 L8 VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML2_5 L8 D1 VSS VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* compensation: 4.8 pF from OUT to VSS, the rail that NG follows at DC
* 2.4 pF lowered the supply rejection at 1 kHz by 4 to 8 dB, because NG then follows the
* amplifier's common-mode output; 9.6 pF put the crossing under 0.7 kHz and slowed the start-up.
XCC_1 OUT VSS cap_cmim w=40u l=40u
XCC_2 OUT VSS cap_cmim w=40u l=40u

.ends caelith_ea
