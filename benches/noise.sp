* Caelith output noise
.include circuits/caelith.spice
.include benches/fixture.spice
.include benches/seed.spice

* The walk runs with KLU, and the operating point and .noise with Sparse, because .noise refuses
* KLU. With Sparse, Newton fails at fast and code 15 even from the converged point, because the
* push string of the start-up floats at femtoamperes. 100 Tohm on every node lets it converge and
* moves VREF there by about 0.1 mV against the KLU point of the psrr testbench. With 1 Tohm VREF
* moved by 2 mV.
.option klu rshunt=1e14

.param vdd=1.2 code=0

* supply through 10 ohm, trim pins, next stage
* The supply carries AC 1 only because .noise refuses an input source without an AC value.
Vsupply supply 0 DC {vdd} AC 1
Rsupply supply vdd 10
Xpins trim3 trim2 trim1 trim0 caelith_pins_dc code={code} vdd={vdd}
Xdut vdd 0 vref trim3 trim2 trim1 trim0 caelith
Xload vref vdd 0 caelith_load
.nodeset v(xdut.ng)={seed_ng}

* The figures are an estimate from .noise: the small-signal noise of the models about the
* operating point.

.control
set seed_ng_node = xdut.ng
.include benches/seed.control
option sparse

* operating point
op
let vref_op_mv = v(vref)*1000
echo "vref_op_mv = $&vref_op_mv"

* integrate 0.1 to 10 Hz
* The noise2 totals cover the run's own range, so the run spans exactly the band.
noise v(vref) vsupply dec 20 0.1 10
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"

* spot noise at 1 Hz and 1 kHz, one point each
noise v(vref) vsupply lin 1 1 1
let vn_1hz_nv = onoise_spectrum*1e9
echo "vn_1hz_nv = $&vn_1hz_nv"
noise v(vref) vsupply lin 1 1k 1k
let vn_1khz_nv = onoise_spectrum*1e9
echo "vn_1khz_nv = $&vn_1khz_nv"
.endc
.end
