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

Figures from `signoff run signoff/dewtrip.toml` on the schematic (kit models with junction areas,
the kit's well diodes, estimated wire loads). No layout is drawn yet, so no figure is extracted.
Rows marked open stand in `signoff/pending` with their reason.

| row | limit | figure | corner | view | state |
|---|---|---|---|---|---|
| function_typical | 1.30 to 1.95 V | 1.897 V | tt | schematic | met |
| function | 1.30 to 1.95 V | 1.897 V at tt, 1.953 V at ff_hot, no release within 3 ms at ss_cold | all | schematic | open |
| trimmed_trip | 1.595 to 1.645 V | 1.6056 V | tt, 27 C | schematic | open at ss_cold, ff_hot |
| untrimmed_in_range | at least 0 mV | 171 mV | tt | schematic | open at ss_cold, ff_hot |
| untrimmed_in_range_mismatch | at least 0 mV | 28 to 224 mV on 29 of 30 samples | tt | schematic | open |
| monotonic | at least 0 mV | 22.5 mV | tt | schematic | open at ss_cold, ff_hot |
| step | at most 30 mV | 32.4 mV | tt | schematic | open |
| code_range | at least 420 mV | 427.9 mV | tt | schematic | met |
| drift | at most 50 mV | no figure | all | schematic | open |
| startup_glitch | at most 150 mV | 0.80 mV (10 us), 0.41 mV (1 ms) | tt | schematic | open at ss_cold, ff_hot |
| release_delay | at most 100 mV | 266 mV | tt | schematic | open |
| brownout_delay | at most 50 us | 16.3 us | tt | schematic | open at ss_cold, ff_hot |
| bias_startup | at most 1.3 V | 0.42 to 0.62 V | all | schematic | met |
| bias_running | at least 0.1 nA | 0.36 to 0.79 nA | all | schematic | met |
| supply_current | at most 20 nA | 12.4 nA | tt | schematic | met |
| supply_current_stretch | at most 5 nA | 12.4 nA | tt | schematic | stretch, missed |
| hold_low (own row) | at most 150 mV | 0.53 mV | tt | schematic | open at ss_cold, ff_hot |
| sag_delay (own row) | at most 50 us | 5.4 us to 1.0 V and to 0.5 V | tt | schematic | open at ss_cold, ff_hot |
| vsel_coupling (own row) | at most 2% | 4.4% tt, 3.9% ss_cold, 7.8% ff_hot | all | schematic | open |
| model_agreement, logic, flow rows | | not built | | | open |

The reference gives 0.281 V at tt, 0.226 V at ss_cold and 0.351 V at ff_hot. That spread of -20% and
+25% puts 1.62 V outside the code range at the extreme corners, which is why most rows are open
there; `doc/notes.md` gives the analysis and the attempts.

## Use

`signoff` is a tool that this project needs: it is installed on the design machine and judges
the benches against the specification's locked rows. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make tt` | runs the whole circuit at the typical corner and prints the VDD at which RSTN is released on the 1 ms ramp (release_v) and at which it falls again on a 1 mV/us fall (fall_v) |
| `make test` | runs the tests of the measurement and search scripts |
| `.ci/run` | installs what is missing, runs `make test` and the whole `signoff run` on every configuration in `signoff/` |

`.ci/run` took 681 s (11.4 minutes) on a clean clone with an empty HOME on the eight-core design
machine; signoff runs up to eight ngspice processes at once.

The generated netlists are rebuilt by `tclsh spice/reference.tcl`, `tclsh spice/ladder.tcl` and
`tclsh spice/duplicator.tcl`.
Design notes, with every failed attempt, are in `doc/notes.md`; the design review table is in
`doc/design_review.rst`.
