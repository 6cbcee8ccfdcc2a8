# Caelith

Caelith is a trimmable, resistorless, sub-microwatt voltage reference for the always-on power
domain of an SoC on IHP SG13G2. It uses sg13_lv devices only, runs from 1.1 to 1.32 V and gives
a VREF near 431 mV at typical and code 7. VREF is a sum of NMOS gate-source voltages fed from a
beta-multiplier current source whose triode MOS resistor has its gate on VREF, after Ueno's
subthreshold reference. The PTAT part comes from two self-cascode pairs in weak inversion, so it
is set by current ratios and UT, not by the level of IP. A 4-bit code on TRIM3 to TRIM0 steers
mirror units into the lower device of the first pair and sets the PTAT slope, and a production
tester chooses the code from one reading of VREF at 27 C with code 8.

All five blocks are drawn by a short gdstk script as unit arrays, with the matched groups in
common centroid, and the top cell caelith places them with the VREF filter on one routing
channel. Every row of the specification simulates the extracted netlists of all five blocks, and
the top cell's own configuration simulates the whole reference extracted. The top cell comes
with a LEF abstract for placement. The loop is compensated by a capacitor from NG to VSS and a replica-biased path from B
to A, so that every node of the loop is referred to the rail that it follows. One design target
is still open and listed in signoff/pending with its figures: the start-up's hand-over at 0.6 of
the final current.

## Block diagram

