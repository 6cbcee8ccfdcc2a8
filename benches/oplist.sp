* Caelith operating-point listing
.include circuits/caelith.spice
.include benches/fixture.spice
.include benches/seed.spice

* Use KLU, as the loop and psrr testbenches do: with Sparse, Newton fails at fast and code 15.
.option klu

.param vdd=1.2 code=0

* supply through 10 ohm, trim pins, next stage
Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Xpins trim3 trim2 trim1 trim0 caelith_pins_dc code={code} vdd={vdd}
Xdut vdd 0 vref trim3 trim2 trim1 trim0 caelith
Xload vref vdd 0 caelith_load
.nodeset v(xdut.ng)={seed_ng}

.control
set seed_ng_node = xdut.ng
.include benches/seed.control
op
set op = $curplot
let ut = boltz*($temp + 273.15)/echarge

* collect the figures in a plot of their own, printed together at the end
* The prefix of each name sets the bar that caelith/oplist.py applies to it:
*   vds_ut_      NMOS or series stack, VDS over UT from the top drain to the bottom source, bar 4
*   triode_ut_   device in triode by design, VDS over UT, no bar
*   switch_ut_   logic switch, VDS over UT, no bar
*   vsd_mv_      PMOS whose VSD has a bar: tail 120 mV, feeds 150 mV
*   off_na_      device or string meant to be off, current at its drain terminal, bar 0.2 nA
*   ig_a_pa_, ig_b_pa_, ig_ng_pa_, ig_s2_pa_   gate current into A (= PG), B, NG or S2, positive
*                into the node, one contributor each; the node's total has a bar of 0.5% of IP
* A group of parallel units or strings shares every terminal, so it is counted as one named unit
* or string times the count. A unit removed from the circuit then fails the run.
setplot new
let ut_mv = {$op}.ut*1000

* operating point
let vref_mv = {$op}.v(vref)*1000
let balance_mv = ({$op}.v(xdut.b) - {$op}.v(xdut.pg))*1000
let ip_na = @n.xdut.xbmc.xm1_1.nsg13_lv_nmos[ids]*1e9
let trim_bit3 = {$op}.v(trim3) gt {$op}.v(vdd)/2
let trim_bit2 = {$op}.v(trim2) gt {$op}.v(vdd)/2
let trim_bit1 = {$op}.v(trim1) gt {$op}.v(vdd)/2
let trim_bit0 = {$op}.v(trim0) gt {$op}.v(vdd)/2

* NMOS and series stacks
let vds_ut_m1 = {$op}.v(xdut.pg)/{$op}.ut
let vds_ut_m2 = ({$op}.v(xdut.b) - {$op}.v(xdut.xbmc.s2))/{$op}.ut
let vds_ut_mk = {$op}.v(xdut.xbmc.gb)/{$op}.ut
let vds_ut_ml1 = {$op}.v(xdut.xea.d1)/{$op}.ut
let vds_ut_ml2 = {$op}.v(xdut.ng)/{$op}.ut
let vds_ut_m3 = ({$op}.v(xdut.xstack.g4) - {$op}.v(xdut.itrim))/{$op}.ut
let vds_ut_m4 = {$op}.v(xdut.itrim)/{$op}.ut
let vds_ut_m5 = ({$op}.v(xdut.xstack.g6) - {$op}.v(xdut.xstack.s5))/{$op}.ut
let vds_ut_m6 = ({$op}.v(xdut.xstack.s5) - {$op}.v(xdut.itrim))/{$op}.ut
let vds_ut_m7 = ({$op}.v(vref) - {$op}.v(xdut.xstack.s5))/{$op}.ut
let vds_ut_mz = ({$op}.v(xdut.xstartup.d) - {$op}.v(xdut.ng))/{$op}.ut

* triode by design: MR, and the start-up's VREF detector MV once it has cleared the latch
let triode_ut_mr = {$op}.v(xdut.xbmc.s2)/{$op}.ut
let triode_ut_mv = {$op}.v(xdut.xstartup.y)/{$op}.ut

* inverter NMOS strings of the trim gate switches
let switch_ut_in3 = {$op}.v(xdut.xtrim.t3b)/{$op}.ut
let switch_ut_in2 = {$op}.v(xdut.xtrim.t2b)/{$op}.ut
let switch_ut_in1 = {$op}.v(xdut.xtrim.t1b)/{$op}.ut
let switch_ut_in0 = {$op}.v(xdut.xtrim.t0b)/{$op}.ut

