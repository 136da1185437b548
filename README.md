# Dewtrip

Dewtrip is a trimmable brown-out and power-on reset monitor for the 1.8 V domain of a low-power
microcontroller on SKY130. It holds the active-low reset RSTN low while VDD rises from 0 V, releases
it once VDD passes a trip point trimmed to 1.62 V by a static 4-bit code, and pulls it low again when
VDD sags below that point. The whole monitor runs from the supply that it watches, on a few nA.

The trip point is set by a two-transistor leakage reference divided by a ladder of leakage units.
A multiple voltage duplicator copies the reference and every ladder tap through zero-VGS columns, so
the selector's leakage is carried by the columns and never by the ladder. The technique follows
"248pW, 0.11mV/°C Glitch-Free Programmable Voltage Detector With Multiple Voltage Duplicator for
Energy Harvesting" (Someya et al.), Sections II and III.

## Block diagram

```
VDD -+-> HELD RAILS --vquiet, vcolumns (three cells), vlogic: each charged from VDD, held by MIM on a fall
     |   vquiet: REFERENCE (2T, 24 narrow units) --vref--> DUPLICATOR --vrefcopy--> vrefbuf --> LADDER (+MIM pairs)
     |                                     (stacked zero-VGS columns)              |
     |                                     dup0..15 <------------ tap0..15 --------+
     |   vlogic: DECODER <-- CODE[3:0], enable from VDD
     |            sel0..15, sel0b..15b --> SELECTOR (transmission gates) --vsel--> inn
     +-> DIVIDER (ten lvt diodes + MIM, VDD/5 + offset) --vdiv--> inp   COMPARATOR --cmp-----+
     +-> BIAS --nbias, pbias--> both comparators, --pbias, start--> PRECHARGE     |
     +-> DETECTOR (stacked PMOS, glitch-free, sag path) --gfok--------------------+--> OUTPUT --> RSTN
     +-> PRECHARGE (gfok, timers) -> lifts vref, ties vsel to vrefbuf at power-up  |   (AND of three)
     |   vcolumns: REPLICA (slow and low copies of vref) --> COMPARATOR --vrefok--+
```

| block | file | function |
|---|---|---|
| rails | `spice/dewtrip_quiet.spice` | supply charged from VDD through an lvt device with its well on the rail, held by 1.6 pF through a fall |
| reference | `spice/dewtrip_reference.spice` (from `spice/reference.tcl`), drawn | 24 units of two stacked pfet_01v8_lvt at zero VGS over a pfet_01v8 diode, vref near 0.52 V |
| duplicator | `spice/dewtrip_duplicator.spice` (from `spice/duplicator.tcl`), drawn | zero-VGS stacked-source columns: vref to vrefcopy to vrefbuf, tap k to dup k |
| ladder | `spice/dewtrip_ladder.spice` (from `spice/ladder.tcl`), drawn | 83 lvt units on vrefbuf, taps on nodes 53 to 68, MIM pairs on nodes 4 to 74; every node is a port for its well diode |
| well diodes | `spice/dewtrip_*_wells.spice` (from the same scripts) | the n-well diodes of the three drawn cells at their drawn area and perimeter, which extraction does not give |
| precharge | `spice/dewtrip_precharge.spice` | lifts vref and ties vsel to vrefbuf while gfok is low or one of two timers runs: a leakage timer, and a bias timer held empty while the bias starts up |
| decoder | `spice/dewtrip_decoder.spice` | one-hot 4-to-16 decoder in sky130_fd_sc_hd cells, both polarities, enable from VDD |
| selector | `spice/dewtrip_selector.spice` | sixteen transmission gates (lvt pmos) from dup k to vsel, with a 0.32 pF bus capacitor |
| divider | `spice/dewtrip_divider.spice` (from `spice/divider.tcl`) | vdiv = VDD/5 plus an offset that rises at ff and falls at ss, from ten lvt diodes (narrow above vdiv, wide below) with a MIM divider in parallel |
| bias | `spice/dewtrip_bias.spice` | self-biased nanoamp current reference with start-up |
| comparator | `spice/dewtrip_comparator.spice` | two-stage lvt PMOS comparator, cmp high when inp > inn |
| replica | `spice/dewtrip_replica.spice` | a slow and a low copy of vref; the settled flag vrefok rises when slow passes low; a dropout empties slow |
| detector | `spice/dewtrip_detector.spice` | stacked-PMOS glitch-free supply detector, gfok, with a fast sag path |
| output | `spice/dewtrip_output.spice` | RSTN = cmp AND gfok AND vrefok, with a clamp fed from the last supply peak that holds RSTN low once VDD has collapsed |
| top | `spice/dewtrip.spice` | ports vdd, vss, code0 to code3, rstn |

