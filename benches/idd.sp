* Caelith supply current after start-up
.include circuits/caelith.spice
.include circuits/caelith_wires.spice
.include benches/fixture.spice

.param vdd=1.2 code=0

* 10 us supply ramp through 10 ohm; Vmeas carries the reference's own current only,
* so the next stage's well leakage is not counted
Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 10
Vmeas vdd vdd_dut DC 0
Xpins trim3 trim2 trim1 trim0 caelith_pins code={code} vdd={vdd}
Xdut vdd_dut 0 vref trim3 trim2 trim1 trim0 caelith
Xwires 0 xdut.pg xdut.ng xdut.b xdut.itrim vref caelith_wires
Xload vref vdd 0 caelith_load

* start-up settles within 0.5 ms at typical; the mean is taken over the last 0.5 ms of 3 ms.
* The step is capped at 0.5 us as in the start-up bench: with 2 us the integrator stops at code 15.
.tran 1u 3m 0 0.5u

.control
save v(vref) i(vmeas)
run
meas tran idd_a avg i(vmeas) from=2.5m to=3m
meas tran vref_end find v(vref) at=3m
let idd_na = idd_a*1e9
let vref_end_mv = vref_end*1000
echo "idd_na = $&idd_na"
echo "vref_end_mv = $&vref_end_mv"
.endc
.end
