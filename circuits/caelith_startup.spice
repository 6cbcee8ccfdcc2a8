* Caelith start-up

.subckt caelith_startup VDD VSS NG A B VREF

* MS1: on while B sits below A, pulls A down and pushes NG up, VSG = 0 once the amplifier balances A and B
XMS1 NG B A VDD sg13_lv_pmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends caelith_startup
