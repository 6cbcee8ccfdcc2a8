Caelith voltage reference
=========================

Caelith is a resistorless, trimmable voltage reference of about 0.44 V for the always-on power
domain of an SoC on IHP SG13G2. It uses sg13_lv devices only, runs from 1.1 to 1.32 V and draws
141 to 175 nA at typical. VREF is a sum of NMOS gate-source voltages in a stack fed from a
beta-multiplier current source whose triode MOS resistor has its gate on VREF, after Ueno's
subthreshold reference. A 4-bit code on TRIM3 to TRIM0 sets the PTAT slope of the stack. The
production tester chooses the code from one reading of VREF at 27 C with code 8.

Sources of the figures
----------------------

Every figure names its run. Unless a row says otherwise, it comes from the signoff run of
signoff/caelith.toml on a clean clone at commit 90933c0, in which caelith_bmc and caelith_stack
are simulated from their extracted layouts (capacitance only) and caelith_ea, caelith_trim and
caelith_startup from their schematics with junction areas and estimated wire loads. This is
written "extracted core and stack" below. signoff labels such runs "schematic" in its own table.
Rows marked "signoff sim" come from ``signoff sim`` runs of the same circuits with the
testbenches of this document's commit, which add the supply-rejection curve and the output
impedance, and from the load testbench (``signoff sim benches/load.toml load``).

The Python model (caelith/model.py) gives VREF against temperature and code from three block
laws that the model testbench fits at each corner to the same extracted core and stack, and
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
TRIM3..TRIM0   digital input  trim code, TRIM3 the most significant bit, static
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
start-up testbench (10 µs ramp) and code 8 is read from the trim testbench's temperature sweep at
the corner's temperature, both extracted core and stack.

======  ===========  ===========  ===========  ==========
Corner  Code 0       Code 8       Code 15      Model
======  ===========  ===========  ===========  ==========
tt      422.7 mV     435.6 mV     446.5 mV     422.7 / 435.6 / 446.6 mV
slow    442.1 mV     453.7 mV     463.9 mV     442.2 / 453.8 / 463.9 mV
fast    401.7 mV     414.3 mV     423.5 mV     401.4 / 414.5 / 424.9 mV
======  ===========  ===========  ===========  ==========

The specification's windows are 400 to 520 mV at tt and 350 to 600 mV at every corner.

.. image:: vref_temperature.png

Trim
----

The code moves VREF at 27 C by about 1.6 mV a step, from 422.8 mV at code 0 to 446.5 mV at
code 15 at tt (trim testbench). Its real purpose is the PTAT slope. The TC by the box method
(0 to 70 C, divided by VREF at 27 C) against code is shown below, and the TC at each code is
printed in the trim testbench's log.

.. image:: tc_code.png

All rows come from the trim testbench, extracted core and stack, in the signoff run on a clean
clone at commit 1be791d, with the trim constants that ``make calibrate`` fitted on the model. The
model is compared with
the circuit at codes 0, 8 and 15 and 0, 27 and 70 C at every corner: its worst error is 0.53 mV at
tt, 0.53 mV at slow and 1.36 mV at fast (code 15, 70 C), against a limit of 2 mV.

=============================================  ==========  ==========  ==========
Figure, box method, 0 to 70 C                  tt          slow        fast
=============================================  ==========  ==========  ==========
TC before trim, code 8                         36.9 ppm/C  38.7 ppm/C  75.3 ppm/C
TC after trim, code from the procedure         20.7 ppm/C  20.8 ppm/C  45.2 ppm/C
Code from the procedure                        5           5           5
Best code                                      5           5           7
TC at the best code                            20.7 ppm/C  20.8 ppm/C  31.0 ppm/C
Largest step between adjacent codes            17.5 ppm/C  16.2 ppm/C  44.3 ppm/C
=============================================  ==========  ==========  ==========

Over the 30 mismatch samples at tt that the specification counts (same run), the TC after trim met
150 ppm/C in all 30 (18.1 to 54.6 ppm/C), and the chosen code's TC lay 0 to 33.5 ppm/C above the
best code's, over 20 ppm/C in 5 samples. The limit is 150 ppm/C after trim at every corner.

Trim procedure
~~~~~~~~~~~~~~

