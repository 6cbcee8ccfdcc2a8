* Caelith beta-multiplier core

.subckt caelith_bmc VDD VSS PG NG A B VREF

* MP1, the mirror diode: 10 units of 2.5 nA, VSG 266 mV at tt 27 C (6.25 nA/sq, L = 10 um)
* PG and A are one net, joined in caelith; the drains are kept on A so that the amplifier senses the drain
XMP1_1 A PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1_2 A PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1_3 A PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1_4 A PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1_5 A PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1_6 A PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1_7 A PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1_8 A PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1_9 A PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1_10 A PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* MP2: 10 units, drain on B
XMP2_1 B PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2_2 B PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2_3 B PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2_4 B PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2_5 B PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2_6 B PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2_7 B PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2_8 B PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2_9 B PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2_10 B PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* M1: W/L 0.1, 250 nA/sq at IP, VGS 184 mV tt 27 C and 128 mV ff 70 C, so NG keeps the amplifier load out of triode
XM1 A NG VSS VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* M2: four copies of M1, K2/K1 = 4 gives VGS1 - VGS2 near 50 mV at 250 and 62 nA/sq
XM2_1 B NG S2 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_2 B NG S2 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_3 B NG S2 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2_4 B NG S2 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MR: series units in deep triode, gate on VREF, about 2 Mohm at VREF = 450 mV
XMR_1 S2 VREF R1 VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR_2 R1 VREF R2 VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR_3 R2 VREF R3 VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR_4 R3 VREF R4 VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR_5 R4 VREF R5 VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR_6 R5 VREF R6 VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR_7 R6 VREF R7 VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR_8 R7 VREF R8 VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR_9 R8 VREF VSS VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* B-to-A path: MBA in triode, its gate on GB one replica VSG below A
* At balance it carries no current. Its resistance follows the replica's current, about
* 3 UT over IB, so R_BA times IP stays near 0.3 V at every corner.
XMBA_1 B GB BA1 VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBA_2 BA1 GB BA2 VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBA_3 BA2 GB A VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* MQ: replica of one MBA unit, diode from A, so GB sits at A less its VSG at IB
XMQ GB GB A VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* MK: IB = IP/4 from A, a copy of M1 at its density (four 1/10 units in series)
XMK_1 GB NG K1 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK_2 K1 NG K2 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK_3 K2 NG K3 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK_4 K3 NG VSS VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XCA A VSS cparasitic c=20f
XCB B VSS cparasitic c=20f
XCS2 S2 VSS cparasitic c=5f
XCR1 R1 VSS cparasitic c=1f
XCR2 R2 VSS cparasitic c=1f
XCR3 R3 VSS cparasitic c=1f
XCR4 R4 VSS cparasitic c=1f
XCR5 R5 VSS cparasitic c=1f
XCR6 R6 VSS cparasitic c=1f
XCR7 R7 VSS cparasitic c=1f
XCR8 R8 VSS cparasitic c=1f

.ends caelith_bmc
