* pair, extracted: other names, source and drain swapped on some units, dummies and wire capacitance
.subckt pair VDD VSS PG OUT G
X0 VDD VDD VDD VDD sg13_lv_pmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=10u
X1 VDD PG PG VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=10u
X2 net_1 PG OUT VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=10u
X3 PG PG VDD VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=10u
X4 VDD PG net_1 VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u
+ w=4u l=10u
X5 s1 G VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=5u
X6 OUT PG net_2 VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=10u
X7 VSS VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0 ps=0 w=0.15u l=5u
X8 OUT G s1 VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=5u
X9 PG PG VDD VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=10u
X10 net_2 PG VDD VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=10u
C0 OUT VSS 1.2f
C1 net_1 VSS 0.3f
.ends pair
