* Caelith start-up from a supply ramp
.include circuits/caelith.spice
.include benches/fixture.spice

.param vdd=1.2 code=0 ramp_us=10

* supply ramp through 10 ohm
Vsupply supply 0 PWL(0 0 {ramp_us*1u} {vdd})
Rsupply supply vdd 10

* trim pins from the code, 10 kohm, 1 ns edges
Vtrim3 trim3s 0 PULSE(0 {vdd*(floor(code/8)-2*floor(code/16))} 0 1n 1n 1 2)
Vtrim2 trim2s 0 PULSE(0 {vdd*(floor(code/4)-2*floor(code/8))} 0 1n 1n 1 2)
Vtrim1 trim1s 0 PULSE(0 {vdd*(floor(code/2)-2*floor(code/4))} 0 1n 1n 1 2)
Vtrim0 trim0s 0 PULSE(0 {vdd*(code-2*floor(code/2))} 0 1n 1n 1 2)
Rtrim3 trim3s trim3 10k
Rtrim2 trim2s trim2 10k
Rtrim1 trim1s trim1 10k
Rtrim0 trim0s trim0 10k

Xdut vdd 0 vref trim3 trim2 trim1 trim0 caelith
Xload vref vdd 0 caelith_load

.options method=gear reltol=1e-4
.tran 0.1u {ramp_us*1u + 6m}
.control
save v(supply) v(vref) i(vsupply) @n.xdut.xbmc.xm1.nsg13_lv_nmos[ids] @n.xdut.xstartup.xms1.nsg13_lv_pmos[ids]
run
set wr_singlescale
set wr_vecnames
let idd = -i(vsupply)
let ip = @n.xdut.xbmc.xm1.nsg13_lv_nmos[ids]
let istart = @n.xdut.xstartup.xms1.nsg13_lv_pmos[ids]
let supply = v(supply)
let vref = v(vref)
wrdata startup.dat supply vref idd ip istart
.endc
.end
