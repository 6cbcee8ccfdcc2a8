Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that the
circuits and testbenches now carry, or the attempts that did not fix it. Figures are from the
schematic at the corner named, except where an entry names a signoff run of signoff/caelith.toml,
which simulates the drawn blocks from their extracted layouts: caelith_bmc and caelith_stack in
the entries before "Contacts off the grid in the wide pair units", all five blocks from it on.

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

With reltol=1e-4, VREF from a temperature sweep changed with the sweep's direction and history
by up to 0.5 mV, which is 15 ppm/C of box TC (tt, code 9 gave 50 ppm/C against 37 ppm/C with
tighter tolerances). The trim testbench sweeps with reltol=1e-5, abstol=1e-14 and vntol=1e-7,
with which a down sweep and an up sweep of one mismatch sample (tt sample 18, codes 0 to 7)
agree within 12 µV, or 0.4 ppm/C. Tighter still (reltol=1e-6), Newton failed at single points.

With these tolerances Newton still fails at some points, and ngspice then falls back to gmin
stepping, source stepping and a transient operating point of 10 µs. Each fallback took minutes,
and the 10 µs transient is not a settled state, so some points came out wrong and some sweeps
fell into the latched state below. The trim testbench now sets ``optran 1 0 0 1u 2m 0``, so a
failed point goes straight to a 2 ms transient from the last state, which the core settles in,
and prints how many points came from it (transient_op_points: 0 at tt, 2 at slow and 0 at fast
in the signoff run). It runs KLU, which converges at more points than Sparse, and falls back to
Sparse when KLU meets a singular matrix. rshunt=1e12 removes the singular matrices reported at
the internal gate nodes of MR. The walk from 27 C to 75 C runs with the default tolerances,
because Newton often fails from the fixed seed with the tight ones. The seed walk of the AC
testbenches still uses ngspice's default fallback at slow, code 15; their listed operating
point after the walk is a Newton solution.

DC sweep hops into the latched state
------------------------------------

A few mismatch samples left the operating point at the last point of a sweep (0 C): B rose some
200 mV above A and VREF went to about 820 mV. The circuit has this third DC solution, which a
failed Newton step can fall into. The trim testbench checks B against A at every point (20 mV),
sweeps that code again from the same seed in 1 C steps when it fails, and exits with an error if
the second sweep fails too. Whether the latched state is a stable equilibrium of the circuit has
not been checked by a transient from it.

Loop oscillates at slow
-----------------------

With eight 0.15/10 µm units in the Miller network's triode string, the loop bench gave a phase
margin of -109 degrees at slow (ss, 1.1 V, 0 C, code 0) with the crossing at 90 kHz, and the
start-up transient showed a limit cycle in which IP swung between 9 and 54 nA. At ss and 0 C
the string's PMOS have little overdrive, so its resistance rises until the pole that it forms
with the capacitance of B falls under the crossing, and the Miller capacitor no longer splits
the poles. The string is now three units. The phase margin is then 100 and 103 degrees at slow,
codes 0 and 15, and the start-up settles in 174 to 232 µs there (signoff sim, schematic).

VREF depends on leakage drawn from B
------------------------------------

The gates of the triode string sit at VSS with their channel near B, so each unit draws about
30 pA of gate current from B at tt and 80 pA at ff and 70 C. Cutting the string from eight
units to three moved VREF at its operating point from 447.2 to 443.0 mV at tt and from 425.9 to
400.1 mV at fast (code 15, loop testbench). A few hundred picoamperes at B thus move VREF by
tens of millivolts at fast, far more than their share of IP suggests. This is not understood
yet and is the first suspect for the TC at fast below.

TC at fast far outside the limit
--------------------------------

At fast (ff, 1.32 V, 70 C) VREF rises by 7 to 10 mV from 0 to 70 C at every code, so the box
TC lies between 272 and 357 ppm/C and the trim hardly moves it (signoff run, schematic).
The M6 stack (VDS/UT 2.95) and the amplifier load (3.09) are out of saturation there (oplist),
as R2 of the design review warned, and the leakage into B above is another suspect. This is not
fixed in the first cut and stands in signoff/pending.

Flat TC moved to the top of the trim range
-------------------------------------------

Once the Miller string was cut to three units, the flattest code at tt moved from 7 to 14, and
at slow to 15, the edge of the range (trim sweeps at tt and slow, schematic). Less current is
drawn from B, so the core lost part of its PTAT term, and the TC at code 8 rose from 28 to
82 ppm/C at tt. Raising the ITRIM base to 2.4 IP brought the flattest code back to 10, but
lifted VREF at slow and code 15 to 596 mV, close to the 600 mV top of the vref row. M7 was
lengthened from 4 to 4.5 µm instead, with the base kept at 2 IP: the flattest code is then 10
at tt and 12 at slow, and VREF at 27 C and code 8 is 474 mV at tt. M7 is a steep knob. At 5 µm
the flattest code at tt was 6, and at 3 µm it lay beyond code 15.

Transient operating point takes the trim pins at zero
-----------------------------------------------------

The trim pins were driven by PULSE sources that rise from 0 V at time zero, to give real edges
in the transient testbenches. When Newton failed, ngspice's transient operating point took those
sources at their time-zero value, so the DC and AC testbenches found the operating point of
code 0 with the circuit of another code, and some trim sweeps then fell into the latched state.
The DC and AC testbenches now drive the pins from DC sources (caelith_pins_dc); the start-up and
supply-current testbenches keep the edges.

AC testbenches started from the latched state at slow
-----------------------------------------------------

With M7 at 4.5 µm, the loop, psrr and noise testbenches at slow and code 15 reported VREF of
1052 mV at their operating point, which the project's vref_op rows failed (signoff run on a
clean clone). Newton failed at every point of the seed walk there, and ngspice's last fallback,
a transient of 10 µs, is not long enough to settle, so the walk drifted into the latched state
and the seeded operating point followed it. The seed walk now sets ``optran 1 1 1 1u 2m 0``,
which keeps gmin and source stepping but makes the last fallback a 2 ms transient. Skipping
gmin and source stepping as well made the transient from the fixed seed stop with a time step
too small. The operating-point listing now refuses a VREF outside 350 to 600 mV or B more
than 20 mV from A.

Supply rejection at 1 kHz
-------------------------

The supply rejection is about 31 dB at DC but only 1.5 dB at 1 kHz (tt, code 0, first cut), and
-0.4 to 1.8 dB at 1 kHz at every corner in the signoff run. The Miller
capacitor ties B to NG, which returns to VSS, while A, the diode node PG, follows VDD. Above the
loop's crossing the mirror's two sides then see the supply differently, and the error reaches
VREF. This is not fixed in the first cut. The remedy is to reference the Miller network to the
supply side of the mirror, or to lower the mirror's gate capacitance to VDD mismatch between the
two sides, and must be redone with the loop's phase margin.

Zero-state runs do not fail
---------------------------

Each AC deck was run once with every seed at the zero state (``make zero-state``, tt, code 0),
which should fail its vref_op_mv row. The decks still reached 448.8 mV, the seeded value,
because ngspice's source stepping walks the supply up from zero and the start-up circuit brings
the core up on the way. The fallback that the seeds guard against is the transient operating
point, which these runs did not reach.

Core current ran away with the stack in strong inversion
--------------------------------------------------------

