* three units of one gate meeting at an internal net: no single string
.subckt branched A B C G VSS
XM_1 A G N VSS sg13_lv_nmos w=1u l=10u
XM_2 B G N VSS sg13_lv_nmos w=1u l=10u
XM_3 N G C VSS sg13_lv_nmos w=1u l=10u
.ends branched
