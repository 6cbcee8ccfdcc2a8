Mismatch spread
===============

Two runs show how the trim procedure fares over mismatch. ``make mismatch`` runs the trim
testbench on transistors at tt, and ``make calibrate`` trims mismatch samples of the model of
VREF (caelith/model.py) at tt, slow and fast and fits the procedure's constants to them. Both use
draws that the 30 samples counted by the specification (ngspice seeds 1 to 30) do not use.

Transistors
-----------

``make mismatch`` runs the trim testbench at tt on 100 mismatch samples of seed set 11 (ngspice
seeds 110001 to 110100). caelith/mismatch.py writes build/mismatch/mismatch.txt with the regret
histogram, the spread of the best code, the offset b of the centred code from the population's
mean best code, and every miss. A sample whose run failed is listed as failed. The target then
sets the centred code of the trim constants to the rounded mean best code of the typical run
and the 100 samples.

Run as ``make mismatch MISMATCH_JOBS=5`` on the circuits of the stack in weak inversion and the
steered trim, with the core and stack simulated from their extracted layouts and the other
blocks from their schematics. The constants then held a provisional centred code of 8, and the
run set it to 7. The regret at code 7 was read from the same samples' logs, which hold the TC of
all 16 codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples run / failed
     - 100 / 0
   * - Code chosen by the procedure in the run
     - 8 in 98 samples, 5 in the 2 that read outside the band
   * - Regret with the run's codes, mean / largest
     - 1.8 / 8.6 ppm/C
   * - Regret at the centred code 7, mean / largest
     - 1.7 / 9.8 ppm/C
   * - Samples over 20 ppm/C of regret
     - 0 with either code
   * - Samples over 150 ppm/C of TC
     - 0 (largest 44.1 ppm/C)
   * - Best code, mean / σ / range (best_code_fine)
     - 7.38 / 0.86 / 5.26 to 9.93
   * - b of the centred code 7
     - +0.38 codes, about 1 µV/K
   * - Correlation of the best code with VREF at 27 C
     - 0.63
   * - VREF at 27 C and code 8, mean / σ
     - 431.6 / 7.1 mV, 96 of 100 inside the ±15 mV band

The regret at code 7 in 2 ppm/C bins from 0 ppm/C is 57, 38, 2, 2 and 1 up to 10 ppm/C. The
typical trim testbench's own best code is 6.82, and the slope's σ of 0.86 codes is about 2.5 µV/K
at the centre's step of 2.9 µV/K a code, inside the 3 µV/K that a centred code needs.

Model
-----

``make calibrate`` runs the model testbench at tt, slow and fast (``signoff sim
signoff/caelith.toml model --corner tt,slow,fast``, extracted core and stack). Each run fits the
three block laws and their mismatch sensitivities and writes them to model.json. The calibration
(caelith/calibrate.py) then draws 1000 samples at each corner from numpy's generator, finds the
box TC of all 16 codes of every sample and of the nominal model, centres the band of ±15 mV on the
nominal model's reading at tt, and fits the line for readings outside the band to the points that
lie outside it. Its report is build/calibration/calibration.txt.

Run after ``make mismatch`` above. The band runs from 416.52 to 446.52 mV, and outside it the
line gives 6.75 codes at 431.52 mV with a slope of +0.0062 codes per mV (fitted to the 2071 of
3003 points outside the band). caelith/trim_constants.json holds both with the centred code 7.

======================================  ========  ========  ========
Figure, 1000 model samples a corner     tt        slow      fast
======================================  ========  ========  ========
VREF at 27 C and code 8, σ (mV)         7.84      7.86      7.92
Best code, mean                         6.65      6.82      6.70
Best code, σ                            0.95      0.98      1.26
Correlation of the best code with VREF  0.70      0.71      0.83
Regret, mean (ppm/C)                    1.9       1.7       2.2
Regret, largest (ppm/C)                 12.8      10.8      12.2
Samples over 20 ppm/C of regret         0         0         0
Largest TC after trim (ppm/C)           48.6      43.8      47.7
Codes chosen                            7 in all  7 in all  6 or 7
Nominal model: best code / chosen code  6.72 / 7  6.89 / 7  6.80 / 7
======================================  ========  ========  ========

Model against transistors
-------------------------

==============================================  ======================  ==========================
Figure at tt                                     Model, 1000 samples     Transistors, 100 samples
==============================================  ======================  ==========================
Best code, mean / σ                              6.65 / 0.95             7.38 / 0.86
Regret at code 7, mean / largest                 1.9 / 12.8 ppm/C        1.7 / 9.8 ppm/C
Share over 20 ppm/C of regret                    0%                      0%
VREF at 27 C and code 8, σ                       7.84 mV                 7.09 mV
Correlation of the best code with VREF           0.70                    0.63
==============================================  ======================  ==========================

The model's best codes sit about 0.7 code below those of the transistor samples, and its nominal
best code of 6.72 lies 0.1 code below that of the trim testbench (6.82). The centred code is
therefore taken from the transistor runs, and the model sets only the band and the line outside.
Before the stack was moved into weak inversion the same comparison gave a best code σ of 2.42
codes in the model and 2.64 in the transistors, with 28 of 100 samples over 20 ppm/C.
