* Caelith start-up

.subckt caelith_startup VDD VSS NG A B VREF

* release: one 1/1 um PMOS on A pulls D up with about IP/4 once the latch lets go
* A mirror unit (4/10 um) would draw about 10 pA of gate current from A at ff 70 C; this one draws
* 0.7 pA, and its ratio to MP1 needs no precision.
XMC_1 D A VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-up state and push hold: 0.49 pF from D to VSS
* It keeps D low through the supply ramp, so the latch comes up set. After the release MC charges
* it with a copy of IP, so the push fades slowly where IP is still small. With 96 fF the push ended
* at a tenth of IP at ss 0 C and the 1 ms ramp settled 608 us after the supply crossed 1.1 V.
XCD D VSS cap_cmim w=18u l=18u

* push: four 0.15/10 PMOS in series from A into NG, W/L 1/267, a few hundred nA at most
* Drawing the push from A runs it through MP1, so the mirror and the VREF feed carry it and VREF
* does not lag the push. At balance D sits at VDD above A, so VSG is -0.3 V and the string is off.
XMS_1 NG D S1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS_2 S1 D S2 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS_3 S2 D S3 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS_4 S3 D A VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* latch: MU sets Y while D is low, MZ holds D down while Y is high
* MU is two 0.15/10 PMOS in series from VDD, so that its current stays out of MP1 while MV clears
* the latch.
XMU_1 Y D U1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMU_2 U1 D VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* MZ: one M1 unit; its source on NG gives VGS = -NG once Y is low, so it leaks picoamperes at balance
XMZ D Y NG VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VREF detector: one M1 unit, sinks MU's current once VREF passes its VGS, clearing the latch
XMV_1 Y VREF VSS VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends caelith_startup
