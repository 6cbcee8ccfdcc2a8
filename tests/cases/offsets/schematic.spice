* Mirror and string, drawn as the schematic names them

.subckt pair VDD VSS PG OUT G
* diode: three parallel units
XMD_1 PG PG VDD VDD sg13_lv_pmos w=4u l=10u
XMD_2 PG PG VDD VDD sg13_lv_pmos w=4u l=10u
XMD_3 PG PG VDD VDD sg13_lv_pmos w=4u l=10u
* copy: two strings of two units in series
XMC_1A OUT PG C1 VDD sg13_lv_pmos w=4u l=10u
XMC_1B C1 PG VDD VDD sg13_lv_pmos w=4u l=10u
XMC_2A OUT PG C2 VDD sg13_lv_pmos w=4u l=10u
XMC_2B C2 PG VDD VDD sg13_lv_pmos w=4u l=10u
* sink: a narrow string with its gate on G
XMS_1 OUT G S1 VSS sg13_lv_nmos w=0.15u l=5u
XMS_2 S1 G VSS VSS sg13_lv_nmos w=0.15u l=5u
XCL OUT VSS cparasitic c=1f
.ends pair
