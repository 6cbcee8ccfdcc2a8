# Caelith

Caelith is a trimmable, resistorless, sub-microwatt voltage reference for the always-on power
domain of an SoC on IHP SG13G2. It uses sg13_lv devices only, runs from 1.1 to 1.32 V and gives
a VREF near 474 mV at typical. VREF is a sum of NMOS gate-source voltages fed from a
beta-multiplier current source whose triode MOS resistor has its gate on VREF, after Ueno's
subthreshold reference. A 4-bit code on TRIM3 to TRIM0 sets the PTAT slope, and a production
tester chooses the code from one reading of VREF at 27 C with code 8.

The core (caelith_bmc) and the output stack (caelith_stack) are drawn as common-centroid unit
arrays by a short gdstk script, and every row of the specification simulates their extracted
netlists. The loop is compensated by a capacitor from NG to VSS and a replica-biased path from B
to A, so that every node of the loop is referred to the rail that it follows. Several rows are
still open, listed in signoff/pending with their figures: the start-up time at the slow corner,
the trim regret and its mismatch rows, the headroom and gate-current budgets, and the model.

## Block diagram

```
            VDD
             |
   +---------+-----------+--------------------+------------------+
   |         |           |                    |                  |
 caelith_  caelith_bmc  caelith_ea          caelith_stack      caelith_trim
 startup   MP1/MP2 --PG-- tail, PMOS pair    PMOS feeds (PG)    7.5 unit PMOS
   |        A    B  <---- senses A, B        M3..M7 VGS sum     (4,2,1,1/2) on PG
   |        M1  M2   ---> drives NG          ITRIM branch <---- TRIM3..TRIM0
   |        MQA MQB (B-to-A path)
   +--NG--> |   MR (gate on VREF)   4.8 pF NG->VSS                |
   |        |    |                                |               |
   +--------+----+--------------------------------+---- VREF -----+--> next stage
                                                           |
                                                   0.5 pF cap_cmim
```

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.1 to 1.32 V |
| VSS | supply | ground |
| VREF | output | reference voltage, drives up to 1 pF and two PMOS gates |
| TRIM3 to TRIM0 | input | trim code, TRIM3 the most significant bit; code 8 is untrimmed |

## Results

All figures come from the schematic (transistors with junction areas and estimated wire loads)
in one `signoff run signoff/caelith.toml` of 2026-12-25, made by .ci/run on a clean clone, which
ended SIGNOFF OPEN. Corners: tt (1.2 V, 27 C), slow (ss, 1.1 V, 0 C), fast (ff, 1.32 V, 70 C).

| Figure | Condition | Value | Limit | Testbench |
|---|---|---|---|---|
| VREF | tt, code 0 / 15 | 448.8 / 496.3 mV | 400 to 520 mV | startup |
| VREF | every corner, codes 0 and 15 | 366.8 to 587.5 mV | 350 to 600 mV | startup |
| VREF at 27 C, code 8 | tt | 473.9 mV | | trim |
| TC before trim, code 8 | tt | 28.5 ppm/C | | trim |
| TC after trim | tt / slow / fast | 23.4 / 30.2 / 303.3 ppm/C (codes 10, 13, 6) | 150 ppm/C, **missed at fast** | trim |
| TC after trim, 30 mismatch samples | tt | 19.7 to 38.4 ppm/C, 30 of 30 within the limit | 27 of 30 | trim |
| Trim regret | tt / slow / fast | 0 / 6.4 / 31.3 ppm/C | 20 ppm/C, **missed at fast** | trim |
| Trim regret, 30 mismatch samples | tt | 0 to 18.5 ppm/C | 20 ppm/C | trim |
| Supply current | tt, code 0 / 15 | 144.6 / 218.3 nA | 800 nA (stretch 300 nA) | idd |
| Start-up time, 10 µs and 1 ms ramps | tt, codes 0 and 15 | 258 to 305 µs | 500 µs | startup |
| Start-up time | every corner | 188 to 375 µs | 500 µs | startup |
| Phase margin | tt, code 0 / 15 | 75.1 / 77.3 degrees | 50 degrees | loop |
| Phase margin | every corner | 61.6 to 103.6 degrees | 50 degrees | loop |
| Supply rejection at 1 kHz | every corner | -0.4 to 1.8 dB | 26 dB, **missed** | psrr |
| Noise, 0.1 to 10 Hz, estimate from .noise | tt, code 0 / 15 | 99.3 / 108.3 µVrms | project stretch 100 µVrms | noise |
| Model against transistors | tt | not built | 2 mV, **open** | model |

The open rows, with their figures and reasons, are listed in signoff/pending, which CI prints.
The datasheet is doc/datasheet.rst, the design review table doc/design_review.rst, and the
design failures met so far doc/design_notes.rst.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with the kit's
OSDI models, and the sign-off command `signoff`, which judges every row of the specification.
Only a run whose last line reads SIGNOFF PASS is signed off. Today it ends SIGNOFF OPEN, because
the rows in signoff/pending are not met yet.

On a fresh machine, run the whole reference at typical (VREF and start-up time for codes 0 and
15, TC after trim, supply current and phase margin):

    .ci/install && make typical

Run the tests and the sign-off, as CI does:

    .ci/install && make check

`make check` runs pytest and then `signoff run` on each configuration in signoff/. The whole
run took about 5 minutes on 8 cores. While you work on one block, run one testbench at one
corner, for example `signoff sim signoff/caelith.toml loop --corner slow`.

Other targets:

| Target | Does |
|---|---|
| `make layout` | GDS of caelith_bmc and caelith_stack into build/layout |
| `make rules` | LU.b and the wide-metal spacing measured on both GDS files (layout/rules.py) |
| `make mismatch` | the trim testbench on 100 mismatch samples of seed set 11, regret histogram and misses into build/mismatch |
| `make crossings` | the shortest testbenches at the crossings of supply, temperature and passives, into build/crossings |
| `make gmid` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt, ss and ff, 0, 27 and 70 C, into build/gmid |
| `make oplist` | operating-point listing from benches/oplist.sp at slow and fast, codes 0 and 15, and tt code 8: VDS/UT of every NMOS, tail and feed VSD, off currents, and every gate current into A, B, NG and S2 |
| `make zero-state` | each AC testbench started once from the zero state |
| `make calibrate` | trim constants from the slow corner and from 14 mismatch samples on seeds other than the 30 that the specification counts |
| `make plots` | the datasheet's plots from the last `signoff run` |

## Packages

The specification names numpy, scipy and pytest for the model, the trim procedure and the
scripts. The code needs only numpy (least squares and polynomial fits), so scipy is not
installed. The layout script uses gdstk and the rule measurements the klayout module, both from
PyPI. matplotlib is used by `make plots` only and is not installed by CI. The sign-off command
runs KLayout's DRC, Magic's extraction and netgen's LVS on the drawn blocks.

## Repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a file: caelith (top), caelith_bmc, caelith_ea, caelith_stack, caelith_trim, caelith_startup |
| layout | gdstk script of the drawn blocks, rule measurements |
| benches | ngspice testbenches and the start-up post script |
| caelith | TC and settling measurements, trim procedure and calibration, trim testbench, operating-point listing, gm/ID generator, plots |
| signoff | sign-off configuration, the copy of the locked limits, pending list |
| tests | pytest, with the project's own inputs in tests/cases |
| doc | datasheet, design review, design notes, plots |
