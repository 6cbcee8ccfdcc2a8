* Caelith supply rejection
.include circuits/caelith.spice
.include benches/fixture.spice
.include benches/seed.spice

.param vdd=1.2 code=0

* supply with AC 1 ahead of the 10 ohm and a 10 us ramp for the seed transient, trim pins, next stage
Vsupply supply 0 DC {vdd} AC 1 PWL(0 0 10u {vdd})
Rsupply supply vdd 10
Xpins trim3 trim2 trim1 trim0 caelith_pins_dc code={code} vdd={vdd}
Xdut vdd 0 vref trim3 trim2 trim1 trim0 caelith
Xload vref vdd 0 caelith_load

* Use KLU: with the Sparse solver Newton fails from the seeded point at tt and code 0.
.option klu
.nodeset v(xdut.ng)={seed_ng}

.control
set seed_ng_node = xdut.ng
.include benches/seed.control

* operating point, and its distance from the settled transient
op
let vref_op_mv = v(vref)*1000
let vref_settle_uv = (vref_op_mv - $seed_vref_mv)*1000
echo "vref_op_mv = $&vref_op_mv"
echo "vref_settle_uv = $&vref_settle_uv"

* rejection from the source to VREF
ac dec 40 10 100k
let rejection_db = db(v(supply)) - db(v(vref))
meas ac psrr_100hz_db find rejection_db at=100
meas ac psrr_db find rejection_db at=1k
meas ac psrr_10khz_db find rejection_db at=10k
.endc
.end