The first resize put M4 and M6 at several microamperes per square so that their VDS would clear
4·UT at fast. IP then rose from 16 nA to 76 nA and VREF to 655 mV at tt (loop testbench,
schematic). VREF sets MR's gate, so the core is a positive-feedback loop whose gain is
dVREF/dlnIP over MR's overdrive. In strong inversion each stack VGS grows by several n·UT for each
e-fold of current, which took that gain close to one. The stack now runs at densities only 7.5
times above its diodes (M4 and M6 near 4·UT, the diodes near 450 nA/sq), and the gain is near 0.7.
It remains high: IP still follows MR's length steeply (six units of 0.15/5.5, 5.85 and 6 µm moved
the slope at code 0 from +42 to -9 to -44 µV/K at tt), and the trim step is about three times
what the logarithm of the ITRIM current alone predicts.

Replica fed from A shifted the mirror ratio
-------------------------------------------

The first path from B to A biased its triode PMOS from a replica whose current was drawn from A.
That current runs through MP1 but not through M1, so it adds to the M2 side and acts as a change
of K, and the sink that set it (a narrow 0.15/10 µm NMOS on NG) took 27% of M1's current at tt
and 37% at fast. The path is now a pair of replicas, MQA from A and MQB from B, diode-connected to
one node GB and fed by MK. Each side carries the same IB, so the ratio is unchanged to the
replicas' mismatch, and the pair is a conductance of gm/2 from B to A that follows IB.

Supply reached NG through the drain feedback of M1 and M2
---------------------------------------------------------

With M1 as two 1/10 µm units in series and M2 as two in parallel, a 10 mV supply step moved VREF
by 0.53 mV at fast and code 15 (-25.6 dB at DC, 30 dB at 1 kHz). A and B follow the supply, and
the two devices answered their drain voltage differently, so IP moved with VDD. M2 is now four
strings built exactly as M1 (two units in series each), which raised the rejection at 1 kHz to
32 to 38 dB at every corner (psrr testbench, schematic).

Amplifier offset from an unmatched load
---------------------------------------

With the load mirror at 112 nA/sq and NG at M1's density of 476 nA/sq, the amplifier's output sat
59 mV above its diode node and B settled 0.4 to 1.1 mV below A over 0 to 70 C at tt, above the
0.5 mV budget. The load is now five 0.3/10 µm units a side at M1's density, and B-A is 0.05 to
0.14 mV over every sweep of the trim testbench at tt, slow and fast.

Compensation capacitor against supply rejection and start-up
-------------------------------------------------------------

The capacitor from NG to VSS sets both the crossing and the rejection at 1 kHz. At 9.6 pF the
crossing fell to 0.45 to 0.8 kHz and the start-up at slow crawled for more than 1 ms. At 2.4 pF
the crossing rose to 2.8 to 3.3 kHz, but the rejection at 1 kHz dropped from 41 to 33 dB at tt,
because NG then follows the amplifier's common-mode output. It is 4.8 pF.

Start-up latch
--------------

The start-up is a latch cleared by VREF (a PMOS string from A pushes NG while the latch is set).
It met the start-up row at tt and fast but not at slow, and three problems were seen:

- During a 10 µs ramp its node D coupled up with A to 0.87 V, so the latch could come up
  released, and the core then waited 100 to 700 µs for leakage to set it (slow, code 0).
- Once it fires, IP overshoots to 2 to 9 times its final value, because VREF, and with it MR's
  gate, lags the push. M2 is starved, B rises 250 to 280 mV above A, the amplifier pulls NG down,
  and IP falls to 1 to 3 nA at slow, where every current of the core is small and the recovery
  takes 400 to 600 µs.
- The core has a slow state near 1.5 nA with VREF near 255 mV at tt. The first cut's start-up,
  tried again with the resized core, left the core there for the whole 6 ms run (tt, code 15,
  10 µs ramp).

A capacitor from D to VSS removed the race but not the overshoot, and a current-limited push held
NG near its final value but could not be released cleanly. The replica current comparison that
the architecture proposes was tried first and failed, because the M2 to M1 current ratio moves
only about 13% between 0.6 and 1.0 of the final IP, less than the replica's own spread over the
corners. The latch's nodes also stopped Newton in the DC testbenches until D and Y were seeded.
The start-up at slow was left open (signoff/pending), and the next section records what followed.

Start-up power-up state and hand-over
-------------------------------------

The latch now comes up set at every corner. A 96 fF cap_cmim from D to VSS holds D under 90 mV
through a 10 µs ramp, where it rose to 0.78 V before. MU is two 0.15/10 µm units from VDD instead
of one from A, so its current no longer runs through MP1. XMC_1 is a 1/1 µm PMOS, which draws
0.7 pA of gate current from A at ff and 70 C against about 10 pA for a mirror unit. The push string and the VREF detector are
unchanged. The startup testbench (extracted core and stack) gave these figures:

====== ==== ======== ========== ====== =============== ============ =====
Corner Code Ramp, µs Settle, µs Pulses IP released, nA IP final, nA Share
====== ==== ======== ========== ====== =============== ============ =====
slow   0    10       178        1      21.3            10.7         1.98
slow   0    1000     418        0      11.6            10.7         1.08
slow   15   10       340        1      23.0            12.6         1.82
slow   15   1000     380        0      12.1            12.7         0.96
tt     0    10       207        1      73.1            17.1         4.28
tt     0    1000     142        0      7.6             17.1         0.44
tt     15   10       131        1      76.2            19.5         3.92
tt     15   1000     132        0      7.9             19.4         0.41
fast   0    10       154        1      135.9           23.6         5.75
fast   0    1000     0          0      1.5             23.6         0.06
fast   15   10       101        1      139.4           25.4         5.48
fast   15   1000     223        0      1.5             25.4         0.06
====== ==== ======== ========== ====== =============== ============ =====

Every run settles within 500 µs and hands over once, against 433 to 589 µs at slow before. IP at
hand-over is still 1.8 to 5.8 times its final value on the 10 µs ramps and 0.06 to 0.44 of it on
the 1 ms ramps at tt and fast, so the target of at least 0.6 without overshoot is not met. On the
10 µs ramps part of that figure is the push itself, because IP is read from the amplifier tail,
which copies MP1, and MP1 carries the push from A as well as M1's current.

The margin at slow on the 1 ms ramp is small. In that run the core starts only once the supply
passes about 0.95 V. The push brings NG to 250 mV, above
its final 238 mV, while VREF is still under 120 mV. When the latch lets go, VREF has reached only
about 300 mV, M2 is starved and B rises 270 mV above A. The amplifier then pulls NG down to 223 mV
and IP falls to 8.4 nA, 0.69 of its final value. From there the loop recovers at its own
small-signal rate, and IP reaches 11.5 nA only 300 µs later.

At ff, 70 C and 1.32 V (code 0, Newton operating point seeded at the settled state, VREF
401.7 mV, IP 23.6 nA) every start-up device carries 0.2 nA or less:

======== ============= =====================================
Device   Drain current Gate current
======== ============= =====================================
XMC_1    32 pA         0.67 pA from A
XMS_1    0.15 pA       0.53 pA, 0.50 pA of it from NG
XMS_2    0.05 pA       0.05 pA
XMS_3    0.04 pA       0.05 pA
XMS_4    0.14 pA       0.07 pA, 0.03 pA of it from A
XMU_1    1.6 pA        0.64 pA
XMU_2    1.5 pA        0.01 pA
XMZ      21 pA         9.0 pA, 0.07 pA of it from NG
XMV_1    0.07 nA       122 pA from VREF, most of it returning
                       through the channel
