Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix that the
circuits and testbenches now carry. Figures are from the schematic at the corner named.

VREF window and flat TC off centre
----------------------------------

With every stack device at L = 10 µm, the flattest code at tt and 27 C lay near the top of the
trim range and VREF sat low in its window. M7 was shortened to L = 4 µm (W = 0.2 µm), which
raises its threshold by about 30 mV over the 10 µm devices. VREF at codes 0, 8 and 15 then came
to 447, 473 and 494 mV at tt, with the TC at code 8 near 22 ppm/C in a hand-run sweep.

Start-up transient stops with a time step too small
---------------------------------------------------

With a 2 µs step ceiling the start-up testbench stopped at tt, code 15 and the 1 ms ramp. The core
overshoots while the supply passes 0.7 to 0.9 V and moves faster than the step allows. The step
is now capped at 0.5 µs in the start-up and supply-current testbenches, which also failed at
code 15 with 2 µs.

Operating point not found from a fixed guess
--------------------------------------------

At ss and 0 C, Newton failed from the fixed node guesses, and ngspice's silent fallback to a
transient operating point can leave the core in its zero state. Every AC and DC testbench now
walks the operating point from 27 C to its corner's temperature in 3 C steps and seeds the
analogue nodes with the last point (benches/seed.spice, benches/seed.control). Each testbench
prints vref_op_mv so that a wrong operating point is seen.

DC temperature sweep depends on its path
----------------------------------------

With reltol=1e-4, VREF from a temperature sweep depended on the sweep's direction by about
0.5 mV, which is 15 ppm/C of box TC. Tightening to reltol=1e-6 and abstol=1e-15 removed the path
dependence, but Newton then failed at single points and ngspice fell back to gmin and source
stepping, which took minutes for each mismatch sample and sometimes landed in the latched state
described below. The trim testbench now runs with reltol=1e-5, abstol=1e-14 and vntol=1e-7. A
down sweep and an up sweep of one mismatch sample (tt sample 18, codes 0 to 7) agree within
12 µV, or 0.4 ppm/C.

DC sweep hops into the latched state
------------------------------------

A few mismatch samples left the operating point at the last point of a sweep (0 C): B rose some
200 mV above A and VREF went to about 820 mV. This is the fallback of a failed Newton step, which
finds another DC solution of the circuit. The trim testbench checks B against A at every point
(20 mV), sweeps that code again from the same seed in 1 C steps when it fails, and exits with an
error if the second sweep fails too. Whether the latched state is a stable equilibrium of the
circuit has not been checked by a transient from it.

Supply rejection at 1 kHz
-------------------------

The supply rejection is about 31 dB at DC but only 1.5 dB at 1 kHz (tt, code 0). The Miller
capacitor ties B to NG, which returns to VSS, while A, the diode node PG, follows VDD. Above the
loop's crossing the mirror's two sides then see the supply differently, and the error reaches
VREF. This is not fixed in the first cut. The remedy is to reference the Miller network to the
supply side of the mirror, or to lower the mirror's gate capacitance to VDD mismatch between the
two sides, and must be redone with the loop's phase margin.

Zero-state runs do not fail
---------------------------

Each AC deck was run once with every seed at the zero state, which should fail its vref_op_mv
row. The decks still reached about 447 mV at tt, because ngspice's source stepping walks the
supply up from zero and the start-up circuit brings the core up on the way. The fallback that the
seeds guard against is the transient operating point, which these runs did not reach.
