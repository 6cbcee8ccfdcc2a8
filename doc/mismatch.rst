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
histogram, the spread of the best code and every miss. A sample whose run failed is listed as
failed.

Run on commit 67346f0, with the trim constants of ``make calibrate`` below, as ``make mismatch
MISMATCH_JOBS=6``. The core and stack are simulated from their extracted layouts, the other blocks
from their schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples run / failed
     - 100 / 0
   * - Code chosen by the procedure
     - 5 in 93 samples, 4 in 7
   * - Regret, mean / largest
     - 13.5 / 55.2 ppm/C
   * - Samples over 20 ppm/C of regret
     - 28
   * - Samples over 150 ppm/C of TC
     - 0 (largest 76.7 ppm/C)
   * - Best code, mean / σ / range
     - 5.18 / 2.64 / 0 to 12
   * - Correlation of the best code with VREF at 27 C
     - −0.19
   * - VREF at 27 C and code 8, σ
     - 12.8 mV
   * - Worst B-A of a sample, median / largest
     - 1.0 / 3.4 mV

The regret histogram in 2 ppm/C bins from 0 ppm/C: 19, 8, 13, 7, 9, 5, 3, 4, 0, 4 below
20 ppm/C, then 2, 4, 4, 2, 2, 1, 4, 2 up to 36 ppm/C, 3 between 40 and 42, 2 between 44 and 46,
1 between 46 and 48 and 1 between 54 and 56 ppm/C. The 28 misses are the samples whose best code
lies at 0 to 2 or at 8 to 12 (build/mismatch/mismatch.txt lists each with its TC, code, best code
and VREF). With the previous constants, fitted on transistor runs, the procedure chose code 6 in
every sample and the same seeds gave 28 misses with a mean regret of 15.2 ppm/C.

Every miss comes from the spread of the best code, not from the procedure, because VREF at 27 C
does not follow the best code. The 30 counted samples of the signoff run show the same. The design
notes trace the spread to the conductance of MR ("Trim regret over mismatch set by MR's width"),
and the row stays open in signoff/pending. The worst B-A of a sample is the amplifier's offset and
the mismatch of M1 and M2, which the 0.5 mV budget of the nominal circuit does not cover.

Model
-----

``make calibrate`` runs the model testbench at tt, slow and fast (``signoff sim
signoff/caelith.toml model --corner tt,slow,fast``, extracted core and stack). Each run fits the
three block laws and their mismatch sensitivities and writes them to model.json. The calibration
(caelith/calibrate.py) then draws 1000 samples at each corner from numpy's generator (seeds 7000
to 7002), finds the box TC of all 16 codes of every sample and of the nominal model, and fits the
procedure's offset and slope to the 3003 best codes. Its report is build/calibration/calibration.txt.

Run on commit 67346f0. The fit gave an offset of 4.756 codes at a centre of 434.65 mV and a slope
of −0.0123 codes per mV, which caelith/trim_constants.json now holds.

==============================================  ========  ========  ========
Figure, 1000 model samples a corner              tt        slow      fast
==============================================  ========  ========  ========
VREF at 27 C and code 8, σ (mV)                  13.1      14.4      12.1
Best code, mean                                  4.76      4.63      4.88
Best code, σ                                     2.42      2.25      2.61
Correlation of the best code with VREF           −0.26     −0.16     0.04
Regret, mean (ppm/C)                             13.4      13.5      7.5
Regret, largest (ppm/C)                          85.8      68.3      46.1
Samples over 20 ppm/C of regret                  266       268       57
Largest TC after trim (ppm/C)                    112.5     108.6     145.7
Nominal model: best code / chosen code           4.48 / 5  4.60 / 5  6.65 / 5
==============================================  ========  ========  ========

At tt the model's regret histogram in 2 ppm/C bins from 0 ppm/C, per 1000 samples, is 191, 91,
121, 85, 62, 43, 38, 38, 34, 31 below 20 ppm/C, with 266 above.

Model against transistors
-------------------------

At tt, with the same constants, the model and the transistors agree on the spread:

==============================================  ======================  ==========================
Figure at tt                                     Model, 1000 samples     Transistors, 100 samples
==============================================  ======================  ==========================
Best code, mean / σ                              4.76 / 2.42             5.18 / 2.64
Regret, mean                                     13.4 ppm/C              13.5 ppm/C
Share over 20 ppm/C of regret                    26.6%                   28%
Share under 2 / 2 to 10 ppm/C of regret          19.1% / 35.9%           19% / 37%
VREF at 27 C and code 8, σ                       13.1 mV                 12.8 mV
==============================================  ======================  ==========================

The model's best codes sit about 0.5 code below those of the transistors. Its nominal best code
is 4.48 against 5.11 in the trim testbench at tt, 4.60 against 5.21 at slow and 6.65 against
6.74 at fast (model testbench and trim testbench, extracted core and stack), because the model's
VREF runs up to 0.5 mV high at 70 C and code 15 at tt. 100 samples do not resolve the tails: the
largest regret is 85.8 ppm/C in the model's 1000 samples and 55.2 ppm/C in the transistors' 100.
