Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation against the
specification and the locked rows, and the first cut was reviewed again with probe runs (findings
F1 to F10). The drawn design and its revision, with the stack in weak inversion, the steered trim
and the mismatch budget, were reviewed twice more (F11 to F20), and the drawing of the whole
reference added F21 and F22. The R rows give the figures of the first cut; the F rows give the figures of the
resized circuits, from ``signoff sim`` runs of single testbenches with the drawn core and stack
extracted, as named in each row. The table keeps each finding, its severity, the fix that the
circuits carry or the reason for none, and the test or run that covers it. Figures are from the
schematic, in the run named beside them. "signoff run" is ``signoff run signoff/caelith.toml``
on the commit that carries this table. "oplist" is ``make oplist`` (build/oplist/oplist.txt).

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 18 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Figure now
   * - R1
     - Loop at every corner and code: a capacitor on NG alone cannot hold the poles at B, PG and
       VREF above the crossing without slewing for milliseconds at start-up.
     - Serious
     - Pole splitting: 7.2 pF cap_cmim from NG to B in series with a triode PMOS string of three
       0.15/10 µm units. The string was first eight units, which oscillated at slow
       (see the design notes).
     - Loop testbench at every corner, codes 0 and 15 (pm_deg, ugf_khz, pole_b_khz,
       pole_pg_khz, pole_vref_khz); start-up testbench at slow with the 10 µs ramp.
     - signoff run: phase margin 75.1 and 77.3 degrees at tt, 100.6 and 103.6 at slow, 61.6
       and 64.6 at fast. Crossing 2.37 to 6.24 kHz. Pole at PG 11.1 to 17.3 kHz and at VREF
       9.1 to 14.2 kHz, 2.3 to 4.7 times the crossing. At slow the VREF pole is 2.5 and 2.3
       times and the PG pole 2.7 times at code 15, short of the 3 times that the finding asks.
       B carries the dominant pole (0.5 to 21 Hz) because it is the Miller node. Start-up at
       slow with the 10 µs ramp settles in 221 µs (code 0) and 212 µs (code 15).
   * - R2
     - tc_trimmed at fast: diode-connected NMOS in weak inversion lose saturation at ff and
       70 C.
     - Serious
     - Diodes at 170 nA per square or more (M1 at 250 nA per square, W/L 0.1), every NMOS VDS
       at 4·UT or more. Not yet met by the M6 stack and the amplifier load at fast.
     - oplist at slow and fast, codes 0 and 15; trim testbench at fast.
     - oplist: M6 stack VDS/UT 3.86 at slow and code 0, under the bar of 4, 4.02 to 4.13 at
       fast and 4.05 at tt; M4 4.05 at slow and the amplifier load 4.05 to 4.16 at fast; every
       other NMOS 4.5 or more. Listed in signoff/pending.
   * - R3
     - Start-up at slow, 1 ms ramp, code 15: a start-up released on a VREF threshold hands
       over at picoamperes.
     - Serious
     - The start-up senses B below A through MB and a threefold NMOS-to-PMOS current
       comparison (MA, MN), and pushes NG through MS until the amplifier balances A and B.
     - Start-up testbench at slow and fast, both ramps, codes 0 and 15, printing
       ip_release_na, IP when the start-up current falls below 1 nA.
     - signoff run: IP at release 25 to 247 nA at slow and 12 to 382 nA at fast, against a
       final IP of 17 to 30 nA, so at least 0.67 of the final value (fast, code 0, 1 ms
       ramp).
   * - R4
     - trim_regret_mismatch at tt: one VREF reading cannot see the mismatch that moves the
       slope.
     - Serious
     - Unit PMOS of 40 µm² (4/10 µm) for every mirror device. The trim constants are fitted
       on the model of VREF to the best codes of 1000 mismatch samples at each of tt, slow and
       fast, drawn by numpy and not among the 30 counted samples (``make calibrate``).
     - Trim testbench over the 30 samples at tt. The model's 1000 samples at tt against
       ``make mismatch`` on 100 transistor samples (mismatch record).
     - Not met. signoff sim trim (commit 67346f0, extracted core and stack): TC after trim
       18.1 to 54.6 ppm/C over the 30 samples, all within 150 ppm/C, and regret 0 to
       33.5 ppm/C, over 20 ppm/C in 5 samples (open in signoff/pending). Best code σ 2.6 codes
       on transistors and 2.4 in the model at tt, with no useful correlation to the reading
       (−0.19 and −0.26).
   * - R5
     - The planted faults would not fail the rows named for them.
     - Serious
     - Each planted fault is a patch under tests/faults/ with the row it must fail:
       the amplifier inputs swapped (spec:vref_typical, and the amplifier's offset row), the
       steering of TRIM3 and TRIM0 swapped (spec:trim_regret, spec:model_trim_law and the trim's
       law row), caelith_stack's ties at one end (the kit's DRC deck and layout/rules.py) and
       the amplifier's pair drawn one-sided (layout/rules.py). The circuit faults change the
       layout script with the schematic, since the rows simulate the drawn blocks. With the steered trim's even steps, TRIM3 and TRIM2 swapped
       moved the tester's code by four codes only, under 20 ppm/C of regret at every corner, and
       the faults check failed that entry, so the plant now swaps TRIM3 and TRIM0.
     - The faults check of signoff run on signoff/caelith.toml (three entries),
       signoff/caelith_stack.toml (two), signoff/caelith_ea.toml (two) and
       signoff/caelith_trim.toml (one).
     - signoff run (clean clone): the faults check passes every entry.
   * - R6
     - startup row with the 1 ms ramp: VREF settles before the supply crosses 1.1 V and the
       figure comes out negative.
     - Serious
     - settle_us = max(0, t_last − t_supply), with t_last the last time VREF is outside ±1% of
       its final value over the whole run (caelith/measure.py, benches/startup_post.py).
     - pytest: tests/test_measure.py (settles before the start gives 0, settles 120 µs after
       gives 120, ringing across both band edges, never settling fails) and
       tests/test_startup_post.py (missing and garbled files fail); start-up testbench with the
       1 ms ramp.
     - signoff run: with the 1 ms ramp VREF settles 188 to 375 µs after the supply crosses
       1.1 V at every corner. The core does not settle before 1.1 V here, so the zero case is
       covered by the tests only.
   * - R7
     - The trim step follows a logarithm, up to 28 ppm/C near code 0.
     - Minor
     - ITRIM base of 2·IP (20 units), with M7 at L = 4.5 µm to put the flat TC near code 10
       (see the design notes). The procedure uses the fitted law of best code against the
       reading.
     - Trim testbench at every corner: TC at all 16 codes and largest_step_ppm.
     - signoff run: best code 10 at tt, 12 at slow and 7 at fast, inside 3 to 12. Largest step
       27.0 ppm/C at tt, 25.0 at slow and 85.4 at fast, above the 15 ppm/C budget (listed in
       signoff/pending).
   * - R8
     - Amplifier tail at slow: 1.5 decades below MP1 leaves 82 to 112 mV of VSD.
     - Minor
     - Input pair in its own n-well tied to TAIL, 2 decades below MP1 (80 squares a side at
       5 nA).
     - oplist, tail VSD at slow.
     - oplist: tail VSD 126.9 and 127.0 mV at slow, codes 0 and 15, above the 120 mV budget.
   * - R9
     - The model put the trim code in the wrong block law.
     - Minor
     - Three laws: IP(VG, T) of caelith_bmc with caelith_ea, I_trim(code)/IP of caelith_trim,
       and VREF(IP, I_trim, T) of caelith_stack with ITRIM driven, solved together in
       caelith/model.py. The code enters only the trim law, and the trim's current into A.
     - The model testbench at tt, slow and fast, codes 0, 8 and 15, 0, 27 and 70 C, and its
       trim-law row, which the planted TRIM3/TRIM2 swap fails.
     - signoff run (clean clone, commit 5e79afe): worst error 0.53 mV at tt, 0.53 mV at slow
       and 1.36 mV at fast (code 15 at 70 C); I_trim/IP at code 8 is 0.403 at tt. The faults
       check passes the planted TRIM3/TRIM2 swap on the trim-law row. Mismatch enters each law
       as offsets with sensitivities from perturbed runs of the same testbenches; at tt the
       model's 1000 samples give a best-code σ of 2.42 codes and 26.6% over 20 ppm/C of regret,
       against 2.64 codes and 28% on 100 transistor samples (mismatch record).
   * - R10
     - An AC or DC testbench started in the zero state passes falsely.
     - Minor
     - .nodeset on NG, PG, VREF and the other analogue nodes, walked from 27 C to the
       corner's temperature; vref_op_mv printed by every AC testbench and held to 350 to
       600 mV by the project's own rows.
     - ``make zero-state``: each AC deck run once with every seed at zero.
     - ``make zero-state`` at tt, code 0 (schematics): from the zero state the loop and psrr
       decks end at 68.9 and 52.7 mV through the transient fallback and fail the row. The
       noise deck climbs back to the operating point through source stepping (422.45 mV against
       422.43 mV seeded), so it does not fail, but its figures are those of the
       operating point. No deck passes from the zero state.
   * - R11
     - Off devices leak enough at fast to move ITRIM by about 3 nA.
     - Minor
     - Trim units switched off by their gates at VDD, each inverter NMOS eight 0.15/10 µm units
       in series (design notes).
     - oplist off-device list at fast; trim testbench at fast and at the crossing fast_low
       (ff, 70 C, 1.1 V, make crossings).
     - oplist at fast: off trim units 0.044 to 0.061 nA each, inverter strings 0.127 nA and
       pass switches 0.066 nA at code 0, inverter PMOS 0.032 nA and pull-ups 0.031 nA at code
       15, all under the 0.2 nA budget. A single inverter NMOS had leaked 1.11 nA. Crossing
       fast_low: TC after trim 25.6 ppm/C, regret 0.

   * - F1
     - psrr at every corner: the Miller capacitor from NG to B turned supply ripple into loop
       error (0.5 dB at 1 kHz at tt).
     - Serious
     - NG takes 4.8 pF to VSS in caelith_ea. B gets a path to A from two replica PMOS (MQA from
       A, MQB from B) diode-connected to GB and fed by MK, a conductance of gm/2 that carries no
       current at balance. M2 is built as four strings like M1, so both answer the supply alike.
     - psrr testbench (100 Hz, 1 kHz, 10 kHz) and loop testbench (crossing, poles at B, PG and
       VREF) at every corner, codes 0 and 15.
     - signoff run (clean clone, extracted core and stack): 28.3 to 38.0 dB at 1 kHz at every
       corner (28.3 at fast, code 15); phase margin 64.2 to 70.7 degrees. signoff sim of the loop
       testbench at tt: crossing 1.2 to 1.3 kHz, poles at PG 13.7 to 14.2 kHz and at VREF 13.0 to
       14.4 kHz. R_BA·IP is about 2·n·UT·IP/IB, 0.3 to 0.6 V.
   * - F2
     - tc_trimmed at fast: gate current drawn from B and a loop that lost the balance of A and
       B.
     - Serious
     - No device with its gate a supply away from its channel sits on B. The trim switches were
       shrunk to 0.15/0.5 µm after their gate current at PG reversed the small trim steps at
       fast (design notes).
     - Operating-point listing (make oplist) with every gate current into A, B, NG and S2; the
       trim testbench prints the worst B-A of each sweep.
     - signoff run, trim testbench at fast: TC after trim 44.8 ppm/C, regret 13.8 ppm/C, TC 31
       to 87 ppm/C over all 16 codes, B-A within 0.13 mV. oplist at fast, codes 0 and 15: 832 and 613 pA into A, mostly the stack feeds (MF4
       312 pA) and the amplifier pair (130 pA), with 66 pA from each off pass switch at code 0;
       118 pA into B and NG from the amplifier pair; 192 and 229 pA into S2 from MR. All are
       over the 0.5% budget of 94 and 100 pA and open in signoff/pending.
   * - F3
     - trim_regret_mismatch: the trim step and the procedure left no margin over mismatch.
     - Serious
     - Stack in weak inversion with a loop gain near 0.27 (F11), steered trim with even steps
       (F13), and a procedure that returns one centred code inside a band of the reading (F18).
     - Trim testbench at every corner (largest_step_ppm), make mismatch on 100 samples of seed
       set 11.
     - signoff run: largest step 5.6 / 5.3 / 6.5 ppm/C at tt / slow / fast; regret of the
       counted 30 samples 0 to 7.2 ppm/C. make mismatch: 0 of 100 over 20 ppm/C (largest 8.6),
       best code σ 0.86 codes (mismatch record).
   * - F4
     - Start-up and loop fired in bursts, and the ramp current of the Miller capacitor held the
       core off its point.
     - Minor
     - The Miller capacitor is gone. The start-up is a latch cleared by VREF, set at power-up
       by a 0.49 pF capacitor on D that also holds the push while IP is small, and the start-up
       post script counts the pulses of the start-up current above 10 nA.
     - Start-up testbench at every corner, both ramps, codes 0 and 15 (pulses, ip_release_na,
       ip_final_na).
     - One pulse on every 10 µs ramp and none on every 1 ms ramp. signoff run: settling 27 to
       109 µs at tt, 243 to 322 µs at slow and 0 to 85 µs at fast, all within 500 µs.
   * - F5
     - psrr, loop and noise started from a transient operating point.
     - Minor
     - The seed walk ends at the corner's temperature and seeds every named node. The loop and
       psrr testbenches solve with KLU, and the noise testbench walks with KLU and takes its
       operating point with Sparse and rshunt=1e14 (design notes).
     - Notes of the signoff run on the AC testbenches.
     - signoff sim of loop, psrr and noise at tt, slow and fast, codes 0 and 15: no transient
       fallback and no gmin or source stepping in any run log. At fast and code 15 the old
       point was unsettled, and VREF there rose from 421.3 to 423.6 mV. The signoff run has not
       been repeated.
   * - F6
     - A third DC solution, latched high (VREF near 820 mV).
     - Minor
     - The trim testbench refuses B-A over 20 mV and sweeps again in 1 C steps; the start-up
       testbench reports the final VREF.
     - Trim and start-up testbenches at every corner.
     - No final VREF above 470 mV in any start-up run. A second low state near 1.5 nA and 255 mV
       was found at tt (design notes).
   * - F7
     - A path from B to A blinds a start-up that senses B below A.
     - Serious
     - The start-up no longer senses B. The replica current comparison was tried and dropped
       (design notes).
     - Start-up testbench at every corner, both ramps, codes 0 and 15.
     - See F4.
   * - F8
     - Handing over at a tenth of the final current is too slow.
     - Serious
     - Not met: the latch releases on VREF, and the capacitor on D holds the push longer where
       IP is small. signoff run: IP at release is 0.11 to 0.15 of its final value at slow, 0.13
       to 0.69 at tt and 1.0 to 1.56 at fast.
     - ip_release_share of the start-up testbench.
     - See F4; open in signoff/pending.
   * - F9
     - Amplifier offset through the path moves the slope where the trim cannot see it.
     - Serious
     - R_BA·IP = 2·n·UT·IP/IB with IB = IP/4 a side, about 0.3 V at tt, above the 0.17 V bound.
     - Trim testbench over the 30 counted samples and make mismatch.
     - The final signoff run is the record for the 30 samples.
   * - F10
     - A triode path of PMOS with their gates at VSS repeats F2.
     - Serious
     - The path's gates sit one VSG below their channels (GB), so their gate current is a few pA.
     - Operating-point listing, gate currents into A and B at fast.
     - oplist: MQA and MQB draw 2.4 to 2.5 pA each at ff and 70 C.
   * - F11
     - The stack in moderate inversion turned every IP error into a slope error, and the loop
       through MR multiplied it 2.6 times.
     - Serious
     - Both pairs in weak inversion as cascoded self-cascodes: M3 over M4 and M5 over M6 from
       one 1/1 µm unit (16 against 1), cascodes MC3 on G6 and MC5 on VREF that hold each upper
       VDS near the other pair's X, PMOS lifts with their bodies on VDD, fed lift sinks, and M7
       as five 0.5/8 µm units (design notes, Stack in weak inversion).
     - Operating-point listing at slow and fast, model testbench's loop_gain at every corner,
       trim testbench over the 30 samples, make mismatch.
     - oplist: inversion coefficient of M7 0.16 to 0.18, of M4 and M6 0.07 to 0.15, of the upper
       devices and cascodes under 0.001. signoff run: loop gain 0.272 / 0.276 / 0.268 at tt /
       slow / fast.
   * - F12
     - The reading at 27 C was threshold offsets, not slope.
     - Serious
     - Mismatch budget from the model, printed by the model testbench at every corner.
     - Model testbench (slope_sigma_uvk, reading_sigma_mv, reading_slope_correlation and the
       share of each term), make mismatch.
     - signoff run, tt: slope σ 2.85 µV/K on 1000 model samples, reading σ 7.7 mV,
       correlation −0.70. The leading terms are the thresholds of M4 and M6 (1.59 and 1.09 µV/K).
       make mismatch: best code σ 0.86 codes on 100 transistor samples.
   * - F13
     - Switching the trim units' gates changed the leakage into PG at every code.
     - Serious
     - Every trim unit's gate stays on PG; each group's drains are steered by long PMOS switches
       between ITRIM and VSS, with gates on the pin and its inverse.
     - Trim testbench at every corner, TC at all 16 codes and largest_step_ppm.
     - signoff run: largest step 5.6 / 5.3 / 6.5 ppm/C; TC falls to code 7 and rises after it
       at every corner.
   * - F14
     - Gate current of the PG-gated devices unbalanced the mirror at fast.
     - Serious
     - Mirror unit of 2/5 µm (a quarter of the gate area), trim units of 4 µm², the MF4 base
       removed, and the pass switches off PG.
     - Operating-point listing, gate-current totals on A and B at ff and 70 C, codes 0 and 15.
     - oplist: A − B is −26 and −19 pA against 159 and 176 pA (0.5% of IP).
   * - F15
     - A diode-connected upper device cannot stay saturated over a weak-inversion pair at fast.
     - Serious
     - Upper drains lifted off the shared gates and cascoded (F11).
     - Operating-point listing, VDS/UT of M3, M5, MC3 and MC5 at slow and fast.
     - oplist: M3 4.4 to 4.9, M5 4.3 to 4.7, MC3 and MC5 9.5 or more.
   * - F16
     - With G near 0.2 the trim range collapsed.
     - Serious
     - The DAC trims M4, which carries 2 IP before the trim current joins, with an LSB of IP/20
       and 0.75 IP at code 15.
     - Trim testbench at every corner, make crossings.
     - signoff run: best code 7 at tt, slow and fast, steps of 2.3 to 2.8 µV/K; the mismatch
       spread of ±3σ (±2.6 codes) lies inside the range.
   * - F17
     - A slope σ of 3 µV/K holds 30 of 30 only if the fixed code is centred.
     - Serious
     - The centred code is the rounded mean best code of the typical trim testbench and 100
       uncounted samples (make mismatch).
     - make mismatch, make calibrate.
     - Mean best code 7.38, centred code 7, so b is 0.38 codes (about 1 µV/K).
   * - F18
     - The reading stays blind to the slope, and a procedure that follows the corners spreads
       the codes.
     - Serious
     - caelith/trim.py returns the centred code within ±15 mV of the typical reading and uses a
       line fitted outside the band beyond it.
     - Trim testbench at every corner and over the 30 samples, make calibrate.
     - make calibrate: code 7 for every model sample at tt and slow, 6 or 7 at fast; none of
       3000 model samples over 20 ppm/C.
   * - F19
     - The named levers left the slope's σ near 2.9 µV/K, and MR could not widen.
     - Serious
     - MR and M7 share one 0.5/8 µm unit (seven in series, five in parallel), which makes IP
       follow MR's overdrive at every corner. The width term is 0.3%, the threshold spread
       0.74 mV (design notes, IP followed MR's threshold across the corners).
     - Model budget, operating-point listing (MR's gate current at S2).
     - Slope σ 2.85 µV/K at tt; MR's share at S2 129 and 153 pA at fast against 159 and 176 pA.
   * - F20
     - The trim's off pull-ups leaked into PG with the supply and set the supply rejection at
       fast.
     - Serious
     - Steered trim (F13): no device between VDD and PG, A, B or NG switches.
     - Supply-rejection testbench at 100 Hz at every corner and code.
     - signoff run (all five blocks extracted): 59.1 to 70.4 dB at 100 Hz and 54.4 to 57.2 dB at
       1 kHz.
   * - F21
     - A matched group drawn off its common centre passes DRC, LVS and every simulation, because
       the netlist carries no position.
     - Serious
     - The layout script marks the gate of every unit of each matched group, and layout/rules.py
       measures, on every GDS, the distance from each member's centroid to the group's common
       centre against a tolerance of a tenth of the track pitch (0.06 µm).
     - make rules on the five blocks and the top cell, and the planted fault that draws every MI1
       unit of the amplifier's pair on one side (faults check of signoff/caelith_ea.toml).
     - make rules: 0.000 µm in every group of the five blocks; the planted fault reads 4.06 µm.
   * - F22
     - The amplifier, the trim, the start-up and the top cell's wires were simulated with
       estimated wire loads, so the rows did not see their drawn capacitance.
     - Moderate
     - The three blocks are drawn and extracted in every row; the top cell's own wires come from
       the whole reference's extraction less the blocks' (make wireloads into
       circuits/caelith_wires.spice).
     - signoff run on every configuration; the top cell's configuration simulates the whole
       reference extracted.
     - make wireloads: PG 23.1 fF, NG 11.1 fF, B 11.3 fF, ITRIM 6.9 fF, VREF 30.3 fF (against
       100, 20, none, 20 and 20 fF estimated before). Supply rejection at 1 kHz, fast, codes 0
       and 15: 72.6 and 78.3 dB with the estimates, 56.4 and 57.2 dB drawn (signoff run).
