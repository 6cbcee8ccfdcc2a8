* Caelith operating-point seed

* Newton fails from a fixed guess at ss and 0 C, so each testbench walks the operating point from 27 C
* to its corner's temperature (benches/seed.control) and seeds these nodes with the last point.
* Each testbench seeds NG itself and names it in the variable seed_ng_node.

.param seed_ng=0.17 seed_pg={vdd-0.24} seed_b={vdd-0.24} seed_vref=0.46 seed_xbmc_s2=0.042
.param seed_itrim=0.13 seed_xstack_g4=0.33 seed_xstack_g6=0.42 seed_xstack_s5=0.21 seed_xea_tail={vdd-0.13}
.param seed_xea_d1=0.175 seed_xtrim_g3={vdd-0.27*(floor(code/8)-2*floor(code/16))} seed_xtrim_g2={vdd-0.27*(floor(code/4)-2*floor(code/8))} seed_xtrim_g1={vdd-0.27*(floor(code/2)-2*floor(code/4))} seed_xtrim_g0={vdd-0.27*(code-2*floor(code/2))}
.param seed_xtrim_t3b={vdd*(1-(floor(code/8)-2*floor(code/16)))} seed_xtrim_t2b={vdd*(1-(floor(code/4)-2*floor(code/8)))} seed_xtrim_t1b={vdd*(1-(floor(code/2)-2*floor(code/4)))} seed_xtrim_t0b={vdd*(1-(code-2*floor(code/2)))}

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
.nodeset v(xdut.xtrim.g3)={seed_xtrim_g3}
.nodeset v(xdut.xtrim.g2)={seed_xtrim_g2}
.nodeset v(xdut.xtrim.g1)={seed_xtrim_g1}
.nodeset v(xdut.xtrim.g0)={seed_xtrim_g0}
.nodeset v(xdut.xtrim.t3b)={seed_xtrim_t3b}
.nodeset v(xdut.xtrim.t2b)={seed_xtrim_t2b}
.nodeset v(xdut.xtrim.t1b)={seed_xtrim_t1b}
.nodeset v(xdut.xtrim.t0b)={seed_xtrim_t0b}
