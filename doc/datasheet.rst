Caelith voltage reference
=========================

Caelith is a resistorless, trimmable voltage reference of about 0.43 V for the always-on power
domain of an SoC on IHP SG13G2. It uses sg13_lv devices only, runs from 1.1 to 1.32 V and draws
195 to 216 nA into VDD at typical, not counting the trim pins' input current. VREF is a sum of
NMOS gate-source voltages in a stack fed from a beta-multiplier current source whose triode MOS
resistor has its gate on VREF, after Ueno's subthreshold reference. The stack's PTAT part comes
from two self-cascode pairs in weak inversion, set by current ratios and UT. A 4-bit code on
TRIM3 to TRIM0 steers mirror units into the first pair and sets the PTAT slope. The production
tester chooses the code from one reading of VREF at 27 C with code 8.

Sources of the figures
----------------------

Every figure names its run. Unless a row says otherwise, it comes from the signoff run of
signoff/caelith.toml on a clean clone at commit 1e86434, in which all five blocks are simulated
from their extracted layouts (capacitance only) and the top cell's own wires from the wire loads
that ``make wireloads`` takes from the whole reference's extraction. This is written "extracted"
below. The top cell's configuration (signoff/caelith_top.toml) simulates the whole reference as
one extracted netlist. Rows marked "signoff sim" come from ``signoff sim`` runs of the same
circuits, from the load testbench (``signoff sim benches/load.toml load``).

The Python model (caelith/model.py) gives VREF against temperature and code from three block
laws that the model testbench fits at each corner to the same extracted blocks, and
compares with the whole circuit (``signoff sim signoff/caelith.toml model``, in the same signoff
run). Its figures are marked "model". It predicts VREF only, so other tables read "not
modelled". It also carries the kit's mismatch as offsets of each block law, so it gives VREF
against temperature and code for any mismatch sample, and the trim procedure is calibrated on
1000 such samples at each corner.

Corners:

======  =======  ======  ===========
Corner  Process  Supply  Temperature
======  =======  ======  ===========
tt      tt       1.2 V   27 C
slow    ss       1.1 V   0 C
fast    ff       1.32 V  70 C
======  =======  ======  ===========

Pins
----

=============  =============  ===========================================================
Pin            Type           Description
=============  =============  ===========================================================
VDD            supply         1.1 to 1.32 V
VSS            supply         ground
VREF           analog output  reference voltage, for gates and capacitors only
TRIM3..TRIM0   digital input  trim code, TRIM3 the most significant bit, static; a high pin
                              draws the gate leakage current of its input inverter
=============  =============  ===========================================================

A high trim pin turns its group of trim units on. Code 8 (1000) is the untrimmed code at which the
tester reads VREF.

Operating conditions
--------------------

=====================  ==========================================================================
Condition              Range
=====================  ==========================================================================
Supply                 1.1 to 1.32 V, simulated with ramps of 10 µs and 1 ms
Temperature            0 to 70 C
Load on VREF           1 pF cap_cmim and the gates of two sg13_lv_pmos (W = 2 µm, L = 1 µm)
DC current from VREF   none (see Output impedance and load)
Trim pins              VSS or VDD, static after start-up, driven through 10 kΩ in the testbenches
=====================  ==========================================================================

Caelith carries its own 0.5 pF cap_cmim on VREF. Every figure below was simulated with the load
in the table and a 10 Ω supply source.

VREF
----

VREF at each corner's own supply and temperature. Codes 0 and 15 are the end values of the
start-up testbench (10 µs ramp) and code 8 is the model testbench's circuit run at the corner's
temperature, all extracted. The last column is the whole reference extracted as one netlist, 1 ms
after a 10 µs supply ramp at code 8 (signoff run of signoff/caelith_top.toml, same clean clone).

======  ===========  ===========  ===========  ==========================  ==================
Corner  Code 0       Code 8       Code 15      Model, codes 0 / 8 / 15     Top cell, code 8
======  ===========  ===========  ===========  ==========================  ==================
tt      423.0 mV     431.5 mV     438.0 mV     423.0 / 431.5 / 437.9 mV    431.5 mV
slow    462.0 mV     469.6 mV     475.3 mV     462.0 / 469.6 / 475.3 mV    469.6 mV
fast    380.2 mV     390.1 mV     397.5 mV     380.2 / 390.1 / 397.5 mV    390.0 mV
======  ===========  ===========  ===========  ==========================  ==================

