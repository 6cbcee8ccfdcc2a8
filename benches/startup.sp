* Caelith start-up from a supply ramp
.include circuits/caelith.spice
.include circuits/caelith_wires.spice
.include benches/fixture.spice

.param vdd=1.2 code=0 ramp_us=10

* supply ramp through 10 ohm
Vsupply supply 0 PWL(0 0 {ramp_us*1u} {vdd})
Rsupply supply vdd 10

* trim pins from the code
Xpins trim3 trim2 trim1 trim0 caelith_pins code={code} vdd={vdd}

* caelith with two probes: the core's supply current (2 IP) and the start-up's current into NG
* The blocks are simulated from their extracted netlists, whose devices are renumbered, so the
* currents are read from zero-volt sources at the blocks' pins.
.subckt caelith_probed VDD VSS VREF TRIM3 TRIM2 TRIM1 TRIM0
Vcore VDD VDDC 0
Xbmc VDDC VSS PG NG PG B VREF caelith_bmc
Xea VDD VSS PG PG B NG caelith_ea
Xstack VDD VSS PG ITRIM VREF caelith_stack
Xtrim VDD VSS PG TRIM3 TRIM2 TRIM1 TRIM0 ITRIM caelith_trim
Vpush NGS NG 0
Xstartup VDD VSS NGS PG B VREF caelith_startup
XCF VREF VSS cap_cmim w=18u l=18u
Xwires VSS PG NG B ITRIM VREF caelith_wires
.ends caelith_probed

Xdut vdd 0 vref trim3 trim2 trim1 trim0 caelith_probed
Xload vref vdd 0 caelith_load

* Cap the step at 0.5 us. With 2 us the integrator stops with a time step too small at tt, code 15 and
* the 1 ms ramp, where the core overshoots near VDD = 0.7 V and moves fast while the supply is still low.
.option method=gear
.tran 1u {ramp_us*1u + 6m} 0 0.25u

.control
* save the figures' inputs only
save v(supply) v(vref) i(v.xdut.vcore) i(v.xdut.vpush)
run
echo "startup: transient done, writing startup.dat"

* IP is half the core's supply current (MP1 and MP2); the push string and the latch device both
* feed NG through the start-up's NG pin
let ip = i(v.xdut.vcore) / 2
let istart = i(v.xdut.vpush)

* write the columns for the post script
set wr_singlescale
set wr_vecnames
let supply = v(supply)
let vref = v(vref)
wrdata startup.dat supply vref ip istart
.endc
.end