======== ============= =====================================

The start-up's gate current is 0.6 pA into NG, 0.7 pA into A and none into B, and MZ leaks 21 pA
from D into NG. D settles 0.2 mV under VDD. XMV_1, an M1 unit with its gate on VREF and its channel
at VSS, draws 122 pA from VREF, which the budget tables do not count.

The DC testbenches still find the operating point with D seeded at VDD and Y at 0. The trim
testbench at slow (no mismatch samples) gave a TC of 26.0 ppm/C at code 7, a regret of 5.4 ppm/C
and a largest step of 14.6 ppm/C, but needed a transient operating point at 11 points. The previous
start-up, run the same way, needed 4 and gave 24.4 ppm/C, 1.2 ppm/C and 15.6 ppm/C. The cause of
the extra fallbacks was not looked into. The loop testbench at slow gave 70.7 and 68.0 degrees of
phase margin at codes 0 and 15.

Three other start-ups were tried and dropped:

- A PMOS comparator of A and B that pushed NG through a PMOS diode while A − B was above an offset
  of about 0.4·n·UT (a 3:2 load mirror) and let the latch go with VREF once A − B fell below it. Its
  gates sit one VSG below VDD, so the pair had under 0.3 V to work with, and its tail (a 0.15/10 µm
  PMOS on D) carried 0.9 nA at slow against 72 nA at fast. On its own it left the core near the zero
  state at slow for about 1.2 ms. With the push string added it settled in 190 to 409 µs at slow,
  0 to 194 µs at tt and 0 to 148 µs at fast (code 0 only at fast), but with 3 or 4 pulses on the
  10 µs ramps at tt and fast, because its output toggled. At slow it gained little over the latch
  alone (178 to 418 µs).
- An eight-unit string from A into VREF while the latch is set, so that VREF would not lag NG. It
  cut the slow run on the 1 ms ramp from 380 to 224 µs (code 15), but the latch then let go at 0.16
  of the final IP. The slow run on the 10 µs ramp (code 0) rose from 178 to 290 µs and the tt run
  from 206 to 240 µs.
- Before these, the core was probed with NG held by a source and VREF left to settle (DC sweep,
  code 0). B − A then follows IP's share of its final value in nearly the same way at every corner:

  ====== ===== ===== ===== ===== =====
  Share  0.9   0.75  0.6   0.5   0.4
  ====== ===== ===== ===== ===== =====
  slow   -2.8  -8.1  -15.2 -22.0 -32.2
  tt     -3.5  -9.9  -18.7 -27.2 -40.8
  fast   -4.7  -12.5 -23.5 -34.2 -52.0
  ====== ===== ===== ===== ===== =====

  (B − A in mV.) Below about 0.25 of the final IP the pair MQA and MQB runs out of current and B
  falls 0.5 to 0.9 V below A, so B below A can be sensed there, which F7 feared it could not. A
  comparator with an offset near 15 mV would hand over near 0.65 of the final IP. It did not work
  in the attempt above for a second reason: a push from VDD runs NG ahead of PG, which carries the
  gates of about 90 mirror units, and B then stays below A until IP has overshot (slow, 60 µs after
  the start: NG at 259 mV against 233 mV final, B still 60 mV below A). Such a comparator needs an
  input pair that works one VSG below VDD (NMOS) and a push no larger than about half of IP.

Trim sweeps stopped by their own tolerances
-------------------------------------------

With the resized circuits the trim testbench took 15 to 30 minutes a corner, and some corners
failed. Newton failed at the first point of most codes and in mid-sweep, and each failure went
through gmin and source stepping to a 2 ms transient. Three causes were found by running the
sweeps one change at a time at slow:

- abstol=1e-14 with vntol=1e-7 stopped Newton at single points. With vntol=1e-6 three codes ran
  in 9 s with no fallback; the scatter of VREF between adjacent points (about 0.12 to 0.17 mV rms
  of the second difference) did not change with the tolerances, with the start-up removed, or
  without rshunt.
- The testbench gave up KLU at the first sign of gmin stepping and reran the whole corner with
  Sparse, which failed more often. It now gives up KLU only when a transient operating point
  fails.
- Only 11 nodes were seeded when a code changed. The testbench now walks code 0 up to 77 C in a
  first run, writes every node, and seeds all of them (57 at slow) from the last sweep's 75 C
  point, in Gray order so that each code starts one bit away from the last.

A point that still needs a transient operating point comes out about 2.2 mV off the curve (tt
code 3 at 40 C, code 7 at 45 C in one run at slow), which adds up to 60 ppm/C to that code's box
TC. These outliers and the scatter above make the TC against code ragged, and are the main
reason that trim_regret and the largest step stay open.

Trim switches reversed the small steps at fast
----------------------------------------------

At fast the TC against code rose at every fourth code and fell within each group of four (codes 0
to 3: 128, 111, 92 and 56 ppm/C; code 4: 94 ppm/C). Each gate switch that is on has its gate at
VSS and its channel at PG, and the 0.5/0.5 µm switches drew about 100 pA each from PG at ff and
70 C. That current flows through MP1 and not through M1, so it moves the mirror ratio against the
step that the units add. The switches are now 0.15/0.5 µm, and the TC at fast lies between 33 and
69 ppm/C at all 16 codes (trim testbench, fast, extracted core and stack). The bits 0 and 1 still
act against bits 2 and 3 there in a smaller way.

AC testbenches started from the transient fallback
--------------------------------------------------

In the clean-clone sign-off run, signoff noted for the loop, psrr and noise testbenches that an
operating point converged only by ngspice's transient fallback. The run logs show it at fast and
code 15, and gmin stepping at slow and fast with code 0. Three causes were found:

- The seed walk ran from 24 C in 3 C steps and ended at 69 C at the fast corner, so its last
  point was not at the corner's temperature. It now runs from 27 C in equal steps of at most 3 C
  and ends at the corner.
- With the Sparse solver, Newton fails at fast and code 15 even when every named node is seeded
  with the converged point. The start-up's push string (MS_1 to MS_4) is off at balance, and its
  middle nodes S1 to S3 are set by femtoamperes. The fallback's 2 ms transient left them near
  0.65 V, where the DC solution has them near 1.23 V, and VREF 2 mV lower (421.3 against
  423.4 mV). The loop and psrr testbenches now use KLU, which converges there. The noise
  testbench walks with KLU and must take its operating point and .noise with Sparse, so it sets
  rshunt=1e14, which moves VREF by about 0.1 mV against the KLU point. With rshunt=1e12, as the
  trim testbench uses, a single operating point of the same circuit gave 421.45 mV, 2 mV off.
- GB, the start-up latch (D and Y) and the inner nodes of every series string were not seeded.
  The walk now seeds 48 nodes, every named node except the middle nodes of the M2 strings, which
  the extracted netlist renames, and of the trim inverter strings. Neither the walk nor the
  operating point then needs gmin stepping at any corner or code.

The figures before and after, from ``signoff sim signoff/caelith.toml BENCH --corner CORNER`` for
each testbench at tt, slow and fast, codes 0 and 15, the later run with the trim switches below:

