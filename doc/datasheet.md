# Dewtrip datasheet

Dewtrip is a brown-out and power-on reset monitor for the 1.8 V domain of a low-power
microcontroller on SKY130 (sky130A). It holds the active-low reset RSTN low while VDD rises from
0 V, releases it once VDD passes a trip point that a static 4-bit code trims to 1.62 V, and pulls it
low again when VDD sags below that point. The monitor runs on nanoamperes from the supply that it
watches.

The trip point is set by comparing a fraction of VDD near VDD/5 with a selected fraction of a
leakage reference. A two-transistor reference (vref near 0.52 V at tt) is copied onto a ladder of 83
leakage units, and the code selects one of sixteen taps through transmission gates. The reference
moves about 12% from tt at the slow and fast corners. The divider's narrow and wide diodes add an
offset to VDD/5 that moves with it, so the sixteen trip points cover 1.62 V with a code to spare at
every corner and temperature. A multiple voltage duplicator carries the reference and every tap to
the selector through zero-VGS columns, so no high-impedance node of the ladder sees switch leakage.
The technique follows "248pW, 0.11mV/°C Glitch-Free Programmable Voltage Detector With Multiple
Voltage Duplicator for Energy Harvesting" (Someya et al.), Sections II and III. RSTN is the AND of
the trip comparator, a glitch-free stacked-PMOS supply detector and a settled flag, which confirms
that the tap chain has reached its level after power-up.

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply, input | monitored supply and the monitor's own supply, 0 V to 1.98 V |
| vss | ground | |
| code0 | input | trim code, least significant bit |
| code1, code2 | input | trim code |
| code3 | input | trim code, most significant bit |
| rstn | output | reset, active low, at VDD once VDD lies above the trip point |

The code pins are static and belong to the VDD domain. They must follow VDD from 0 V, so each is
tied to vdd or vss, directly or through a resistor of up to 10 kOhm as in every testbench, and the
code cannot come from a register that RSTN clears. RSTN must be loaded by at least 1 pF. With a
lighter load, such as one gate input, it pulses high during power-up. Into 1 pF it rises in 0.30 to
0.35 us (sim output_block). Its pull-up is a weak PMOS (w = 0.42 um, l = 2 um), and no
resistive load on RSTN has been simulated.

## Operation

RSTN has no hysteresis, so noise can toggle it more than once while VDD crosses the trip point
slowly, on a power-up or a brown-out, and the logic that it resets must tolerate that.

### Power-up

While VDD rises from 0 V, the output stage holds RSTN near VSS. The supply detector keeps its output
low below about 1.1 V (1.099, 1.184 and 1.172 V on the 1 ms ramp at tt, ss_cold and ff_hot, sim
detector_block), and RSTN stays low on the ramps and holds of the rows startup_glitch and
hold_low. Above that level the reference, its copies and the selected tap rise on leakage
currents, and the settled flag holds RSTN low until they have reached their levels and the
comparator's bias has left its start-up. RSTN is then released when vdiv passes the selected tap's copy.
A fast return after a short dropout leaves RSTN low (fast_return_low), and so does a fast ramp
that stops 50 or 80 mV below the trip point and holds there (hold_under_trip), at every corner.
A hold 30 mV below the trip point is judged by that row only until VDD comes within 50 mV of the
trip. Over the whole of that hold (400 ms at tt, 120 s at ss_cold, 12 ms at ff_hot), RSTN stayed
below 0.7 mV in the hold_under runs of the clean-clone CI of 4e803b5 (core extracted). The margin
at ff_hot is thin. When the precharge stops, about 22 us after a 10 us ramp, vsel falls 6 to 7 mV
under its level, so the trip lies 28 to 32 mV low for a few microseconds, and vsel is back within
0.1 mV about 200 us after VDD starts to rise. Meanwhile vsel lies up to 0.8 mV under vdiv for 5 us
(code 4, 30 mV under) and 1.7 mV for 13 us (code 4, 25 mV under), and the comparator does not
follow (scratch, ff_hot, core extracted). All of this lies inside the 50 mV that the start-up rows
allow. Every bench that reads RSTN from a power-up steps on at most about 133 us through the first
0.3 s after it; on steps of 0.5 ms the simulator shows RSTN pulses during the start-up at ss_cold
that shorter steps do not (doc/notes.md, Trip points were read before the tap chain settled).