* amplifier tail and stack feeds
let vsd_mv_tail = ({$op}.v(vdd) - {$op}.v(xdut.xea.tail))*1000
let vsd_mv_mf1 = ({$op}.v(vdd) - {$op}.v(xdut.xstack.g4))*1000
let vsd_mv_mf2 = ({$op}.v(vdd) - {$op}.v(xdut.xstack.g6))*1000
let vsd_mv_mf3 = ({$op}.v(vdd) - {$op}.v(vref))*1000
let vsd_mv_mf4 = ({$op}.v(vdd) - {$op}.v(xdut.itrim))*1000

* devices meant to be off: the start-up's push string into NG, latch set device and latch hold
let off_na_ms = abs(@n.xdut.xstartup.xms_1.nsg13_lv_pmos[ide])*1e9
let off_na_mu = abs(@n.xdut.xstartup.xmu_1.nsg13_lv_pmos[ide])*1e9
let off_na_mz = abs(@n.xdut.xstartup.xmz.nsg13_lv_nmos[ide])*1e9

* trim bits: units, pass switch and inverter string while low; pull-up and inverter PMOS while high
if trim_bit3
  let off_na_su3 = abs(@n.xdut.xtrim.xsu3.nsg13_lv_pmos[ide])*1e9
  let off_na_ip3 = abs(@n.xdut.xtrim.xip3.nsg13_lv_pmos[ide])*1e9
else
  let off_na_mu3_1 = abs(@n.xdut.xtrim.xmu3_1.nsg13_lv_pmos[ide])*1e9
  let off_na_mu3_2 = abs(@n.xdut.xtrim.xmu3_2.nsg13_lv_pmos[ide])*1e9
  let off_na_mu3_3 = abs(@n.xdut.xtrim.xmu3_3.nsg13_lv_pmos[ide])*1e9
  let off_na_mu3_4 = abs(@n.xdut.xtrim.xmu3_4.nsg13_lv_pmos[ide])*1e9
  let off_na_sp3 = abs(@n.xdut.xtrim.xsp3.nsg13_lv_pmos[ide])*1e9
  let off_na_in3 = abs(@n.xdut.xtrim.xin3_1.nsg13_lv_nmos[ide])*1e9
end
if trim_bit2
  let off_na_su2 = abs(@n.xdut.xtrim.xsu2.nsg13_lv_pmos[ide])*1e9
  let off_na_ip2 = abs(@n.xdut.xtrim.xip2.nsg13_lv_pmos[ide])*1e9
else
  let off_na_mu2_1 = abs(@n.xdut.xtrim.xmu2_1.nsg13_lv_pmos[ide])*1e9
  let off_na_mu2_2 = abs(@n.xdut.xtrim.xmu2_2.nsg13_lv_pmos[ide])*1e9
  let off_na_sp2 = abs(@n.xdut.xtrim.xsp2.nsg13_lv_pmos[ide])*1e9
  let off_na_in2 = abs(@n.xdut.xtrim.xin2_1.nsg13_lv_nmos[ide])*1e9
end
if trim_bit1
  let off_na_su1 = abs(@n.xdut.xtrim.xsu1.nsg13_lv_pmos[ide])*1e9
  let off_na_ip1 = abs(@n.xdut.xtrim.xip1.nsg13_lv_pmos[ide])*1e9
else
  let off_na_mu1_1 = abs(@n.xdut.xtrim.xmu1_1.nsg13_lv_pmos[ide])*1e9
  let off_na_sp1 = abs(@n.xdut.xtrim.xsp1.nsg13_lv_pmos[ide])*1e9
  let off_na_in1 = abs(@n.xdut.xtrim.xin1_1.nsg13_lv_nmos[ide])*1e9
end
if trim_bit0
  let off_na_su0 = abs(@n.xdut.xtrim.xsu0.nsg13_lv_pmos[ide])*1e9
  let off_na_ip0 = abs(@n.xdut.xtrim.xip0.nsg13_lv_pmos[ide])*1e9
else
  let off_na_mu0 = abs(@n.xdut.xtrim.xmu0_1.nsg13_lv_pmos[ide])*1e9
  let off_na_sp0 = abs(@n.xdut.xtrim.xsp0.nsg13_lv_pmos[ide])*1e9
  let off_na_in0 = abs(@n.xdut.xtrim.xin0_1.nsg13_lv_nmos[ide])*1e9
end