=================================  ===============  ===============
Figure                             before           after
=================================  ===============  ===============
VREF at the operating point, fast  401.7 / 421.3    401.8 / 423.6
code 0 / 15, mV
Supply rejection at 1 kHz, dB      28.35 to 37.98   28.30 to 38.01
Phase margin, degrees              63.88 to 70.43   63.88 to 70.43
Noise, 0.1 to 10 Hz, µVrms         123.6 to 134.2   123.6 to 133.3
=================================  ===============  ===============

Four runs with Newton points reached from different seeds give the scatter: 0.08 dB of rejection
at 1 kHz (0.28 dB at fast and code 15, and up to 0.6 dB at 100 Hz), 0.008 degrees of phase margin,
3 Hz of crossing and 0.09 µVrms of noise, with VREF within 0.25 mV. Every figure moved by less
than that, except at fast and code 15, where the old point was the unsettled transient: the phase
margin fell by 0.11 degrees, the crossing rose from 1.457 to 1.495 kHz and the noise fell by
0.9 µVrms. VREF at that point depends by 2 mV on nodes that femtoamperes set, which the
operating-point listing's off currents of MS cover.

Operating-point listing on the present circuits
-----------------------------------------------

The listing deck (benches/oplist.sp) had been written for a seed from a power-up transient, which
was taken back, and it named devices that no longer exist (the eighth unit of the push string).
It now starts from the same walk and seeds as the AC testbenches, solves with KLU, and reads the
named devices of the schematics, so ``make oplist`` runs every block from its schematic
(``signoff sim --schematic``). The extracted netlists of the drawn blocks renumber the devices.
An off current is the current at the device's drain terminal, so that junction, gate and GIDL
currents count with the channel. The run takes about 5 s, and every point is a Newton solution.

Figures from ``make oplist`` (build/oplist/oplist.txt):

===============================================  ===========================  =========
Bar                                              Worst                        Limit
===============================================  ===========================  =========
NMOS VDS/UT                                      M6 3.86 at slow, code 0      4
Amplifier tail VSD                               126.9 mV at slow             120 mV
Stack feed VSD                                   622 mV at slow (MF2)         150 mV
Off device at fast                               0.127 nA (inverter strings)  0.2 nA
Gate current into A at fast, codes 0 / 15        832 / 613 pA                 94 / 100 pA
Gate current into B at fast                      118 / 117 pA                 94 / 100 pA
Gate current into NG at fast                     -118 / -118 pA               94 / 100 pA
Gate current into S2 at fast                     192 / 229 pA                 94 / 100 pA
===============================================  ===========================  =========

The largest contributors at fast are the stack feeds into A (MF4 312 pA, MF1 68 pA, MF3 53 pA
and MF2 45 pA at code 0), the amplifier pair (MI1 130 pA into A, MI2 127 pA into B and
-126 pA from NG) and the MR string into S2 (191 and 228 pA). At code 0 each off pass switch SP
leaks 66 pA from its unit gates, held at VDD, into PG, 262 pA for the four. M4 at slow (4.05)
and M6 and the amplifier load at fast (4.02 and 4.05) clear their bar by 2% or less.

Inverter NMOS of the trim switches leaked 1.1 nA
------------------------------------------------

With a bit low, the inverter NMOS of its gate switch (one 0.15/10 µm unit, gate at VSS, drain at
VDD through the inverter PMOS) drew 1.11 nA from VDD to VSS at fast (``make oplist``, code 0),
against the 0.2 nA bar for an off device. Its terminal currents show that nearly all of it is
channel current at VGS = 0: 1.109 nA of channel current, 1.6 pA of gate current, 0.02 pA of drain
junction current and 0.01 pA of GIDL. The current does not reach ITRIM or the core. Single units
at ff, 70 C and 1.32 V leaked 1.11 nA at 0.15/10 µm, 1.02 nA at 0.5/10 µm and 1.62 nA at 1/10 µm,
so narrow units leak least. The leakage falls nearly as one over the length of a series string:
0.52 nA for two 0.15/10 µm units, 0.25 nA for four, 0.17 nA for six and 0.125 nA for eight.

Each inverter NMOS is now eight 0.15/10 µm units in series, and the listing gives 0.127 nA at
fast and code 0. Every switch device then meets the bar at fast: inverter strings 0.127 nA, pass
switches SP 0.066 nA (code 0), inverter PMOS 0.032 nA and pull-ups SU 0.031 nA (code 15). With
the bit high the string still pulls T_nB to 2.1·UT (62 mV) at fast and 0.05·UT at slow, so SP
passes PG to the unit gates. Against the listing with the old switch, the total gate current into
A moved by 1.6 pA at fast and code 15 (the on switches SP by up to 2.8 pA each) and by 0.35 pA at
code 0, and the totals into B, NG and S2 by 0.34 pA or less.

The trim testbench at tt (``signoff sim signoff/caelith.toml trim --corner tt --samples 0 --out
build/sim_trim_tt``) chose code 7 before and after the change, with the TC there at 21.75 and
22.42 ppm/C and VREF at 27 C and code 8 at 433.79 and 433.83 mV. The TC of single codes moved by
up to 3.7 ppm/C (code 3). The testbench scatters by more than that without any change to the
circuit: the new seeds of the AC testbenches alone, which its first walk includes, moved single
codes by up to 6.1 ppm/C and the chosen code's TC from 21.45 to 21.75 ppm/C. The run therefore
cannot show the TC against code unchanged within 1 ppm/C.

Zero-state runs after the new seeds
-----------------------------------

``make zero-state`` (tt, code 0, schematics) was run again with the seeds and solvers above. From
the zero state the loop and psrr decks, which solve with KLU, ended at 68.9 and 52.7 mV through
the transient fallback and so fail their vref_op rows. The noise deck, which solves with Sparse,
climbed back to 422.5 mV through source stepping, as all three did before, and does not fail.

Trim regret over mismatch set by MR's width
-------------------------------------------

The 30 counted samples of the last sign-off run have their best code spread over 3 to 11 (σ of
2.1 codes), while VREF at 27 C and code 8 spreads by 12.6 mV with a correlation of -0.09 to the
best code. The procedure can therefore do no better than the mean code, and 4 of the 30 samples
miss 20 ppm/C of regret. To find the source, the trim testbench (``python3 -m
caelith.bench_trim``) was run at tt on scratch copies of the schematic netlists, each with one
device group moved by its own 1σ. A series gate source stood in for a threshold offset, and a
wider MR unit for the width offset. The copies were not kept.

