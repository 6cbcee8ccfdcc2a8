* Caelith error amplifier

.subckt caelith_ea VDD VSS PG INP INN OUT

* tail: 4 units, 10 nA
XMT_1 TAIL PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT_2 TAIL PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT_3 TAIL PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT_4 TAIL PG VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair: 80 sq a side at 5 nA, 2 decades below MP1, in its own n-well on TAIL
* 0.06 nA/sq is deep weak inversion, gm/ID above the 31 of the table's 10 nA/sq column at tt 27 C
XMI1_1 D1 INP TAIL TAIL sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI1_2 D1 INP TAIL TAIL sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI1_3 D1 INP TAIL TAIL sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI1_4 D1 INP TAIL TAIL sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI2_1 OUT INN TAIL TAIL sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI2_2 OUT INN TAIL TAIL sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI2_3 OUT INN TAIL TAIL sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI2_4 OUT INN TAIL TAIL sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* load mirror: four 1/10 units in series, W/L 1/40, 200 nA/sq at 5 nA
* VGS near 200 mV at tt 27 C and 125 mV at ff 70 C (table, 170 and 300 nA/sq columns)
XML1_1 D1 D1 L1 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML1_2 L1 D1 L2 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML1_3 L2 D1 L3 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML1_4 L3 D1 VSS VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2_1 OUT D1 L4 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2_2 L4 D1 L5 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2_3 L5 D1 L6 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2_4 L6 D1 VSS VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Miller network: Cm of 7.2 pF from OUT, then a triode PMOS string on to INN
* The string gives about 6 Mohm at tt, above 1/gm of M2, so the zero of Cm lies in the left half-plane.
* Keep it short: at ss and 0 C its resistance rises until the pole it makes with B falls under the
* crossing (8 units gave -109 degrees), and each unit's gate current, 30 pA at tt and 80 pA at ff 70 C,
* is drawn from B.
XCM_1 OUT CM cap_cmim w=40u l=40u
XCM_2 OUT CM cap_cmim w=40u l=40u
XCM_3 OUT CM cap_cmim w=40u l=40u
XMZ_1 CM VSS Z1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMZ_2 Z1 VSS Z2 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMZ_3 Z2 VSS INN VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads
XCTAIL TAIL VSS cparasitic c=10f
XCD1 D1 VSS cparasitic c=5f
XCOUT OUT VSS cparasitic c=10f
XCCM CM VSS cparasitic c=5f
XCZ1 Z1 VSS cparasitic c=1f
XCZ2 Z2 VSS cparasitic c=1f
XCL1 L1 VSS cparasitic c=1f
XCL2 L2 VSS cparasitic c=1f
XCL3 L3 VSS cparasitic c=1f
XCL4 L4 VSS cparasitic c=1f
XCL5 L5 VSS cparasitic c=1f
XCL6 L6 VSS cparasitic c=1f

.ends caelith_ea
