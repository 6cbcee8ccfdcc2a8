Mismatch spread
===============

``make mismatch`` runs the trim testbench at tt on 100 mismatch samples of seed set 11 (seeds
110001 to 110100), which neither the calibration (seed set 7) nor the 30 samples that the
specification counts (seeds 1 to 30) use. caelith/mismatch.py writes build/mismatch/mismatch.txt
with the regret histogram, the spread of the best code and every miss. A sample whose run failed
is listed as failed.

Record
------

The only run so far used a working copy of the resized circuits taken before the start-up latch,
the half-unit trim LSB and the smaller trim switches were committed (between commits 3b2c490 and
9704c16), with the trim constants of the first cut, so it measures neither the final circuit nor
its calibration. Figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples run / failed
     - 100 / 0
   * - Regret, mean / largest
     - 26.0 / 84.9 ppm/C
   * - Samples over 20 ppm/C of regret
     - 41
   * - Samples over 150 ppm/C of TC
     - 1 (sample 110062, 151.0 ppm/C)
   * - Best code, mean / σ / range
     - 11.82 / 1.73 / 6 to 14
   * - Worst B-A of a sample
     - 5.41 mV

The misses go with the procedure choosing code 7 or 8 while the best code was 12 to 14, which is
what stale constants do. The run stays open in signoff/pending until it is repeated on the final
circuits with the recalibrated constants.
