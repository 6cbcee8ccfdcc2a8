* Caelith output noise
.include circuits/caelith.spice
.include circuits/caelith_wires.spice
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
Xwires 0 xdut.pg xdut.ng xdut.b xdut.itrim vref caelith_wires
Xload vref vdd 0 caelith_load

* test current drawn from VREF, off for the noise runs
Iload vref 0 DC 0 AC 0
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
* The noise2 totals cover the run's own range, so the run spans exactly the band. The last
* argument keeps each generator's band total in noise2 as well.
noise v(vref) vsupply dec 20 0.1 10 1
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"

* list the largest generators
* The control language cannot list a plot's vectors, so every band total is printed to a file
* and read back through sort. Generators are ranked rather than devices, because for the PSP
* devices the device's own total vector is not the root sum of its generators.
set width = 400
print all > noise_generators.txt
echo "noise estimate from .noise, 0.1 to 10 Hz, largest generators (uVrms, share of the power)"
set names = ( `grep -e ^onoise_total_n noise_generators.txt | grep -e mos_ | sort -g -r -k3 | head -n 5 | cut -d' ' -f1 | cut -d. -f2-` )
set values = ( `grep -e ^onoise_total_n noise_generators.txt | grep -e mos_ | sort -g -r -k3 | head -n 5 | cut -d' ' -f3` )
let rank = 1
foreach value $values
  let microvolts = $value*1e6
  let share = 100*$value*$value/(onoise_total*onoise_total)
  echo "  $names[$&rank]  $&microvolts uVrms  $&share %"
  let rank = rank + 1
end

* add the generators of each block
echo "noise estimate from .noise, 0.1 to 10 Hz, share of the power by block"
let counted = 0
foreach block xdut.xbmc xdut.xea xdut.xstack xdut.xtrim xdut.xstartup xload
  compose block_values values `grep -e ^onoise_total_n noise_generators.txt | grep -e $block | grep -e mos_ | grep -v -e 0.000000e+00 | cut -d' ' -f3`
  let share = 100*mean(block_values*block_values)*length(block_values)/(onoise_total*onoise_total)
  let counted = counted + share
  echo "  $block  $&share %"
end
echo "  every block  $&counted %"

* spot noise at 1 Hz and 1 kHz, one point each
noise v(vref) vsupply lin 1 1 1
let vn_1hz_nv = onoise_spectrum*1e9
echo "vn_1hz_nv = $&vn_1hz_nv"
noise v(vref) vsupply lin 1 1k 1k
let vn_1khz_nv = onoise_spectrum*1e9
echo "vn_1khz_nv = $&vn_1khz_nv"

* output impedance at 1 kHz from 1 A into VREF, with the supply quiet
alter vsupply acmag=0
alter iload acmag=1
ac lin 1 1k 1k
let zout_1khz_kohm = abs(v(vref))/1000
echo "zout_1khz_kohm = $&zout_1khz_kohm"

.endc
.end
