* Caelith beta-multiplier core

.subckt caelith_bmc VDD VSS PG NG A B VREF

* MP1, the mirror diode: 10 units of 2/5 um at IP/10, 9 nA/sq, VSG near 270 mV at tt 27 C
* The unit has a quarter of the old 4/10 um unit's gate area, so that the 45 units on PG draw
* about 120 pA at ff 70 C, within 0.5% of IP.
* PG and A are one net, joined in caelith; the drains are kept on A so that the amplifier senses the drain
XMP1_1 A PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1_2 A PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1_3 A PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1_4 A PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1_5 A PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1_6 A PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1_7 A PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1_8 A PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1_9 A PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1_10 A PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* MP2: 10 units, drain on B
XMP2_1 B PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2_2 B PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2_3 B PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2_4 B PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2_5 B PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2_6 B PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2_7 B PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2_8 B PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2_9 B PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2_10 B PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* M1: two 1/10 units in series, W/L 0.05, near 450 nA/sq at IP
* VGS 149 mV at ff 70 C (gm/ID table, 500 nA/sq), so NG holds the amplifier's output device above 4 UT
XM1_1 A NG M1S VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1_2 M1S NG VSS VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* M2: four strings of two 1/10 units, K = 4 against M1, each string built as M1 so that both see the same drain feedback
XM2_1A B NG M2S1 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_1B M2S1 NG S2 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_2A B NG M2S2 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_2B M2S2 NG S2 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_3A B NG M2S3 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_3B M2S3 NG S2 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_4A B NG M2S4 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_4B M2S4 NG S2 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MR: seven 0.5/8 um units in series in deep triode, gate on VREF
* The unit is M7's, so MR's threshold follows M7's from ss to ff and IP (near 36 nA) moves by 6%
* over the corners. Seven units give a width term of 0.3% and 28 um2 of gate, 0.74 mV of
* threshold spread, and draw about 280 pA from VREF at ff 70 C, of which about 150 pA counts
* at S2.
XMR_1 S2 VREF R1 VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR_2 R1 VREF R2 VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR_3 R2 VREF R3 VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR_4 R3 VREF R4 VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR_5 R4 VREF R5 VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR_6 R5 VREF R6 VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR_7 R6 VREF VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* B-to-A path: replicas MQA from A and MQB from B, diode-connected to a common GB and fed from MK
* GB follows the mean of A and B, so the pair is a conductance gm/2 from B to A, 2 n UT over IB,
* which carries no current at balance and follows IB at every corner. Their gates sit one VSG
* below their channels and draw no gate current worth counting.
XMQA GB GB A VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMQB GB GB B VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* MK: 2 IB = IP/2 from GB, four 1/10 units in series on NG, half of M1
XMK_1 GB NG K1 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK_2 K1 NG K2 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK_3 K2 NG K3 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK_4 K3 NG VSS VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends caelith_bmc