The datasheet is `doc/datasheet.md`.

## Model and logic

`model/dewtrip.sv` is a real-number SystemVerilog model of the whole monitor for chip-level
simulation, with the top's ports (vdd and temp as reals) and the trip point as a function of code,
temperature and the chain's slope against VDD, the response delays, the detector and the settled
flag. Its parameters for a corner come from one file, which `bench/model.tcl` writes from block runs
at that corner (the chain held at three levels, the comparator with its output stage) at 0, 27 and
70 C. The same bench then compares the model's trip points with the whole circuit's at codes 1, 5,
10 and 14. `model/dewtrip_tt.params` is the file of the typical corner, written by that bench.

`rtl/dewtrip_decoder.sv` is the trim decoder's source. `tests/decoder.test` proves the kit-cell
netlist `spice/dewtrip_decoder.spice` equal to it in Yosys (`rtl/netlist.tcl` reads the netlist as
a cell-level design, `rtl/equivalence.tcl` runs the proof). `bench/logic.tcl` runs the
self-checking bench and the power-up reset test around the model and the decoder in Icarus, and
`flow/run.tcl` takes the decoder through the stock sky130hd OpenROAD flow and times it at
ss_n40C_1v60 (setup) and ff_n40C_1v95 (hold) with a 5% derate. The flow lays out a synthesis of
the source, which the proof ties to the hand-written netlist.

## Layout

`layout/core.tcl` draws the reference, the ladder and the duplicator in Magic, each as a leaf
cell, with the kit's device generators and wiring painted by the script (`make layout`). Each has
its own configuration of kind analog (`signoff/dewtrip_reference.toml`, `signoff/dewtrip_ladder.toml`,
`signoff/dewtrip_duplicator.toml`), and every whole-circuit run in `signoff/dewtrip.toml` simulates
the three extracted (capacitance only). The other blocks are simulated from their schematics with
estimated wire loads.

| cell | size (um) | DRC (KLayout, Magic) | LVS | block row, extracted: tt / ss_cold / ff_hot |
|---|---|---|---|---|
| dewtrip_reference | 22.7 x 29.7 | 0, 0 | match | vref_fall_drop 0.73 / 0.05 / 2.52 mV, met |
| dewtrip_ladder | 535.4 x 51.7 | 0, 0 | match | tap_start 6.77 / 4.10 / 1.03 mV, open |
| dewtrip_duplicator | 124.1 x 33.5 | 0, 0 | match | copy_supply 1.95 / 1.83 / 2.69 mV, open |

![drawn core](doc/core.png)

## Results

