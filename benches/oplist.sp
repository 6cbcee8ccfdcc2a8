* Caelith operating-point listing
.include circuits/caelith.spice
.include circuits/caelith_wires.spice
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
Xwires 0 xdut.pg xdut.ng xdut.b xdut.itrim vref caelith_wires
Xload vref vdd 0 caelith_load
.nodeset v(xdut.ng)={seed_ng}

* copy a stack unit for its weak-inversion plateau
* Six copies of the unit sit at the device's own VDS and VSB, with VGS stepped down from the
* device's in 50 mV steps; the highest gm/ID among them is the plateau 1/(n UT) at this corner
* and temperature. The buffers draw nothing from the circuit.
.subckt oplist_plateau D G S w=1u l=1u a=0.34p p=2.68u
Edrain dcopy 0 D 0 1
Esource scopy 0 S 0 1
B0 g0 0 V=V(G)
B1 g1 0 V=V(G)-0.05
B2 g2 0 V=V(G)-0.10
B3 g3 0 V=V(G)-0.15
B4 g4 0 V=V(G)-0.20
B5 g5 0 V=V(G)-0.25
XU0 dcopy g0 scopy 0 sg13_lv_nmos w={w} l={l} as={a} ad={a} ps={p} pd={p}
XU1 dcopy g1 scopy 0 sg13_lv_nmos w={w} l={l} as={a} ad={a} ps={p} pd={p}
XU2 dcopy g2 scopy 0 sg13_lv_nmos w={w} l={l} as={a} ad={a} ps={p} pd={p}
XU3 dcopy g3 scopy 0 sg13_lv_nmos w={w} l={l} as={a} ad={a} ps={p} pd={p}
XU4 dcopy g4 scopy 0 sg13_lv_nmos w={w} l={l} as={a} ad={a} ps={p} pd={p}
XU5 dcopy g5 scopy 0 sg13_lv_nmos w={w} l={l} as={a} ad={a} ps={p} pd={p}
.ends oplist_plateau

Xplateau_m3 xdut.xstack.e3 xdut.xstack.g4 xdut.itrim oplist_plateau
Xplateau_m4 xdut.itrim xdut.xstack.g4 0 oplist_plateau
Xplateau_mc3 xdut.xstack.d3 xdut.xstack.g6 xdut.xstack.e3 oplist_plateau
Xplateau_m5 xdut.xstack.e5 xdut.xstack.g6 xdut.xstack.s5 oplist_plateau
Xplateau_m6 xdut.xstack.s5 xdut.xstack.g6 xdut.itrim oplist_plateau
Xplateau_mc5 xdut.xstack.d5 vref xdut.xstack.e5 oplist_plateau
Xplateau_m7 vref vref xdut.xstack.s5 oplist_plateau w=0.5u l=8u a=0.17p p=1.68u

.control
set seed_ng_node = xdut.ng
.include benches/seed.control
op
set op = $curplot
let ut = boltz*($temp + 273.15)/echarge

* collect the figures in a plot of their own, printed together at the end
* The prefix of each name sets how caelith/oplist.py reads it:
*   gmid_, n_, ic_   stack NMOS: gm/ID in 1/V, slope factor n, inversion coefficient (bar 0.3)
*   vds_ut_          VDS over UT, top drain to bottom source of a string, bar 4
*   vgs_ut_          VGS over UT of a diode, or of M1, whose gate NG is the amplifier output, bar 4
*                    at fast
*   triode_ut_       VDS over UT of a device in its linear region by design, no bar
*   switch_ut_       VDS over UT of a logic switch, no bar
*   vsd_mv_          PMOS VSD: tail 120 mV, feeds 150 mV
*   off_na_          device or string meant to be off, current at its drain terminal, bar 0.2 nA
*                    at fast
*   ig_a_pa_, ig_b_pa_, ig_ng_pa_, ig_s2_pa_   gate current into A (= PG), B, NG or S2, positive
*                    into the node, one contributor each; bar at fast
* Parallel units share every terminal, so a group counts as its last unit times the count, and
* a unit removed from the circuit fails the run.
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

