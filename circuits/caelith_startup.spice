* Caelith start-up

.subckt caelith_startup VDD VSS NG A B VREF

* release: one mirror unit from A pulls D up with IP/10 once the latch lets go
XMC_1 D A VDD VDD sg13_lv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* push: four 0.15/10 PMOS in series from A into NG, W/L 1/267, a few hundred nA at most
* Drawing the push from A runs it through MP1, so the mirror and the VREF feed carry it and VREF
* does not lag the push. At balance D sits at VDD above A, so VSG is -0.3 V and the string is off.
XMS_1 NG D S1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS_2 S1 D S2 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS_3 S2 D S3 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS_4 S3 D A VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* latch: MU sets Y while D is low, MZ holds D down while Y is high
XMU_1 Y D A VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* MZ: one M1 unit; its source on NG gives VGS = -NG once Y is low, so it leaks picoamperes at balance
* In the zero state NG is at VSS and MZ leaks more than XMC_1 copies from MP1, so D falls and the latch sets.
XMZ D Y NG VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VREF detector: one M1 unit, sinks MU's current once VREF passes its VGS, clearing the latch
XMV_1 Y VREF VSS VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XCD D VSS cparasitic c=5f
XCY Y VSS cparasitic c=2f
XCS1 S1 VSS cparasitic c=1f
XCS2 S2 VSS cparasitic c=1f
XCS3 S3 VSS cparasitic c=1f

.ends caelith_startup