Figures from `bash .ci/run` on a clean clone of d5cf7c4 with an empty HOME (dewtrip,
dewtrip_duplicator and dewtrip_ladder SIGNOFF OPEN, dewtrip_reference SIGNOFF PASS), with the
reference, the ladder and the duplicator extracted from their layout and the other blocks from
their schematics. Every trip is read in windows centred on it, and every bench chooses its code
itself (doc/notes.md, Trip measurement). Rows marked open stand in
`signoff/pending` with their reason.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| function_typical | 1.30 to 1.95 V | 1.7609 V | - | - | met |
| function | 1.30 to 1.95 V | 1.7609 V | 1.9789 V | 1.7522 V | open (ss_cold) |
| trimmed_trip (27 C) | 1.595 to 1.645 V | 1.6170 V | 1.6153 V | 1.6165 V | met |
| untrimmed_in_range (0 C / 70 C) | at least 0 mV | 162.6 / 183.9 mV | 125.3 / 106.9 mV | 97.1 / 120.8 mV | met |
| untrimmed_in_range_mismatch | at least 0 mV | 44.9 to 206.5 mV, 30 samples | - | - | met |
| untrimmed_in_range on the schematic (0 C / 70 C) | at least 0 mV | 162.0 / 183.9 mV | 125.3 / 107.1 mV | 97.1 / 120.8 mV | met (sim range --schematic at each corner on d5cf7c4) |
| monotonic | at least 0 mV | 28.4 mV | 24.4 mV | 32.5 mV | met |
| step | at most 30 mV | 28.9 mV | 25.9 mV | 32.8 mV | open (ff_hot) |
| code_range | at least 420 mV | 430.4 mV | 380.7 mV | 488.8 mV | open (ss_cold) |
| drift | at most 50 mV | 19.7 mV | 16.6 mV | 23.9 mV | met |
| startup_glitch (10 us / 1 ms) | at most 150 mV | 0.64 / 0.30 mV | 0.67 / 0.36 mV | 0.56 / 0.20 mV | met |
| release_delay | at most 100 mV | 119.7 mV | 361.7 mV | 26.8 mV | open |
| brownout_delay | at most 50 us | 14.7 us | 19.6 us | 7.7 us | met |
| bias_startup | at most 1.3 V | 0.53 V | 0.62 V | 0.42 V | met |
| bias_running | at least 0.1 nA | 0.46 nA | 0.36 nA | 0.79 nA | met |
| supply_current | at most 20 nA | 16.96 nA | - | - | met |
| supply_current_stretch | at most 5 nA | 16.96 nA | - | - | stretch, missed |
| drift_stretch | at most 25 mV | 19.7 mV | 16.6 mV | 23.9 mV | stretch, met |
| hold_low (own row) | at most 150 mV | 0.42 mV | 0.54 mV | 0.45 mV | met |
| sag_delay (own row) | at most 50 us | 5.1 to 6.6 us | 6.9 to 15.1 us | 7.3 to 7.8 us | met |
| vsel_coupling (own row) | at most 2% | 1.39 / 1.46% | 1.26 / 1.32% | 1.64 / 1.51% | met |
| dropout_low (own row, 0 V / 0.5 V) | at most 150 mV | 0.006 / 0.002 mV | 0.005 / 0.006 mV | 0.036 / 0.001 mV | met |
| hold_under_trip (own row, 30 / 50 / 80 mV under) | at most 150 mV | 0.52 / 0.51 / 0.48 mV | 0.61 / 0.58 / 0.53 mV | 0.45 / 0.45 / 0.44 mV | met |
| fast_return_low (own row) | at most 150 mV | 0.013 mV | 0.013 mV | 0.014 mV | met |
| vsel_slope (own row, rule 5) | at most 10 mV/V | 8.56 mV/V | 8.07 mV/V | 12.07 mV/V | open (ff_hot) |
| fall_trip (own row) | at most 25 mV | 8.0 mV | 59.5 mV | -2.1 mV | open (ss_cold) |
| trip_settled (own row, 0 / 27 / 70 C) | at most 1 mV | 0.01 / 0.00 / 0.00 mV | 0.79 / 0.01 / 0.00 mV | 0.00 / 0.00 / 0.00 mV | met |
| code_change_pulses (own row) | 0 | 0 | 0 | 0 | met |
| vref_fall_drop (block, extracted) | at most 3 mV | 0.73 mV | 0.05 mV | 2.52 mV | met |
| tap_start (block, extracted) | at most 1 mV | 6.77 mV | 4.10 mV | 1.03 mV | open |
| copy_supply (block, extracted) | -1 to 1 mV | 1.95 mV | 1.83 mV | 2.69 mV | open |
| model_agreement (model) | at most 10 mV | 1.83 mV | 2.96 mV | 1.11 mV | met |
| logic_bench (model and decoder) | 0 | 0 | - | - | met |
| logic_reset (model and decoder) | 0 | 0 | - | - | met |
| flow_setup_slack (ss_n40C_1v60, routed) | at least 0 ns | 2.357 ns | - | - | met |
| flow_hold_slack (ff_n40C_1v95, routed) | at least 0 ns | 0.252 ns | - | - | met |
| flow_violations (router, antenna, KLayout) | 0 | 0 | - | - | met |