* read gm/ID of the stack NMOS
let gmid_m3 = @n.xdut.xstack.xm3_16.nsg13_lv_nmos[gm]/@n.xdut.xstack.xm3_16.nsg13_lv_nmos[ids]
let gmid_m4 = @n.xdut.xstack.xm4.nsg13_lv_nmos[gm]/@n.xdut.xstack.xm4.nsg13_lv_nmos[ids]
let gmid_mc3 = @n.xdut.xstack.xmc3_16.nsg13_lv_nmos[gm]/@n.xdut.xstack.xmc3_16.nsg13_lv_nmos[ids]
let gmid_m5 = @n.xdut.xstack.xm5_16.nsg13_lv_nmos[gm]/@n.xdut.xstack.xm5_16.nsg13_lv_nmos[ids]
let gmid_m6 = @n.xdut.xstack.xm6.nsg13_lv_nmos[gm]/@n.xdut.xstack.xm6.nsg13_lv_nmos[ids]
let gmid_mc5 = @n.xdut.xstack.xmc5_40.nsg13_lv_nmos[gm]/@n.xdut.xstack.xmc5_40.nsg13_lv_nmos[ids]
let gmid_m7 = @n.xdut.xstack.xm7_5.nsg13_lv_nmos[gm]/@n.xdut.xstack.xm7_5.nsg13_lv_nmos[ids]

* take n from each plateau and IC from gm/ID n UT = 2/(1 + sqrt(1 + 4 IC))
* A device that sits on its plateau reads IC 0.
foreach device m3 m4 mc3 m5 m6 mc5 m7
  let plateau = 0
  foreach step 0 1 2 3 4 5
    let copy = @n.xplateau_{$device}.xu{$step}.nsg13_lv_nmos[gm]/@n.xplateau_{$device}.xu{$step}.nsg13_lv_nmos[ids]
    if copy > plateau
      let plateau = copy
    end
  end
  let n_{$device} = 1000/(plateau*ut_mv)
  let ic_{$device} = ((2*plateau/gmid_{$device} - 1)^2 - 1)/4
end
unlet plateau copy

* NMOS and series strings
let vds_ut_m3 = ({$op}.v(xdut.xstack.e3) - {$op}.v(xdut.itrim))/{$op}.ut
let vds_ut_mc3 = ({$op}.v(xdut.xstack.d3) - {$op}.v(xdut.xstack.e3))/{$op}.ut
let vds_ut_m5 = ({$op}.v(xdut.xstack.e5) - {$op}.v(xdut.xstack.s5))/{$op}.ut
let vds_ut_mc5 = ({$op}.v(xdut.xstack.d5) - {$op}.v(xdut.xstack.e5))/{$op}.ut
let vds_ut_m7 = ({$op}.v(vref) - {$op}.v(xdut.xstack.s5))/{$op}.ut
let vds_ut_mk3 = {$op}.v(xdut.xstack.g4)/{$op}.ut
let vds_ut_mk5 = {$op}.v(xdut.xstack.g6)/{$op}.ut
let vds_ut_m1 = {$op}.v(xdut.pg)/{$op}.ut
let vds_ut_m2 = ({$op}.v(xdut.b) - {$op}.v(xdut.xbmc.s2))/{$op}.ut
let vds_ut_mk = {$op}.v(xdut.xbmc.gb)/{$op}.ut
let vds_ut_mz = ({$op}.v(xdut.xstartup.d) - {$op}.v(xdut.ng))/{$op}.ut

* diodes and the amplifier's output device, which NG holds up as M1's gate
let vgs_ut_m1 = {$op}.v(xdut.ng)/{$op}.ut
let vgs_ut_ml1 = {$op}.v(xdut.xea.d1)/{$op}.ut
let vgs_ut_mn = {$op}.v(xdut.xstack.dn)/{$op}.ut

* linear region by design: the lower devices of the pairs, MR, and MV once it has cleared the latch
let triode_ut_m4 = {$op}.v(xdut.itrim)/{$op}.ut
let triode_ut_m6 = ({$op}.v(xdut.xstack.s5) - {$op}.v(xdut.itrim))/{$op}.ut
let triode_ut_mr = {$op}.v(xdut.xbmc.s2)/{$op}.ut
let triode_ut_mv = {$op}.v(xdut.xstartup.y)/{$op}.ut

* inverter NMOS strings of the trim pins
let switch_ut_in3 = {$op}.v(xdut.xtrim.t3b)/{$op}.ut
let switch_ut_in2 = {$op}.v(xdut.xtrim.t2b)/{$op}.ut
let switch_ut_in1 = {$op}.v(xdut.xtrim.t1b)/{$op}.ut
let switch_ut_in0 = {$op}.v(xdut.xtrim.t0b)/{$op}.ut