.. list-table::
   :header-rows: 1

   * - Offset (1σ of the group)
     - Best code moves by
     - VREF at 27 C, code 8, moves by
   * - MR width, +1.1% (the kit's 4 nm on each 0.15 µm unit, six units)
     - -2.0
     - +3.2 mV
   * - MR threshold, 1.7 mV
     - +0.14
     - -2.9 mV
   * - Amplifier input offset, 1.15 mV
     - +0.67
     - -4.2 mV
   * - M6 threshold, 1.13 mV
     - +0.55
     - +2.2 mV
   * - M7 threshold, 2.9 mV
     - +0.48
     - +7.5 mV
   * - M4 threshold, 0.71 mV
     - +0.41
     - +1.5 mV
   * - M1 threshold against M2, 0.97 mV
     - -0.34
     - +7.2 mV
   * - MQB against MQA, 0.49 mV
     - -0.10
     - +1.5 mV
   * - M3 threshold, 0.87 mV
     - 0.0
     - -2.0 mV

The runs for M5, MP2, MF1, MF2 and MF4 did not finish, because a transient operating point
stalled, and MF3's run was too ragged to read. MR's width alone gives about 2 codes of σ, and the
others add up to about 1.1 codes. MR's length moves the best code the other way and as steeply
(+1.1% moved it by about 2.7 codes), so the whole conductance of MR sets the slope, through the
positive feedback from VREF to MR's gate. Its threshold moves the best code far less, and these
runs do not show why.

Three changes to MR were tried, each at tt on the schematics:

- Seven 0.3/8.5 µm units (half the relative width spread, 3.4 times the gate area). The TC at the
  best code fell to 15 ppm/C, but VREF rose to 490 mV and, on 15 samples of seed set 5, the best
  code still spread by σ 2.0 codes (4.9 to 11.8). The shorter string that the wider units need to
  keep the flat code in range raises the loop gain, and every other offset moves the best code
  further. With 0.3/10 µm and 0.5/9.75 µm units at the same squares the TC was 370 to 820 ppm/C at
  every code, far outside the trim range.
- Twelve 0.15/3.0 µm units (the same gate area, with the kit's width offset drawn per unit). The
  best code sat near 7 but VREF fell to 384 to 408 mV over the codes, under the 400 mV of the
  typical window, and the best code spread over 4.0 to 13.8 on 6 samples of seed set 5 (σ 3.9).
  Twenty-four 0.15/1.46 µm units gave 653 ppm/C at the two codes that ran before the run was
  stopped.
- The recalibration of the trim constants on seed set 7, which gave 4 misses in 30 at the time.
- The calibration on 1000 model samples at each of tt, slow and fast (Mismatch in the model).
  The procedure now chooses code 5 or 4 instead of code 6, and the counted samples still give
  5 misses in 30 (samples 4, 6, 13, 19 and 27, all with best codes of 8.0 to 9.5; ``signoff sim
  signoff/caelith.toml trim``, commit 67346f0, extracted core and stack).

The spread comes from the loop gain of the reference itself, 0.58 to 0.67 from VREF through MR
to IP and back by the model (Model of VREF from three block laws), so any change of MR's conductance is multiplied about three times before it
reaches the stack. Lowering that gain, for example with MR's gate on a node above VREF, would
change the architecture and is not done here. The row stays open in signoff/pending.

Small trim bits weighed too little
----------------------------------

The TC against code at tt stepped by 13 to 20 ppm/C from code 3 to 4, 7 to 8 and 11 to 12, and by
4 to 10 ppm/C within each group of four, and at fast the bits 0 and 1 lowered the TC. The trim
current testbench (benches/trimcurrent.sp, run by ``signoff sim benches/trimcurrent.toml
trimcurrent --corner CORNER --schematic --at code=0,...,15 -j 2``) prints the current that the
trim puts into ITRIM and into PG, each bit's current as a ratio to IP (read from ten MF4 units),
and VREF, at 0, 27 and 70 C. It places ammeters in the trim's PG and ITRIM pins and starts from
the seeded operating point of the corner.

The DAC was not the cause. With the gates switched between PG and VDD, every bit's current into
ITRIM lay within 0.6% of its binary share of bit 3 at tt, slow and fast and at 0, 27 and 70 C.
The switches on PG were. Each bit that turned on changed the current that the trim put into PG
by about the same amount whatever its weight, because the off pass switch SP leaked from its unit
gates at VDD into PG and the off pull-up SU leaked into the gates of a bit that was on:

=====================  ====================  ====================
Bit turned on          tt, 70 C              fast, 70 C
=====================  ====================  ====================
bit 0 (half a unit)    -6.8 to -6.5 pA       -52.1 to -51.4 pA
bit 1                  -7.7 to -7.4 pA       -54.9 to -54.0 pA
bit 2                  -9.5 to -9.0 pA       -65.0 to -63.5 pA
bit 3                  -13.0 to -12.3 pA     -85.0 to -82.9 pA
=====================  ====================  ====================

PG is A, and A is about 15 times as sensitive as ITRIM. An ideal 50 pA drawn from PG at fast
lowered VREF by 0.77 mV at 0 C and 0.92 mV at 70 C, while half a unit into ITRIM raises it by
1.3 to 1.9 mV. The change is steep in temperature, so it subtracts a nearly fixed TC step from
every bit, which at fast outweighed the half-unit LSB. Off-unit leakage, the series half unit and
the on switches' drop each moved the bit ratios by under 1%.

A current-steering trim was tried on a copy of the circuits. Every unit kept its gate on PG at
every code, and two 0.5/0.5 µm PMOS switches at its drain steered its current into ITRIM (SI, gate
on TnB) or to VSS (SO, gate on TRIMn). The units, their
count and the MF4 base were unchanged, so the trim range against the base was the same. The current
into PG still depended on the code through the units' drain voltage, by 0.7 pA a bit or less at
tt and 5.3 pA for bit 3 at fast 70 C, nearly in proportion to the weight. The bit currents into
ITRIM lay within 1.6% of binary at every corner and temperature (bit 0 heaviest, 1.1% at fast
70 C), and the others within 0.3%. The units that were off drew their current to VSS, which added up
to 0.75 IP to the supply current at code 0. At fast an off SI leaked 3.1 pA (code 0) and an off SO
4.6 pA (code 15), against the 0.2 nA bar (operating-point listing, fast, codes 0 and 15).

Trim testbench with the steering trim, schematics of every block but the drawn core and stack
(``signoff sim signoff/caelith.toml trim --corner CORNER --samples 0``, with the node shunts of
1e12 ohm that the testbench then used):

======  =====================================================================  ============  =========
Corner  TC at codes 0 to 15, ppm/C                                             Largest step  Best code
======  =====================================================================  ============  =========
tt      101.3 87.1 80.1 67.0 55.9 48.0 39.2 28.8 29.2 35.3 38.9 44.4 53.2       14.45         7
        64.8 75.6 90.0
fast    186.9 172.8 161.0 150.4 138.0 123.6 112.4 101.9 93.5 83.6 76.4 69.2     14.46         15
        60.7 53.8 45.9 39.6
======  =====================================================================  ============  =========

The run at slow failed. The sweeps of codes 3 and 6 stopped short, and the retry with gmin and
source stepping took 13 points from the transient operating point and left the operating point at
code 6 (B and A 25.4 mV apart). The other codes gave 94.1 77.8 65.2 75.0 43.8 36.0 (code 6 missing)
27.2 31.3 40.5 46.8 57.1 68.4 86.6 94.3 101.8 ppm/C, with code 3 off the curve. Whether the gates
switched on PG converged there with the present core was not run, so the cause of the failure is
open.

The TC falls to the best code and rises after it at tt, and falls at every step at fast. Without
the change of the injected current with the code, the trim acts at fast, but the best code there
lies at the top of the range (39.6 ppm/C at code 15), so trim_regret at fast is missed (62.3 ppm/C
with code 7 from the procedure). The leakage of the gate switches into PG had held the fast
corner's flat code near that of tt. The steering trim was therefore not taken, and the gate
switches stay. The largest step stays open in signoff/pending, because moving the fast corner's
flat code back needs a change to the leakage and gate current into A, which sets the slope at
fast.

A third attempt kept the gate switches and made them longer, to cut the off-state leakage into
PG: pass switches SP of 0.15/2 µm and pull-ups SU of 0.15/4 µm (trim testbench, extracted core and
stack, a copy of the circuits). At fast every odd code then lay above its even neighbours (94.6,
105.4, 95.6, 100.7 ppm/C at codes 0 to 3), the best code moved to 12 and the regret to 39.6 ppm/C,
with a largest step of 34.3 ppm/C. A longer SP has more gate area, and the gate current of an on
switch from PG took the place of the off switch's channel leakage. At tt the step was 67.2 ppm/C
at code 14, a single sweep that needed 7 transient operating points. The switches were left at
0.15/0.5 and 0.15/1 µm.

Node shunts of the trim testbench moved VREF
--------------------------------------------

The trim testbench put rshunt=1e12 on every node to keep the matrix regular at floating gate
nodes. That is about a picoampere on every node at these voltages, and A, B and NG answer
picoamperes: with 1e15 ohm instead, VREF at 27 C rose by 1.6 to 1.8 mV at every code, and the
best code moved from 7 to 5 at tt and slow (``signoff sim signoff/caelith.toml trim --corner tt
--samples 0``, extracted core and stack). At fast the TC against code stayed as ragged as before.
The shunts are now 1e15 ohm, the sweeps still converge with 3 to 4 transient operating points a
corner, and the trim constants were fitted again (``make calibrate``).

Output noise set by flicker noise of M7, M1 and the mirror
----------------------------------------------------------

The 0.1 to 10 Hz noise on VREF is 123.6 to 133.3 µVrms over tt, slow and fast at codes 0 and 15,
against the project's stretch row of 100 µVrms. These figures and the shares below are an
estimate from .noise, the small-signal noise of the models about the operating point. The noise
testbench now lists the five largest noise generators and the share of each block in its log,
from the band totals of every generator in ngspice's noise2 plot (``signoff sim
signoff/caelith.toml noise --corner CORNER --out build/sim_noise_CORNER`` at tt, slow and fast,
extracted core and stack). The log names the extracted devices, which are renumbered, so the
table groups them by the schematic device whose terminals each one shares in the extracted
netlist.

Flicker noise makes up 96.9 to 97.5% of the power in every run. The largest single generator is
M7 (``xstack.x45``), the 0.6/3 µm diode on VREF, whose gate area is 1.8 µm² against 40 µm² for a
mirror unit. The mirror, M1, the path from B to A and the amplifier's input pair follow, because
their noise moves IP and IP sets every VGS of the stack.

==============================  ==========  ===========  ============  ============
Share of the power, %           tt, code 0  tt, code 15  slow, code 0  fast, code 15
==============================  ==========  ===========  ============  ============
M7 (stack diode on VREF)        21.2        18.7         25.8          16.0
MP2 (10 units)                  17.3        18.3         15.2          19.1
M1 (2 units)                    15.2        16.0         13.6          16.0
Amplifier input pair (8 units)  12.6        13.6         10.6          15.0
MQA and MQB (path from B to A)  6.8         7.2          5.8           7.5
Amplifier load (10 units)       6.5         6.6          5.9           8.0
MP1 (10 units)                  5.0         5.5          4.1           5.9
MR (6 units)                    3.8         3.5          5.1           3.0
caelith_bmc, whole block        51.0        53.5         46.3          54.6
caelith_ea, whole block         19.2        20.1         16.6          23.0
caelith_stack, whole block      29.8        26.4         37.1          22.3
Total noise, µVrms              124.3       132.0        124.5         133.3
==============================  ==========  ===========  ============  ============

caelith_trim, caelith_startup and the next stage add under 1% of the power at every corner.

To reach 100 µVrms at fast and code 15, 44% of the power must go. A larger gate area at the same
W/L and current divides a device's flicker power by the area ratio. Scaling the shares of the
runs above (not simulated) gives the following:

- Four times the area of M7, M1, the input pair, the path from B to A and the amplifier load gives
  90.0 to 97.2 µVrms over the six runs. M2 must grow with M1 to keep K = 4, so caelith_bmc gains
  36 units (M1, M2, MQA and MQB) and caelith_stack three small units of M7. At the present pitch
  (about 144 µm² a unit in caelith_bmc) that is near 5,600 µm², about 30% of the 18,125 µm² of
  the two drawn blocks. The amplifier's pair and load add 270 µm² of gate, and the amplifier is
  not drawn yet.
- The same without the path and the load gives 98.4 to 107.3 µVrms, which misses at code 15.
- Four times every group in the table, with M2 and M6, gives 67 to 72 µVrms, and the mirror
  alone then adds 60 units.

Every one of these moves the operating point or a pole. M7's short channel sets the CTAT share,
so a larger M7 must be a series-parallel group of 0.6/3 µm units, and the best code will move. A
longer input pair keeps its overlap current but adds gate capacitance on A and B, and the loop,
trim and start-up rows must be run again after each change.

A low-pass filter on VREF was considered and not pursued. A single pole halves the band's
flicker power at 1 Hz, which needs near 16 GΩ with 10 pF (6,700 µm² of cap_cmim). Its time
constant of 0.16 s is far beyond the 500 µs start-up limit, and the next stage's gate current
through that resistance would appear as a DC error on VREF.

Model of VREF from three block laws
-----------------------------------

caelith/model.py solves VREF = VREF_stack(IP, I_trim, T) - R_out·I_gate with IP = IP_core(VREF, T),
from three laws that the model testbench (caelith/bench_model.py) simulates and fits at the row's
corner: the core with MR's gate driven (caelith/law_core.py), the trim DAC (caelith/law_trim.py)
and the stack with PG and ITRIM driven (caelith/law_stack.py). The fits leave 0.03 to 0.05% in
IP, 0.04 to 0.15% of IP in the trim ratio and 0.04 mV in the stack. Three causes of error were
found while the model was joined, each in ``signoff sim signoff/caelith.toml model``:

- The stack law's testbench had only the next stage on VREF, while in the whole circuit MR's
  gates and the start-up's VREF detector draw 20 to 450 pA from it. The detector is now copied
  into the stack law's testbench, and MR's gate current is fitted in the core law and taken
  through the stack's output resistance (about 4.6 MΩ at tt, from a sweep loaded with 2% of IP).
- The core law is taken at code 8, but the trim's gate switches put a current into A that
  changes with the code by 7 to 13 pA a bit at tt and 50 to 85 pA at fast. The model carries the
  difference to the core as a change of its density ratio, d ln(IP) = dI_A/(IP·ln 4). At fast
  this took the worst error from 3.03 to 1.36 mV, and at tt from 0.83 to 0.53 mV.
- The trim law's testbench held ITRIM with a stack instance, and at fast 14 of its 1200 points
  fell to the transient operating point, whose 10 µs end is not settled (DAC ratios up to 80%
  off). ITRIM is now held by a source at 0.14 V, and the run takes 5 s without a fallback.

The remaining error is largest at code 15 and 70 C (1.36 mV at fast), over the 0.5 mV design
target, and the loop gain from MR's gate back to VREF that the model gives is 0.58 to 0.67.

The model shows the sensitivity of the best code to MR that "Trim regret over mismatch set by
MR's width" found in the trim testbench. Refitted from the block data of the clean-clone signoff run
at tt (commit 5e79afe), it gives a TC against code of 49 to 19 to 118 ppm/C with the best code
at 4.5 (5.1 in the trim testbench), and with its core law scaled by 1.011, as a 1.1% wider MR
would scale it, the best code moves to 2.3, by 2.1 codes.

Mismatch in the model
---------------------

Each block law carries the kit's mismatch as a sum of offsets. The kit draws four parameters for
every MOS unit: the threshold (delvto, σ = AVT/√(W·L)), the current factor (factuo, σ =
Aβ/√(W·L)), W (σ 4 nm) and L (σ 2 nm). caelith/offsets.py finds the matched groups of a block
from its netlist's connections alone, as units of one gate and size joined in series through
nets that carry only their channels, or in parallel between the same two nets. The extracted and
the schematic netlists therefore give the same groups, although the extraction renames and
reorders the units. A group's offset is the mean of its units' draws, with σ/√N.

The sensitivities come from the blocks' own testbenches. After the law's sweep, each testbench
runs a small grid again once with every unit of one group moved by one step (1 mV, 1%, 4 nm or
10 nm), and takes the change per unit of the parameter:

- the core (caelith_bmc and caelith_ea, 13 groups, 52 runs) gives d ln(IP)/dp at three VG about
  the reference and five temperatures;
- the stack (9 groups, 36 runs) gives dVREF/dp at five currents, three trim ratios and five
  temperatures;
- the trim (the four DAC groups, 16 runs, each bit alone) gives d(I_trim/IP)/dp. The gate switches
  and inverters carry no share of the DAC current and are not taken.

The model moves ln IP, I_trim/IP and the stack's VREF by the sum of the draws times these
derivatives, evaluated where the nominal reference sits, and solves the loop through MR for every
sample at once. The runs add about 70 s to the model testbench at each corner.

The core's runs first left some points in a second DC state. Each perturbed grid started from the
same seeds as the nominal one, but the circuit kept the previous run's device states, and at a
few points Newton gave way to the transient fallback or hopped during the sweep to a solution in
which the start-up draws about 2 pA more from A and IP is 0.5% lower. The derivatives of those
runs were then off by the jump (MR's current factor gave +0.6% per step at 0 C and +1.1% at 35 C).
Each run now starts with reset, which restores the parsed circuit, and every run of the
testbenches at tt, slow and fast stays in the first state. The testbench fails if the start-up's
current into A of any run strays more than 0.5 pA from the median of all runs at any point, and
the nominal grid must agree with the law's own sweep within 0.05% of IP.

The best code's spread at tt comes mostly from the core. With one term at +1σ at a time in the
model (build/calibration/signoff/spec/model/tt/model.json from ``make calibrate``, commit
67346f0), the largest moves of the best code are:

=====================================  ===============  ===================
Term at +1σ                            Best code        VREF at 27 C, code 8
=====================================  ===============  ===================
MR, W (6 units of 0.15 µm)             −1.71            +3.2 mV
M6, W                                  +0.59            −0.9 mV
Amplifier load ML1, threshold          +0.56            −2.8 mV
M1, W                                  +0.52            −0.9 mV
Amplifier load ML2, threshold          −0.46            +2.9 mV
M7, threshold                          +0.46            +7.5 mV
=====================================  ===============  ===================

The sum of squares over every term gives σ of 2.41 codes for the best code (2.14 from the core,
1.11 from the stack, 0.005 from the DAC) and 13.1 mV for the reading. M7's threshold moves the
reading most and the best code little, which is why one reading at 27 C cannot find the best
code. This agrees with the sensitivity study of the trim testbench in "Trim regret over mismatch
set by MR's width".

Stack in weak inversion
-----------------------

The drawn stack ran M4 and M6 near an inversion coefficient of 2.4, so its PTAT voltage followed
IP's level and the loop through MR multiplied every error of IP 2.6 times. The stack was
rebuilt with both pairs in weak inversion and probed on the schematic, first with PG from an
ideal current and then in the whole circuit (scratch decks, not kept). These were the steps:

- A diode-connected upper device cannot stay saturated over a weak-inversion pair at ff and 70 C,
  so each upper drain was first lifted off the shared gate by an NMOS level shift. X1 then
  grew by 0.29 mV/K against 0.45 mV/K for UT·ln(1 + r1), and the whole stack needed 290 µV/K
  more PTAT. The upper device's VDS fell by about 2 mV/K with temperature, and its drain-induced
  threshold shift (about 25 mV/V at L = 2 µm, 14 mV/V even at 10 µm) moved X1 with it.
- A cascode on each upper device now holds its VDS near the other pair's X: MC3 has its gate on
  G6, so VDS3 = X2 + UT·ln(IC5/ICC3), and MC5 has its gate on VREF, so VDS5 = UT·ln(IC7/ICC5).
  Both track X1 and X2, and X/UT stays within 2% over 0 to 70 C at every corner.
- The pair devices share one 1/1 µm unit. With M3 at L = 1 µm over M4 at L = 2 µm, the current
  per square at a fixed gate voltage differed by a factor of 2 at tt and by a different factor
  at every corner.
- An NMOS level shift lifted the drain by only 0.15 to 0.2 V at ff and 70 C, where the cascode
  needs about 0.39 V between D3 and G4. The lift is now a PMOS string with its bodies on VDD,
  whose body effect gives most lift where VDD is high and the drains low, and least at ss and
  1.1 V, where D5 must stay under 0.95 V for its feed.
- The lift current leaves through a sink at G4. Drawn from the upper device's own feed, it
  changed the upper current by up to 12% over the corners (a 1/10 µm diode sink against the
  1/1 µm pair unit carried 1.7 to 5.2 nA). Each lift now has a feed of its own (MFL3, MFL5), and
  the sinks MK3 and MK5 copy MN, which takes a third feed unit, so the upper devices keep exactly
  their feed. MN and the sinks are strings of 0.15/10 µm units, so that MN's VGS sits near G4
  at ff and 70 C and the copy holds there.
- Putting M7 at the bottom of the stack would have raised every pair by VGS7 and left D5
  without headroom at ss and 1.1 V. M7 stays on top.

With the flat bias current of 30 nA the stack's slope then differed by 23 µV/K between the
corners, and in the whole circuit the best code sat near 12 at tt and ss and near 8 at fast.

The operating-point listing puts M7 at an inversion coefficient of 0.16 to 0.18 and M4 and M6 at
0.07 to 0.15 at slow and fast, within the bar of 0.3 but above the 0.05 aimed at. At 0.05 the
diode M7 would sit under 3 UT of VGS at ff and 70 C (a 1.5-square M7 read 2.7 UT), where its
current leaves the exponential and VREF bows upward by several millivolts above 50 C. M7 is
therefore five 0.5/8 µm units (0.31 squares), and its VGS is 4.1 UT at fast.

IP followed MR's threshold across the corners
---------------------------------------------

With MR as 28 units of 0.15/0.6 µm and M7 as three 1/3 µm units, IP was 15 nA at tt, 6 nA at
slow and 26 nA at fast, and the slope at code 8 differed by 74 µV/K between tt and slow. Ueno's
reference makes IC7 follow MR's overdrive over UT, which holds only while MR's threshold tracks
M7's. The narrow, short MR unit has a far wider threshold spread over the corners than M7's
unit: its current per square at a fixed gate voltage moves by a factor of 1190 from ss and 0 C
to ff and 70 C, against 190 for a 1/1 µm unit and 44 for a 1/10 µm unit. M7 built from 16 MR
units tracked, but put VREF at 313 mV at fast. MR and M7 are now both built from one 0.5/8 µm
unit (seven in series and five in parallel), and IP is 34 to 38 nA at every corner. The best code
of the trim testbench is 7 at tt, slow and fast (best_code_fine 6.80 to 6.97).

MR is therefore not 28 minimum-width units. Seven 0.5 µm units give a width term of 0.3% (the
kit's 4 nm over 0.5 µm, over √7) against the 0.5% that 28 units of 0.15 µm would give, and 28 µm²
of gate give 0.74 mV of threshold spread against 2 mV. MR draws about 280 pA from VREF at ff and
70 C, of which 128 to 152 pA counts at S2 in the operating-point listing, under the 0.5% of IP
(159 to 176 pA).

Start-up hand-over with the lower loop gain
-------------------------------------------

With the stack's dVREF/d ln IP near 40 mV, the latch that VREF clears lets go at 0.07 to 0.12 of
the final IP at slow, and the 1 ms ramp settled 608 µs after the supply crossed 1.1 V (signoff
sim startup at slow, schematic), over the 500 µs row. The capacitor on D was raised from 96 fF
to 0.49 pF. MC charges it with a copy of IP after the release, so the push now fades slowly
where IP is still small. The slow corner settles in 269 to 329 µs, tt in 37 to 100 µs and fast
in 0 to 86 µs. At fast the push now carries IP to 1.5 times its final value before it lets go,
with one pulse and the right final VREF. The hand-over target of 0.6 of the final IP is still
missed at slow (0.12 to 0.18), and the replica current comparison was not built again.

Trim sweeps failed at ss from the typical seeds
-----------------------------------------------

The trim testbench seeds its first walk with typical node voltages and releases the start-up
latch. At ss, 5 of 30 mismatch samples failed Newton there, and ngspice's transient fallback
then let the core decay to its slow state (B above A, NG near 10 mV). The walk is now seeded from
a start-up transient of 1 ms with a 10 µs supply ramp, whose end state is the operating point at
every corner. A supply step through 10 Ω instead of the ramp stopped the integrator at ss with a
time step too small. After the change all 30 samples at slow ran.

Mismatch budget after the change
--------------------------------

The model testbench prints each mismatch term's share of the slope's σ at code 8 and of the
reading's σ (signoff run, extracted core and stack, tt). The terms are the kit's four
parameters of each matched group, at one σ each.

=====================================  =================  ===================
Term at +1σ                            Slope at code 8    VREF at 27 C, code 8
=====================================  =================  ===================
M4, threshold (one 1/1 µm unit)        −1.59 µV/K         +5.0 mV
M6, threshold (one 1/1 µm unit)        −1.09 µV/K         +5.2 mV
M6, current factor                     −0.66 µV/K         −0.2 mV
M4, current factor                     −0.64 µV/K         −0.2 mV
MR, width                              +0.55 µV/K         +0.2 mV
M6, width                              −0.47 µV/K         −0.2 mV
=====================================  =================  ===================

Over every term the shares add to 2.74 µV/K, and 1000 model samples give 2.85 µV/K (about one
code) with a reading σ of 7.7 mV and a correlation of −0.70 between the reading and the slope.
Before the change the best code spread by 2.41 codes (about 11 µV/K) and MR's width alone gave
1.71 codes. The threshold of the single M4 and M6 units now leads. A threshold offset shifts X
only, but the reading it moves returns through MR as an IP error that the loop gain of 0.27
turns into slope. The next lever is more area in M4 and M6, with M3, MC3 and M5 scaled to keep
the ratios.

Planted trim fault no longer caught
-----------------------------------

The planted fault that swapped TRIM3 and TRIM2 moved the tester's code by four codes. With the
steered trim's steps of 5 to 6.5 ppm/C and the TC's flat bottom, that left the regret under
20 ppm/C at every corner, and the faults check of the signoff run failed the entry ("no item of
spec:trim_regret went from pass to fail"). The plant now swaps the steering of TRIM3 and TRIM0,
which turns the centred code 7 into an effective code 14 (regret near 25 ppm/C at tt), and the
model's trim law at code 8 falls from 0.41 to 0.05. The circuit was not changed for it.

Contacts off the grid in the wide pair units
--------------------------------------------

The layout script spreads each source and drain contact column evenly over the unit's width. For
the amplifier's 10 µm pair units the pitch came out off the 5 nm grid, and the kit's deck flagged
1920 contacts (cont_drw_Offgrid). Each contact's position is now rounded to the grid, and the
column keeps at least the 0.18 µm contact space.

A capacitor's bottom plate left open
------------------------------------

The Metal2 track that joins the capacitors' plates to their spine ran from the spine to the
farthest tab only. The first compensation capacitor's bottom plate lies on the other side of the
VSS spine, so LVS found one cap_cmim on a net of its own ("unmatched nets of the layout ... 1
cap_cmim bottom plate"). The track now spans the spine and every tab of its net.

Start-up testbench lost its current probes
------------------------------------------

The start-up testbench read IP from the amplifier tail's device currents and the start-up current
from the push string and the latch device. With caelith_ea and caelith_startup extracted, their
devices are renumbered, and every run ended with "no such vector". The testbench now instantiates
a copy of the top cell with a zero-volt source in the core's supply (2 IP) and one in the
start-up's NG pin, which carries the push string and the latch device together.

Transient operating point failed at ss with the trim extracted
--------------------------------------------------------------

The first signoff run with all five blocks extracted failed the trim testbench's walk at slow and
the noise testbench at slow and code 15, both with "Transient op failed, timestep too small" and
a singular matrix reported at the middle node of bit 0's inverter string. Each eight-unit NMOS
string had been split over two rows, so its middle node ran on a spine beside the TRIM spines.
Its 0.1 to 0.3 fF of coupling to the pins stopped ngspice's transient operating point: the same
noise deck ran with the extracted trim when the capacitors on the strings' inner nodes were
removed, and with the trim's schematic. Each string now has a row of its own, so that its inner
nodes close between neighbours and need no track. The trim testbench's walk at slow also ran
with the split strings once the seeds of their inner nodes were removed. Those nodes float while
the pin is low, so the testbench now leaves them unseeded.
After the change the trim testbench at slow gave 30.1 ppm/C with regret 0, and the noise
testbench at slow and code 15 gave 67.4 µVrms (``signoff sim`` of each). The trim block grew
from 81 to 124 µm in width.

Planted circuit faults did not reach the rows
---------------------------------------------

The planted faults that swap the amplifier's inputs and the steering of TRIM3 and TRIM0 patched
the schematics only. Once caelith_ea and caelith_trim were drawn, every row simulated their
extractions, and the faults check found that no item of vref_typical went from pass to fail.
Each patch now changes the layout script in the same way, and its entry builds the layout, so the
drawn block still matches its schematic and carries the slip.

Amplifier testbench voided its run under the swapped inputs
-----------------------------------------------------------

The amplifier's own testbench holds OUT at the NG target with a DC feedback on INN and stopped
with an error when the feedback could not reach it. With the planted fault that swaps the
inputs, the feedback ran to its 20 mV stop, the run was voided instead of failing, and the faults
check of signoff/caelith_ea.toml found no item of the offset row that went from pass to fail. The
testbench now prints the offset at the stop, which fails the ±1 mV row, and leaves the gain
unprinted.
