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

The only run so far used a working copy of the resized circuits taken before the start-up latch,
the half-unit trim LSB, the 4.8 pF compensation and the smaller trim switches were committed
(between commits 3b2c490 and 9704c16), so these figures are not the final circuit's. Figures are
from the schematic, codes 0 / 15.

.. list-table::
   :header-rows: 1

   * - Testbench
     - fast_low
     - slow_high
     - fast_wcs
     - slow_bcs
   * - loop, phase margin (degrees)
     - 74.3 / 71.1
     - 76.8 / 74.0
     - 79.6 / 77.5
     - 72.0 / 68.6
   * - psrr at 1 kHz (dB)
     - 37.7 / 30.1
     - 37.1 / 34.4
     - 36.7 / 33.6
     - 38.1 / 35.6
   * - trim, TC / regret (ppm/C)
     - 103.8 / 73.2
     - failed
     - 171.3 / 108.2
     - 39.2 / 16.3
   * - startup
     - failed
     - failed
     - failed
     - failed

Misses: the trim testbench at slow_high stayed in ngspice's transient fallback for 12 minutes and
was stopped; the trim regret misses 20 ppm/C at fast_low and fast_wcs, and the TC misses
150 ppm/C at fast_wcs; all eight start-up runs failed because that copy of the start-up
testbench still probed a device of the first cut's core. The crossings stay open in
signoff/pending until they are run on the final circuits.
