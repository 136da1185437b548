Design review
=============

The plan was read against the specification by reviewers who had no part in it, and each fault that
they could show was worked as a concrete case. Revision 2 of the plan carries the fixes DR1 to DR12.
A second reading of the plan found three more cases, SR1 to SR3. The first whole circuit's runs
gave FL1 to FL9, and a reading of revision 3 of the plan gave RV1 to RV5. A review of the corners
and the drawn core gave CR1 to CR7, a reading of revision 4 gave R4-1 to R4-4, a run of fast ramps
that stop below the trip gave FR1, the trip window over the corners gave TW1, and the settling of
the tap chain gave TS1 to TS3. The table keeps each case, the fix,
and the test or run that covers it with its result so far. Results come from the schematic, or from the
extracted layout where the reference, the ladder and the duplicator are drawn, and name their run: "sign-off" is ``signoff run signoff/dewtrip.toml``, a
bench name alone is ``signoff sim signoff/dewtrip.toml BENCH``, and "scratch" marks a plain ngspice
run outside the repository that the design notes describe.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - covered by, and result so far
   * - DR1
     - blocker
     - pfet_01v8 columns at zero VGS carry about 1e-19 A, far below junction leakage and the default
       gmin, so the copy follows leakage and RSTN is never released.
     - Columns in lvt devices, junction areas on every device, gmin 1e-15 in the configuration.
       The columns are now pfet_01v8_lvt (see SR3 and the notes).
     - function_typical: met, 1.897 V at tt (sign-off). Duplicator column bench: the default gmin moves the
       copy by 22 mV (first NMOS column) and by 180 mV (present PMOS column) at ss_cold.
   * - DR2
     - blocker
     - PMOS columns pull the bus down strongly but up only by leakage; a bus coupled to VDD either
       releases early on start-up or drops on a fall.
     - Held rails (one lvt diode below VDD with 1 pF) feed the reference, the columns and the
       decoder, so a fall does not reach the tap chain. The columns are PMOS again, because NMOS
       followers carried the rails' rise into the taps, and the settled flag waits for the slow rise
       from below.
     - brownout_delay and startup_glitch: brownout_delay 16.3 us at tt, startup_glitch 0.80 mV (10 us) and 0.41 mV (1 ms) at tt; both give no figure at ss_cold and ff_hot, where the searches find no best code (sign-off). vsel_coupling: 3.9 to 7.8% over the corners, open with three recorded attempts (sign-off, notes).
   * - DR3
     - blocker
     - A leakage ladder settles with N² Ru Cu / π², milliseconds at tt and far longer at ss_cold.
     - Ru Cu measured first (3.25 us at tt, 443 us at ss_cold for the first unit). MIM pairs on every
       tap and every third node below, driven from vrefbuf; the ladder hangs from vrefbuf.
     - Ladder unit bench (notes). startup_glitch at ss_cold: no figure, the search finds no best code at ss_cold (sign-off).
   * - DR4
     - blocker
     - At ss_cold vref barely moves during the 10 us ramp; lifting it by a capacitor breaks the
       release and the fall.
     - No capacitor lifts vref; its rail holds on a fall. vrefok holds RSTN low until the end of
       the chain has settled. release_delay at ss_cold is expected out of reach: vref has not
       settled 5 ms after the ramp at ss_cold.
     - Reference bench at three corners (notes). release_delay: 266 mV at tt, open; no figure at ss_cold (sign-off).
   * - DR5
     - major
     - The step row at ff_hot and untrimmed_in_range at both extremes need
       vref(ff_hot)/vref(ss_cold) at most 1.167.
     - The measured ratio is 1.55, far above the 1.20 that the plan expected, so both extremes
       fall outside the code range. First recorded attempt; the next is a divider or ladder foot
       that follows the lvt shift.
     - trim and range at every corner: untrimmed_in_range 171 mV at tt, no figure at ss_cold and ff_hot; step 32.4 mV at tt (sign-off).
   * - DR6
     - major
     - The lvt diode divider has a 15 us time constant at ss_cold.
     - A MIM divider in parallel (2.4 pF, sized also for the comparator's input charge).
     - Divider bench: +6.0 mV at 1.62 V rising at ss_cold on the five-diode version (notes).
       brownout_delay: 16.3 us at tt (sign-off).
   * - DR7
     - major
     - The copy offset follows the junction floor, about 115 mV of trip drift.
     - lvt columns carry well over their load's leakage; gmin 1e-15.
     - drift: no figure yet; at tt the search finds no trip at 0 C within its settling hold (sign-off).
   * - DR8
     - minor
     - The comparator needs a PMOS bias line; the duplicator has seventeen columns.
     - The bias block gives nbias and pbias; the duplicator copies vref twice (vrefcopy, vrefbuf)
       and the sixteen taps.
     - bias_startup and bias_running: 0.42 to 0.62 V and 0.36 to 0.79 nA, met at every corner (sign-off).
   * - DR9
     - minor
     - The locked rows imply 220 to 290 trip measurements, which could take hours at ss_cold.
     - Trip searches by bisection with a cached, predicted window; only the trim bench sweeps all
       codes; CI runs on eight cores.
     - CI wall time: see the README.
   * - DR10
     - minor
     - The detector must fire between the point where bias and comparator work and the lowest trip.
     - The detector's threshold is set by a MIM divider and a ratio stage, 1.18 to 1.28 V over the
       corners (detector bench, scratch).
     - Trim bench code 0 at every corner: 1.385 V at tt, above the detector (sign-off); no figure at ss_cold and ff_hot.
   * - DR11
     - minor
     - The comparator's power-up state was undefined.
     - A MIM capacitor holds cmp low, a pre-bias keeps the first stage from running ahead, and
       vrefok gates RSTN.
     - startup_glitch on the 10 us ramp: 0.80 mV at tt (sign-off).
   * - DR12
     - minor
     - The reference lies near 0.42 to 0.50 V, not 0.6 V.
     - Measured: 0.28 V at its flattest temperature coefficient, so the divider is VDD/6.
     - Reference bench (notes): 0.2810 V tt, 0.2262 V ss_cold, 0.3510 V ff_hot.
   * - SR1
     - blocker
     - vrefok certified vref, but the comparator uses vsel, which settles later; on a 10 us ramp to
       1.50 V and a hold, RSTN could pulse high below the trip point.
     - vrefok certifies the end of the chain: a slow copy of vref through a column on more load
       than a tap column carries must pass a low copy set 24 mV below. The first version failed
       this very case at tt (RSTN at 1.5 V for about 0.5 ms); see the notes.
     - hold_low, a row of the project's configuration, at every corner: 0.53 mV at tt; no figure at ss_cold and ff_hot (sign-off).
   * - SR2
     - major
     - A deep, fast sag to 0.9 V disables bias and comparator before they respond; gfok had only
       a leakage pull-down, so RSTN stayed high for about a millisecond.
     - The detector's sag path: a node holds the last supply peak, and a PMOS gated by VDD turns
       on hard once VDD falls about 0.6 V below it, pulling gfok low with neither bias nor leakage.
       The comparator's cmp is not held high by its capacitor: it falls below VDD/2 within 23 us
       on a sag to 0.5 V at ss_cold (comparator bench, scratch).
     - sag_delay, a row of the project's configuration, falls to 1.0 V and 0.5 V at every corner:
       5.4 us for both depths at tt; no figure at ss_cold and ff_hot (sign-off). Later 88.1 us at
       ss_cold on the fall from 1.8 V to 0.5 V, where the logic loses its drive with VDD; with the
       output stage's dropout clamp 11.1 and 7.4 us from 1.8 and 1.98 V (sim sag at ss_cold), met.
   * - SR3
     - major
     - The deep n-well of each NMOS follower, tied to VDD, couples VDD into its output, and the
       transistor models do not hold that junction.
     - The columns are PMOS, so no deep n-well is needed; each n-well carries the kit's ps2nw
       diode, and the tap chain's rails hold on a fall.
     - vsel_coupling, a row of the project's configuration (at most 2% of a 0.3 V fall):
       3.9 to 7.8% over the corners, open with three recorded attempts (sign-off, notes).
   * - FL1
     - blocker
     - The reference's corner ratio at 27 C was 1.59, so 1.62 V lay outside the code range at ss_cold and ff_hot.
     - 24 narrow units of two stacked lvt devices over a pfet_01v8 diode, all 3 x 1 um: ratio 1.236 (ff_hot over ss_cold) and 1.248 at 27 C in the sweep; ladder and divider set again from vref near 0.52 V.
     - trim at every corner: trimmed_trip 1.6206 V at tt and 1.6266 V at ss_cold (first sign-off of this chain), 1.6183 V at ff_hot with the core drawn (sim trim at ff_hot), each at 27 C; the README gives the last sign-off.
   * - FL2
     - blocker
     - At ss_cold vref, vrefbuf and the settled flag did not settle within the searches' 6 ms hold, so no static row gave a figure.
     - Holds set from the ladder's settling constant at each process and temperature (242 ms at ss and 0 C); vref precharged from above; settled flag fed from vref.
     - Every static row gives a figure at ss_cold once the coarse sweep starts above the detector's threshold at 0.1 V/ms and the windows double their stride until the side turns: untrimmed_in_range 55.7 mV, drift 96.6 mV, brownout_delay 15.8 us, hold_low 0.74 mV (sim at ss_cold); search tests in ``make test``.
   * - FL3
     - major
     - vsel lay about 25 mV above its level at the trip on the 1 ms ramp at tt, and the chain's slope was 0.045.
     - Stacked-source columns (3.3 mV per V of rail a column, 12.6 times their injection at tt); chain slope at vsel about 0.010 (scratch, VDD 1.4 and 1.85 V).
     - release_delay 111.2 mV at tt (sim ramp at tt, core extracted), open; a boosted comparator met it at 98.4 mV but pulsed RSTN at ff_hot on the 10 us ramp and was not kept (notes); copy_supply of the drawn duplicator missed at 1.79 to 2.68 mV and recorded.
   * - FL4
     - major
     - The selector was sixteen NMOS switches.
     - Sixteen transmission gates, PMOS wells on their own held rail, decoder with both polarities and an enable from VDD.
     - selector_block at three corners (scratch and sim); function (sign-off).
   * - FL5
     - major
     - The detector was a ratio stage, not the stacked-PMOS detector.
     - pfet_01v8_hvt over zero-VGS pfet_01v8_lvt, hvt diode above, latch, sag path, buffer.
     - detector_block: threshold 1.10 / 1.18 / 1.17 V at tt / ss_cold / ff_hot; gfok does not fall at ff_hot on a drop to 1.0 V (notes); sag rows (sign-off).
   * - FL6
     - major
     - code_range at tt and step at ff_hot need a trip ff/tt ratio of 1.071, far below any geometry.
     - None within the limits: range placed for the other rows.
     - step at ff_hot 31.4 mV, recorded out of reach with three attempts (notes).
   * - FL7
     - major
     - Steps at tt ran from 32.4 to 22.5 mV.
     - Every ladder node paired, units in their own wells, follower load recounted in the pair ratios.
     - step 28.4 mV and monotonic 27.5 mV at tt, code_range 423 mV (sim trim at tt).
   * - FL8
     - major
     - vsel moved 4.4 to 7.8% of a supply fall through the comparator's input charge; falls from 1.98 V were not run.
     - No fix yet; falls from 1.8 and 1.98 V now run.
     - vsel_coupling and sag_delay at both levels (sign-off); vsel_coupling stays open.
   * - FL9
     - minor
     - Failed searches printed unsubstituted text.
     - signoff shows the Tcl trace of a failed command; the messages themselves carry their values.
     - tests trip-message-values and trip-no-fall-message (make test).
   * - RV1
     - blocker
     - The plan used a settling constant where the slew time applies; a tap column's junctions inject eight times its current at ss_cold.
     - Budget by slew, settling and injection; the timeline is in the notes.
     - release_delay and function at ss_cold, out of reach (sign-off); timeline in the notes.
   * - RV2
     - blocker
     - A long reference top carries 43 pA against 31 fF of junction on vref.
     - Narrow units: 330 pA against about 36 fF of rail-coupled junction at tt, and vref precharged from above.
     - vref_fall_drop 0.72 / 0.05 / 2.52 mV at tt / ss_cold / ff_hot on the extracted layout, met (signoff run signoff/dewtrip_reference.toml, SIGNOFF PASS).
   * - RV3
     - blocker
     - The ladder cannot settle by itself; the pairs left 7 mV at tap 8.
     - Pairs on every node, follower load recounted; the vrefbuf column slews about 4 pF within 0.4 ms at tt.
     - With the ladder's nodes as ports for their well diodes, tap_start reads 1.08 / 3.84 / 4.56 mV extracted (signoff run signoff/dewtrip_ladder.toml), open; with the diodes cut off the taps had started 3.4 to 8.7 mV high at tt (scratch whole circuit).
   * - RV4
     - major
     - The whole trip's ratio ff/ss needs 1.274 for untrimmed_in_range with 30 mV steps.
     - Reference with ratio 1.236; range centred between the extremes.
     - untrimmed_in_range 55.7 mV at ss_cold and -5.7 mV at ff_hot (sim range, core extracted), 139.8 mV at tt and 43.8 to 246.1 mV on the 30 samples (first sign-off of this chain); the 1.5% was not found. With the first tap moved from node 54 to node 53 the row reads 180.2 / 15.6 / 19.5 mV at tt / ss_cold / ff_hot and 97.4 to 176.0 mV on the 30 samples (clean-clone CI of 7add33c), met.
   * - RV5
     - blocker
     - After a dropout the selector's wells, the code pins and the settled flag released RSTN near 1.3 V.
     - PMOS wells on a held rail, decoder enable from VDD, slow copy emptied while VDD is gone, precharge restarted by the timer's reset.
     - own row dropout_low: met after the drop to 0.5 V at ss_cold and at tt and ff_hot; 401.9 mV at ss_cold on the ramp back after 200 us at 0 V (sim dropout at ss_cold), until the output stage got a clamp fed from the last supply peak: 0.005 mV after the drop to 0 V and 0.006 mV after the drop to 0.5 V at ss_cold (sim dropout at ss_cold), met.
   * - CR1
     - blocker
     - Benches shared the chosen code through build/search, and CI ran sixteen benches on eight
       cores; the trim and ramp searches at ss_cold passed signoff's time-out.
     - Each bench runs the tester's search itself (one power-up to 1.62 V, the code pins stepped
       through 10 kOhm, RSTN read after each code) and sweeps only the pair; ``signoff run -j``
       takes the core count.
     - .ci/run on a clean clone of 811540c: exit 0 in 4381 s with eight benches at once, dewtrip,
       dewtrip_duplicator and dewtrip_ladder SIGNOFF OPEN, dewtrip_reference SIGNOFF PASS. Longest
       command bench runs at ss_cold in that run: trim at 27 C 796 s, model 744 s, trim at 0 C
       679 s, hold 599 s, ramp 558 s; every other under 510 s.
   * - CR2
     - major
     - ``make tt`` failed on a fresh clone, because the layout it simulates is built by ``make layout``.
     - ``make tt`` draws the layout first, and .ci/run runs it before the tests and the sign-off.
     - .ci/run on a clean clone of 811540c: ``make tt`` drew the core and gave release_v 1.7466 V
       at tt before the tests and the sign-off.
   * - CR3
     - major
     - The trip's drift (63.5, 91.1 and 29.8 mV) is left to the leaks, and a flat trip does not fit
       the trim window.
     - The trip's temperature law is designed in the chain's redesign, on the figures of this
       measurement.
     - drift and untrimmed_in_range at every corner: drift 19.7, 16.6 and 23.9 mV at tt, ss_cold and
       ff_hot (clean-clone CI of d5cf7c4), met; untrimmed_in_range met (R4-1).
   * - CR4
     - major
     - The tap chain's supply slope breaks rule 5, so the falling trip depends on the fall's rate.
     - Own rows vsel_slope (rule 5) and fall_trip (falls from 1.98 V and 1.8 V at 1 and 0.1 mV/us).
       The slope is met in the chain's redesign.
     - vsel_slope 10.18, 116.3 and 12.06 mV/V at tt, ss_cold and ff_hot (sim supply_slope), open.
       fall_trip: every fall at tt and ff_hot and from 1.8 V at ss_cold met (worst 4.4 mV); from
       1.98 V at ss_cold 50.7 mV at 1 mV/us and 95.5 mV at 0.1 mV/us (clean-clone CI), open.
   * - CR5
     - minor
     - The notes gave the function bench's falling level as 1.522 V, while the chain gave 1.602 V.
     - Figures rerun or marked with the circuit that gave them.
     - make tt: fall_v 1.6013 V at tt, 36 mV under code 8's trip; the notes mark 1.522 V as the
       first circuit of revision 3.
   * - CR6
     - minor
     - At ss_cold the release waits 60 to 70 ms after power-up, whatever the ramp.
     - The power-up reset time at each corner is in the datasheet; a chain that runs faster while
       RSTN is low is later work.
     - Datasheet start-up table: 0.869, 60.5 and 0.818 ms at tt, ss_cold and ff_hot (sim ramp).
       function and release_delay at ss_cold stay open.
   * - CR7
     - minor
     - layout/core.tcl defined its drawing helpers three times.
     - One set of rectangle, via, tap and pin helpers for the three cells.
     - make layout: the three GDS files equal the earlier ones shape for shape (KLayout XOR, 0
       differences); DRC and LVS pass for the three cells (signoff run --only drc,lvs).
   * - R4-1
     - major
     - The trim window is narrower than first written: about 9 to 12 mV at each end, and no
       coefficient added alike at every corner fixes both drift and range.
     - The corner ratio first, then the drift gap between ss_cold and ff_hot, then one
       coefficient, in the chain's redesign.
     - range at ss_cold and ff_hot and drift at the three corners on one netlist: untrimmed_in_range
       179.3, 18.3 and 19.5 mV and drift 58.5, 94.6 and 30.1 mV at tt, ss_cold and ff_hot
       (clean-clone CI); the law itself is not yet designed.
   * - R4-2
     - major
     - At ss_cold the same tap read 1.6355 V in range and 1.6685 V in drift: the trip moved with the
       window's place.
     - Windows of fixed height (30 mV each way), centred on the tester's level for the pair and
       read again about the trip until centred within 3 mV, or within 1 mV of the fixed point once
       the slope is known (notes, Trip measurement).
     - make window-check: range and drift at ss_cold with every window 20 mV higher agree within
       0.10 to 1.56 mV (notes). make trim-check: the tester's code equals the sixteen-code trim at 27 C at every corner, code 7
       (1.6094 V) at tt, code 15 (1.6161 V) at ss_cold and code 1 (1.6244 V) at ff_hot.
   * - R4-3
     - minor
     - At ff_hot every code could read low at 1.62 V and the search would find no pair.
     - Every code low gives codes 0 and 1, every code high codes 14 and 15.
     - search tests best-all-low and best-all-high (make test); the tester at ss and 27 C reads
       every code high and takes codes 14 and 15 (sim trim at ss_cold, 27 C).
   * - R4-4
     - minor
     - A rail that follows slow falls and holds on fast ones does not fit the budget.
     - Rule 5's slope is met instead, with its 18 mV at ss_cold budgeted in fall_trip.
     - fall_trip at ss_cold from 1.98 V: 50.7 mV at 1 mV/us and 95.5 mV at 0.1 mV/us (clean-clone
       CI), open until rule 5 is met; brownout_delay 19.6 us at ss_cold, met; supply_current
       15.96 nA at tt, met.
   * - FR1
     - major
     - At ff_hot a 10 us ramp stopping 50 mV under the trip, or a 10 us return, pulsed RSTN.
     - A bias timer, held while the bias starts, extends the precharge, whose stop gates RSTN.
     - hold_under_trip at most 0.63 mV, fast_return_low at most 0.014 mV (sim, every corner).
   * - TW1
     - major
     - The window followed the reference, missing 1.62 V at ff, 0 C and ss, 70 C.
     - Narrow over wide divider diodes add a process offset. Selector pmos are lvt, its bus 0.32 pF.
     - 101 to 186 mV in sim range.
   * - TS1
     - major
     - Trips were read after holds of 2 to 242 ms, while the taps settle for up to a minute.
     - Holds from settling times tabled per process at 0, 27 and 70 C.
     - trip_settled: at most 0.79 mV (clean-clone CI of d5cf7c4).
   * - TS2
     - major
     - On the settled holds the hold bench stepped on 24 ms through the start-up at ss_cold and showed
       RSTN pulses there, and each bench at ss_cold spent 17 minutes on a window whose foot the trip
       fell through during the hold; CI took 7822 s.
     - Start-up corners 250 us apart through the first 0.3 s after a power-up, where a run steps on
       more than 150 us; away from 27 C the first window comes from the tester at that temperature.
     - hold_under_trip at most 0.61 mV at every corner; .ci/run on a clean clone of d5cf7c4: exit 0
       in 5751 s.
   * - TS3
     - major
     - At ss and 0 C ladder units carried 47 fA; 1e-15 S a node pulled the taps 7% low.
     - 3 x 0.35 um units, 30 times the current.
     - brownout_delay at ss_cold: 68.7 us before, 19.6 us after (CI of d5cf7c4).