```
            VDD
             |
   +---------+-----------+--------------------+------------------+
   |         |           |                    |                  |
 caelith_  caelith_bmc  caelith_ea          caelith_stack      caelith_trim
 startup   MP1/MP2 --PG-- tail, PMOS pair    PMOS feeds (PG)    7.5 units on PG
   |        A    B  <---- senses A, B        M3/M4, M5/M6 pairs  (4,2,1,1/2), drains
   |        M1  M2   ---> drives NG          M7 on top of them   steered to ITRIM or VSS
   |        MQA MQB (B-to-A path)            ITRIM = M4 drain <- TRIM3..TRIM0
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
(2026-12-26, commit 1e86434, SIGNOFF PASS), with all five blocks simulated from their extracted
layouts (capacitance only) and the top cell's own wires as the wire loads of
circuits/caelith_wires.spice. Corners: tt (1.2 V, 27 C), slow (ss, 1.1 V, 0 C), fast (ff, 1.32 V,
70 C).

| Figure | Condition | Value | Limit | Testbench |
|---|---|---|---|---|
| VREF | tt, codes 0 / 15 | 423.0 / 438.0 mV | 400 to 520 mV | startup |
| VREF | every corner, codes 0 and 15 | 380.2 to 475.3 mV | 350 to 600 mV | startup |
| VREF, whole reference extracted, 10 µs ramp, code 8 | tt / slow / fast | 431.5 / 469.6 / 390.0 mV | 350 to 600 mV (project row) | top, signoff/caelith_top.toml |
| VREF at 27 C, code 8 | tt / slow / fast | 431.5 / 470.6 / 390.8 mV | | trim |
| TC before trim, code 8 | tt / slow / fast | 37.3 / 33.0 / 38.4 ppm/C | | trim |
| TC after trim | tt / slow / fast | 34.1 / 30.1 / 34.9 ppm/C (code 7 at each) | 150 ppm/C | trim |
| TC after trim, 30 mismatch samples | tt | 30 of 30 within the limit (32.8 to 40.9 ppm/C) | 27 of 30 | trim |
| Trim regret | tt / slow / fast | 0 / 0 / 0 ppm/C (best code 7 at each) | 20 ppm/C | trim |
| Trim regret, 30 mismatch samples | tt | 0 to 7.7 ppm/C | 20 ppm/C | trim |
| Largest step between codes | tt / slow / fast | 5.7 / 5.2 / 6.6 ppm/C | design target 15 ppm/C | trim |
| Worst B−A, 0 to 70 C | tt / slow / fast | 0.01 / 0.06 / 0.20 mV | design target 0.5 mV | trim |
| Supply current | tt, codes 0 / 15, into VDD, trim pins' input current not included | 195.5 / 215.7 nA | 800 nA (stretch 300 nA) | idd |
| Start-up time, 10 µs and 1 ms ramps | tt / slow / fast | 0 to 93 / 197 to 292 / 0 to 89 µs | 500 µs | startup |
| Start-up, IP at hand-over against final | 10 µs ramps, tt / slow / fast | 0.74 to 0.78 / 0.18 to 0.21 / 1.57 to 1.70, one pulse; no pulse with the 1 ms ramps | design target 0.6 or more, once | startup |
| Phase margin | every corner, codes 0 and 15 | 81.9 to 82.8 degrees | 50 degrees | loop |
| Supply rejection at 1 kHz | every corner, codes 0 and 15 | 54.4 to 57.2 dB | 26 dB | psrr |
| Noise, 0.1 to 10 Hz, estimate from .noise | every corner, codes 0 and 15 | 66.6 to 67.8 µVrms | project stretch 100 µVrms | noise |
| Model against transistors, worst of codes 0, 8, 15 and 0, 27, 70 C | tt / slow / fast | 0.027 / 0.033 / 0.028 mV (model against the extracted circuit) | 2 mV (design target 0.5 mV) | model |
| Loop gain through VREF and MR | tt / slow / fast | 0.272 / 0.276 / 0.268 (model) | design target 0.3 | model |
| Trim law, I_trim/IP at codes 8 / 15 | tt | 0.410 / 0.769 (model) | 0.38 to 0.42 at code 8 (project row) | model |
| Slope σ at code 8, 1000 model samples | tt / slow / fast | 2.84 / 2.90 / 3.47 µV/K (model) | design target 3 µV/K at tt | model |

Each drawn block also has a configuration of its own with rows on that block alone, driven as
its neighbours drive it (signoff run of each configuration on the same clean clone, extracted,
every corner):

| Block | Figure | Value | Limit (project row) |
|---|---|---|---|
| caelith_bmc | IP, one mirror branch, with MR's gate at 430 mV through 3 MΩ | 25.8 to 51.1 nA | 10 to 80 nA |
| caelith_stack | VREF from a 36 nA mirror bias, code 8 trim units | 384.4 to 470.1 mV | 350 to 610 mV |
| caelith_ea | DC gain at its operating point | 32.5 to 48.4 dB | 26 dB or more |
| caelith_ea | systematic input offset | 0.005 to 0.68 mV | ±1 mV |
| caelith_trim | worst distance of I_ITRIM from code · IP/20 at codes 0, 8, 15 | 0.06 to 1.02 LSB | 1.5 LSB |
| caelith_startup | VREF at which the push into NG stops | 263 to 283 mV | 200 to 340 mV |
| caelith_startup | idle current from VDD and A, released | 0.2 to 18 pA | 100 pA |
| caelith (top cell) | VREF 1 ms after a 10 µs ramp, code 8, whole reference extracted | 390.0 to 469.6 mV | 350 to 600 mV |

Area and wiring capacitance of the drawn layout (signoff run of each configuration on the same
clean clone; the whole reference is the top cell's bounding box):

| Cell | Size | Area | Wiring capacitance |
|---|---|---|---|
| caelith_bmc | 186.5 × 36.4 µm | 6779 µm² | 393 fF |
| caelith_stack | 76.4 × 89.5 µm | 6842 µm² | 614 fF |
| caelith_ea | 97.2 × 80.5 µm | 7830 µm² | 201 fF |
| caelith_trim | 124.2 × 67.6 µm | 8397 µm² | 479 fF |
| caelith_startup | 52.0 × 48.5 µm | 2521 µm² | 117 fF |
| caelith, the whole reference | 307.9 × 151.7 µm | 46715 µm² | 1922 fF |

The design target that is still open, with its figures and reason, is listed in signoff/pending,
which CI prints. The datasheet is doc/datasheet.rst, the design review table
doc/design_review.rst, the design failures met so far doc/design_notes.rst, and the records of
the crossings and mismatch runs doc/crossings.rst and doc/mismatch.rst.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with the kit's
OSDI models, and the sign-off command `signoff`, which judges every row of the specification.
Only a run whose last line reads SIGNOFF PASS is signed off. Every configuration ends SIGNOFF PASS
today. The start-up's hand-over target in signoff/pending is a design target of the project and
no row of the specification.

On a fresh machine, run the whole reference at typical (VREF and start-up time for codes 0 and
15, TC after trim, supply current and phase margin):

    .ci/install && make typical

Run the tests and the sign-off, as CI does:

    .ci/install && make check

`make check` runs pytest, the rule measurements, the antenna check and then `signoff run` on each
configuration in signoff/. The whole run, with `make typical` before it, took 16 min 36 s on 8 cores (clean clone, commit 1e86434). While you work on one block, run one testbench at one
corner, for example `signoff sim signoff/caelith.toml loop --corner slow`.

Other targets:

| Target | Does |
|---|---|
| `make layout` | GDS of the five blocks and of the top cell caelith into build/layout |
| `make rules` | LU.b, the wide-metal spacing and the centroid of every matched group, measured on every GDS (layout/rules.py) |
| `make antenna` | the PDK's KLayout antenna deck on every GDS, one thread, failing on any violation (layout/antenna.py) |
| `make lef` | the LEF abstract of the top cell, written from its GDS by Magic into build/lef (layout/lef.py) |
| `make wireloads` | the top cell's own wire loads, from the extraction of the whole reference less the blocks', into circuits/caelith_wires.spice (caelith/wireloads.py) |
| `make mismatch` | the trim testbench on 100 mismatch samples of seed set 11, regret histogram, misses and the best code's spread into build/mismatch, then the trim constants' centred code from the mean best code of the typical run and the samples |
| `make crossings` | the shortest testbenches at the crossings of supply, temperature and passives, into build/crossings |
| `make gmid` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt, ss and ff, 0, 27 and 70 C, into build/gmid |
| `make oplist` | operating-point listing from benches/oplist.sp on the schematics of every block at slow and fast, codes 0 and 15, and tt code 8: the inversion coefficient of every stack NMOS, VDS/UT of the upper devices, cascodes and every other NMOS, tail and feed VSD, off currents, and every gate current into A, B, NG and S2 with the A and B totals |
| `make zero-state` | each AC testbench started once from the zero state |
| `make calibrate` | the model testbench at tt, slow and fast, then the trim procedure's band about the typical reading and its line outside the band, fitted to 1000 mismatch samples of the model at each corner (numpy's draws, none of the 30 samples that the specification counts), with the spread of the best code and the regret histogram, into build/calibration |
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
runs KLayout's DRC, Magic's extraction and netgen's LVS on the drawn blocks. The LEF abstract
needs Magic and the antenna check KLayout, both on the machine's PATH.

## Repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a file: caelith (top), caelith_bmc, caelith_ea, caelith_stack, caelith_trim, caelith_startup |
| layout | gdstk script of the five blocks and the top cell, rule measurements, antenna check and LEF writer |
| benches | ngspice testbenches and the start-up post script |
| caelith | TC and settling measurements, trim procedure and calibration, trim testbench, model of VREF with its three block laws, their mismatch sensitivities and testbench, operating-point listing, gm/ID generator, plots |
| signoff | sign-off configurations (the models configuration caelith.toml, one for each block and caelith_top.toml for the top cell), the copy of the locked limits, pending list |
| tests | pytest, with the project's own inputs in tests/cases |
| doc | datasheet, design review, design notes, plots |