* amplifier tail, stack feeds and trim units
let vsd_mv_tail = ({$op}.v(vdd) - {$op}.v(xdut.xea.tail))*1000
let vsd_mv_mf1 = ({$op}.v(vdd) - {$op}.v(xdut.xstack.d3))*1000
let vsd_mv_mfl3 = ({$op}.v(vdd) - {$op}.v(xdut.xstack.d3))*1000
let vsd_mv_mf2 = ({$op}.v(vdd) - {$op}.v(xdut.xstack.d5))*1000
let vsd_mv_mfl5 = ({$op}.v(vdd) - {$op}.v(xdut.xstack.d5))*1000
let vsd_mv_mf3 = ({$op}.v(vdd) - {$op}.v(vref))*1000
let vsd_mv_mfl = ({$op}.v(vdd) - {$op}.v(xdut.xstack.dn))*1000
let vsd_mv_mu3 = ({$op}.v(vdd) - {$op}.v(xdut.xtrim.u3))*1000
let vsd_mv_mu2 = ({$op}.v(vdd) - {$op}.v(xdut.xtrim.u2))*1000
let vsd_mv_mu1 = ({$op}.v(vdd) - {$op}.v(xdut.xtrim.u1))*1000
let vsd_mv_mu0 = ({$op}.v(vdd) - {$op}.v(xdut.xtrim.u0))*1000

* devices meant to be off: the start-up's push string into NG, latch set device and latch hold
let off_na_ms = abs(@n.xdut.xstartup.xms_1.nsg13_lv_pmos[ide])*1e9
let off_na_mu = abs(@n.xdut.xstartup.xmu_1.nsg13_lv_pmos[ide])*1e9
let off_na_mz = abs(@n.xdut.xstartup.xmz.nsg13_lv_nmos[ide])*1e9

* trim bits: SD and the inverter PMOS off while high, SA and the inverter NMOS string while low
* An on SA must keep its group's drain 4 UT above ITRIM, so its VSD joins the VDS/UT figures.
if trim_bit3
  let off_na_sd3 = abs(@n.xdut.xtrim.xsd3.nsg13_lv_pmos[ide])*1e9
  let off_na_ip3 = abs(@n.xdut.xtrim.xip3.nsg13_lv_pmos[ide])*1e9
  let vds_ut_sa3 = ({$op}.v(xdut.xtrim.u3) - {$op}.v(xdut.itrim))/{$op}.ut
else
  let off_na_sa3 = abs(@n.xdut.xtrim.xsa3.nsg13_lv_pmos[ide])*1e9
  let off_na_in3 = abs(@n.xdut.xtrim.xin3_1.nsg13_lv_nmos[ide])*1e9
end
if trim_bit2
  let off_na_sd2 = abs(@n.xdut.xtrim.xsd2.nsg13_lv_pmos[ide])*1e9
  let off_na_ip2 = abs(@n.xdut.xtrim.xip2.nsg13_lv_pmos[ide])*1e9
  let vds_ut_sa2 = ({$op}.v(xdut.xtrim.u2) - {$op}.v(xdut.itrim))/{$op}.ut
else
  let off_na_sa2 = abs(@n.xdut.xtrim.xsa2.nsg13_lv_pmos[ide])*1e9
  let off_na_in2 = abs(@n.xdut.xtrim.xin2_1.nsg13_lv_nmos[ide])*1e9
end
if trim_bit1
  let off_na_sd1 = abs(@n.xdut.xtrim.xsd1_1.nsg13_lv_pmos[ide])*1e9
  let off_na_ip1 = abs(@n.xdut.xtrim.xip1.nsg13_lv_pmos[ide])*1e9
  let vds_ut_sa1 = ({$op}.v(xdut.xtrim.u1) - {$op}.v(xdut.itrim))/{$op}.ut
else
  let off_na_sa1 = abs(@n.xdut.xtrim.xsa1_1.nsg13_lv_pmos[ide])*1e9
  let off_na_in1 = abs(@n.xdut.xtrim.xin1_1.nsg13_lv_nmos[ide])*1e9
end
if trim_bit0
  let off_na_sd0 = abs(@n.xdut.xtrim.xsd0_1.nsg13_lv_pmos[ide])*1e9
  let off_na_ip0 = abs(@n.xdut.xtrim.xip0.nsg13_lv_pmos[ide])*1e9
  let vds_ut_sa0 = ({$op}.v(xdut.xtrim.u0) - {$op}.v(xdut.itrim))/{$op}.ut
else
  let off_na_sa0 = abs(@n.xdut.xtrim.xsa0_1.nsg13_lv_pmos[ide])*1e9
  let off_na_in0 = abs(@n.xdut.xtrim.xin0_1.nsg13_lv_nmos[ide])*1e9
end