* gate current into A (= PG)
* MP1 has its gate and drain on A, so only the share from its source leaves the node. The pass
* switch SP of each trim bit delivers the gate current of that bit's units, or its own leakage.
let ig_a_pa_mp1 = 10*(@n.xdut.xbmc.xmp1_10.nsg13_lv_pmos[igd] - @n.xdut.xbmc.xmp1_10.nsg13_lv_pmos[ige])*1e12
let ig_a_pa_mp2 = -10*@n.xdut.xbmc.xmp2_10.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mf1 = -10*@n.xdut.xstack.xmf1_10.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mf2 = -10*@n.xdut.xstack.xmf2_10.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mf3 = -10*@n.xdut.xstack.xmf3_10.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mf4 = -30*@n.xdut.xstack.xmf4_30.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mt = -2*@n.xdut.xea.xmt_2.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mi1 = -4*@n.xdut.xea.xmi1_4.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mqa = @n.xdut.xbmc.xmqa.nsg13_lv_pmos[igs]*1e12
let ig_a_pa_mc = -@n.xdut.xstartup.xmc_1.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_ms = @n.xdut.xstartup.xms_4.nsg13_lv_pmos[igs]*1e12
let ig_a_pa_mu = @n.xdut.xstartup.xmu_1.nsg13_lv_pmos[igs]*1e12
let ig_a_pa_sp3 = -@n.xdut.xtrim.xsp3.nsg13_lv_pmos[ise]*1e12
let ig_a_pa_sp2 = -@n.xdut.xtrim.xsp2.nsg13_lv_pmos[ise]*1e12
let ig_a_pa_sp1 = -@n.xdut.xtrim.xsp1.nsg13_lv_pmos[ise]*1e12
let ig_a_pa_sp0 = -@n.xdut.xtrim.xsp0.nsg13_lv_pmos[ise]*1e12

* gate current into B
let ig_b_pa_mp2 = 10*@n.xdut.xbmc.xmp2_10.nsg13_lv_pmos[igd]*1e12
let ig_b_pa_m2 = 4*@n.xdut.xbmc.xm2_4a.nsg13_lv_nmos[igd]*1e12
let ig_b_pa_mi2 = -4*@n.xdut.xea.xmi2_4.nsg13_lv_pmos[ige]*1e12
let ig_b_pa_mqb = @n.xdut.xbmc.xmqb.nsg13_lv_pmos[igs]*1e12

* gate current into NG, the amplifier output
let ig_ng_pa_m1 = -(@n.xdut.xbmc.xm1_1.nsg13_lv_nmos[ige] + @n.xdut.xbmc.xm1_2.nsg13_lv_nmos[ige])*1e12
let ig_ng_pa_m2 = -4*(@n.xdut.xbmc.xm2_4a.nsg13_lv_nmos[ige] + @n.xdut.xbmc.xm2_4b.nsg13_lv_nmos[ige])*1e12
let ig_ng_pa_mk = -(@n.xdut.xbmc.xmk_1.nsg13_lv_nmos[ige] + @n.xdut.xbmc.xmk_2.nsg13_lv_nmos[ige] + @n.xdut.xbmc.xmk_3.nsg13_lv_nmos[ige] + @n.xdut.xbmc.xmk_4.nsg13_lv_nmos[ige])*1e12
let ig_ng_pa_ms = @n.xdut.xstartup.xms_1.nsg13_lv_pmos[igd]*1e12
let ig_ng_pa_mz = @n.xdut.xstartup.xmz.nsg13_lv_nmos[igs]*1e12
let ig_ng_pa_ml2 = @n.xdut.xea.xml2_1.nsg13_lv_nmos[igd]*1e12
let ig_ng_pa_mi2 = 4*@n.xdut.xea.xmi2_4.nsg13_lv_pmos[igd]*1e12

* gate current into S2, the source of M2, with all that MR's gates put into the string
let ig_s2_pa_m2 = 4*@n.xdut.xbmc.xm2_4b.nsg13_lv_nmos[igs]*1e12
let ig_s2_pa_mr = (@n.xdut.xbmc.xmr_1.nsg13_lv_nmos[ige] + @n.xdut.xbmc.xmr_2.nsg13_lv_nmos[ige] + @n.xdut.xbmc.xmr_3.nsg13_lv_nmos[ige] + @n.xdut.xbmc.xmr_4.nsg13_lv_nmos[ige] + @n.xdut.xbmc.xmr_5.nsg13_lv_nmos[ige] + @n.xdut.xbmc.xmr_6.nsg13_lv_nmos[ige])*1e12

print all
.endc
.end
