Crossings
=========

``make crossings`` runs the shortest testbench of each block once at the crossings that the
specification's ranges allow, outside CI, from the configuration benches/crossings.toml, and
writes build/crossings/crossings.txt. The corners are ff at 70 C with 1.1 V (fast_low), ss at 0 C
with 1.32 V (slow_high), and the passives against the transistors: ff with cap and res at wcs
(fast_wcs), ss with cap and res at bcs (slow_bcs), each at its corner's own supply and
temperature.

Record
------

Run on commit 8f2c5f5 with ``make crossings``, with the trim constants that ``make calibrate``
fitted on the model. Every block is simulated from its schematic, because benches/crossings.toml
lists no layout. Codes 0 / 15 where two figures are given, start-up on the 10 µs ramp. The
start-up, loop and supply-rejection figures are the same as in the run of commit 90933c0 with
the previous constants, which chose code 6 at every crossing.

.. list-table::
   :header-rows: 1

   * - Testbench
     - fast_low
     - slow_high
     - fast_wcs
     - slow_bcs
   * - startup, settling (µs)
     - 192 / 147
     - 381 / 303
     - 288 / 254
     - 184 / 152
   * - startup, pulses
     - 1 / 1
     - 2 / 2
     - 1 / 1
     - 1 / 1
   * - startup, IP at hand-over against final
     - 3.6 / 3.4
     - 6.2 / 5.7
     - 6.1 / 5.9
     - 2.5 / 2.3
   * - startup, final VREF (mV)
     - 402.0 / 424.9
     - 441.6 / 463.1
     - 399.7 / 421.4
     - 442.2 / 463.8
   * - loop, phase margin (degrees)
     - 70.2 / 66.6
     - 72.1 / 69.3
     - 75.7 / 72.7
     - 67.3 / 64.0
   * - loop, crossing (kHz)
     - 1.44 / 1.52
     - 0.77 / 0.89
     - 1.14 / 1.18
     - 0.94 / 1.09
   * - psrr at 1 kHz (dB)
     - 37.6 / 28.4
     - 36.5 / 34.2
     - 36.6 / 29.4
     - 37.7 / 35.5
   * - trim, TC at the chosen code 5 (ppm/C)
     - 29.9
     - 19.7
     - 48.6
     - 27.5
   * - trim, regret (ppm/C)
     - 4.4
     - 3.0
     - 23.2
     - 6.5
   * - trim, best code
     - 6
     - 6
     - 15
     - 6
   * - trim, largest step (ppm/C)
     - 30.8
     - 16.5
     - 18.1
     - 44.7
   * - trim, points from a transient operating point
     - 0
     - 8
     - 1
     - 2

Every run finished. Misses: the trim regret at fast_wcs is 23.2 ppm/C (20.2 ppm/C with code 6
under the previous constants), over the 20 ppm/C of the specification, because the TC there
falls to code 15 (25.3 ppm/C) with steps of the size that the design notes trace to the gate
switches' leakage into PG ("Small trim bits weighed too little"). The start-up fires twice at slow_high, and the largest trim step misses the 15 ppm/C
budget at every crossing. At slow_bcs code 4 (72.2 ppm/C) lies off the curve of its neighbours.
These stay open in signoff/pending. Every other figure meets its limit: settling within 500 µs,
phase margin over 50 degrees, supply rejection over 26 dB and the TC after trim under 150 ppm/C.
