* Caelith VREF against load current
.include circuits/caelith.spice
.include circuits/caelith_wires.spice
.include benches/fixture.spice
.include benches/seed.spice
.option klu rshunt=1e15

.param vdd=1.2 code=0

* supply through 10 ohm, trim pins, next stage, test current drawn from VREF
Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Xpins trim3 trim2 trim1 trim0 caelith_pins_dc code={code} vdd={vdd}
Xdut vdd 0 vref trim3 trim2 trim1 trim0 caelith
Xwires 0 xdut.pg xdut.ng xdut.b xdut.itrim vref caelith_wires
Xload vref vdd 0 caelith_load
Iload vref 0 0
.nodeset v(xdut.ng)={seed_ng}

.control
set seed_ng_node = xdut.ng
.include benches/seed.control

* sweep the load current each way from the operating point, 0.1 nA a step
* Some points of these sweeps need the transient operating point at slow. The sweep stops at 2 nA, because the feed of M7 carries little more than IP and a larger drawn
* current pulls VREF off its operating point.
dc iload 0 2n 0.1n
let vref_source_0na_mv = v(vref)[0]*1000
let vref_source_100pa_mv = v(vref)[1]*1000
let vref_source_1na_mv = v(vref)[10]*1000
let vref_source_2na_mv = v(vref)[20]*1000
echo "vref_source_0na_mv = $&vref_source_0na_mv"
echo "vref_source_100pa_mv = $&vref_source_100pa_mv"
echo "vref_source_1na_mv = $&vref_source_1na_mv"
echo "vref_source_2na_mv = $&vref_source_2na_mv"
dc iload 0 -2n -0.1n
let vref_sink_0na_mv = v(vref)[0]*1000
let vref_sink_100pa_mv = v(vref)[1]*1000
let vref_sink_1na_mv = v(vref)[10]*1000
let vref_sink_2na_mv = v(vref)[20]*1000
echo "vref_sink_0na_mv = $&vref_sink_0na_mv"
echo "vref_sink_100pa_mv = $&vref_sink_100pa_mv"
echo "vref_sink_1na_mv = $&vref_sink_1na_mv"
echo "vref_sink_2na_mv = $&vref_sink_2na_mv"
.endc
.end