At tt and ff_hot the chain settles within the 1 ms ramp, and RSTN is released shortly after VDD
passes the trip point. At ss_cold the chain slews on 1 to 23 pA, and the release waits for the
settled flag long after the ramp has reached 1.98 V. This wait is recorded as out of reach within
the 20 nA budget at tt, and RSTN stays low throughout it.

| 1 ms ramp from 0 V to 1.98 V | tt | ss_cold | ff_hot |
|---|---|---|---|
| code chosen at 27 C | 7 | 9 | 4 |
| trip point of that code at the corner's temperature | 1.6171 V | 1.6178 V | 1.5968 V |
| power-up reset time, from the start of the ramp to RSTN at 90% of VDD | 0.877 ms | 57.7 ms | 0.820 ms |
| VDD at release | 1.737 V | 1.980 V | 1.624 V |

Runs: the ramp bench at each corner with ramp_us = 1000 in the clean-clone CI of d5cf7c4. After the
ramp the bench holds for a settling hold (60 s at ss_cold) on steps of a 5000th of the run. At
ss_cold its supply has corners 250 us apart through the first 0.3 s, on which ngspice steps on at
most about 133 us, and the settled flag's slow timer depends on the step (doc/notes.md, Failures and
fixes): the same bench read 57.7 ms on corners 100 us apart (clean-clone CI of cd305c1) and 61.7 ms on
steps of up to 12 ms, and on an earlier circuit, without the bias timer, 48.7 ms on steps of at
most 49 us and 60.5 ms on steps of at most 24 us. The reset time at ss_cold is therefore known only
to a few milliseconds.

![start-up at tt](ramp_tt.png)
![start-up at ss_cold](ramp_ss_cold.png)
![start-up at ff_hot](ramp_ff_hot.png)

### Brown-out

When VDD falls through the trip point, the comparator pulls RSTN low (brownout_delay and
sag_delay). The tap chain and the reference run from held rails, each charged from VDD and held by
MIM capacitors, so a fast fall does not move the trip point while the comparator answers. RSTN
falls 14.7 us at tt, 19.6 us at ss_cold and 7.7 us at ff_hot after VDD crosses the trip point on the
fall from 1.8 V to 1.5 V at 0.1 V/us (brownout_delay). On a slow fall the falling trip depends on
the fall's rate and the level it starts from, which the row fall_trip judges. At tt and ff_hot RSTN
falls within 8.0 mV above the trip or within the 50 us allowance below it. At ss_cold it falls 29
to 70 mV under the settled trip of 1.6178 V, past the allowance on every fall and by more than the
row's 25 mV on one of them (59.5 mV from 1.98 V at 0.1 mV/us, with RSTN falling at 1.5532 V). The
plan's review (CR4) ties such falls to the tap chain following its held rails down (vsel_slope);
that reading is not yet checked on the settled chain.

Two paths pull RSTN low when the supply collapses. The detector's sag path pulls its output low once
VDD falls about 0.6 V below its last peak. An output clamp, fed from the last supply peak held on a
MIM capacitor, pulls RSTN low once VDD lies a threshold below that peak, whatever VDD has become.
After a drop to 0 V or to 0.5 V, RSTN stays low on the ramp back until VDD is again within 50 mV of
the trip point (dropout_low). At ff_hot the detector alone does not pull its output low on a fall
from 1.8 V to 1.0 V (detector_block), and the comparator's path covers that case in the whole
monitor (sag_delay).

Runs of the plots: the fall bench at each corner in the clean-clone CI of d5cf7c4, VDD from 1.8 V
to 1.5 V at 0.1 V/us.

![brown-out at tt](fall_tt.png)
![brown-out at ss_cold](fall_ss_cold.png)
![brown-out at ff_hot](fall_ff_hot.png)

## Trim

### Codes

Tap k lies on node 53 + k of the 83-unit ladder, at (53 + k)/83 of vrefbuf, the buffered copy of
vref. The trip point of a code is the mean of the VDD levels at which RSTN crosses VDD/2 on a
rising and a falling sweep at 0.1 mV/us, after power-up and a settling hold of twice the tap
chain's settling time: 0.2 s at tt, 4 s at ss and 20 ms at ff at 27 C, and at 0 C 1.2 s, 60 s and
0.1 s. The taps settle on leakage, so until then the trip point differs from its settled value; the row
trip_settled bounds what the hold leaves. The trip points below were measured at 27 C.

