* Caelith testbench fixture

* next stage on VREF: 1 pF and the gates of two PMOS
.subckt caelith_load VREF VDD VSS
XCL VREF VSS cap_cmim w=25.8u l=25.8u
XML1 VSS VREF VSS VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML2 VSS VREF VSS VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends caelith_load
