* Caelith whole reference from a 10 us supply ramp
.include circuits/caelith.spice
.include benches/fixture.spice

.param vdd=1.2 code=8

* supply ramp through 10 ohm
Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 10

Xpins trim3 trim2 trim1 trim0 caelith_pins code={code} vdd={vdd}
Xdut vdd 0 vref trim3 trim2 trim1 trim0 caelith
Xload vref vdd 0 caelith_load

* The slowest start-up settles near 320 us after the ramp, so VREF is read over the last 0.2 ms of 1 ms.
.option method=gear
.tran 1u 1m 0 0.5u

.control
save v(vref) v(supply)
run
meas tran vref_avg avg v(vref) from=0.8m to=1m
meas tran vref_min min v(vref) from=0.8m to=1m
meas tran vref_max max v(vref) from=0.8m to=1m
let vref_mv = vref_avg * 1000
let vref_ripple_mv = (vref_max - vref_min) * 1000
echo "vref_mv = $&vref_mv"
echo "vref_ripple_mv = $&vref_ripple_mv"
.endc
.end
