* Caelith start-up

.subckt caelith_startup VDD VSS NG A B VREF

* IP sense
* MA: copy of MP1 at 0.05 sq, IP/80 at the 6.25 nA/sq of the mirror units, VSG 247 mV tt 27 C
XMA DET A VDD VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* MN: four 0.15/10 units in series, 1/27 of M1 at its 160 nA/sq, so three times MA
* DET rises only while the NMOS side of IP lags the PMOS side threefold, which the amplifier never holds once it balances A and B.
XMN_1 DET NG N1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN_2 N1 NG N2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN_3 N2 NG N3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN_4 N3 NG VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* B sense
* MB: W/L 1 from A, off at VSG = 0 (0.04 nA at ff 70 C); at zero current B sits 0.4 V or more below A, 50 nA/sq at ss 0 C
XMB DET B A VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* push into NG
* MS: follower from VDD, W/L 1/67; about 0.2 uA with DET at A at ss 0 C, idle at VGS = DET - NG = -0.09 V at ff 70 C
XMS VDD DET NG VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads
XCDET DET VSS cparasitic c=2f
XCN1 N1 VSS cparasitic c=2f
XCN2 N2 VSS cparasitic c=2f
XCN3 N3 VSS cparasitic c=2f

.ends caelith_startup
