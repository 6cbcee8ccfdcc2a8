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

Run with ``make crossings`` on the circuits of the stack in weak inversion and the steered trim,
with the trim constants centred by ``make mismatch`` and fitted by ``make calibrate``. Every
block is simulated from its schematic, because benches/crossings.toml lists no layout. Codes
0 / 15 where two figures are given, start-up on the 10 µs ramp.

.. list-table::
   :header-rows: 1

   * - Testbench
     - fast_low
     - slow_high
     - fast_wcs
     - slow_bcs
   * - startup, settling (µs)
     - 30 / 14
     - 146 / 154
     - 102 / 91
     - 249 / 258
   * - startup, pulses
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - startup, IP at hand-over against final
     - 1.08 / 1.01
     - 0.60 / 0.52
     - 1.54 / 1.44
     - 0.18 / 0.15
   * - startup, final VREF (mV)
     - 380.2 / 397.5
     - 461.8 / 475.2
     - 380.3 / 397.6
     - 462.0 / 475.3
   * - loop, phase margin (degrees)
     - 84.6 / 84.3
     - 84.5 / 84.3
     - 86.0 / 85.7
     - 83.2 / 83.0
   * - loop, crossing (kHz)
     - 3.55 / 3.81
     - 3.63 / 3.88
     - 2.98 / 3.20
     - 4.31 / 4.61
   * - psrr at 100 Hz (dB)
     - 69.3 / 72.1
     - 65.4 / 64.1
     - 64.4 / 66.2
     - 61.5 / 59.1
   * - psrr at 1 kHz (dB)
     - 65.0 / 66.1
     - 62.4 / 61.8
     - 67.0 / 69.1
     - 59.6 / 57.9
   * - trim, VREF at 27 C, code 8 (mV)
     - 390.9
     - 470.4
     - 390.9
     - 470.6
   * - trim, chosen code and TC (ppm/C)
     - 7, 35.9
     - 7, 30.9
     - 7, 35.7
     - 7, 30.2
   * - trim, regret (ppm/C)
     - 0
     - 0
     - 0
     - 0
   * - trim, best code (fine)
     - 7 (7.26)
     - 7 (6.62)
     - 7 (6.63)
     - 7 (6.96)
   * - trim, largest step (ppm/C)
     - 6.6
     - 5.2
     - 6.5
     - 5.2
   * - trim, points from a transient operating point
     - 0
     - 0
     - 0
     - 0

Every run finished and every figure meets its limit: settling within 500 µs, phase margin over
50 degrees, supply rejection over 26 dB, the TC after trim under 150 ppm/C and the regret under
20 ppm/C. The best code is 7 at every crossing, as at tt, slow and fast, and the TC against code
falls to it and rises after it at every crossing. The largest step is within the 15 ppm/C budget.
The start-up hands over at 0.15 to 0.18 of the final IP at slow_bcs, under the design target of
0.6, which stays open in signoff/pending with the same figure at slow.