The specification's windows are 400 to 520 mV at tt and 350 to 600 mV at every corner.

.. image:: vref_temperature.png

Trim
----

The code moves VREF at 27 C by about 1 mV a step, from 423.0 mV at code 0 to 438.0 mV at
code 15 at tt (trim testbench). Its real purpose is the PTAT slope, which it moves by about
2.6 µV/K a step. The TC by the box method (0 to 70 C, divided by VREF at 27 C) against code is
shown below, and the TC at each code is printed in the trim testbench's log.

.. image:: tc_code.png

All rows come from the trim testbench, extracted, in the signoff run on a clean clone at commit
1e86434. The model is compared with the circuit at codes 0, 8 and 15 and 0, 27 and 70 C at every
corner: its worst error is 0.027 mV at tt, 0.033 mV at slow and 0.028 mV at fast, against a
limit of 2 mV.

=============================================  ==========  ==========  ==========
Figure, box method, 0 to 70 C                  tt          slow        fast
=============================================  ==========  ==========  ==========
TC before trim, code 8                         37.3 ppm/C  33.0 ppm/C  38.4 ppm/C
TC after trim, code from the procedure         34.1 ppm/C  30.1 ppm/C  34.9 ppm/C
Code from the procedure                        7           7           7
Best code                                      7           7           7
Largest step between adjacent codes            5.7 ppm/C   5.2 ppm/C   6.6 ppm/C
=============================================  ==========  ==========  ==========

The TC falls to code 7 and rises after it at every corner, and at the crossings of supply,
temperature and passives as well (crossings record). Over the 30 mismatch samples at tt that the
specification counts (same run), the TC after trim lies between 32.8 and 40.9 ppm/C, and the
chosen code's TC lies 0 to 7.7 ppm/C above the best code's. The best code of those samples
spreads with σ 1.07 codes. The limit is 150 ppm/C after trim at every corner and 20 ppm/C of
regret.

Trim procedure
~~~~~~~~~~~~~~

The tester trims each part in one insertion:

1. Set code 8 and measure VREF at 27 C.
2. Call ``caelith.trim.choose_code(vref27_mv, caelith.trim.load_constants("caelith/trim_constants.json"))``.
3. Drive TRIM3 to TRIM0 with the returned code from then on, for example from fuses or
   non-volatile bits that the always-on domain holds static. Caelith has no code register, so
   the pins must not change once the supply is up.

A reading within ±15 mV of the typical reading (416.5 to 446.5 mV) gets the centred code 7.
Mismatch moves the reading mostly by threshold offsets that do not move the slope, so inside the
band one code serves every part. The centred code is the rounded mean best code of the typical
trim testbench and 100 uncounted mismatch samples (``make mismatch``, mean 7.38). Outside the
band, where a part's process sits away from typical, the code is round(6.75 + 0.0062 ·
(VREF27 − 431.52 mV)), limited to 0 to 15, fitted by ``make calibrate`` on 1000 model samples at
each of tt, slow and fast. It returns 7 from 391 to 553 mV outside the band and 6 from 229 to
391 mV. The mismatch record (doc/mismatch.rst)
gives the regret histograms of both runs.

Supply current
--------------

=================  =================  ========================  ==========
Condition          Value              Source                    Model
=================  =================  ========================  ==========
tt, code 0 / 15    195.5 / 215.7 nA   extracted                 not modelled
=================  =================  ========================  ==========

The current is the mean over the last 0.5 ms of a 3 ms transient after a 10 µs supply ramp. The
testbench drives TRIM3 to TRIM0 from a separate source, so the figure is the current into VDD
alone. It leaves out the input current of each high trim pin, the gate leakage of that pin's
input inverter, which the pin's driver supplies and which rises steeply with supply and
temperature. The limit is 800 nA, and the stretch goal of 300 nA is met.

Supply rejection
----------------

=================  ============================  ============================  ============================
Corner             code 0, 100 Hz / 1 k / 10 k   code 15, 100 Hz / 1 k / 10 k  Source
=================  ============================  ============================  ============================
tt                 67.3 / 56.4 / 39.5 dB         66.0 / 56.8 / 40.0 dB         extracted
slow               61.3 / 54.6 / 39.2 dB         59.1 / 54.4 / 39.6 dB         extracted
fast               68.0 / 56.4 / 39.3 dB         70.4 / 57.2 / 39.8 dB         extracted
=================  ============================  ============================  ============================