* gate current into A (= PG)
* PSP gives a PMOS's terminal currents with the sign of the NMOS it mirrors: a 2/5 um PMOS with
* its gate at 0 V and the rest at 1.32 V reads ige +3.8 nA while 3.8 nA leaves its gate. So a
* PMOS gate on the node adds +ige, and its drain or source adds -igd or -igs; an NMOS gate adds
* -ige, its drain +igd and its source +igs. MP1's drains share A with its gates.
let ig_a_pa_mp1 = 10*(@n.xdut.xbmc.xmp1_10.nsg13_lv_pmos[ige] - @n.xdut.xbmc.xmp1_10.nsg13_lv_pmos[igd])*1e12
let ig_a_pa_mp2 = 10*@n.xdut.xbmc.xmp2_10.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mf1 = 5*@n.xdut.xstack.xmf1_5.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mfl3 = @n.xdut.xstack.xmfl3.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mf2 = 5*@n.xdut.xstack.xmf2_5.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mfl5 = @n.xdut.xstack.xmfl5.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mf3 = 10*@n.xdut.xstack.xmf3_10.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mfl = @n.xdut.xstack.xmfl.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mu3 = 4*@n.xdut.xtrim.xmu3_4.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mu2 = 2*@n.xdut.xtrim.xmu2_2.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mu1 = @n.xdut.xtrim.xmu1_1.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mu0 = (@n.xdut.xtrim.xmu0_1.nsg13_lv_pmos[ige] + @n.xdut.xtrim.xmu0_2.nsg13_lv_pmos[ige])*1e12
let ig_a_pa_mt = 2*@n.xdut.xea.xmt_2.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mi1 = 4*@n.xdut.xea.xmi1_4.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_mc = @n.xdut.xstartup.xmc_1.nsg13_lv_pmos[ige]*1e12
let ig_a_pa_m1 = @n.xdut.xbmc.xm1_1.nsg13_lv_nmos[igd]*1e12
let ig_a_pa_mqa = -@n.xdut.xbmc.xmqa.nsg13_lv_pmos[igs]*1e12
let ig_a_pa_ms = -@n.xdut.xstartup.xms_4.nsg13_lv_pmos[igs]*1e12

* gate current into B
let ig_b_pa_mp2 = -10*@n.xdut.xbmc.xmp2_10.nsg13_lv_pmos[igd]*1e12
let ig_b_pa_m2 = 4*@n.xdut.xbmc.xm2_4a.nsg13_lv_nmos[igd]*1e12
let ig_b_pa_mi2 = 4*@n.xdut.xea.xmi2_4.nsg13_lv_pmos[ige]*1e12
let ig_b_pa_mqb = -@n.xdut.xbmc.xmqb.nsg13_lv_pmos[igs]*1e12

* gate current into NG, the amplifier output
let ig_ng_pa_m1 = -(@n.xdut.xbmc.xm1_1.nsg13_lv_nmos[ige] + @n.xdut.xbmc.xm1_2.nsg13_lv_nmos[ige])*1e12
let ig_ng_pa_m2 = -4*(@n.xdut.xbmc.xm2_4a.nsg13_lv_nmos[ige] + @n.xdut.xbmc.xm2_4b.nsg13_lv_nmos[ige])*1e12
let ig_ng_pa_mk = -(@n.xdut.xbmc.xmk_1.nsg13_lv_nmos[ige] + @n.xdut.xbmc.xmk_2.nsg13_lv_nmos[ige] + @n.xdut.xbmc.xmk_3.nsg13_lv_nmos[ige] + @n.xdut.xbmc.xmk_4.nsg13_lv_nmos[ige])*1e12
let ig_ng_pa_ms = -@n.xdut.xstartup.xms_1.nsg13_lv_pmos[igd]*1e12
let ig_ng_pa_mz = @n.xdut.xstartup.xmz.nsg13_lv_nmos[igs]*1e12
let ig_ng_pa_ml2 = @n.xdut.xea.xml2_1.nsg13_lv_nmos[igd]*1e12
let ig_ng_pa_mi2 = -4*@n.xdut.xea.xmi2_4.nsg13_lv_pmos[igd]*1e12

* gate current into S2, the source of M2
* MR's gates leak into its string, which S2 feeds from the M2 current source, so nothing leaves
* at S2. Count each unit's drain and source shares at the weight of that node's resistance to VSS
* over the string's: that current at S2 moves S2 as much.
let ig_s2_pa_m2 = 4*@n.xdut.xbmc.xm2_4b.nsg13_lv_nmos[igs]*1e12
let ig_s2_pa_mr = 0
foreach unit 1 2 3 4 5 6 7
  let ig_s2_pa_mr = ig_s2_pa_mr + ((8 - {$unit})*@n.xdut.xbmc.xmr_{$unit}.nsg13_lv_nmos[igd] + (7 - {$unit})*@n.xdut.xbmc.xmr_{$unit}.nsg13_lv_nmos[igs])/7*1e12
end

print all
.endc
.end
