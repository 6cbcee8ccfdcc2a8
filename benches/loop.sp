* Caelith error-amplifier loop, Tian's method
.include circuits/caelith.spice
.include circuits/caelith_wires.spice
.include benches/fixture.spice
.include benches/seed.spice

* Use KLU. With Sparse, Newton fails at fast and code 15 even from the converged point, because
* the push string of the start-up floats at femtoamperes, and the fallback then leaves it unsettled.
.option klu

.param vdd=1.2 code=0

* caelith with NG cut between the amplifier output (NG, with the Miller network) and the gates (NGG)
.subckt caelith_cut VDD VSS VREF TRIM3 TRIM2 TRIM1 TRIM0 NG NGG
Xbmc VDD VSS PG NGG PG B VREF caelith_bmc
Xea VDD VSS PG PG B NG caelith_ea
Xstack VDD VSS PG ITRIM VREF caelith_stack
Xtrim VDD VSS PG TRIM3 TRIM2 TRIM1 TRIM0 ITRIM caelith_trim
Xstartup VDD VSS NGG PG B VREF caelith_startup
XCF VREF VSS cap_cmim w=18u l=18u
Xwires VSS PG NG B ITRIM VREF caelith_wires
.ends caelith_cut

* supply through 10 ohm, trim pins, next stage
Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Xpins trim3 trim2 trim1 trim0 caelith_pins_dc code={code} vdd={vdd}
Xdut vdd 0 vref trim3 trim2 trim1 trim0 ng ngg caelith_cut
Xload vref vdd 0 caelith_load
.nodeset v(ng)={seed_ng}
.nodeset v(ngg)={seed_ng}

* Tian probe: series voltage source and shunt current source at the cut
Vprobe ngg ngx DC 0 AC 1
Iprobe 0 ngg DC 0 AC 0

* cut for the node poles, shorted and unloaded during Tian's runs
Lcut ngx ng 1n
Ccut ngg 0 1e-18

* node drives for the pole estimates
Ipb 0 xdut.b DC 0 AC 0
Ipg 0 xdut.pg DC 0 AC 0
Ipv 0 vref DC 0 AC 0

.control
set seed_ng_node = ng
.include benches/seed.control

* operating point
op
let vref_op_mv = v(vref)*1000
echo "vref_op_mv = $&vref_op_mv"

* voltage and current injection
ac dec 40 0.1 100meg
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 0.1 100meg
let tv = -ac1.v(ng)/ac1.v(ngg)
let iab = -ac2.i(vprobe)
let ti = -iab/(iab + 1)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let loopmag = abs(loopgain)
let loopdb = db(loopgain)
let loopphase = 180/pi*cph(loopgain)
meas ac ugf_hz when loopmag=1 fall=1
meas ac phase_at_ugf find loopphase when loopmag=1 fall=1
meas ac loop_dc_db find loopdb at=0.1
let pm_deg = 180 + phase_at_ugf
let ugf_khz = ugf_hz/1000
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"

* node poles: the cut opened for AC with the gates held, each node driven alone
alter @iprobe[acmag]=0
alter @lcut[inductance]=1e12
alter @ccut[capacitance]=1
alter @ipb[acmag]=1
ac dec 40 0.01 100meg
let zb = abs(v(xdut.b))
let zb_corner = zb[0]/sqrt(2)
meas ac pole_b_hz when zb=zb_corner fall=1
alter @ipb[acmag]=0
alter @ipg[acmag]=1
ac dec 40 0.01 100meg
let zpg = abs(v(xdut.pg))
let zpg_corner = zpg[0]/sqrt(2)
meas ac pole_pg_hz when zpg=zpg_corner fall=1
alter @ipg[acmag]=0
alter @ipv[acmag]=1
ac dec 40 0.01 100meg
let zv = abs(v(vref))
let zv_corner = zv[0]/sqrt(2)
meas ac pole_vref_hz when zv=zv_corner fall=1
let pole_b_khz = ac3.pole_b_hz/1000
let pole_pg_khz = ac4.pole_pg_hz/1000
let pole_vref_khz = pole_vref_hz/1000
echo "pole_b_khz = $&pole_b_khz"
echo "pole_pg_khz = $&pole_pg_khz"
echo "pole_vref_khz = $&pole_vref_khz"
.endc
.end