The rejection is 20·log10 of the supply ripple over the ripple on VREF. The limit is 26 dB at
1 kHz at every corner. All figures and the curves below come from the supply-rejection testbench
of the clean-clone run. The model does not cover this figure.

The rejection at 1 kHz depends on the capacitance on PG and B. With the estimated wire loads of
the schematic top cell (100 fF on PG, none on B) the fast corner gave 72.6 and 78.3 dB at codes 0
and 15 (clean-clone run at commit 755ecec, core and stack extracted). With the drawn top cell's
23 fF on PG and 11 fF on B it gives 56.4 and 57.2 dB. The same testbench with the old loads on
the extracted blocks gave 66.9 and 69.0 dB (``signoff sim``, same commit), so the drawn wires,
not the blocks' extraction, account for most of the change.

.. image:: psrr.png

Start-up
--------

The start-up time runs from the supply crossing 1.1 V (or reaching its final value at slow) to
the last time VREF is outside 1% of its final value.

======  ========================  ========================  ========================
Corner  10 µs ramp, code 0 / 15   1 ms ramp, code 0 / 15    Source
======  ========================  ========================  ========================
tt      91 / 93 µs                0 / 0 µs                  extracted
slow    292 / 292 µs              205 / 197 µs              extracted
fast    89 / 81 µs                0 / 0 µs                  extracted
======  ========================  ========================  ========================

The limit is 500 µs. A time of 0 means that VREF settled before the supply crossed 1.1 V. The
start-up circuit fires once or not at all in every run.

.. image:: startup.png

Loop stability
--------------

======  ==========================  ======================  ========================
Corner  Phase margin, code 0 / 15   Crossing, code 0 / 15   Source
======  ==========================  ======================  ========================
tt      82.1 / 81.9 degrees         3.73 / 3.99 kHz         extracted
slow    82.8 / 82.7 degrees         3.52 / 3.76 kHz         extracted
fast    82.7 / 82.5 degrees         3.49 / 3.74 kHz         extracted
======  ==========================  ======================  ========================

The margin is measured by Tian's method on the error-amplifier loop. The limit is 50 degrees.

Noise
-----

The noise figures are an estimate from .noise, the small-signal noise of the device models about
the operating point. ngspice's devices are silent in a transient, so no transient noise was run.

======  ===========================  ===============================  ========================  ==========
Corner  0.1 to 10 Hz, code 0 / 15    Density at 1 Hz / 1 kHz, code 0  Source                    Model
======  ===========================  ===============================  ========================  ==========
tt      66.6 / 67.3 µVrms            31.0 µV/√Hz / 1.38 µV/√Hz        extracted                 not modelled
slow    66.7 / 67.4 µVrms            31.0 µV/√Hz / 1.34 µV/√Hz        extracted                 not modelled
fast    66.9 / 67.8 µVrms            31.2 µV/√Hz / 1.45 µV/√Hz        extracted                 not modelled
======  ===========================  ===============================  ========================  ==========

The project's stretch goal of 100 µVrms is met. Flicker noise makes up most of the band's power.
The design notes (Output noise set by flicker noise of M7, M1 and the mirror) list the
contributors of the earlier stack, which carried twice this noise. If your next stage needs less,
filter VREF at its input.

Output impedance and load
-------------------------

VREF is the diode M7 at the top of the stack, fed with a copy of IP near 37 nA at tt, so it is a
high-impedance node meant for gates and capacitors. The output impedance comes from the noise
testbench of the clean-clone run, extracted.
The model does not cover this figure.

======  ================================
Corner  Output impedance at 1 kHz
======  ================================
tt      2.72 / 2.34 MΩ (code 0 / 15)
slow    2.75 / 2.37 MΩ
fast    2.85 / 2.46 MΩ
======  ================================

VREF against a DC current drawn from VREF (source) or pushed into it (sink), from a DC sweep
that starts at the operating point (``signoff sim benches/load.toml load --corner tt,slow,fast
--at code=0,15``, on the circuits and layout of commit 1e86434, extracted):