The tester trims each part in one insertion:

1. Set code 8 and measure VREF at 27 C.
2. Call ``caelith.trim.choose_code(vref27_mv, caelith.trim.load_constants("caelith/trim_constants.json"))``.
3. Drive TRIM3 to TRIM0 with the returned code from then on, for example from fuses or
   non-volatile bits that the always-on domain holds static. Caelith has no code register, so
   the pins must not change once the supply is up.

The code is round(offset + slope · (VREF27 − centre)), limited to 0 to 15, with the constants in
caelith/trim_constants.json. ``make calibrate`` fits them on the model of VREF, to the best codes
of 1000 mismatch samples at each of tt, slow and fast and of the nominal model at each corner
(3003 points, model, commit 67346f0). The fitted slope is −0.0123 codes per mV about a centre of
434.65 mV with an offset of 4.76, so the procedure returns code 5 for readings from 374 to
455 mV, code 4 above and code 6 below. One reading at 27 C does not see the mismatch that moves the slope,
which is why the regret over mismatch is open (see Open items). The mismatch record (doc/mismatch.rst)
compares the model's spread with 100 transistor samples.

Supply current
--------------

=================  =================  ========================  ==========
Condition          Value              Source                    Model
=================  =================  ========================  ==========
tt, code 0 / 15    141.0 / 175.0 nA   extracted core and stack  not modelled
=================  =================  ========================  ==========

The current is the mean over the last 100 µs of a settled transient. The limit is 800 nA, and
the stretch goal of 300 nA is met.

Supply rejection
----------------

=================  ============================  ============================  ============================
Corner             code 0, 100 Hz / 1 k / 10 k   code 15, 100 Hz / 1 k / 10 k  Source
=================  ============================  ============================  ============================
tt                 47.0 / 36.5 / 18.8 dB         45.4 / 34.7 / 17.9 dB         extracted core and stack
slow               52.4 / 34.7 / 19.5 dB         49.7 / 33.4 / 18.6 dB         extracted core and stack
fast               44.7 / 38.0 / 18.7 dB         27.2 / 28.3 / 18.0 dB         extracted core and stack
=================  ============================  ============================  ============================

The rejection is 20·log10 of the supply ripple over the ripple on VREF. The limit is 26 dB at
1 kHz at every corner. At fast and code 15 the rejection is flat near 27 dB below 1 kHz, so the
margin there is 1.2 dB at low frequency as well. The model does not cover this figure. The curves
below come from ``signoff sim signoff/caelith.toml psrr``, whose values at
100 Hz, 1 kHz and 10 kHz equal those of the clean-clone run in the table.

.. image:: psrr.png

Start-up
--------

The start-up time runs from the supply crossing 1.1 V (or reaching its final value at slow) to
the last time VREF is outside 1% of its final value.

======  ========================  ========================  ========================
Corner  10 µs ramp, code 0 / 15   1 ms ramp, code 0 / 15    Source
======  ========================  ========================  ========================
tt      207 / 131 µs              142 / 135 µs              extracted core and stack
slow    179 / 342 µs              417 / 379 µs              extracted core and stack
fast    154 / 101 µs              0 / 223 µs                extracted core and stack
======  ========================  ========================  ========================

The limit is 500 µs. A time of 0 means that VREF settled before the supply crossed 1.1 V. The
start-up circuit fires once or not at all in every run.

.. image:: startup.png

Loop stability
--------------

======  ==========================  ======================  ========================
Corner  Phase margin, code 0 / 15   Crossing, code 0 / 15   Source
======  ==========================  ======================  ========================
tt      67.1 / 64.2 degrees         1.21 / 1.35 kHz         extracted core and stack
slow    70.7 / 68.0 degrees         0.76 / 0.88 kHz         extracted core and stack
fast    69.0 / 65.5 degrees         1.43 / 1.49 kHz         extracted core and stack
======  ==========================  ======================  ========================

The margin is measured by Tian's method on the error-amplifier loop. The limit is 50 degrees.

Noise
-----

The noise figures are an estimate from .noise, the small-signal noise of the device models about
the operating point. ngspice's devices are silent in a transient, so no transient noise was run.

