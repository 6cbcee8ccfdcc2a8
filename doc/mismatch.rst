Mismatch spread
===============

``make mismatch`` runs the trim testbench at tt on 100 mismatch samples of seed set 11 (seeds
110001 to 110100), which neither the calibration (seed set 7) nor the 30 samples that the
specification counts (seeds 1 to 30) use. caelith/mismatch.py writes build/mismatch/mismatch.txt
with the regret histogram, the spread of the best code and every miss. A sample whose run failed
is listed as failed.

Record
------

Run on commit 90933c0 plus documentation (the circuits, testbenches and trim constants of the
clean-clone signoff run that the README reports), with ``make mismatch MISMATCH_JOBS=6``. The
core and stack are simulated from their extracted layouts, the other blocks from their
schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples run / failed
     - 100 / 0
   * - Code chosen by the procedure
     - 6 in every sample
   * - Regret, mean / largest
     - 15.2 / 55.9 ppm/C
   * - Samples over 20 ppm/C of regret
     - 28
   * - Samples over 150 ppm/C of TC
     - 0 (largest 76.6 ppm/C)
   * - Best code, mean / σ / range
     - 5.18 / 2.64 / 0 to 12
   * - VREF at 27 C and code 8, σ
     - 12.8 mV
   * - Worst B-A of a sample, median / largest
     - 1.0 / 3.4 mV

The regret histogram in 2 ppm/C bins from 0 ppm/C: 12, 7, 9, 5, 11, 11, 6, 3, 5, 3 below
20 ppm/C, then 2, 4, 3, 2, 1, 2, 5, 1, 2 up to 38 ppm/C, 2 between 42 and 44, 1 between 46 and
48 and 3 between 54 and 56 ppm/C. The 28 misses are the samples whose best code lies at 0 to 3
or at 9 to 12: 110001, 110002, 110006, 110008, 110009, 110013, 110016, 110018, 110020, 110029,
110034, 110035, 110044, 110045, 110046, 110053, 110063, 110068, 110069, 110070, 110078, 110086,
110087, 110091, 110092, 110096, 110098 and 110100 (build/mismatch/mismatch.txt lists each with
its TC, code, best code and VREF).

Every miss comes from the spread of the best code, not from the procedure, because VREF at 27 C
does not follow the best code. The 30 counted samples of the signoff run show the same: best
codes 2.1 to 9.5 (σ 2.1), a correlation of -0.06 with VREF, and 5 misses. The design notes trace
the spread to the conductance of MR ("Trim regret over mismatch set by MR's width"), and the row
stays open in signoff/pending. The worst B-A of a sample is the amplifier's offset and the
mismatch of M1 and M2, which the 0.5 mV budget of the nominal circuit does not cover.
