* Caelith operating-point seed

* Newton fails from a fixed guess at ss and 0 C, so each testbench walks the operating point from 27 C
* to its corner's temperature (benches/seed.control) and seeds these nodes with the last point.
* Each testbench seeds NG itself and names it in the variable seed_ng_node.
* Every named node of the circuit is seeded, so that neither the walk nor the operating point needs
* gmin stepping at any corner. The drawn blocks keep these names in their extracted netlists. The
* middle nodes of the M2 strings are renamed there and stay unseeded.

.param seed_ng=0.226 seed_pg={vdd-0.26} seed_b={vdd-0.26} seed_vref=0.428 seed_xbmc_s2=0.0492
.param seed_itrim=0.124 seed_xstack_g4=0.214 seed_xstack_g6=0.339 seed_xstack_s5=0.231 seed_xea_tail={vdd-0.13}
.param seed_xstack_d3=0.73 seed_xstack_e3=0.245 seed_xstack_d5=0.817 seed_xstack_e5=0.342 seed_xstack_dn=0.214
.param seed_xea_d1=0.223 seed_xtrim_u3=0.569 seed_xtrim_u2=0.519 seed_xtrim_u1=0.518 seed_xtrim_u0=0.485
.param seed_xtrim_t3b={vdd*(1-(floor(code/8)-2*floor(code/16)))} seed_xtrim_t2b={vdd*(1-(floor(code/4)-2*floor(code/8)))} seed_xtrim_t1b={vdd*(1-(floor(code/2)-2*floor(code/4)))} seed_xtrim_t0b={vdd*(1-(code-2*floor(code/2)))}

* GB one VSG below A, the start-up latch released (D high, Y low), its push string off near A
.param seed_xbmc_gb={seed_pg-0.3} seed_xstartup_d={vdd} seed_xstartup_y=0
.param seed_xstartup_u1={vdd-0.01} seed_xstartup_s1={vdd-0.04} seed_xstartup_s2={vdd-0.04} seed_xstartup_s3={vdd-0.04}

* series strings: M1, MK and MR under NG and VREF, the stack's diodes and mirrors, the amplifier load
.param seed_xbmc_m1s=0.0318 seed_xbmc_k1=0.0544 seed_xbmc_k2=0.0278 seed_xbmc_k3=0.0119
.param seed_xbmc_r1=0.0411 seed_xbmc_r2=0.0335 seed_xbmc_r3=0.0262 seed_xbmc_r4=0.0192 seed_xbmc_r5=0.0126
.param seed_xstack_l3a=0.673 seed_xstack_l3b=0.706 seed_xstack_l5a=0.784 seed_xstack_n1=0.06 seed_xstack_n2=0.035 seed_xstack_n3=0.015
.param seed_xstack_k3a=0.06 seed_xstack_k3b=0.035 seed_xstack_k3c=0.015 seed_xstack_k5a=0.06 seed_xstack_k5b=0.035 seed_xstack_k5c=0.015
.param seed_xea_l1=0.05 seed_xea_l2=0.03 seed_xea_l3=0.017 seed_xea_l4=0.008
.param seed_xea_l5=0.05 seed_xea_l6=0.03 seed_xea_l7=0.017 seed_xea_l8=0.008
.param seed_xtrim_v0={vdd-0.02} seed_xtrim_a1={vdd-0.06-(vdd-0.58)*(floor(code/2)-2*floor(code/4))} seed_xtrim_d1={0.485+0.55*(floor(code/2)-2*floor(code/4))} seed_xtrim_a0={vdd-0.06-(vdd-0.57)*(code-2*floor(code/2))} seed_xtrim_d0={0.457+0.58*(code-2*floor(code/2))}
* MR's string
.param seed_xbmc_r6=0.00618