| code | tap node | tap ratio | trip at tt (V) | trip at ss_cold (V) | trip at ff_hot (V) |
|---|---|---|---|---|---|
| 0 | 53 | 0.6386 | 1.4171 | 1.3898 | 1.4861 |
| 1 | 54 | 0.6506 | 1.4455 | 1.4149 | 1.5187 |
| 2 | 55 | 0.6627 | 1.4740 | 1.4400 | 1.5513 |
| 3 | 56 | 0.6747 | 1.5026 | 1.4650 | 1.5839 |
| 4 | 57 | 0.6867 | 1.5311 | 1.4900 | 1.6165 |
| 5 | 58 | 0.6988 | 1.5597 | 1.5151 | 1.6491 |
| 6 | 59 | 0.7108 | 1.5883 | 1.5401 | 1.6818 |
| 7 | 60 | 0.7229 | 1.6170 | 1.5652 | 1.7144 |
| 8 | 61 | 0.7349 | 1.6458 | 1.5904 | 1.7471 |
| 9 | 62 | 0.7470 | 1.6744 | 1.6153 | 1.7798 |
| 10 | 63 | 0.7590 | 1.7032 | 1.6405 | 1.8126 |
| 11 | 64 | 0.7711 | 1.7320 | 1.6657 | 1.8451 |
| 12 | 65 | 0.7831 | 1.7609 | 1.6908 | 1.8780 |
| 13 | 66 | 0.7952 | 1.7897 | 1.7160 | 1.9107 |
| 14 | 67 | 0.8072 | 1.8186 | 1.7411 | 1.9432 |
| 15 | 68 | 0.8193 | 1.8475 | 1.7663 | 1.9759 |

Runs: the trim bench at tt, ss_cold and ff_hot at 27 C in the clean-clone CI of d5cf7c4. The steps
run 28.45 to 28.90 mV at tt, 24.91 to 25.26 mV at ss and 32.49 to 32.86 mV at ff. The best code is
3.0 mV low at tt, 4.7 mV low at ss and 3.5 mV low at ff. The rows monotonic, step and code_range
judge the steps at the corners' own temperatures.

![trip against code](trim.png)

The best code is the one whose trip lies nearest 1.62 V at 27 C. It is code 7 at tt, code 9 at
ss_cold and code 4 at ff_hot. At that code the trip moves from 0 C to 70 C by the peak-to-peak
figures of the row drift.

| corner and best code | trip at 0 C | trip at 27 C | trip at 70 C |
|---|---|---|---|
| tt, code 7 | 1.6279 V | 1.6171 V | 1.6083 V |
| ss_cold, code 9 | 1.6178 V | 1.6155 V | 1.6011 V |
| ff_hot, code 4 | 1.6207 V | 1.6165 V | 1.5968 V |

Runs: the drift bench at each corner in the clean-clone CI of d5cf7c4. Each run measures its own
trip points; the figures at 27 C equal the code table's within 0.3 mV.

![trip against temperature](drift.png)

### Trim at test

The code is chosen once, at 27 C, and held on the code pins from then on. A tester runs these
steps:

1. Drive VDD through at most 100 Ohm and tie the code pins through 10 kOhm, so that they follow
   VDD from 0 V.
2. Ramp VDD from 0 V to 1.62 V in 1 ms and hold it for 4 s, twice the settling time of the tap
   chain at the slow process and 27 C.
3. Step the code from 0 upwards through the 10 kOhm and read RSTN at the end of each code, held
   for 200 us at tt and ff and 1.8 ms at ss (four settling constants of vsel at 27 C, and at
   least what the comparator takes with under 1 mV of overdrive). RSTN high means that the code
   trips below 1.62 V. The last code that reads high and the next code bracket 1.62 V. Where
   every code reads low, the pair is codes 0 and 1, and where every code reads high, codes 14
   and 15.
4. Measure the trip point of each code of the pair. Power up as in step 2, but to 30 mV below
   1.62 V, sweep VDD 60 mV up and back down to 30 mV under the foot at 0.1 mV/us, and take the
   mean of the VDD levels at which RSTN crosses VDD/2 rising and falling. Where the mean lies
   more than 3 mV from the window's centre, measure again in a window centred on it. If both
   trips lie on the same side of 1.62 V, move the pair one code that way and measure again.
5. Program the code whose trip lies nearer 1.62 V.