At code 8 and 27 C the trip is 1.5904 V at ss, 1.6458 V at tt and 1.7471 V at ff (CI's trim
runs at 27 C), a corner ratio of 1.099 ff over ss, where the reference alone gives about 1.25,
because the divider's offset follows the reference. In that run the tester's code is the nearest
of the sixteen trips at 27 C at every corner. Every planted fault was caught in that run:
divider_wide_diode_thrice and comparator_short_input by spec:function_typical, decoder_no_enable by
spec:logic_bench, and reference_mid_via by the reference's LVS.

## Use

`signoff` is a tool that this project needs: it is installed on the design machine and judges
the benches against the specification's locked rows. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make tt` | draws the core, then runs the whole circuit at the typical corner and prints the VDD at which RSTN is released on the 1 ms ramp (release_v) and at which it falls again on a 1 mV/us fall (fall_v) |
| `make test` | runs the tests of the measurement, search, model, logic, flow and plot scripts, and the decoder's equivalence proof |
| `make equivalence` | proves in Yosys that the decoder's cell netlist equals its SystemVerilog source |
| `make logic` | runs the decoder's self-checking bench and reset test around the model in Icarus |
| `make flow` | runs the decoder through the stock OpenROAD flow in `build/flow` and prints both slacks and the violation count |
| `make plots` | redraws the datasheet's plots with gnuplot from `build/signoff/dewtrip`, outside CI |
| `make layout` | draws the reference, the ladder and the duplicator with `layout/core.tcl` in Magic and writes their GDS to `build/layout` |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges (`bench/crossings.toml`), outside CI |
| `make trim-check` | compares the tester's code with a sixteen-code trim at 27 C at every corner, outside CI |
| `make window-check` | runs range and drift at ss_cold as in the sign-off and with every window 20 mV higher, outside CI |
| `.ci/run` | installs what is missing, runs `make tt` and `make test`, then the whole `signoff run` on every configuration in `signoff/`, as many benches at once as the machine has cores |

`.ci/run` took 5751 s (96 minutes) on a clean clone of d5cf7c4 with an empty HOME on the eight-core
design machine, with eight benches at once, above the 30 minutes aimed at. Every bench chooses its
code itself with the tester's search, so each whole-circuit bench repeats a power-up and hold at 27 C
and two to four sweeps before its own run, and each sweep first holds the tap chain until it has
settled: 0.2 s at tt and 27 C, 60 s at ss and 0 C. A bench away from 27 C runs the tester again at
its own temperature and places its first window from those reads (doc/notes.md, The searches away
from 27 C waited on a window's foot). signoff starts the benches in the order of the rows that read
them, and the own rows put the longest benches first. The longest runs were the hold_under runs at
ss_cold (15 to 18 minutes), the hold at ss_cold (15.4 minutes) and the trim at ss_cold and 0 C
(14.8 minutes), each taken from the first and last file that it wrote. The whole-circuit command benches allow 90 minutes a run (minutes = 90 in
signoff/dewtrip.toml) against signoff's default of 30.

The generated netlists are rebuilt by `tclsh spice/reference.tcl`, `tclsh spice/ladder.tcl`,
`tclsh spice/duplicator.tcl` and `tclsh spice/divider.tcl`. The first three also write the
well-diode cell of their block. `doc/core.png` is
drawn from the built GDS by `klayout -zz -r doc/plot_core.py`.
Design notes, with every failed attempt, are in `doc/notes.md`; the design review table is in
`doc/design_review.rst`.
