* Small cells for the listing parser

.subckt pair VDD VSS IN OUT

* mirror
XP1 A A VDD VDD sg13_lv_pmos w=4u l=10u
XP2 OUT A VDD VDD sg13_lv_pmos w=4u l=10u

* load in three series units
XN1_1 A IN N1 VSS sg13_lv_nmos w=1u l=10u
XN1_2 N1 IN N2 VSS sg13_lv_nmos w=1u l=10u
XN1_3 N2 IN VSS VSS sg13_lv_nmos w=1u l=10u
XCN1 N1 VSS cparasitic c=1f

* output device on a continued line
XN2 OUT IN
+ VSS VSS sg13_lv_nmos w=1u l=10u

.ends pair

.subckt top VDD VSS IN OUT
Xcore VDD VSS IN MID pair
XN3 OUT MID VSS VSS sg13_lv_nmos w=1u l=1u
XCF OUT VSS cap_cmim w=10u l=10u
.ends top