These are the steps of the sign-off benches (bench/search.tcl), each of which chooses its code
itself. Step 3 read 1111111100000000 at tt (pair 7 and 8), 1111111111000000 at ss and 27 C (pair
9 and 10) and 1111100000000000 at ff_hot and 27 C (pair 4 and 5), with no pulse on RSTN as the
code changed (the trim bench's tester runs at 27 C). At each corner the code that the tester chose
is the nearest of the trim bench's sixteen trips at 27 C. The re-measurement in step 4 matters at the slow corner only: at ss and 0 C a trip
read in a window that is not centred on it moves about 0.3 mV for each mV of the window's offset.

## Electrical characteristics

VDD runs from 0 V to 1.98 V and the temperature from 0 to 70 C. The figures are judged at three
corners. Every bench drives VDD itself, and the supply current is held at 1.8 V.

| corner | process | temperature | resistors and capacitors |
|---|---|---|---|
| tt | tt | 27 C | typical |
| ss_cold | ss | 0 C | high |
| ff_hot | ff | 70 C | low |

Every row below is one of the specification's rows (signoff/dewtrip.limits.toml), one of the
project's own rows (signoff/dewtrip.toml) or a drawn block's row (signoff/dewtrip_*.limits.toml).
The source column says what was simulated.

| source | what was simulated |
|---|---|
| core extracted | the whole monitor, with the reference, the ladder and the duplicator extracted from their layout (capacitance only) and the other blocks from their schematics with estimated wire loads |
| layout | the drawn block alone, extracted |
| schematic | the block alone, from its schematic |
| model | the real-number model |

The figures come from `bash .ci/run` on a clean clone of d5cf7c4. The best code is the one chosen
at 27 C at each corner, and every trip is read in windows centred on it (doc/notes.md, Trip
measurement). Rows with one figure hold at tt alone.

| row | description | limit | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|---|---|
| function_typical | RSTN release level, 1 ms ramp, mid code | 1.30 to 1.95 V | 1.7609 V | | | core extracted | met |
| function | the same at every corner | 1.30 to 1.95 V | 1.7609 V | 1.9789 V | 1.7522 V | core extracted | not met at ss_cold |
| trimmed_trip | trip at the best code, 27 C | 1.595 to 1.645 V | 1.6170 V | 1.6153 V | 1.6165 V | core extracted | met |
| untrimmed_in_range | 1.62 V between the trips of codes 1 and 14, at 0 C / 70 C | at least 0 mV | 162.6 / 183.9 mV | 125.3 / 106.9 mV | 97.1 / 120.8 mV | core extracted | met |
| untrimmed_in_range_mismatch | the same on 30 mismatch samples at tt | at least 0 mV | 44.9 to 206.5 mV | | | core extracted | met |
| monotonic | smallest step between adjacent codes | at least 0 mV | 28.4 mV | 24.4 mV | 32.5 mV | core extracted | met |
| step | largest step between adjacent codes | at most 30 mV | 28.9 mV | 25.9 mV | 32.8 mV | core extracted | not met at ff_hot |
| code_range | trip of code 15 less that of code 0 | at least 420 mV | 430.4 mV | 380.7 mV | 488.8 mV | core extracted | not met at ss_cold |
| drift | trip from 0 to 70 C at the best code, peak to peak | at most 50 mV | 19.7 mV | 16.6 mV | 23.9 mV | core extracted | met |
| drift_stretch | stretch bound of drift | at most 25 mV | 19.7 mV | 16.6 mV | 23.9 mV | core extracted | stretch, met |
| startup_glitch | highest RSTN until VDD is within 50 mV of the trip, 10 us / 1 ms ramps | at most 150 mV | 0.64 / 0.30 mV | 0.67 / 0.36 mV | 0.56 / 0.20 mV | core extracted | met |
| release_delay | VDD above the trip when RSTN passes 90% of VDD, 1 ms ramp | at most 100 mV | 119.7 mV | 361.7 mV | 26.8 mV | core extracted | not met at tt and ss_cold |
| brownout_delay | VDD crossing the trip to RSTN below 10% of VDD, 1.8 V to 1.5 V at 0.1 V/us | at most 50 us | 14.7 us | 19.6 us | 7.7 us | core extracted | met |
| bias_startup | VDD at which the bias current reaches half its settled value, 1 ms ramp | at most 1.3 V | 0.53 V | 0.62 V | 0.42 V | schematic | met |
| bias_running | settled bias current | at least 0.1 nA | 0.46 nA | 0.36 nA | 0.79 nA | schematic | met |
| supply_current | supply current at 1.8 V | at most 20 nA | 16.96 nA | | | core extracted | met |
| supply_current_stretch | stretch bound of supply_current | at most 5 nA | 16.96 nA | | | core extracted | stretch, missed |
| hold_low | highest RSTN on a 10 us ramp to 1.50 V held for two settling holds, at least 5 ms | at most 150 mV | 0.42 mV | 0.54 mV | 0.45 mV | core extracted | met |
| sag_delay | VDD crossing the trip to RSTN below 10% of VDD, from 1.8 or 1.98 V to 1.0 or 0.5 V at 0.1 V/us | at most 50 us | 5.1 to 6.6 us | 6.9 to 15.1 us | 7.3 to 7.8 us | core extracted | met |
| vsel_coupling | move of vsel on a 0.3 V fall at 0.1 V/us from 1.8 / 1.98 V, in percent of the fall | at most 2% | 1.39 / 1.46% | 1.26 / 1.32% | 1.64 / 1.51% | core extracted | met |
| dropout_low | highest RSTN on the ramp back after a drop to 0 V / 0.5 V, until VDD is within 50 mV of the trip | at most 150 mV | 0.006 / 0.002 mV | 0.005 / 0.006 mV | 0.036 / 0.001 mV | core extracted | met |
| hold_under_trip | highest RSTN until VDD is within 50 mV of the trip, 10 us ramp stopping 30 / 50 / 80 mV under the trip, then two settling holds | at most 150 mV | 0.52 / 0.51 / 0.48 mV | 0.61 / 0.58 / 0.53 mV | 0.45 / 0.45 / 0.44 mV | core extracted | met |
| fast_return_low | highest RSTN until VDD is within 50 mV of the trip, 10 us return to 1.98 V after a fall from 1.8 V to 0 V in 0.2 us and 10 us at 0 V | at most 150 mV | 0.013 mV | 0.013 mV | 0.014 mV | core extracted | met |
| vsel_slope | move of vsel per volt of VDD between 1.62 V and 1.98 V, chain settled, code 8 | at most 10 mV/V | 8.56 mV/V | 8.07 mV/V | 12.07 mV/V | core extracted | not met at ff_hot |
| fall_trip | RSTN's falling level against the trip, falls from 1.8 / 1.98 V at 1 and 0.1 mV/us, past the brown-out allowance | at most 25 mV | 8.0 mV | 59.5 mV | -2.1 mV | core extracted | not met at ss_cold |
| trip_settled | move of the chosen code's trip when the settling hold before its window grows ten times, at 0 / 27 / 70 C | at most 1 mV | 0.01 / 0.00 / 0.00 mV | 0.79 / 0.01 / 0.00 mV | 0.00 / 0.00 / 0.00 mV | core extracted | met |
| code_change_pulses | RSTN pulses as the code steps from 0 to 15 with VDD held at 1.62 V | 0 | 0 | 0 | 0 | core extracted | met |
| vref_fall_drop | drop of vref 50 us after a fall from 1.98 V to 1.5 V at 0.1 V/us | at most 3 mV | 0.73 mV | 0.05 mV | 2.52 mV | layout | met |
| tap_start | largest tap error 100 us after the ladder's top is driven up, against its DC level | at most 1 mV | 6.77 mV | 4.10 mV | 1.03 mV | layout | not met |
| copy_supply | largest change of a column's output between VDD = 1.62 V and 1.98 V | -1 to 1 mV | 1.95 mV | 1.83 mV | 2.69 mV | layout | not met |
| model_agreement | largest difference of the model's trip from the whole circuit's at codes 1, 5, 10 and 14 | at most 10 mV | 1.83 mV | 2.96 mV | 1.11 mV | model against core extracted | met |
| logic_bench | failed checks of the self-checking bench around the model and the decoder | 0 | 0 | | | model and decoder source | met |
| logic_reset | unknown outputs in the Icarus power-up and reset test | 0 | 0 | | | model and decoder source | met |
| flow_setup_slack | worst setup slack of the routed decoder at ss_n40C_1v60, 5% derate | at least 0 ns | 2.357 ns | | | routed decoder | met |
| flow_hold_slack | worst hold slack of the routed decoder at ff_n40C_1v95, 5% derate | at least 0 ns | 0.252 ns | | | routed decoder | met |
| flow_violations | routing, antenna and KLayout DRC violations of the routed decoder | 0 | 0 | | | routed decoder | met |

The specification names schematic transistors for untrimmed_in_range. With the reference, the
ladder and the duplicator from their schematics too (`signoff sim signoff/dewtrip.toml range
--schematic` at each corner, on d5cf7c4), the row reads 162.0 / 183.9 mV at tt, 125.3 / 107.1 mV
at ss_cold and 97.1 / 120.8 mV at ff_hot, at 0 C / 70 C.

The plots in this datasheet are drawn from the same CI run as the table.

### Rows not met

The stretch rows gate nothing. Every other row that is not met stands in signoff/pending with
its reason, and no release is cut while one does.

| row | reason |
|---|---|
| function, release_delay at ss_cold | The release waits for the settled flag, because every node of the tap chain slews on 1 to 23 pA and its own junctions inject ten times that while the rail rises. A hundredfold faster chain would draw far more than 20 nA at tt. Out of reach, with the attempts recorded in doc/notes.md. |
| release_delay at tt | The comparator takes 17 us to answer on the 1 ms ramp, and vsel sits about 5 mV high while the rail rises. The divider's wide diodes add gate capacitance below vdiv that grows at low bias, so vdiv runs up to 5% under VDD/5 on the ramp below 1.6 V. Of four recorded attempts on the comparator, the faster ones pulse RSTN on the 10 us ramp at ff_hot. |
| code_range at ss_cold | 39.3 mV short: the steps at ss and 0 C run 24.4 to 25.9 mV, about 0.86 of those at tt, because they follow the divider's gain. The reading that held the row out of reach together with step at tt, and its three attempts, were made on trips read before the chain settled (370.3 mV then), and are not yet redone. |
| step at ff_hot | Together with code_range it needs a trip ratio of ff_hot over tt of at most 1.071, and the reference gives 1.11 to 1.13. The divider's gain of 0.970 of 1/5 at ff adds 3%. Out of reach after three attempts, made on trips read before the tap chain settled. |
| tap_start | Nodes 75 to 82 have no capacitor pair and start low, and the units carry that to the taps within the row's 100 us at tt. The MIM capacitance moves with the corner while a tap's wiring, well and gate capacitance do not, and at ss_cold the follower gates lag. Three attempts, made on the earlier and slower units, are recorded in doc/notes.md. |
| copy_supply | Columns of l = 0.5 um move 3.3 mV per volt of rail, and vrefbuf carries two of them. Longer units miss release_delay at tt. |
| vsel_slope at ff_hot | The reference and the two copy columns give 12.6 mV/V at vrefbuf. Met in the chain's redesign, not yet attempted. At ss_cold the row holds with 7.54 mV/V. |
| fall_trip at ss_cold | On the fall from 1.98 V at 0.1 mV/us RSTN falls at 1.5532 V, 64.5 mV under the settled trip of 1.6178 V, past the brown-out allowance. The plan's review (CR4) ties this fall to the chain's slope against the held rails. Not yet attempted. |

## Supply current

At 1.8 V, 27 C and tt the monitor draws the current of the row supply_current, below the 20 nA
limit and above the 5 nA stretch bound. One probe a block (scratch, doc/notes.md) divides it as
follows.

| block | current at 1.8 V, tt |
|---|---|
| duplicator columns | 9.6 nA |
| the two comparators | 3.5 nA |
| bias | 1.4 nA |
| divider | 1.9 nA |
| reference | 0.3 nA |
| detector | 0.2 nA |

Leakage sets most of it, so the current grows steeply with temperature and process. It is specified
at tt alone, and no figure at ss_cold or ff_hot has been taken.

## Behavioural model

`model/dewtrip.sv` is a real-number SystemVerilog model of the monitor for chip-level simulation.
It is compiled with the decoder's source through `model/dewtrip.f` (timescale 1 ns / 1 ps), for
example `iverilog -g2012 -c model/dewtrip.f top.sv`, and reads its parameter file from `+params=PATH`
or from its string parameter PARAMS. It stops at time 0 on a missing, repeated, unknown or garbled
entry.

| port | type | description |
|---|---|---|
| vdd | input real | supply in volts |
| temp | input real | temperature in C |
| code0 to code3 | input logic | trim code |
| rstn | output logic | reset, active low, 0 from time 0 and never unknown |

The model compares vdiv, a fraction of VDD near VDD/5, with the selected tap's copy. With dT = T - 27 C and each coefficient
group a quadratic in dT, vsel = column_gain x ratio(k) x vrefbuf(T) + column(T) + lift(T) +
slope(T) (VDD - level) + bow(T) (VDD - level)^2, vdiv = divider(T) VDD, and the comparator decides
high once vdiv - vsel exceeds offset(T). Its decision reaches RSTN after delay_rise or delay_fall
and is dropped when it reverses sooner. RSTN also waits for the detector (detector_rise, with
hysteresis down to detector_fall) and for a settled flag that rises settle_27 exp((27 - T) /
settle_kelvin) after the detector, and falls with it.

`bench/model.tcl` writes the file of a corner from block runs at that corner's process at 0, 27 and
70 C: the tap chain (the monitor without its output stage) held at 1.4, 1.62 and 1.9 V after a 1 ms
ramp, and the comparator with its bias and output stage. Figures without a temperature law (tap
ratios, delays and detector levels) are those of the corner's own temperature, so the file is
exact at that temperature and follows the temperature laws elsewhere. `model/dewtrip_tt.params` is
the typical corner's file, taken from the model bench at tt (sim model at tt on d5cf7c4, equal to
the CI's tt run). The model's trip points agree with the whole circuit's within 1.83 mV at tt,
2.96 mV at ss_cold and 1.11 mV at ff_hot (clean-clone CI of d5cf7c4).

## Layout

The reference, the ladder and the duplicator are drawn in Magic by `layout/core.tcl` (`make
layout`, GDS in build/layout). Each is a leaf cell with its own sign-off configuration, and each
passes DRC in KLayout and Magic with no error and matches its schematic in netgen. Magic extracts no
n-well diode, so each cell has a schematic companion (dewtrip_reference_wells, dewtrip_ladder_wells,
dewtrip_duplicator_wells) that holds the diodes of its drawn wells. The other blocks are not drawn
yet.

| cell | size (um) | DRC (KLayout, Magic) | LVS |
|---|---|---|---|
| dewtrip_reference | 22.7 x 29.7 | 0, 0 | match |
| dewtrip_ladder | 535.4 x 51.7 | 0, 0 | match |
| dewtrip_duplicator | 124.1 x 33.5 | 0, 0 | match |

| cell | pins, in the order of the subcircuit | layers |
|---|---|---|
| dewtrip_reference | vdd, vss, vref | vdd and vss on metal1, vref on metal2, at the lower edge |
| dewtrip_ladder | vref, vrefbuf, vss, tap0 to tap15, n1 to n52, n69 to n82 | vref and the taps on metal2, vrefbuf on metal4, vss on metal3, the other nodes on metal1 for the well cell |
| dewtrip_duplicator | vdd, vss, vref, tap0 to tap15, vrefcopy, vrefbuf, dup0 to dup15 | vdd and vss on metal1 at the left edge, the inputs on metal2 and the outputs on metal3 at the lower edge |

In the reference the lvt source and diode rows stand in A B B A order about one centre line. The
ladder's units lie in one row with a dummy at each end, and the duplicator's columns stand side by
side with three dummy columns that shield neighbouring inputs.

![drawn core](core.png)

## Plots

The plots are drawn by `tclsh doc/plot.tcl FOLDER ...` with gnuplot, where each FOLDER is the
output of `signoff run signoff/dewtrip.toml` (build/signoff/dewtrip), the output of one or more
`signoff sim` runs, or a single run folder. The script takes the trim runs at 27 C, the drift runs,
the 1 ms ramps and the falls from 1.8 V to 1.5 V that it finds, and fails when a run lacks a
figure or a waveform that its plot needs. The plots here were drawn from these runs:

| plot | run |
|---|---|
| trim.png | trim at tt, ss_cold and ff_hot at 27 C, clean-clone CI of d5cf7c4 (build/signoff/dewtrip) |
| drift.png | drift at tt, ss_cold and ff_hot, the same run |
| ramp_tt.png, ramp_ss_cold.png, ramp_ff_hot.png | ramp with ramp_us = 1000 at each corner, the same run |
| fall_tt.png, fall_ss_cold.png, fall_ff_hot.png | fall at each corner, the same run |
