* Caelith supply rejection
.include circuits/caelith.spice
.include circuits/caelith_wires.spice
.include benches/fixture.spice
.include benches/seed.spice

* Use KLU. With Sparse, Newton fails at fast and code 15 even from the converged point, because
* the push string of the start-up floats at femtoamperes, and the fallback then leaves it unsettled.
.option klu

.param vdd=1.2 code=0

* supply with AC 1 ahead of the 10 ohm, trim pins, next stage
Vsupply supply 0 DC {vdd} AC 1
Rsupply supply vdd 10
Xpins trim3 trim2 trim1 trim0 caelith_pins_dc code={code} vdd={vdd}
Xdut vdd 0 vref trim3 trim2 trim1 trim0 caelith
Xwires 0 xdut.pg xdut.ng xdut.b xdut.itrim vref caelith_wires
Xload vref vdd 0 caelith_load
.nodeset v(xdut.ng)={seed_ng}

.control
set seed_ng_node = xdut.ng
.include benches/seed.control

* operating point
op
let vref_op_mv = v(vref)*1000
echo "vref_op_mv = $&vref_op_mv"

* rejection from the source to VREF
ac dec 40 10 100k
let rejection_db = db(v(supply)) - db(v(vref))
meas ac psrr_100hz_db find rejection_db at=100
meas ac psrr_db find rejection_db at=1k
meas ac psrr_10khz_db find rejection_db at=10k

* write the rejection curve for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata psrr.dat rejection_db
.endc
.end