======  ====  ========  ========  ==========  ==========  ========  ========
Corner  Code  2 nA in   1 nA in   0           0.1 nA out  1 nA out  2 nA out
======  ====  ========  ========  ==========  ==========  ========  ========
tt      0     428.3 mV  425.7 mV  423.0 mV    422.8 mV    420.2 mV  417.2 mV
tt      15    442.5 mV  440.3 mV  438.0 mV    437.7 mV    435.5 mV  433.0 mV
slow    0     467.2 mV  464.7 mV  462.0 mV    461.7 mV    459.1 mV  456.0 mV
slow    15    479.9 mV  477.7 mV  475.3 mV    475.1 mV    472.9 mV  470.3 mV
fast    0     385.7 mV  383.0 mV  380.2 mV    379.9 mV    377.2 mV  374.1 mV
fast    15    402.3 mV  399.9 mV  397.5 mV    397.2 mV    395.0 mV  392.3 mV
======  ====  ========  ========  ==========  ==========  ========  ========

A drawn current of 1 nA moves VREF by about 2.7 mV at every corner. Before the stack moved into
weak inversion the same sweep at tt and code 0 gave 409.3 mV at 1 nA drawn and 392.2 mV at 2 nA,
about 6 to 15 mV a nanoampere, and at slow 2 nA drawn pulled VREF down to 120 mV, because the
positive loop through MR multiplied the load's pull 2.6 times. Every DC path from VREF must
still stay in the picoampere range, gate leakage of the next stage included.

Area
----

The reference is one top cell, caelith, which holds the five blocks and the 0.5 pF VREF filter.
The amplifier's pair and load, the core's mirror and pair, the stack's pairs and feeds and the
trim's unit groups are drawn in common centroid, and layout/rules.py measures each group's
centroids from the GDS. The trim's four groups sit in a 3 × 3 array about bit 1, with bit 3 at
the corners. The trim has no base units of its own, because the stack's M4 carries its own feed
of 2 IP. The blocks face one channel of Metal3 tracks: the amplifier, the stack and the trim
(flipped, so that its ITRIM pin meets the stack's) below it, the core and the start-up turned
over above it. NG and B run 29 µm, ITRIM 16 µm, PG 96 µm and VREF 174 µm, and the trim pins'
wires leave to the left edge past no other pin. The top cell's pins are on Metal3 at its edges: TRIM3 to TRIM0 on the
left, VDD, VSS and VREF on the right. Its LEF abstract comes from ``make lef``
(build/lef/caelith.lef). It obstructs GatPoly to Metal3 over the whole cell and Metal4 to
TopMetal1 over the right third, where the capacitors lie (their plates are Metal5 and
TopMetal1), so TopMetal2 and the other upper metals elsewhere stay free for the SoC's routing.

=================  ==================  ==========  ===================
Cell               Size                Area        Wiring capacitance
=================  ==================  ==========  ===================
caelith_bmc        186.5 × 36.4 µm     6779 µm²    393 fF
caelith_stack      76.4 × 89.5 µm      6842 µm²    614 fF
caelith_ea         97.2 × 80.5 µm      7830 µm²    201 fF
caelith_trim       124.2 × 67.6 µm     8397 µm²    479 fF
caelith_startup    52.0 × 48.5 µm      2521 µm²    117 fF
caelith            307.9 × 151.7 µm    46715 µm²   1922 fF
=================  ==================  ==========  ===================

The sizes are those of the drawn GDS, and the wiring capacitance is that of each cell's extracted
netlist in the signoff run of its own configuration on the clean clone at commit 1e86434. The
top cell's own wires add 23.1 fF on PG, 11.1 fF on NG, 11.3 fF on B, 6.9 fF on ITRIM and
30.3 fF on VREF (``make wireloads``, the same layout). The kit's antenna deck finds no violation
in any cell (``make antenna``).

.. image:: layout.png

Plots
-----

The plots are written by ``make plots`` (caelith/plots.py) from a signoff run folder and the GDS
of ``make layout``. The plots in this document were made with::

    make plots PLOTS_RUN=/path/to/clean-clone/build/signoff/caelith \
        PLOTS_SOURCE="signoff run, clean clone, commit 1e86434"

Each plot's footnote names its run and whether its blocks are extracted or schematic. The layout
picture is the top cell as ``make layout`` draws it.

Open items
----------

Every row of the specification is met at every corner. One design target stands in
signoff/pending, and CI prints it: the start-up hands over at 0.18 to 0.21 of the final IP at
slow with the 10 µs ramp, under the 0.6 that the plan asks for, although it settles within
292 µs.