.nodeset v(xdut.pg)={seed_pg}
.nodeset v(xdut.b)={seed_b}
.nodeset v(vref)={seed_vref}
.nodeset v(xdut.xbmc.s2)={seed_xbmc_s2}
.nodeset v(xdut.itrim)={seed_itrim}
.nodeset v(xdut.xstack.g4)={seed_xstack_g4}
.nodeset v(xdut.xstack.g6)={seed_xstack_g6}
.nodeset v(xdut.xstack.s5)={seed_xstack_s5}
.nodeset v(xdut.xea.tail)={seed_xea_tail}
.nodeset v(xdut.xea.d1)={seed_xea_d1}
.nodeset v(xdut.xtrim.t3b)={seed_xtrim_t3b}
.nodeset v(xdut.xtrim.t2b)={seed_xtrim_t2b}
.nodeset v(xdut.xtrim.t1b)={seed_xtrim_t1b}
.nodeset v(xdut.xtrim.t0b)={seed_xtrim_t0b}
.nodeset v(xdut.xbmc.gb)={seed_xbmc_gb}
.nodeset v(xdut.xstartup.d)={seed_xstartup_d}
.nodeset v(xdut.xstartup.y)={seed_xstartup_y}
.nodeset v(xdut.xstartup.s1)={seed_xstartup_s1}
.nodeset v(xdut.xstartup.s2)={seed_xstartup_s2}
.nodeset v(xdut.xstartup.s3)={seed_xstartup_s3}
.nodeset v(xdut.xbmc.m1s)={seed_xbmc_m1s}
.nodeset v(xdut.xbmc.k1)={seed_xbmc_k1}
.nodeset v(xdut.xbmc.k2)={seed_xbmc_k2}
.nodeset v(xdut.xbmc.k3)={seed_xbmc_k3}
.nodeset v(xdut.xbmc.r1)={seed_xbmc_r1}
.nodeset v(xdut.xbmc.r2)={seed_xbmc_r2}
.nodeset v(xdut.xbmc.r3)={seed_xbmc_r3}
.nodeset v(xdut.xbmc.r4)={seed_xbmc_r4}
.nodeset v(xdut.xbmc.r5)={seed_xbmc_r5}
.nodeset v(xdut.xea.l1)={seed_xea_l1}
.nodeset v(xdut.xea.l2)={seed_xea_l2}
.nodeset v(xdut.xea.l3)={seed_xea_l3}
.nodeset v(xdut.xea.l4)={seed_xea_l4}
.nodeset v(xdut.xea.l5)={seed_xea_l5}
.nodeset v(xdut.xea.l6)={seed_xea_l6}
.nodeset v(xdut.xea.l7)={seed_xea_l7}
.nodeset v(xdut.xea.l8)={seed_xea_l8}
.nodeset v(xdut.xstack.d3)={seed_xstack_d3}
.nodeset v(xdut.xstack.e3)={seed_xstack_e3}
.nodeset v(xdut.xstack.d5)={seed_xstack_d5}
.nodeset v(xdut.xstack.e5)={seed_xstack_e5}
.nodeset v(xdut.xstack.dn)={seed_xstack_dn}
.nodeset v(xdut.xtrim.u3)={seed_xtrim_u3}
.nodeset v(xdut.xtrim.u2)={seed_xtrim_u2}
.nodeset v(xdut.xtrim.u1)={seed_xtrim_u1}
.nodeset v(xdut.xtrim.u0)={seed_xtrim_u0}
.nodeset v(xdut.xbmc.r6)={seed_xbmc_r6}
.nodeset v(xdut.xstack.l3a)={seed_xstack_l3a}
.nodeset v(xdut.xstack.l3b)={seed_xstack_l3b}
.nodeset v(xdut.xstack.l5a)={seed_xstack_l5a}
.nodeset v(xdut.xstack.n1)={seed_xstack_n1}
.nodeset v(xdut.xstack.n2)={seed_xstack_n2}
.nodeset v(xdut.xstack.k3a)={seed_xstack_k3a}
.nodeset v(xdut.xstack.k3b)={seed_xstack_k3b}
.nodeset v(xdut.xstack.k5a)={seed_xstack_k5a}
.nodeset v(xdut.xstack.k5b)={seed_xstack_k5b}
.nodeset v(xdut.xtrim.v0)={seed_xtrim_v0}
.nodeset v(xdut.xtrim.a1)={seed_xtrim_a1}
.nodeset v(xdut.xtrim.d1)={seed_xtrim_d1}
.nodeset v(xdut.xtrim.a0)={seed_xtrim_a0}
.nodeset v(xdut.xtrim.d0)={seed_xtrim_d0}
.nodeset v(xdut.xstack.n3)={seed_xstack_n3}
.nodeset v(xdut.xstack.k3c)={seed_xstack_k3c}
.nodeset v(xdut.xstack.k5c)={seed_xstack_k5c}
.nodeset v(xdut.xstartup.u1)={seed_xstartup_u1}
