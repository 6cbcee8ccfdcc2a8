* Caelith VGS-summing stack

.subckt caelith_stack VDD VSS PG ITRIM VREF

* feeds: mirror units of 2/5 um, IP/10 each
* MF1 and MF2 feed the upper devices with IP/2, MF3 feeds M7 with IP. MFL3 and MFL5 carry the
* lifts' current, which MN and its copies MK3 and MK5 take back out, so the upper devices keep
* exactly their feed.
XMF1_1 D3 PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF1_2 D3 PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF1_3 D3 PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF1_4 D3 PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF1_5 D3 PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFL3 D3 PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMF2_1 D5 PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF2_2 D5 PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF2_3 D5 PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF2_4 D5 PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF2_5 D5 PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFL5 D5 PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMF3_1 VREF PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF3_2 VREF PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF3_3 VREF PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF3_4 VREF PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF3_5 VREF PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF3_6 VREF PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF3_7 VREF PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF3_8 VREF PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF3_9 VREF PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF3_10 VREF PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMFL DN PG VDD VDD sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pair 1: M3 over M4, 16 squares against 1, one 1/1 um unit for both so that short-channel
* effects cancel in the ratio. M4 runs in its linear region, X1 = UT ln(1 + r1), r1 near 180 at code 8.
XM3_1 E3 G4 ITRIM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_2 E3 G4 ITRIM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_3 E3 G4 ITRIM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_4 E3 G4 ITRIM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_5 E3 G4 ITRIM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_6 E3 G4 ITRIM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_7 E3 G4 ITRIM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_8 E3 G4 ITRIM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_9 E3 G4 ITRIM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_10 E3 G4 ITRIM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_11 E3 G4 ITRIM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_12 E3 G4 ITRIM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_13 E3 G4 ITRIM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_14 E3 G4 ITRIM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_15 E3 G4 ITRIM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_16 E3 G4 ITRIM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 ITRIM G4 VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode of M3 on G6: it holds VDS3 near X2, which tracks X1, so M3's drain-induced shift
* against M4 does not change with temperature
XMC3_1 D3 G6 E3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3_2 D3 G6 E3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3_3 D3 G6 E3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3_4 D3 G6 E3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3_5 D3 G6 E3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3_6 D3 G6 E3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3_7 D3 G6 E3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3_8 D3 G6 E3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3_9 D3 G6 E3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3_10 D3 G6 E3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3_11 D3 G6 E3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3_12 D3 G6 E3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3_13 D3 G6 E3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3_14 D3 G6 E3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3_15 D3 G6 E3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3_16 D3 G6 E3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lift: three 0.15/10 um PMOS from D3 down to G4, bodies on VDD
* G4 sits only 4 UT up at ff 70 C, and the cascode needs about 0.39 V between D3 and G4 there.
* The body effect adds most lift where VDD is high and D3 low, and least at ss 1.1 V, where D5
* must stay under 0.95 V.
XML3_1 G4 G4 L3A VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XML3_2 L3A G4 L3B VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XML3_3 L3B G4 D3 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pair 2: M5 over M6, 16 squares against 1, M7's and M5's currents through M6
XM5_1 E5 G6 S5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5_2 E5 G6 S5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5_3 E5 G6 S5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5_4 E5 G6 S5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5_5 E5 G6 S5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5_6 E5 G6 S5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5_7 E5 G6 S5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5_8 E5 G6 S5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5_9 E5 G6 S5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5_10 E5 G6 S5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5_11 E5 G6 S5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5_12 E5 G6 S5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5_13 E5 G6 S5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5_14 E5 G6 S5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5_15 E5 G6 S5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5_16 E5 G6 S5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 S5 G6 ITRIM VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode of M5 on VREF, 40 units, so that VDS5 = UT ln(IC7/ICC5) stays near X2 and above 4 UT at ss 0 C
XMC5_1 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_2 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_3 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_4 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_5 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_6 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_7 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_8 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_9 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_10 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_11 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_12 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_13 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_14 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_15 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_16 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_17 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_18 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_19 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_20 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_21 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_22 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_23 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_24 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_25 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_26 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_27 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_28 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_29 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_30 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_31 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_32 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_33 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_34 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_35 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_36 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_37 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_38 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_39 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5_40 D5 VREF E5 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lift of pair 2: two units, as ML3
XML5_1 G6 G6 L5A VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XML5_2 L5A G6 D5 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* lift sinks: MN takes MFL's unit, MK3 and MK5 copy it out of G4 and G6
* Four 0.15/10 um units in series keep MN's VGS above 4 UT at ff 70 C, near G4 there, so that MK3
* copies MN at about the same VDS.
XMN_1 DN DN N1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN_2 N1 DN N2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN_3 N2 DN N3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN_4 N3 DN VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK3_1 G4 DN K3A VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK3_2 K3A DN K3B VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK3_3 K3B DN K3C VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK3_4 K3C DN VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK5_1 G6 DN K5A VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK5_2 K5A DN K5B VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK5_3 K5B DN K5C VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMK5_4 K5C DN VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* M7: five 0.5/8 um units in parallel at IP, inversion coefficient near 0.1
* MR is built from the same unit, so its threshold follows M7's over the corners and IP, set by
* MR's overdrive, stays within 6% of 36 nA from ss to ff. M7 carries the CTAT part of VREF.
XM7_1 VREF VREF S5 VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM7_2 VREF VREF S5 VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM7_3 VREF VREF S5 VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM7_4 VREF VREF S5 VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM7_5 VREF VREF S5 VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends caelith_stack
