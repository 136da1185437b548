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
     +-> DIVIDER (five lvt diodes + MIM, VDD/5) --vdiv--> inp   COMPARATOR --cmp-----+
     +-> BIAS --nbias, pbias--> both comparators                                  |
     +-> DETECTOR (stacked PMOS, glitch-free, sag path) --gfok--------------------+--> OUTPUT --> RSTN
     +-> PRECHARGE (gfok, timer) --> lifts vref, ties vsel to vrefbuf at power-up  |   (AND of three)
     |   vcolumns: REPLICA (slow and low copies of vref) --> COMPARATOR --vrefok--+
```

| block | file | function |
|---|---|---|
| rails | `spice/dewtrip_quiet.spice` | supply charged from VDD through an lvt device with its well on the rail, held by 1.6 pF through a fall |
| reference | `spice/dewtrip_reference.spice` (from `spice/reference.tcl`) | 24 units of two stacked pfet_01v8_lvt at zero VGS over a pfet_01v8 diode, vref near 0.52 V |
| duplicator | `spice/dewtrip_duplicator.spice` (from `spice/duplicator.tcl`) | zero-VGS stacked-source columns: vref to vrefcopy to vrefbuf, tap k to dup k |
| ladder | `spice/dewtrip_ladder.spice` (from `spice/ladder.tcl`) | 83 lvt units on vrefbuf, taps at units 54 to 69, a MIM pair on every node |
| precharge | `spice/dewtrip_precharge.spice` | lifts vref and ties vsel to vrefbuf while gfok is low or a leakage timer runs |
| decoder | `spice/dewtrip_decoder.spice` | one-hot 4-to-16 decoder in sky130_fd_sc_hd cells, both polarities, enable from VDD |
| selector | `spice/dewtrip_selector.spice` | sixteen transmission gates from dup k to vsel |
| divider | `spice/dewtrip_divider.spice` | vdiv = VDD/5 from five lvt diodes with a MIM divider in parallel |
| bias | `spice/dewtrip_bias.spice` | self-biased nanoamp current reference with start-up |
| comparator | `spice/dewtrip_comparator.spice` | two-stage lvt PMOS comparator, cmp high when inp > inn |
| replica | `spice/dewtrip_replica.spice` | a slow and a low copy of vref; the settled flag vrefok rises when slow passes low; a dropout empties slow |
| detector | `spice/dewtrip_detector.spice` | stacked-PMOS glitch-free supply detector, gfok, with a fast sag path |
| output | `spice/dewtrip_output.spice` | RSTN = cmp AND gfok AND vrefok |
| top | `spice/dewtrip.spice` | ports vdd, vss, code0 to code3, rstn |

## Results

Figures from `signoff run signoff/dewtrip.toml` on a clean clone, on the schematic (kit models with
junction areas, the kit's well diodes, estimated wire loads), run on the tree before the two last
changes of the design notes' precharge and dropout items; the block rows from `signoff run` of each
block's configuration. No layout is drawn, so no figure is extracted. Rows marked open stand in
`signoff/pending` with their reason.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| function_typical | 1.30 to 1.95 V | 1.794 V | - | - | met |
| function | 1.30 to 1.95 V | 1.794 V | 1.976 V | below 1.95 V | open (ss_cold) |
| trimmed_trip (27 C) | 1.595 to 1.645 V | 1.6206 V | 1.6266 V | 1.6327 V | met |
| untrimmed_in_range | at least 0 mV | 139.8 mV | no figure | -10.6 mV | open |
| untrimmed_in_range_mismatch | at least 0 mV | 43.8 to 246.1 mV, 30 samples | - | - | met |
| monotonic | at least 0 mV | 27.5 mV | 18.2 mV | 31.3 mV | met |
| step | at most 30 mV | 28.4 mV | 36.8 mV | 31.4 mV | open |
| code_range | at least 420 mV | 423.1 mV | - | - | met |
| drift | at most 50 mV | 67.4 mV | no figure | 51.4 mV | open |
| startup_glitch | at most 150 mV | 0.41 mV (1 ms) | no figure | 0.27 / 0.69 mV | open |
| release_delay | at most 100 mV | 121.8 mV | no figure | 25.5 mV | open |
| brownout_delay | at most 50 us | 19.9 us | no figure | 7.2 us | open |
| bias_startup | at most 1.3 V | 0.53 V | 0.62 V | 0.42 V | met |
| bias_running | at least 0.1 nA | 0.46 nA | 0.36 nA | 0.79 nA | met |
| supply_current | at most 20 nA | 15.96 nA | - | - | met |
| supply_current_stretch | at most 5 nA | 15.96 nA | - | - | stretch, missed |
| hold_low (own row) | at most 150 mV | 0.61 mV | no figure | 0.57 mV | open |
| sag_delay (own row) | at most 50 us | 5.1 to 6.6 us | no figure | 7.1 to 7.6 us | open |
| vsel_coupling (own row) | at most 2% | up to 4.38% | - | - | open |
| dropout_low (own row) | at most 150 mV | new measurement | no figure | new measurement | open |
| vref_fall_drop (block) | at most 3 mV | 0.05 to 2.52 mV over the corners | | | met on the schematic, not drawn |
| tap_start (block) | at most 1 mV | 1.40 to 10.28 mV over the corners | | | open |
| copy_supply (block) | -1 to 1 mV | 1.77 to 2.68 mV over the corners | | | open |
| model_agreement, logic, flow rows | | not built | | | open |

"No figure" at ss_cold means that the best-code search at ss and 27 C left its windows. On the 10 us
ramp at tt that run saw an 850 mV RSTN pulse, which the settled flag's hold during the precharge
removes (0.8 mV, scratch whole circuit); the dropout row counted the fall itself and now counts the
ramp back. Neither change has been through a whole sign-off run.

## Use

`signoff` is a tool that this project needs: it is installed on the design machine and judges
the benches against the specification's locked rows. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make tt` | runs the whole circuit at the typical corner and prints the VDD at which RSTN is released on the 1 ms ramp (release_v) and at which it falls again on a 1 mV/us fall (fall_v) |
| `make test` | runs the tests of the measurement and search scripts |
| `make layout` | draws the reference, the ladder and the duplicator with `layout/core.tcl` in Magic and writes their GDS to `build/layout` |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges (`bench/crossings.toml`), outside CI |
| `.ci/run` | installs what is missing, runs `make test` and `make layout`, then the whole `signoff run` on every configuration in `signoff/` |

The sign-off of `signoff/dewtrip.toml` took 3567 s (59 minutes) on a clean clone with an empty HOME
on the eight-core design machine, before the block configurations were added to `.ci/run`; signoff
runs up to eight ngspice processes at once.

The generated netlists are rebuilt by `tclsh spice/reference.tcl`, `tclsh spice/ladder.tcl` and
`tclsh spice/duplicator.tcl`; each also writes the well-diode cell of its block. `doc/core.png` is
drawn from the built GDS by `klayout -zz -r doc/plot_core.py`.
Design notes, with every failed attempt, are in `doc/notes.md`; the design review table is in
`doc/design_review.rst`.
