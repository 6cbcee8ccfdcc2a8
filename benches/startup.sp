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
.tran 1u {ramp_us*1u + 6m} 0 0.5u

.control
* save the figures' inputs only
save v(supply) v(vref) @n.xdut.xbmc.xm1.nsg13_lv_nmos[ids] @n.xdut.xstartup.xms.nsg13_lv_nmos[ids]
run
echo "startup: transient done, writing startup.dat"

* write the columns for the post script
set wr_singlescale
set wr_vecnames
let ip = @n.xdut.xbmc.xm1.nsg13_lv_nmos[ids]
let istart = @n.xdut.xstartup.xms.nsg13_lv_nmos[ids]
let supply = v(supply)
let vref = v(vref)
wrdata startup.dat supply vref ip istart
.endc
.end
