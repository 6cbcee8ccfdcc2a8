* Caelith start-up from a supply ramp
.include circuits/caelith.spice
.include benches/fixture.spice

.param vdd=1.2 code=0 ramp_us=10

* supply ramp through 10 ohm
Vsupply supply 0 PWL(0 0 {ramp_us*1u} {vdd})
Rsupply supply vdd 10

* trim pins from the code
Xpins trim3 trim2 trim1 trim0 caelith_pins code={code} vdd={vdd}

Xdut vdd 0 vref trim3 trim2 trim1 trim0 caelith
Xload vref vdd 0 caelith_load

* Cap the step at 0.5 us. With 2 us the integrator stops with a time step too small at tt, code 15 and
* the 1 ms ramp, where the core overshoots near VDD = 0.7 V and moves fast while the supply is still low.
.option method=gear
.tran 1u {ramp_us*1u + 6m} 0 0.25u

.control
* save the figures' inputs only
* caelith_bmc will be simulated from its extracted netlist, whose devices are renumbered, so IP is read
* from the amplifier tail and the start-up current from the start-up's own devices.
save v(supply) v(vref) @n.xdut.xea.xmt_1.nsg13_lv_pmos[ids] @n.xdut.xea.xmt_2.nsg13_lv_pmos[ids] @n.xdut.xstartup.xms_1.nsg13_lv_pmos[ids] @n.xdut.xstartup.xmz.nsg13_lv_nmos[ids]
run
echo "startup: transient done, writing startup.dat"

* scale the tail to IP: MP1 has 10 mirror units, the tail 2
let mirror_units = 10
let tail_units = 2
let ip = mirror_units / tail_units * (@n.xdut.xea.xmt_1.nsg13_lv_pmos[ids] + @n.xdut.xea.xmt_2.nsg13_lv_pmos[ids])

* add the push string and the latch device, both into NG
let istart = @n.xdut.xstartup.xms_1.nsg13_lv_pmos[ids] + @n.xdut.xstartup.xmz.nsg13_lv_nmos[ids]

* write the columns for the post script
set wr_singlescale
set wr_vecnames
let supply = v(supply)
let vref = v(vref)
wrdata startup.dat supply vref ip istart
.endc
.end
