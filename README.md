# Caelith

Caelith is a trimmable, resistorless, sub-microwatt voltage reference for the always-on power
domain of an SoC on IHP SG13G2. It uses sg13_lv devices only, runs from 1.1 to 1.32 V and gives
a VREF near 435 mV at typical and code 8. VREF is a sum of NMOS gate-source voltages fed from a
beta-multiplier current source whose triode MOS resistor has its gate on VREF, after Ueno's
subthreshold reference. A 4-bit code on TRIM3 to TRIM0 sets the PTAT slope, and a production
tester chooses the code from one reading of VREF at 27 C with code 8.

The core (caelith_bmc) and the output stack (caelith_stack) are drawn as common-centroid unit
arrays by a short gdstk script, and every row of the specification simulates their extracted
netlists. The loop is compensated by a capacitor from NG to VSS and a replica-biased path from B
to A, so that every node of the loop is referred to the rail that it follows. Several rows are
still open, listed in signoff/pending with their figures: the trim regret over mismatch, the
trim step, the start-up hand-over, the headroom and gate-current budgets, and the model's design
target of 0.5 mV.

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

The figures come from `signoff run signoff/caelith.toml` as .ci/run made it on a clean clone
(2026-12-26, commit 1be791d, SIGNOFF OPEN), with caelith_bmc and caelith_stack simulated from their extracted layouts
(capacitance only) and caelith_ea, caelith_trim and caelith_startup from their schematics with
junction areas and estimated wire loads. signoff labels such mixed rows "schematic". Corners: tt
(1.2 V, 27 C), slow (ss, 1.1 V, 0 C), fast (ff, 1.32 V, 70 C).

| Figure | Condition | Value | Limit | Testbench |
|---|---|---|---|---|
| VREF | tt, codes 0 / 15 | 422.7 / 446.5 mV | 400 to 520 mV | startup |
| VREF | every corner, codes 0 and 15 | 401.7 to 463.9 mV | 350 to 600 mV | startup |
| VREF at 27 C, code 8 | tt / slow / fast | 435.6 / 454.8 / 412.7 mV | | trim |
| TC before trim, code 8 | tt / slow / fast | 36.9 / 38.7 / 75.3 ppm/C | | trim |
| TC after trim | tt / slow / fast | 20.7 / 20.8 / 45.2 ppm/C (code 5 at each) | 150 ppm/C | trim |
| TC after trim, 30 mismatch samples | tt | 30 of 30 within the limit | 27 of 30 | trim |
| Trim regret | tt / slow / fast | 0 / 0 / 14.2 ppm/C | 20 ppm/C | trim |
| Trim regret, 30 mismatch samples | tt | 0 to 33.5 ppm/C, **5 samples over the limit** | 20 ppm/C | trim |
| Largest step between codes | tt / slow / fast | 17.5 / 16.2 / 44.3 ppm/C | design target 15 ppm/C | trim |
| Worst B−A, 0 to 70 C | tt / slow / fast | 0.07 / 0.11 / 0.13 mV | design target 0.5 mV | trim |
| Supply current | tt, codes 0 / 15 | 141.0 / 175.0 nA | 800 nA (stretch 300 nA) | idd |
| Start-up time, 10 µs and 1 ms ramps | tt / slow / fast | 131 to 207 / 179 to 417 / 0 to 223 µs | 500 µs | startup |
| Start-up, IP at hand-over against final | 10 µs / 1 ms ramps, every corner | 1.8 to 5.8 / 0.06 to 1.08, one pulse or none | design target 0.6 or more, once | startup |
| Phase margin | every corner, codes 0 and 15 | 64.2 to 70.7 degrees | 50 degrees | loop |
| Supply rejection at 1 kHz | every corner, codes 0 and 15 | 28.3 to 38.0 dB (28.3 at fast, code 15) | 26 dB | psrr |
| Noise, 0.1 to 10 Hz, estimate from .noise | every corner, codes 0 and 15 | 123.6 to 133.3 µVrms | project stretch 100 µVrms | noise |
| Model against transistors, worst of codes 0, 8, 15 and 0, 27, 70 C | tt / slow / fast | 0.53 / 0.53 / 1.36 mV (model against extracted core and stack) | 2 mV (design target 0.5 mV) | model |
| Trim law, I_trim/IP at codes 8 / 15 | tt | 0.403 / 0.754 (model) | 0.38 to 0.42 at code 8 (project row) | model |
| Model mismatch, 100 model samples a corner: best code σ / regret over 20 ppm/C | tt / slow / fast | 2.42 / 2.19 / 2.71 codes; 26 / 26 / 8 samples (model) | | model |
| Area, caelith_bmc / caelith_stack | drawn, signoff run of each block's configuration | 7473 / 10652 µm² | | layout |
| Wiring capacitance, caelith_bmc / caelith_stack | extracted | 519 / 1074 fF | | layout |

The open rows, with their figures and reasons, are listed in signoff/pending, which CI prints.
The datasheet is doc/datasheet.rst, the design review table doc/design_review.rst, the design
failures met so far doc/design_notes.rst, and the records of the crossings and mismatch runs
doc/crossings.rst and doc/mismatch.rst.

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
run took about 13 minutes on 8 cores. While you work on one block, run one testbench at one
corner, for example `signoff sim signoff/caelith.toml loop --corner slow`.

Other targets:

| Target | Does |
|---|---|
| `make layout` | GDS of caelith_bmc and caelith_stack into build/layout |
| `make rules` | LU.b and the wide-metal spacing measured on both GDS files (layout/rules.py) |
| `make mismatch` | the trim testbench on 100 mismatch samples of seed set 11, regret histogram and misses into build/mismatch |
| `make crossings` | the shortest testbenches at the crossings of supply, temperature and passives, into build/crossings |
| `make gmid` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt, ss and ff, 0, 27 and 70 C, into build/gmid |
| `make oplist` | operating-point listing from benches/oplist.sp on the schematics of every block at slow and fast, codes 0 and 15, and tt code 8: VDS/UT of every NMOS, tail and feed VSD, off currents, and every gate current into A, B, NG and S2 |
| `make zero-state` | each AC testbench started once from the zero state |
| `make calibrate` | the model testbench at tt, slow and fast, then trim constants fitted to 1000 mismatch samples of the model at each corner (numpy's draws, none of the 30 samples that the specification counts), with the spread of the best code and the regret histogram, into build/calibration |
| `make plots` | the datasheet's PNG plots from a signoff run folder (`PLOTS_RUN`, default build/signoff/caelith; `PLOTS_PSRR_RUN` for the supply-rejection curve), after `make layout` |

Two testbenches run outside CI from their own configurations, which include signoff/caelith.toml:
the trim current against code (`signoff sim benches/trimcurrent.toml trimcurrent --corner tt
--schematic --at code=0,8,15`) and VREF against a DC load current (`signoff sim benches/load.toml
load --corner tt --at code=0,15`).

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
| caelith | TC and settling measurements, trim procedure and calibration, trim testbench, model of VREF with its three block laws, their mismatch sensitivities and testbench, operating-point listing, gm/ID generator, plots |
| signoff | sign-off configuration, the copy of the locked limits, pending list |
| tests | pytest, with the project's own inputs in tests/cases |
| doc | datasheet, design review, design notes, plots |