======  ===========================  ===============================  ========================  ==========
Corner  0.1 to 10 Hz, code 0 / 15    Density at 1 Hz / 1 kHz, code 0  Source                    Model
======  ===========================  ===============================  ========================  ==========
tt      124.3 / 132.0 µVrms          57.5 µV/√Hz / 6.1 µV/√Hz         extracted core and stack  not modelled
slow    124.5 / 130.9 µVrms          57.6 µV/√Hz / 5.5 µV/√Hz         extracted core and stack  not modelled
fast    123.6 / 133.3 µVrms          57.2 µV/√Hz / 6.4 µV/√Hz         extracted core and stack  not modelled
======  ===========================  ===============================  ========================  ==========

The project's stretch goal of 100 µVrms is missed. Flicker noise makes up 97% of the band's
power, mostly from M7, the mirror, M1 and the amplifier's input pair. The design notes (Output
noise set by flicker noise of M7, M1 and the mirror) list the contributors and what a lower
figure would cost. If your next stage needs less, filter VREF at its input.

Output impedance and load
-------------------------

VREF is the diode M7 at the top of the stack, fed with a copy of IP near 17 nA at tt, so it is a
high-impedance node meant for gates and capacitors. The figures come from the noise testbench
(``signoff sim signoff/caelith.toml noise --corner CORNER``), extracted core and
stack. The model does not cover this figure.

======  ================================
Corner  Output impedance at 1 kHz
======  ================================
tt      11.1 / 10.3 MΩ (code 0 / 15)
slow    14.4 / 13.4 MΩ
fast    8.9 / 8.6 MΩ
======  ================================

VREF against a DC current drawn from VREF (positive) or pushed into it (negative), tt, from a DC
sweep that starts at the operating point (``signoff sim benches/load.toml load --corner tt --at
code=0,15``, extracted core and stack):

==============  ==============  ==============
Load current    Code 0          Code 15
==============  ==============  ==============
−2 nA           444.2 mV        466.1 mV
−1 nA           434.1 mV        456.9 mV
0               422.7 mV        446.6 mV
0.1 nA          421.6 mV        445.4 mV
1 nA            409.3 mV        434.7 mV
2 nA            392.2 mV        420.5 mV
==============  ==============  ==============

A drawn current of 0.1 nA moves VREF by about 1.2 mV, so every DC path from VREF must stay in
the picoampere range, gate leakage of the next stage included. At slow and code 0, 2 nA drawn
pulls VREF down to 120 mV (noise testbench of the same commit, before the sweeps moved to the
load testbench). Both sweeps start from the operating point of the load testbench, which lies
within 0.1 mV of that of the start-up testbench.

Area
----

=============  ================  =========  ===================
Block          Size              Area       Wiring capacitance
=============  ================  =========  ===================
caelith_bmc    186.5 × 40.1 µm   7473 µm²   519 fF
caelith_stack  141.0 × 75.6 µm   10652 µm²  1074 fF
=============  ================  =========  ===================

The sizes are those of the drawn GDS, and the wiring capacitance is that of the extracted
netlists in the clean-clone signoff run.

caelith_ea, caelith_trim, caelith_startup and the capacitors of the top cell are not drawn yet,
so the area of the whole reference is not known.

.. image:: layout.png

Plots
-----

The plots are written by ``make plots`` (caelith/plots.py) from a signoff run folder and the GDS
of ``make layout``. The plots in this document were made with::

    make plots PLOTS_RUN=/path/to/clean-clone/build/signoff/caelith \
        PLOTS_SOURCE="signoff run, clean clone, commit 90933c0" \
        PLOTS_PSRR_RUN=build/sim_psrr PLOTS_PSRR_SOURCE="signoff sim psrr at every corner, commit e678ff0"

because the clean-clone run predates the supply-rejection curve. Each plot's footnote names its
run and whether its blocks are extracted or schematic.

Open items
----------

The rows that are not met stand in signoff/pending with their figures, and CI prints them. They
are the trim regret over mismatch (5 of 30 samples over 20 ppm/C), the model's design target of
0.5 mV, the headroom and gate-current budgets, the largest trim step, the start-up
hand-over and the records of the crossings and mismatch runs. The noise stretch goal is missed
as well.
