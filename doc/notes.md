# Design notes

Figures come from the schematic (kit models with junction areas on every device, the kit's well
diodes, gmin 1e-15 and estimated wire loads), and from "Drawn core" on with the reference, the
ladder and the duplicator extracted from their layout. Each figure names its run, and a figure of an
earlier circuit says which one it was.
`signoff sim signoff/dewtrip.toml BENCH --corner C` is written as "sim BENCH at C". Runs marked
"scratch" were plain ngspice decks on the same kit model set, outside the repository, and are
named by what they did.

## The trip chain after the corners were opened

The first whole circuit worked at tt only. The chain was rebuilt from the reference down, and each
step below was driven by a scratch run that failed. The first circuit's tables and failures follow
in the section "The first circuit"; where they disagree with this section, this one holds. The
sections from "Reference" to "Start-up timeline" give the chain on its schematic before the core
was drawn; "Trip measurement", "Supply slope of the chain" and "Falling trip" were run on the drawn
core, and where they differ from an earlier figure they hold.

### Reference

A sweep of 80 geometries (scratch, each cell on its own rail, 250 ms transients at tt, ss and ff
and at 0, 27 and 70 C, rail stepped 1.25, 1.45 and 1.65 V) found that narrow units hold the corner
ratio best and that two zero-VGS devices in series cut the line sensitivity threefold, because the
upper device keeps the lower one's VDS at a few UT.

| unit: top upper, top lower, diode (W x L um) | vref tt | ff_hot / ss_cold | ff / ss at 27 C | pp 0-70 C tt / ss / ff (mV) | mV per V of rail tt / ss / ff | pA a unit tt / ss 0 C |
|---|---|---|---|---|---|---|
| 3x1, 3x1, 3x1 (chosen, 24 units) | 0.520 V | 1.236 | 1.248 | 6.5 / 8.1 / 3.2 | 4.4 / 4.0 / 5.8 | 13 / 0.15 |
| 4x1, 2x1, 3x1 | 0.508 V | 1.277 | 1.275 | 0.4 / 2.1 / 2.7 | 4.4 / 3.9 / 6.6 | 9.1 / 0.08 |
| 12 um fingers, 6 + 6 over 6 | 0.511 V | 1.305 | 1.308 | 1.8 / 1.9 / 1.6 | 5.1 / - / 6.2 | 82 for all |
| one 2x1 top over 1x1 x 2 | 0.510 V | 1.283 | 1.291 | 4.5 / 6.2 / 1.1 | 12.6 / 11.4 / 16.1 | 27.6 / 0.29 |
| 0.42x0.35 x 2 over 1x1 x 2 | 0.670 V | 1.466 | 1.467 | 18 / 9 / 5 | 44 / 26 / 64 | 1712 / 6.1 |

The chosen cell gives 0.5213 V at tt, 0.4683 V at ss_cold and 0.5785 V at ff_hot on 330, 3.9 and
27 000 pA, and drops 0.05 to 2.5 mV on the block's fall row (`signoff run
signoff/dewtrip_reference.toml`). Its own capacitance, mostly the diodes' gates to their well on
vref, is about 0.7 pF, so vref slews 0.5 V in about 1 ms at tt and 90 ms at ss_cold whatever the
width, because current and capacitance scale together.

### Duplicator columns

A column is a zero-VGS source of two pfet_01v8_lvt in series (upper W x L, lower 5 x 0.35 um) over
a follower that matches the upper device. Scratch sweep, input 0.5 V through 100 kOhm, rail stepped
1.25 to 1.65 V, injection measured with the output held while the rail rises at 2 V/ms:

| upper device | offset tt | mV per V of rail tt / ss / ff | pA a unit tt / ss / ff | injection tt | current / injection tt |
|---|---|---|---|---|---|
| 10 x 0.5 (chosen) | -23.6 mV | 3.3 / 3.1 / 4.3 | 96 / 0.48 / 16600 | 7.7 pA | 12.6 |
| 10 x 0.75 | -13.2 mV | 1.8 / 1.9 / 2.1 | 33 / 0.20 / 5100 | 5.1 pA | 6.4 |
| 10 x 1 | -8.1 mV | 1.2 / 1.4 / 1.3 | 21 / 0.14 / 3000 | 4.8 pA | 4.3 |
| one 10 x 1 source, no stack | +6.9 mV | 13.9 / 13.2 / 15.9 | 32 / 0.22 / 4300 | - | - |

With l = 1 um units the copies would stay inside the duplicator block's row (copy_supply, 1 mV),
but on the 1 ms ramp at tt the rail's injection held vsel about 25 mV above its level at the trip
point (scratch whole circuit), about 125 mV of late release. Every column therefore uses
10 x 0.5 um units: 12 for vrefcopy, 48 for vrefbuf, two a tap. copy_supply is then missed (below).
A column's output moves 0.95 mV per mV of its input, because the follower's own DIBL grows with
its output; the gain is the same for every tap, so the steps stay even.

### Ladder

- 83 units of pfet_01v8_lvt 3 x 0.35 um, taps on nodes 53 to 68, every unit in its own n-well on its
  upper node, every node with a MIM pair in its ratio. The units were 1 x 0.5 um until the taps were
  found to fall under their ratio at ss and 0 C (The taps fell under their ratio at ss and 0 C,
  below). The first revision kept the units above the
  taps in one well on vref, and their body bias put the taps' DC ratio 8% below the pairs' (tap 8
  at 0.672 against 0.728, scratch .op).
- Nodes left to their wells between pairs lagged at start-up and pulled on the taps for the
  ladder's whole settling time (tap 8 from +1.6% to -0.6% of its ratio over 20 ms at tt, scratch).
  Every node now has a pair (60 fF, taps 150 fF, the last eight below vrefbuf none because their
  lower capacitor would fall below the kit's minimum); the vrefbuf load is 3.62 pF.
- A ten times wider unit (settling in about 6 ms at tt) made its well a fifth of the pair, and the
  taps started 3% low. The 1 x 0.5 um unit was kept then. The present 3 x 0.35 um unit's well of
  8 um2 is counted in each pair by the generator, and the ladder settles with a constant of about
  2 ms at tt and 0.17 s at ss_cold, while the pairs carry the taps.
- The follower gates were first counted as 5 fF to VSS in the pair ratios. Most of their charge
  sees the column output, which follows the tap, so the taps started 1 to 2% high. With 2 fF the
  taps sit within 0.3 mV of their DC at tt 12 ms after power-up, within 0.7 mV at ss_cold after
  300 ms and within 0.1 mV at ff_hot (scratch whole circuit, codes 0, 7 and 15).
- With the taps on their DC the steps at tt run 27.5 to 28.4 mV (sim trim at tt), where the first
  circuit's ran 22.5 to 32.4 mV.
- The first tap moved from node 54 to node 53, one step down for every code. With node 54, code 1
  tripped 12.1 mV above 1.62 V at ff_hot (untrimmed_in_range -12.1 mV, with 152.1 mV at tt and
  45.1 mV at ss_cold). With node 53 the row reads 180.2 mV at tt, 15.4 mV at ss_cold and 19.4 mV
  at ff_hot (sim range at each corner, core extracted). Code 1 trips at 1.4398, 1.3033 and 1.6005 V
  and code 14 at 1.8088, 1.6355 and 2.0095 V, so code 14 at ss_cold now holds the least margin.
  At tt the steps run 27.98 to 28.83 mV, the code range is 426.0 mV and code 7 trims to 1.6093 V
  (sim trim at tt, core extracted). On 30 mismatch samples at tt the margin runs 97.4 to 176.0 mV
  (sim range at tt with 30 samples), against 71.3 to 209.1 mV with node 54 in the clean-clone CI.
  At ff_hot the steps run 31.38 to 31.59 mV, the code range is 472.0 mV and the trim at 27 C
  gives 1.6238 V (sim trim at ff_hot). Trim at ss_cold was not rerun.
  The ramp bench now chooses code 7 at tt and code 1 at ff_hot. release_delay reads 112.0 mV at tt
  and 18.9 mV at ff_hot, and startup_glitch 6.99 / 0.31 mV at tt and 0.56 / 0.21 mV at ff_hot on
  the 10 us / 1 ms ramps (sim ramp at tt and ff_hot). With node 54 the 10 us ramp at tt gave
  1.24 mV. hold_low reads 20.4 mV at tt and 0.48 mV at ff_hot (sim hold), against 17.7 and
  0.48 mV with node 54. The other whole-circuit benches and every bench at ss_cold other than range
  were not rerun.

### Precharge and the settled flag

At ss_cold vref rises on 3.6 pA over about 90 ms. A copy of vref, however slow, follows a vref
that rises that slowly, so the settled flag (slow copy passing low copy) rose with vsel 0.17 V below
its level, and RSTN went high with VDD held at 1.1 V and at 1.5 V, below every trip point (scratch
whole circuit, ss_cold). Attempts:

1. A slow copy of eight followers against a low copy of sixteen, and larger capacitors: RSTN still
   rose 3 to 13 ms into a hold at 1.1 V at ss_cold.
2. Both copies fed from vref instead of vrefcopy: the copies no longer saw vrefcopy's overshoot,
   but still followed the slowly rising vref.
3. vref, vrefcopy, vrefbuf and every dup output lifted to the held rails while gfok is low: when
   the precharge ended, vrefbuf fell by 1 V and its 48 follower gates kicked vrefcopy, and then
   vrefbuf, 0.3 V below their levels, from where they rose again on pA at ss_cold.
4. Kept: only vref is lifted (a narrow lvt device from its rail), vsel is tied to vrefbuf, and
   both are released once gfok is high and a timer has run out. The timer is a zero-VGS lvt leaker
   on a MIM, about 0.6 ms at tt and tens of ms at ss_cold, reset through the leaker whenever VDD
   falls below it. vref and vsel then settle from above, where the diode and the followers pull
   hard, and the trip point stays high meanwhile. vrefcopy and vrefbuf rise from below on their
   sources, and the settled flag, both copies fed from vref on column units with equal MIM loads,
   waits for them.

With this, RSTN stayed below 1 mV with VDD held at 1.1 V and at 1.5 V for 150 to 300 ms at ss_cold
and at tt (scratch whole circuit), and on the 1 ms ramp at tt RSTN rose at about 0.87 ms.
On the 10 us ramp at tt the rail's fast rise then lifted the slow copy above the low one for about
3 us while vsel still lay below vdiv, and RSTN pulsed to 850 mV (sign-off, ramp at tt). The
precharge's stop signal is now a fourth input of the output's NAND, so RSTN stays low while the
precharge runs whatever the two copies do. An earlier fix held the low copy at the columns' rail
instead, and its fall of about 0.8 V when the precharge let go pulled vref under its level (Failures
and fixes, RSTN rose after a fast ramp).

The leakage timer lasts only a few us at ff_hot, and there the precharge and the flag let go while
the comparator was not yet valid. After a fast ramp the bias stays in its start-up overdrive until
its start node, lifted by its capacitor, has been discharged through xn5, some 20 us after VDD stops,
and then settles for about 100 us. The comparators' tails follow it (Failures and fixes, RSTN rose
after a fast ramp). A second timer, one bias unit into a 10 x 10 um MIM, is held empty while the
bias's start node is high, and the precharge, and with it RSTN, is held until gfok is high and both
timers have run out. After a 10 us ramp at ff_hot it runs out about 18 us after the start-up ends (scratch, code 1, ramp
to 1.5505 V). On the 1 ms ramp the start-up ends near VDD = 0.6 V, and the bias timer runs out long
before gfok rises: at tt the start node falls at 296 us, the bias timer crosses VDD/2 at 378 us,
the leakage timer at 404 us and gfok rises at 555 us (scratch, code 7), so the release does not move.

### Held rails

- The charging device's n-well sat on VDD, so a dropout forward-biased its drain and drained the
  rail (a bare rail fell to 0.29 V after 200 us at 0 V; selector bench, scratch). The well now
  sits on the rail.
- A 16 x 16 um MIM is 0.52 pF, not the 1 pF that the first cell's comment gave, and the columns'
  3 nA drooped their rail 350 mV within 50 us of a supply fall, which pulled vrefcopy down 39 mV
  (reference block bench at tt). Each cell now holds 1.6 pF, and the columns' rail has three cells.
- The decoder draws through-current while VDD passes mid-rail on its inputs, so it has a third rail
  of its own (vlogic), which keeps that charge off the reference's rail.
- At pA loads a rail sits within a few mV of VDD, not one diode below it.

### Supply current

At 1.8 V and tt the monitor draws 15.96 nA (sim idd at tt, core extracted): columns 9.6 nA, bias 1.4 nA, the two
comparators 3.5 nA, divider 0.9 nA, reference 0.3 nA, detector 0.2 nA (scratch, one probe a
block). The five-diode divider with the first circuit's 6 x 10 um diodes drew 6.2 nA, because each
diode sees 0.36 V instead of 0.30 V; its diodes are now 1 x 20 um.

### Start-up timeline

Per node at each corner: capacitance, current, injection from the rail at 2 V/ms, slew time over
the node's swing and settling constant C n UT / I (n = 1.3). Capacitances are estimates from the
device sizes and the injection runs (scratch, rails ramped at 2 V/ms with the node held); the
times were compared with the saved nodes of the scratch whole-circuit runs named above.

| node | C | swing | tt: I, injection, slew, tau | ss_cold: I, injection, slew, tau | ff_hot: I, tau |
|---|---|---|---|---|---|
| vref | 0.7 pF | 0.52 V | 330 pA, 73 pA, 1.1 ms, 70 us | 3.9 pA, 63 pA, 93 ms, 5.8 ms | 27 nA, 0.9 us |
| vrefcopy | 0.3 pF | 0.50 V | 1.2 nA, 90 pA, 0.13 ms, 8 us | 5.8 pA, 80 pA, 26 ms, 1.7 ms | 0.2 uA, 0.05 us |
| vrefbuf | 4 pF | 0.48 V | 4.6 nA, 0.37 nA, 0.42 ms, 30 us | 23 pA, 0.33 nA, 83 ms, 6 ms | 0.8 uA, 0.2 us |
| vsel with its dup | 0.16 pF | 0.35 V | 190 pA, 15 pA, 0.3 ms, 30 us | 1.0 pA, 14 pA, 56 ms, 5 ms | 33 nA, 0.2 us |
| slow copy | 0.11 pF | 0.45 V | 96 pA, 8 pA, 0.5 ms, 40 us | 0.5 pA, 7 pA, 100 ms, 8 ms | 17 nA, 0.2 us |
| bias timer (settle) | 0.21 pF | 0 V to VDD/2 | 0.46 nA, 4 pA, 0.37 ms, 15 us | 0.37 nA, 4 pA, 0.45 ms, 17 us | 0.79 nA, 10 us |

The bias timer is fed by one bias unit, not by leakage, and its own junctions (the feeding device's
drain, about 2 fF) inject about a hundredth of its current while the rail rises. Its slew at ff_hot
is 0.21 ms at the settled current (injection 5 pA), but after a fast ramp it runs out sooner, because
the bias current stays several times its settled value for tens of us: 18 us after the start-up
ended at ff_hot, and 81 us on the 1 ms ramp at tt, where VDD/2 was 0.38 V (scratch runs with the
node saved, named under Precharge and the settled flag).

At ss_cold every node's own junctions inject ten times its current while the rail rises, so
nothing settles during the ramp there. vref is lifted instead, and the rest waits for the settled
flag, which rose 60 to 70 ms after power-up (scratch, ramps of 1 ms and 10 us). That is the release
at ss_cold, out of reach within 20 nA at tt (release_delay and function at ss_cold).

### Trip measurement

A trip point is the mean of the rising and falling crossings of RSTN through VDD/2 on a sweep at
0.1 mV/us in a window 30 mV either side of a centre. The run ramps to the window's foot in 1 ms and
holds there for twice the tap chain's settling time at its process and temperature, sweeps up,
waits 50 us and sweeps down to 30 mV under the foot. The settling times are a table at 0, 27 and
70 C for each process, exponential in temperature between and beyond those points (Trip points were
read before the tap chain settled, under Failures and fixes), which makes these holds:

| process | 0 C | 27 C | 70 C |
|---|---|---|---|
| tt | 1.2 s | 0.2 s | 20 ms |
| ss | 60 s | 4 s | 0.3 s |
| ff | 0.1 s | 20 ms | 6 ms |

The sweep has PWL corners every 40 us (4 mV), on which ngspice steps; the rest of the run steps on
a 150th of its length. Every bench finds the code and the trips it needs itself, in its own run
folder, and keeps nothing for another bench. The bench settle reads the chosen code's trip again
after a hold ten times as long, in the window in which it was taken and on the same longest step,
and the own row trip_settled takes the difference at each corner and at 0, 27 and 70 C.

- Settings, from code 8 at ss_cold and 0 C in a window from 1.44 to 1.52 V (scratch sweeps through
  a probe bench, four runs at once): corners every 5 us with 1000 steps in the hold gave 1.48214 V
  in 88 s, corners every 10 us 1.48214 V in 53 s, and 250 steps in the hold 0.4 mV more (1.48254 V)
  in 41 s (150 steps: 0.2 mV more again and 10% quicker, code 8 in the present windows). Corners
  every 20 us gave the same as every 10 us within 0.005 mV in 39 s. ngspice takes
  about ten steps after each corner, so the count of corners, not their spacing, sets the run time.
  In the present 30 mV windows (1.4522 to 1.5122 V, same code and corner), corners every 20, 40 and
  80 us read 1.47761, 1.47762 and 1.47769 V in 43, 38 and 35 s.
- The falling crossing lies 14 to 18 mV under the rising one at tt (sim trim at tt, every code) and
  about 9 mV at ss_cold and 0 C (code 8, scratch), so 30 mV under the foot reaches it even when
  the rising crossing lies at the window's foot.

#### The tester's search

The code is chosen as a tester would choose it. One run ramps VDD to 1.62 V and holds it for the
settling hold, then the code pins, driven through 10 kOhm from 1.62 V, step from code 0 to code 15.
Each code is held for four of vsel's settling constants at the run's process and temperature (35 us
at tt, 0.45 ms at ss and 3 us at ff, at 27 C, growing e times every 18 K towards 0 C) and at least 200 us,
and RSTN is read at its end. The first code that reads low and the one under it are the pair around
1.62 V; where every code reads low the pair is codes 0 and 1, and where every code reads high it is
codes 14 and 15. Only the pair is swept, in windows centred on 1.62 V, and a code further out only
while the pair does not bracket 1.62 V. The first reading of each decides, and only the chosen code
is read again about its own trip (A trip that does not depend on the window, below). Every bench
that needs the chosen code runs this search; a bench at another temperature then runs the tester at
its own temperature and sweeps the chosen code first in the window that those reads give, half a
typical step per code from the first code that reads low (The searches away from 27 C waited on a
window's foot, under Failures and fixes). The trim bench starts from the same reads, with
the pair's first windows half a typical step either side of 1.62 V, and works outwards.

- vsel after a code step settled within 0.3 mV in about 100 us at tt, 0.3 to 1.2 ms at ss and
  8 us at ff, all at 27 C (tester runs with vsel, vdiv and cmp saved, twenty settling constants a
  code). The comparator answered in 15 us at tt with 4.4 mV of overdrive at vsel, and in 74 us at
  ff with vsel equal to vdiv, which sets the 200 us floor.
- Reads at 27 C: 1111111100000000 at tt (pair 7 and 8), every code high at ss (pair 14 and 15),
  1000000000000000 at ff (pair 0 and 1).
- The tester's code against a sixteen-code trim at 27 C (`make trim-check` on the search of
  811540c, which also measures every code's trip and takes the nearest): code 7 both ways at tt
  (1.6094 V, 18 runs), code 15 at ss_cold (1.6161 V, 21 runs) and code 1 at ff_hot (1.6244 V, 20
  runs). The earlier settings gave the same codes (1.6093, 1.6157 and 1.6244 V). The tester's
  search alone takes the tester's run and two to four sweeps. The trim at tt on the same search gave 1.60934 V at code 7
  and steps of 27.96 to 28.93 mV, against 1.6093 V and 28.0 to 28.8 mV from the earlier search.
- Pulses: a code change that leaves RSTN high must not take it low, and every crossing more than
  the change needs counts as a pulse (tester_pulses, the row code_change_pulses). With 22 ms a code
  at ss and 27 C, the change from code 14 to 15 took RSTN low for 1 ms: vsel dipped 21 mV for under
  1 us as sel14 fell and sel15 rose, then overshot its final level by 0.6 mV, and code 15's trip lies
  only 6 mV under 1.62 V (vsel 1.6 mV over vdiv). With the tester's 1.8 ms a code the same change
  gave no pulse (trim at ss_cold, 27 C). The selector's charge injection is the cause; the search
  does not hide it, because a pulse is counted whatever the settle.

#### A trip that does not depend on the window

At ss and 0 C the trip moved with the window's place: code 8 in windows 40 mV either side of 1.46,
1.48 and 1.50 V read 1.48802, 1.48214 and 1.47623 V (rising 1.4934, 1.4865 and 1.4808 V, falling
1.4826, 1.4778 and 1.4716 V), and code 14 about 1.64 and 1.66 V read 1.64165 and 1.63856 V
(scratch sweeps). Both crossings fall as the window rises, about 0.3 mV per mV for code 8 and
0.15 mV per mV for code 14. The chain's nodes follow the swept rail through their junctions and
the held rails (rule 2 and the supply slope of rule 5), and at 0 C they cannot pull back within a
sweep of a few ms, so each crossing carries a lift that grows with the distance swept from the
window's end. The mean cancels the two lifts only in a window centred on the trip. At tt two
readings of one tap agree within 0.6 mV wherever the window lies.

The search therefore reads a trip again in a window centred on it, or on the point where the line
through its last two readings meets its own centre, until a reading lies within 3 mV of its
window's centre, or, once two readings have given that slope at the temperature, within 1 mV of the
fixed point. Code 8 at ss_cold from centres 1.46 and 1.50 V ended at 1.48236 and 1.48142 V, three
sweeps each and 0.94 mV apart (scratch, re-reading on the trip alone). The fixed point still
depends on the window's height, which is why the height is fixed: code 8 reads about 1.482 V in
windows 40 mV either side and 1.4776 V in windows 30 mV either side. The circuit's own cure is rule
5 and the selector's injection, in the chain's redesign.

With every window 20 mV higher (`make window-check`, DEWTRIP_CENTRE_SHIFT_MV=20), range and drift at
ss_cold read:

| figure | windows as in the sign-off | 20 mV higher | difference |
|---|---|---|---|
| code 1 at 0 C | 1.30172 V | 1.30246 V | 0.74 mV |
| code 14 at 0 C | 1.63833 V | 1.63857 V | 0.24 mV |
| code 15 at 0 C (drift) | 1.66353 V | 1.66364 V | 0.11 mV |
| code 15 at 27 C (drift) | 1.61609 V | 1.61453 V | 1.56 mV |
| code 15 at 70 C (drift) | 1.56893 V | 1.56903 V | 0.10 mV |

(`make window-check` on the search of 811540c; the first column equals the clean-clone CI's figures.)
On the earlier settings (corners every 20 us, 250 hold steps, every code of the pair read again) the
differences were 0.68, 1.12, 0.23, 1.55 and 0.04 mV. Every reading agrees within 2 mV. Before,
the same tap read 1.6355 V in range and 1.6685 V in drift.


### Supply slope of the chain

The bench supply_slope holds code 8 and powers up to 1.62 V, holds for four of the chain's settling
times (0.4 s at tt, 120 s at ss_cold, 12 ms at ff_hot, at least 10 ms), steps VDD to 1.98 V in 5 us,
holds for four settling times, steps back to 1.62 V and holds again. Until the settling times were
retaken (Trip points were read before the tap chain settled) the power-up took 32 of the earlier,
shorter ones (192 ms at tt, 3.9 s at ss_cold), and the tables below come from those runs. Each node is read at the end of each hold, and
its drift over the last quarter of the hold is printed beside it. The row vsel_slope takes the
larger of the two steps' slopes against rule 5's 10 mV/V. Code 8's column lies mid-ladder with a
neighbour either side, so the selected column's excess over its neighbours' mean shows the off
switches' leak, which reaches it through the bus (vsel less dup8 is zero at every corner).

| slope, mV per V | tt | ss_cold | ff_hot |
|---|---|---|---|
| vsel (row vsel_slope) | 10.18 | 116.3 | 12.06 |
| vref | 3.82 | 3.50 | 5.08 |
| vrefcopy | 6.43 | 5.79 | 8.98 |
| vrefbuf | 8.86 | 7.88 | 12.56 |
| tap 8 | 6.66 | 11.6 | 9.23 |
| dup8, the selected column | 10.18 | 116.3 | 12.06 |
| other columns' largest | 9.52 (dup15) | 36.2 (dup0) | 13.24 (dup15) |
| selector's lift (dup8 less its neighbours) | 1.42 | 84.5 | 0.006 |
| vquiet, vcolumns, vlogic | 997, 997, 885 | 997, 994, 839 | 995, 994, 979 |

(sim supply_slope at each corner.) At tt the slope builds up along the chain: vref's line
sensitivity of 3.8 mV/V becomes 8.9 at vrefbuf through the two copy columns, the ladder scales it
by tap 8's ratio (0.735) to 6.7, the column adds about 2.1 and the off switches' leak 1.4. At
ff_hot there is no leak, and the copies set the slope. At ss_cold the selector's held rail follows
VDD at 839 mV/V and the gate-induced leak of the fifteen off switches lifts the selected column by
84.5 of the 116 mV/V; the other columns move 27 to 36 mV/V, their own supply shift and their own off
switch's leak together. Each column's output moves 3.4 to 3.7 mV between 1.62 and 1.98 V at tt,
against rule 5's 1 mV. The plan expected about 45 mV/V at tt and 80 at ss_cold; 45 mV/V is the
first circuit's figure (Choices from these figures, below).

- The holds: with 12 ms holds at tt the taps still crept about 80 uV/ms and the two steps read
  12.2 and 9.1 mV/V; the ladder's slow tail sets the long power-up hold. At tt and ff_hot every
  node drifted under 6.2 uV in the last 6 ms of a hold and the two steps agree within 0.007 mV/V.
  At ss_cold the taps and columns still creep 0.8 to 2.2 uV/ms after seconds, and the two steps
  differ by 4 mV/V, so that figure holds to about 2 mV/V.
- Rule 5 is met by removing the off switches' leak at ss_cold first, then trimming the two copy
  columns and the reference's line sensitivity at tt and ff_hot, in the chain's redesign.

### Falling trip

The bench fall_trip powers up to 1.98 V or 1.8 V, holds for the settling hold, and lets VDD fall at
1 mV/us or 0.1 mV/us past the trip point of the code chosen at 27 C, to 80 mV plus the allowance
under it. The row takes the level at which RSTN crosses VDD/2: above the trip it counts at once,
below it only past what the brown-out row's 50 us allow at that rate (50 mV at 1 mV/us, 5 mV at
0.1 mV/us).

| fall | tt, code 7 (trip 1.6094 V) | ss_cold, code 15 (trip 1.6635 V) | ff_hot, code 1 (trip 1.6005 V) |
|---|---|---|---|
| 1.8 V at 1 mV/us | 1.5550 V, -54.4 mV | 1.6256 V, -38.0 mV | 1.5823 V, -18.3 mV |
| 1.98 V at 1 mV/us | 1.5646 V, -44.9 mV | 1.7142 V, +50.7 mV | 1.5822 V, -18.3 mV |
| 1.8 V at 0.1 mV/us | 1.6013 V, -8.1 mV | 1.6678 V, +4.3 mV | 1.5977 V, -2.8 mV |
| 1.98 V at 0.1 mV/us | 1.6021 V, -7.3 mV | 1.7591 V, +95.5 mV | 1.5977 V, -2.8 mV |

(the fall_trip bench in the clean-clone CI of 811540c; the level at which RSTN fell, and its offset
from the trip.) At ss_cold the falls from 1.98 V trip high, 51 mV at 1 mV/us and 96 mV at
0.1 mV/us. The plan's review (CR4) reads this as the held rails keeping the chain near its 1.98 V
level while VDD falls faster than their load drains them, with vsel moving 116 mV/V there (Supply
slope of the chain). No fall was run with the rails and vsel saved, so neither that nor why the
slower fall trips higher was shown here. At tt the
faster falls land 45 to 54 mV low, at most 4.4 mV past their 50 mV allowance. The row stands in
signoff/pending until rule 5 is met.

### Selector, decoder and detector

- Selector: sixteen transmission gates (nfet_01v8 and pfet_01v8, 0.42 x 0.15 um), PMOS wells on
  vlogic, 34 fF MIM on the bus, about 9 fF of junction and overlap on vsel. Decoder: kit cells on
  vlogic, code pins through the kit's level shifter, every select gated by an enable from VDD, so
  no switch is on while VDD is below about half of vlogic (selector_block, scratch and sim at the
  three corners, on the held rail of the first revision; no deselected switch turned on).
- Detector: a pfet_01v8_hvt over a zero-VGS pfet_01v8_lvt (Eq. 1 and Fig. 4 of "248pW,
  0.11mV/°C Glitch-Free Programmable Voltage Detector With Multiple Voltage Duplicator for Energy
  Harvesting", Section II.A), an hvt diode above them, a latch, the sag path and a buffer.
  Threshold on the 1 ms ramp 1.099 / 1.184 / 1.172 V, highest gfok below it 9 / 15 / 2 mV, current
  0.20 nA / 1 pA / 39 nA at tt / ss_cold / ff_hot (sim detector_block). At ff_hot gfok does not fall
  on a drop from 1.8 V to 1.0 V, because the core's pull-up still beats the weak keeper there; the
  comparator's path covers that fall in the whole circuit (sag rows). Tried without success: a
  strong latch pull-up, a weak hvt pull-up, a 1:1 mirror with shorter keepers, and a balanced
  first inverter.

### Drawn core

`layout/core.tcl` draws the reference, the ladder and the duplicator in Magic with the kit's device
generators; wires, taps, wells and labels are painted by loops in the script. `make layout` writes
their GDS to `build/layout`, and every whole-circuit run simulates them extracted (capacitance only).
Results from `signoff run signoff/dewtrip_BLOCK.toml`:

| cell | size (um) | devices | DRC (KLayout, Magic) | LVS | row, extracted: tt / ss_cold / ff_hot |
|---|---|---|---|---|---|
| dewtrip_reference | 22.7 x 29.7 | 76 and 8 shorted dummies | 0, 0 | match | vref_fall_drop 0.72 / 0.05 / 2.52 mV (met) |
| dewtrip_ladder | 544.0 x 52.1 | 83 units, 144 MIM, 2 dummies | 0, 0 | match | tap_start 1.08 / 3.70 / 4.51 mV (open) |
| dewtrip_duplicator | 124.1 x 33.5 | 276 and 18 shorted dummies | 0, 0 | match | copy_supply 1.92 / 1.75 / 2.68 mV (open) |

- Matching: the reference's lvt source and diode rows stand in A B B A order about one centre line,
  the ladder's units in one row with a dummy at each end, the duplicator's columns side by side with
  three dummy columns whose followers sit on vss, well included, to shield the neighbouring inputs.
- Magic extracts no n-well diode, so each drawn cell has a schematic companion (`dewtrip_reference_wells`,
  `dewtrip_ladder_wells`, `dewtrip_duplicator_wells`) with one ps2nw diode for every n-well net at
  its drawn area and perimeter. It is instantiated beside its cell on the same nets. The block
  configurations leave it out of their cell lists, because a listed cell without a layout keeps the
  row off the extracted netlist; their benches include it.
- The ladder's wells sit on its internal nodes, so every node is a port of the ladder (vref,
  vrefbuf, vss, tap0 to tap15, then n1 to n52 and n69 to n82). With only the taps as ports the
  companion's diodes hung on floating nodes, every internal node lacked about 4.9 fF, and the taps
  started 3.4 to 8.7 mV above their DC at tt and settled over about 40 ms (scratch whole circuit,
  taps saved at 2 to 160 ms).
- The ladder's pair ratios count the drawn wells and a fit of Magic's wiring capacitance to each
  node (worst difference from the extraction 0.34 fF). Nodes 76 to 82 then needed more than 250 fF
  and had no pair; 72 pairs loaded vrefbuf with 3.72 pF. With the wider wells of the 3 x 0.35 um
  units node 75 has none either, and 71 pairs load vrefbuf with 3.62 pF.
- The duplicator block's bench still set its tap inputs for the 88-unit ladder with its first tap
  on node 56. It now follows the ladder (83 units, node 53), and copy_supply reads 1.92 / 1.75 /
  2.68 mV, as before within 0.04 mV.
- tap_start stays open at 1.08 / 3.70 / 4.51 mV with the first tap on node 53 (3.84 and 4.56 mV at
  ss_cold and ff_hot with node 54). Its causes and three attempts are under "Taps at start-up".
- Failures met while drawing: latch-up spacing (LU.3) from the lower devices to the rail's only
  n-tap, fixed by a second tap row; metal1 enclosure of tap contacts; capacitor spacing capm.11;
  an odd unit pitch off the 5 nm grid, which broke connectivity; `magic::gencell` called twice with
  one instance name, which regenerates the first device instead of placing a second; a dummy finger
  left floating, which LVS counted as a device; dummies with source and drain on mid but gate on
  vdd, which LVS keeps, so the schematic has them too; a GDS top cell named by its full path, fixed
  by saving from the output folder; a rerun that loaded the last saved cell without its generated
  devices, fixed by clearing the cell first.
- The planted layout fault `reference_mid_via` puts the lower rows' via to the mid column on the
  drain bus, a sign slip; LVS finds mid and vref shorted.

### Taps at start-up

Scratch copies of the ladder_block deck from the sign-off run folder (extracted ladder, first tap on
node 53, every tap and the nodes near the taps saved to 3 ms) split tap_start into three parts.

- The MIM corner. The kit's MIM density is 1.778, 2.00 and 2.231 fF/um2 at ff_hot, tt and ss_cold,
  and a node's wiring, its well and the follower gates do not follow it. tap0 has 42.6 fF of MIM
  and about 15 fF of wiring (8.4 fF extracted), well and gates on its lower side, but 96.8 fF of MIM
  and 4.9 fF of wiring on its upper side. Every node therefore starts low at ff_hot and high at
  ss_cold. Nodes 48 to 52 sit 4.5 to 4.6 mV low at ff_hot and 4.5 to 4.7 mV high at ss_cold at
  100 us, and within 1 mV at tt.
- The follower gates at ss_cold. At 20 us the taps sit 5.5 mV (tap0) to 8.7 mV (tap15) below their
  neighbouring nodes, and they come back over about 1 ms as the column outputs rise.
- The nodes without a pair. At tt, nodes 76 to 82 start 85 to 266 mV low at 20 us and drain node 75
  (35 mV low at 100 us), which pulls tap15 3.3 mV low at 3 ms. This comes after the row's 100 us
  point. At ss_cold the units are too slow to carry it to the taps by then.

A pair on nodes 76 to 82 was sized with the generator's own formulas and not drawn: node 76 needs a
261 fF pair, node 80 795 fF and node 81 1.65 pF. Node 82 has no solution, because the bottom plate
of an upper capacitor puts about 1/74 of its value on the node's lower side, more than the 1/82
that node may carry. Nodes 76 to 81 would add 3.8 pF to vrefbuf.

Three attempts, each generated, drawn (`make layout`) and checked with `signoff run
signoff/dewtrip_ladder.toml` (extracted, DRC 0 and LVS match in every case):

| attempt | tap_start tt / ss_cold / ff_hot | vrefbuf load | cell (um) |
|---|---|---|---|
| first tap on node 53, as kept | 1.08 / 3.70 / 4.51 mV | 3.72 pF | 544.0 x 52.1 |
| 1. tap pairs of 300 fF instead of 150 fF, past the 250 fF cut-off | 1.18 / 1.54 / 2.92 mV | 5.47 pF | 594.7 x 54.6 |
| 2. every pair doubled, taps 300 fF and other nodes 120 fF | 1.18 / 1.54 / 2.10 mV | 6.44 pF | 594.7 x 54.6 |
| 3. follower gates counted as 3 fF instead of 2 fF | 3.34 / 3.16 / 3.54 mV | 3.72 pF | 544.0 x 52.1 |

- In 1 the taps start 0.6 to 3.7 mV low at ff_hot, but their neighbours, still at 60 fF, pull them
  to 2.1 to 2.9 mV low by 100 us (scratch).
- In 2 the worst nodes at ff_hot are 69 to 75, whose lower capacitor is the kit's minimum and about
  half of their lower side (node 69 4.7 mV low at 20 us). At ss_cold the follower lag remains
  (tap15 1.55 mV low at 100 us, scratch).
- 3 takes about 1 fF off each tap's lower capacitor and lifts the worst tap at tt from 1.08 to
  3.34 mV. It trades tt against the other corners and brings none of them under 1 mV.

None is kept. 1 and 2 still miss the row at ff_hot, and they slow vrefbuf at ss_cold. On its 23 pA
there, its slew C*swing/I over 0.48 V grows from 78 ms to 114 and 134 ms and its settling constant
C*n*UT/I from 4.9 ms to 7.3 and 8.6 ms (n = 1.3). The slow copy of the settled flag takes about
100 ms, so vrefbuf could then still be rising when the flag comes up. The added MIM carries no
junction, so the injection from the rising rail stays as it was. Meeting 1 mV needs a tap's lower side to carry about the same share of fixed
capacitance as its upper side (now about 0.26 against 0.05), and the follower lag at ss_cold
removed as well.

### Trip comparator speed

With the drawn core, release_delay at tt reads 111.2 mV on the chosen code 6 (sim ramp at tt). The
comparator takes 17 us from vdiv crossing vsel to cmp on the 1 ms ramp, about 30 mV of VDD, and vsel
sits about 5 mV above its settled level while the columns' rail rises (junction injection of about
18 fF from the rail against 190 pA). Three attempts, none kept:

1. Both comparators at twice the tail and second-stage current, as extra units: delay 11 us,
   release 13.7 mV lower (scratch whole circuit, code 6), but 19.32 nA at tt (sim idd at tt).
2. The trip comparator alone, its tail and second-stage devices twice as wide (w = 8 um, a
   parameter of the cell): delay 15 us only, because the wider device falls in another model bin
   and does not mirror twice the current.
3. A boost port: two more tail units and a second second-stage unit, on pbias in the trip
   comparator and on vdd in the settled flag's. release_delay at tt 98.4 mV (sim ramp at tt) on
   17.66 nA, but at ff_hot the faster comparator answered vsel's swing below vdiv right after the
   precharge ends on the 10 us ramp, and RSTN pulsed to VDD for 1 us (startup_glitch 1541 mV and
   hold_low 1501 mV at ff_hot, sign-off on a clean clone; the unboosted cell gives 0.69 and 0.58 mV
   in the same decks, sim ramp and hold at ff_hot).

4. The divider's top capacitor 4% larger (14.3 um square). On the 1 ms ramp at tt, vdiv lay
   6.2 mV below its ratio when it crossed vsel, because the diodes carry too little during the ramp
   to correct the capacitive ratio (block deck of the divider and comparator, scratch: 0.1963 of
   VDD at 0.85 ms, 0.1995 with the larger top; at ss_cold 0.1988 and 0.2051). release_delay at tt
   fell to 83.6 mV, but startup_glitch at ff_hot on the 10 us ramp rose to 859.9 mV (sim ramp at
   tt and ff_hot). There the precharge ends at 6.1 us with VDD at 1.2 V, vsel undershoots its level
   by 11 mV for about 20 us, and the faster vdiv crossed it at 1.46 V, below the trip point less
   50 mV. With the equal top unit that crossing lies at 1.59 V, 40 mV above the limit (scratch rerun
   with the nodes saved). Reverted.

The comparator and the divider stay as they were, and release_delay at tt stays open at 111.2 mV.
A faster trip comparator or divider needs the precharge's release at ff_hot to leave vsel above
vdiv first.

### Corner crossings

Each block's shortest bench was run once outside CI (`make crossings`, schematic) at ff and 70 C
with VDD at 1.62 V, at ff and 70 C with the passives high, and at ss and 0 C with the passives low:

| bench | ff_hot, 1.62 V | ff_hot, passives high | ss_cold, passives low |
|---|---|---|---|
| reference_block (fall_drop_mv) | not run: fixed supply levels | 2.52 mV | 0.06 mV |
| ladder_unit (ladder_tau_ms, no pairs) | 0.0008 ms | 0.0008 ms | 11.9 ms |
| duplicator_column (offset_low / high) | -16.0 / -15.0 mV | -15.5 / -14.6 mV | -15.4 / -15.1 mV |
| divider_track (ratio) | 0.2112 | 0.2095 | 0.1891 |
| comparator_block (offset, rise delay) | 0.90 mV, 13.6 us | 0.81 mV, 13.2 us | -1.10 mV, 19.0 us |
| detector_block (threshold, sag delay) | not run: fixed supply levels | no fall on the sag (listed) | 1.183 V, 6.1 us |
| output_block (rise, fall) | 49 ns, 9 ns | 38 ns, 8 ns | 48 ns, 8 ns |
| selector_block (fall_pct) | 1.51% | 1.26% | 1.70% |
| bias (settled, ready) | 0.76 nA at 0.41 V | 0.79 nA at 0.41 V | 0.36 nA at 0.64 V |

Nothing stopped working there that does not fail at the regular corners too: the detector's own
sag path misses at ff_hot with either passives (listed as detector_sag_ff_hot), and the
selector's move on a fall is largest at ss_cold, as in vsel_coupling.
The divider_track and selector_block rows were run again on the ten-diode divider and the selector
with lvt pmos and the 0.32 pF bus (`signoff sim bench/crossings.toml` for those two benches): the
ratios are the divider's designed offset at ff and at ss, against 0.2000 for the five equal diodes
before, and the selector's fall moved 2.31, 2.04 and 5.27% before.

### Drift

drift reads 63.3 mV at tt (sim drift at tt, code 6 at 1.6394, 1.6087 and 1.5761 V at 0, 27 and
70 C), 96.6 mV at ss_cold (code 13 at 1.6685, 1.6219 and 1.572 V) and 29.6 mV at ff_hot, core
extracted. The trip falls with temperature at every corner.

Scratch whole circuit, core extracted, VDD ramped in 1 ms to 1.7 V and held. The nodes are read at
80 ms at tt (code 6), at 300 ms at ss and 0 C and at 120 ms at ss and 70 C (code 13):

| node | tt 0 C | tt 70 C | change | ss 0 C | ss 70 C | change |
|---|---|---|---|---|---|---|
| vref | 0.5230 V | 0.5166 V | -6.4 mV | 0.4672 V | 0.4593 V | -7.9 mV |
| vrefcopy | 0.4999 V | 0.4902 V | -9.7 mV | 0.4460 V | 0.4356 V | -10.4 mV |
| vrefbuf | 0.4776 V | 0.4651 V | -12.5 mV | 0.4255 V | 0.4129 V | -12.6 mV |
| tap | 0.3426 V | 0.3355 V | -7.1 mV | 0.3392 V | 0.3275 V | -11.7 mV |
| vsel | 0.3277 V | 0.3184 V | -9.3 mV | 0.3306 V | 0.3104 V | -20.2 mV |

Five times the fall of vsel is 46.5 mV at tt and 101 mV at ss. The other 17 mV at tt lie between
vsel and RSTN, almost all of them at 70 C. The divider gave 0.3400 V at 1.7 V at both temperatures,
so the comparator is the likely place, which was not examined further. Three causes show in scratch
operating points of the blocks on a 1.7 V rail:

- A column's fall from 0 to 70 C follows its offset whatever its follower's geometry, about 0.25 mV
  per mV of offset and none near -11 mV. The table gives a copy column of 12 units with its input at
  0.50 V.

| follower (W x L um) | offset at tt | 0 to 70 C, tt / ss / ff |
|---|---|---|
| 10 x 0.5, as drawn | -22.9 mV | -2.9 / -2.7 / -3.7 mV |
| 8 x 0.5 | -14.9 mV | -0.9 / -0.8 / -1.3 mV |
| 14 x 0.6 | -9.1 mV | +0.4 / +1.0 / -0.8 mV |
| 10 x 0.55 | -8.5 mV | +0.5 / +1.1 / -0.4 mV |
| 10 x 0.6 | +3.0 mV | +3.5 / +3.8 / +3.1 mV |
| 10 x 0.7 | +19.9 mV | +8.4 / +8.4 / +8.9 mV |

- The reference behaves alike. A sweep of each row's length (upper 0.8 to 1.5 um, lower 0.5 to 1 um,
  diodes 0.8 to 1.2 um, 100 geometries of 24 units at w = 3 um) found no vref within 6 mV of 0.521 V
  that falls less than the drawn cell's 6.3 mV, except with upper devices of l = 1.2 um or more,
  whose ff/ss ratio at 27 C exceeds 1.268. The fall shrinks as vref rises, about 0.28 mV per mV.
  Lower rows at l = 0.8, 0.7, 0.6 and 0.5 um give 0.5271, 0.5306, 0.5341 and 0.5377 V, falling 4.3,
  3.4, 2.5 and 1.7 mV.
- At ss and 0 C the fifteen off pfet_01v8 switches of the selector leak into vsel about as much as
  the selected column's source carries, near 1 pA. The selected column's offset at ss and 0 C is
  +5.7 mV with the selector and -14.8 mV without it or without only its off pfet switches (DC, code
  13). The lift is 2.3 mV at 27 C and none at 70 C. In the whole circuit it reaches about 7 mV
  within 300 ms at ss and 0 C (tap to vsel -8.6 mV, against -17.1 mV at 70 C), about 35 mV of trip.

Every millivolt that the chain gains from 0 to 70 C thus costs about 4 mV of working level at vref
or vrefbuf. All trips move with that level, and a flatter trip raises the ff_hot trips against the
ss_cold ones, so both work against untrimmed_in_range at ff_hot. Three attempts, none kept:

1. Reference lower rows at l = 0.6 um, drawn at a finger pitch of their own. `signoff run
   signoff/dewtrip_reference.toml` passed with DRC 0, an LVS match and the planted fault caught.
   vref was 0.5346, 0.4798 and 0.5965 V on 493, 5.9 and 40 700 pA at tt, ss_cold and ff_hot, fall
   drop 0.60, 0.06 and 1.93 mV. vref rose 2.6% at tt, and ff_hot over ss_cold went from 1.235 to
   1.243 (ff/ss at 27 C 1.2466 against 1.2476, scratch). drift 43.6 mV at tt (sim drift at tt, code
   5 at 1.6433, 1.6243 and 1.5997 V) and 84.9 mV at ss_cold (sim drift at ss_cold, code 12 at
   1.6579, 1.6129 and 1.5729 V). Code 1 then trips at 1.6874 V at ff_hot, so untrimmed_in_range
   moves from -12.1 to -67.4 mV there (bench/range.tcl on that run's extracted netlist at ff_hot,
   nominal, scratch). Taps one or two ladder units lower (k0 = 53 or 52) would put the trips back
   and leave the ratio's cost, near 9 mV at ff_hot. That was not run. The reference draws 0.16 nA
   more at tt. Supply current, trim, the ramp and the duplicator block were not run on this change.
2. Three units a tap column, to carry the selector's leak at ss and 0 C. In the whole circuit at ss
   and 0 C (scratch, schematic duplicator in both runs, code 13, 300 ms) vsel sat at 0.3297 V
   against 0.3326 V, about 1 mV of it from the third follower gate on each tap's capacitor pair,
   which the ladder's pair ratios do not count. The DC lift fell from 20.4 to 15.3 mV, and the
   columns drew 1.6 nA more at tt (scratch). drift 92.0 mV at ss_cold and 69.2 mV at tt, against
   99.6 and 72.2 mV with two units in the same flow (bench/drift.tcl on the extracted netlist of sim
   drift, its duplicator replaced by the schematic, scratch). That flow gives 8.9 mV more at tt and
   3.0 mV more at ss_cold than the extracted duplicator, mostly at 0 C, where the taps still sit
   near their capacitor pairs' ratio. Not kept, because 3 mV at tt and 7.6 mV at ss_cold do not pay
   for 1.6 nA and a tap start that the ladder does not count.
3. Buffer column followers of 10 x 0.55 um, which raise vrefbuf by 14 mV (3%), within the room that
   code_range and step leave. drift 60.1 mV at tt (code 4) and 93.7 mV at ss_cold (code 12) in the
   same flow, against 72.2 and 99.6 mV. Code 1 then trips at 1.6943 V at ff_hot, and
   untrimmed_in_range reads -74.3 mV there (bench/range.tcl in the same flow, nominal). Not kept,
   for the first attempt's reason, with less gain at ss_cold. Supply current, trim and the
   duplicator block were not run on it.

The selector's lift is gate-induced drain leakage of its off pfet_01v8 switches, whose gates and
n-wells sit on the held rail about 1.5 V above vsel: 0.17 pA a switch at ss and 0 C, about the same
at 27 C and 0.24 pA at 70 C (scratch operating point of one switch with its drain at 0.33 V). A
pfet_01v8_lvt of l = 0.35 um leaks 0.0015 pA there, and a pfet_01v8 of l = 0.5 um 0.034 pA. The lift
holds the ss_cold trips about 35 mV up. With the first tap on node 53, code 14 trips 15.4 mV above
1.62 V at ss_cold and code 1 19.4 mV below it at ff_hot (sim range), so without the lift
untrimmed_in_range would miss by about 20 mV at ss_cold, or by about 1 mV at each extreme with the
range centred again. The switches stayed as drawn until the divider's offset took over the lift's
part, and they are now lvt (next section).

The row stayed open until the divider's offset of the next section, whose fall with temperature
cancels most of the chain's, met it at every corner.

### Trip window over process and temperature

Every trip point scales with vrefbuf, so the 15-step window moves up at ff and down at ss, and
temperature moves it further the same way at ff and 0 C and at ss and 70 C. With the first divider
of five equal lvt diodes, code 1 tripped at 1.6307 V at ff and 0 C and code 14 at 1.5441 V at ss
and 70 C (clean-clone CI of 8b7e037), so untrimmed_in_range read -10.7 and -75.9 mV there. With
trips of A (k0 + k), the six points need A(ff, 0 C) / A(ss, 70 C) at most (k0 + 14) / (k0 + 1),
1.241 for k0 = 53, where the chain gave about 1.33.

The divider now adds an offset to VDD/5 that follows the reference's spread. The threshold of a
pfet_01v8_lvt finger of 0.42 x 4 um moves 212 mV from ss to ff at 27 C, that of a 4 x 4 um device
165 mV and of an 8 x 4 um device 162 mV, and all of them move within 3 mV of each other from 0 to
70 C (scratch operating points of single diodes at 100 pA). In a stack of diodes at one current each
device adds its own threshold, so narrow devices above vdiv and wide ones below it give vdiv an
offset that rises at ff and falls at ss, and its small-signal gain stays near 1/5. Five diodes at
0.32 V each could not do it, because a wide device carrying the stack's 0.5 nA at 0.32 V would need
a W/L below 0.05. Ten diodes of about 0.16 V each can: six groups of 40 fingers of 0.42 x 4 um above
vdiv, two wide devices of 35.6 x 4 um above it and two below it. Scratch DC of the block alone at
1.62 V (ratio and gain against 1/5, gain from 1.4 to 1.98 V):

| corner | 0 C | 27 C | 70 C | gain at 27 C | current at 27 C |
|---|---|---|---|---|---|
| tt | 1.008 | 1.000 | 0.984 | 0.984 | 1.23 nA |
| ss | 0.923 | 0.914 | 0.897 | 0.998 | 0.09 nA |
| ff | 1.075 | 1.067 | 1.056 | 0.970 | 12.1 nA |

The wide diodes' gates and wells below vdiv cut the capacitive ratio to 0.86 of 1/5 with a
14 x 14 um top unit (scratch, VDD stepped by 0.1 V in 1 us, vdiv read 2 us later). The top unit is
17 x 14 um, which gives 1.00 at tt and 1.03 at ss. With a top unit of 16.5 x 14 um (0.98 at tt)
release_delay read 146.8 mV at tt (sim ramp at tt). vdiv as a leakage node, with about 2.3 pF and
the stacks' conductance I / (n UT) x (1/2 + 1/8), before the whole circuit was run:

| corner | current at 1.62 V | offset to set after power-up | slew C x swing / I | settling C n UT / I | junction injection from the rail |
|---|---|---|---|---|---|
| tt | 1.23 nA | none | - | 0.10 ms | none, no junction of vdiv is on the rail |
| ss_cold | 10.7 pA | 25 mV | 5.4 ms | 10.7 ms | none |
| ff_hot | 74 nA | 18 mV | 0.6 us | 1.9 us | none |

A scratch rerun of sim hold_under at ss_cold (code 9, 50 mV under the trip, the 16.5 x 14 um top
unit) with vdiv saved agrees:
vdiv started 34 mV above its level (9 mV of it the comparator pair's charge) and stood 9.0, 4.1, 2.3
and 0.3 mV above it at 10, 20, 30 and 50 ms. The divider draws 1.93 nA at 1.8 V and tt (scratch DC
of the block), about 1 nA more than the first one, and supply_current reads 16.96 nA (sim idd at
tt).

Two weaknesses of the selector showed once the trips at ss lay near 1.62 V, and both are mended:

- Code steps that change several pins at once pass through other codes for about 40 ns, which left
  vsel high for about a millisecond at ss and 27 C: 8.0 mV after the step from code 7 to 8, 5.3 mV
  after 3 to 4, 3.3 mV after 5 to 6 and under 0.4 mV after every step of one pin (scratch tester run
  with the nodes saved). The tester then read one RSTN pulse at code 8 (sim hold_under at ss_cold,
  its tester at 27 C). The held logic rail falls from 1.56 to 1.19 V in that step and pulls the off
  switches' gates and well with it. In a scratch run of the step alone vsel stood 7.9 mV high as
  drawn, 12.1 mV with four held-rail cells on vlogic and 8.7 mV with lvt switches, while a bus
  capacitor of 0.32 pF instead of 32 fF left 0.08 mV and brought vsel within 0.1 mV of its level in
  0.29 ms instead of 1.69 ms. The bus capacitor is 12.6 x 12.6 um. It also brings vsel_coupling to
  1.26 to 1.65% at the three corners (clean-clone CI of b57ad9f), against 4.39% at tt before.
- The off pfet_01v8 switches' gate-induced leak grew with VDD. With the new divider the trips at ss
  and 0 C reach 1.87 V, and the steps there grew from 24 to 40.0 mV (sim trim at ss_cold, code range
  455.7 mV). The pmos switches are now pfet_01v8_lvt of 0.42 x 0.35 um, and the steps run 22.5 to
  26.2 mV.

With both, untrimmed_in_range reads (clean-clone CI of b57ad9f, core extracted):

| corner | 0 C | 70 C |
|---|---|---|
| tt | 168.0 mV | 186.1 mV |
| ss_cold | 133.1 mV | 101.0 mV |
| ff_hot | 118.4 mV | 119.8 mV |

On 30 mismatch samples at tt it runs 78.9 to 201.4 mV.
With every block from its schematic (sim range --schematic at each corner and temperature) it reads
81.2 / 156.3 mV at tt, 120.6 / 151.9 mV at ss_cold and 35.9 / 119.7 mV at ff_hot, at 0 C / 70 C. The
first divider gave -21.6 mV at ss and 70 C and -90.1 mV at ff and 0 C on the schematic in the same
bench.

In the same CI the trim at 27 C puts code 7 at 1.6090 V at tt, code 9 at 1.6152 V at ss and code 4
at 1.6065 V at ff. At the corners' own temperatures the steps run 28.30 to 29.32 mV at tt, 21.80 to
28.06 mV at ss_cold and 32.54 to 32.79 mV at ff_hot, and the code range is 431.6, 370.3 and
489.2 mV. The steps at ff_hot grew from 31.6 mV, because the narrow devices' subthreshold slope at
ff puts the divider's gain at 0.970 of 1/5. drift reads 18.4, 30.0 and 8.6 mV at tt, ss_cold and
ff_hot, because the offset falls with temperature by about 2.5% of VDD/5 from 0 to 70 C and cancels
most of the chain's fall. model_agreement reads 2.06, 5.99 and 1.06 mV. vsel_slope reads 8.65, 9.99
and 12.05 mV/V, with the selector's lift at ss_cold down to 0.38 mV/V (sim supply_slope at
ss_cold). fall_trip reads at most 8.8 mV at tt and 24.9 mV at ss_cold from 1.8 V, and 60.6 mV at
ss_cold on the fall from 1.98 V at 0.1 mV/us, where RSTN now falls 65.6 mV under the trip instead of
95.3 mV above it.

The start-up and the ramp rows moved as follows (same CI). hold_under_trip at ss_cold reads 0.62,
0.59 and 0.55 mV with code 9 at 30, 50 and 80 mV under the trip. release_delay reads 136.4 mV at tt,
against 111.2 mV with the first divider: the wide diodes' gate capacitance below vdiv grows at low
bias, so on the 1 ms ramp vdiv runs under VDD/5 (0.949 of it at 1.4 V, against 0.979 with the
first divider, scratch rerun of the ramp with the nodes saved) until the diodes carry enough. At
ff_hot it reads 16.9 mV. function reads 1.770, 1.979 and 1.746 V.

Three arrangements were tried first and not kept:

1. The same ten diodes with 8 fingers a narrow group: 245 pA at tt but 2 pA at ss and 0 C, where vdiv
   would settle in about 57 ms (scratch DC). Sized up to 40 fingers before any whole-circuit run.
2. Three lvt diodes over two nfet_01v8 diodes, fitted to 1/5 at tt: untrimmed_in_range 68.7 mV at ss
   and 70 C and 167.9 mV at ff and 0 C (sim range), but the nfet's steeper subthreshold slope puts
   the gain at 0.78 of 1/5, so the steps at tt run 32.8 to 36.3 mV with a code range of 516.3 mV
   (sim trim at tt), and at ss and 0 C the search found no trip for code 11 below 2.2 V. The ratio
   also rises 4.6% from 0 to 70 C at tt (scratch DC), which adds about 75 mV of drift.
3. Four lvt diodes over one short pfet_01v8 diode (l = 0.2 to 0.25 um): its drain-induced lowering
   makes the ratio fall from 1.11 to 0.82 of 1/5 between 0 and 70 C at tt (scratch DC), about 29% of
   trip over temperature. Not run whole.

code_range at ss_cold stays open. With steps of at most 30 mV at tt, 420 mV at ss and 0 C needs
the steps there to be at least 0.933 of those at tt. The steps follow the divider's gain, and a
stack of one device type keeps its gain at 1/5 while it moves the levels, so the steps at ss_cold
stay at about 0.86 of those at tt (370.3 against 431.6 mV in the CI). Three attempts:

1. This divider with the pfet_01v8 selector: 455.7 mV at ss_cold, but only because the gate-induced
   leak lifted the upper codes, with steps of 40.0 mV (sim trim at ss_cold).
2. The nfet divider above, whose gain moves with process: 432.4 mV at ss and 27 C with steps of 26.3
   to 31.8 mV, but steps of up to 36.3 mV at tt (sim trim).
3. A ladder of 80 units with its first tap on node 51, which keeps the window centred and makes
   every step 83/80 as large: on the schematic, 375.9 mV at ss_cold with steps of 20.6 to 28.4 mV,
   and 427.8 mV at tt with steps of up to 29.43 mV (sim trim --schematic at tt and ss_cold). A
   ladder short enough for 420 mV at ss_cold puts the steps at tt near 34 mV.

### Output pull-up

The clean-clone CI with the unboosted comparator gave hold_low 162.6 mV at tt: on the 10 us ramp
to 1.5 V, gfok rose at about 1.25 V while vrefok, high before the precharge held the low copy,
had not yet fallen, and cmp was rising, so the NAND's three inputs stood high for about 25 ns and
the w = 1, l = 0.5 um pull-up took the 1 pF load to 163 mV (scratch rerun with the nodes saved).
The pull-up is now w = 0.42, l = 2 um: hold_low 17.7 mV at tt and 0.48 mV at ff_hot,
startup_glitch 1.24 / 0.31 mV at tt and 0.56 / 0.21 mV at ff_hot, brownout_delay 22.4 us at tt
(sim hold, ramp and fall), and RSTN rises in 0.30 to 0.35 us (sim output_block). The race is now
closed by the precharge's stop, a fourth input of the NAND, which rises only after gfok (Precharge
and the settled flag). With it the 10 us ramps of hold_under at tt read 0.48 to 0.52 mV, where the
circuit with the bias timer but without stop in the NAND read 32.3 to 34.5 mV (sim hold_under at tt).

### Dropout clamp

When VDD collapsed at 0.1 V/us at ss_cold, RSTN was left near 0.5 V: dropout_low read 453.5 mV
after 200 us at 0 V, and sag_delay 88.1 us on the fall from 1.8 V to 0.5 V (clean-clone CI).
A scratch rerun with the nodes saved, the whole circuit at code 13, showed the cause. The
detector's sag path pulls sense low at about 0.8 V, but the buffers after it, the NAND and the
output inverter need a threshold of VDD to move, so gfok, cmp, vrefok and RSTN follow VDD down
through their pull-ups and stay at 0.2 to 0.6 V once VDD has gone. The comparator alone takes
about 16 us, which the whole fall lasts.

The output stage now holds its own supply peak on a 0.2 pF MIM through a long lvt diode. A
pfet_01v8 from that peak, gated by VDD, turns on once VDD lies a threshold below the peak and
drives a pull-down on RSTN with up to the peak's voltage, whatever VDD has become. A weak nfet,
also gated by VDD, holds the clamp off while VDD stands near its peak. On a ramp the peak lags
VDD, so the clamp stays off at start-up. Block deck of the detector, comparator and output stage
(scratch, vsel held at 0.324 V), falls from 1.8 V:

| fall | tt | ss_cold | ff_hot |
|---|---|---|---|
| to 0 V: RSTN on the way back, while VDD < trip - 50 mV | 0.006 mV | 0.026 mV | 0.04 mV |
| to 0.5 V: from the crossing to RSTN below 10% of VDD | 6.4 us | 10.4 us | 7.2 us |

On the whole circuit, dropout_low at ss_cold reads 0.005 mV after the drop to 0 V (sim dropout at
ss_cold), and sag_delay 11.1 us on the fall from 1.8 V to 0.5 V (sim sag at ss_cold). The supply
current at tt stays 15.96 nA (sim idd at tt).

### Rows recorded as out of reach

- function and release_delay at ss_cold: 1.980 V and 314.4 mV (clean-clone CI). The release
  waits for the settled flag, which rises 60 to 70 ms after power-up because every node of the
  chain slews on 1 to 23 pA there and its own junctions inject ten times that while the rail rises
  (start-up timeline above). Shortening that wait needs about a hundred times the chain's current
  at ss_cold, which at tt would be far over 20 nA. The attempts are those under "Precharge and the
  settled flag": a longer slow copy, both copies fed from vref, every node lifted while gfok is
  low, and the kept lift of vref alone.
- step at ff_hot: 31.4 mV. code_range (420 mV at tt) and step (30 mV at ff_hot) together need the
  trip's ff/tt ratio at most 1.071; the chain gives 1.11 to 1.13 (sim trim at tt and ff_hot). Three
  attempts: the first circuit's 90-unit ladder, 88 units (tt range 401 mV, ff_hot step 29.7 mV, so
  code_range missed), and 83 units (tt 423 mV, ff_hot 31.4 mV).
  With the divider's offset the steps at ff_hot run to 32.79 mV (clean-clone CI of b57ad9f).
- code_range at ss_cold: 370.3 mV. With steps of at most 30 mV at tt it needs the steps at ss and
  0 C to be 0.933 of those at tt, and they are 0.86. Three attempts under "Trip window over process
  and temperature": the divider with the pfet_01v8 selector, the nfet divider, and an 80-unit
  ladder.
- copy_supply (duplicator block, 1 mV): 1.79 to 2.68 mV extracted (`signoff run
  signoff/dewtrip_duplicator.toml`). Attempts: l = 1 um units for every column, l = 1 um for the
  copies with 0.75 um for the taps, and l = 0.5 um everywhere, kept for release_delay. vrefbuf is a
  copy of a copy, so it carries both columns' slopes.
- tap_start (ladder block, 1 mV): three attempts under "Taps at start-up", best 1.18 / 1.54 /
  2.10 mV with every pair doubled, which was not kept.

## Real-number model

`model/dewtrip.sv` follows the trip law of the plan's signal path. vref, the column offsets, the
selector's lift, the divider ratio and the comparator's offset each carry a quadratic in T - 27 C,
the ladder carries one ratio a tap, and vsel moves with VDD about the target by a slope and a bow,
each with its own quadratic in temperature. RSTN is the AND of the comparator's decision (inertial
delays for a rise and a fall), a detector with hysteresis and a settled flag that rises a settling
time after the detector and falls with it. The model reads every coefficient from a parameter file
and stops on a missing, repeated, unknown or garbled entry. It carries no timescale directive and is
compiled through `model/dewtrip.f` at 1 ns / 1 ps. Icarus 13 misreads `$isunknown` of a
concatenation, so the reset test checks each output on its own.

`bench/model.tcl` writes the file from block runs at 0, 27 and 70 C at the run's process, then
measures the model's trip points in Icarus on the transistor search's sweep law and compares them
with the whole circuit's at codes 1, 5, 10 and 14, whose trips never enter the fit.

| block run | figures |
|---|---|
| the top without its output stage (chain), code 8, a 1 ms ramp to a level and a hold as long as the trip search's | vref, vrefbuf, every tap and column output, vsel and vdiv; gfok's rise, the later rise of the settled flag and the precharge's stop, and the fall at which gfok or the flag drops on a 0.1 V/us fall to 0.5 V |
| the same at the trips of codes 1 and 14 estimated from the first run | the slope and bow of vsel against VDD, less the divider's own bow |
| comparator with its bias and the output stage, inn at the chain's vsel | offset from a triangle at 20 mV/ms, the rise delay on a ramp at 0.4 mV/us and the fall delay on one at 20 mV/us |

The selected column carries the off switches' leakage, so it is left out of the column fit and its
excess over the fitted line is the selector's lift. Figures without a temperature law (tap ratios,
delays, detector levels) are taken at the run's own temperature.

Attempts, each `sim model` at the three corners (worst difference at tt / ss_cold / ff_hot):

1. The chain at 1.62 V after a ramp and at 1.80 V after a creep, one linear slope taken at 27 C:
   4.33 / 9.73 / 17.10 mV. At ff_hot the error grew with the code (-17.1 mV at code 1 to +9.2 mV at
   code 14), because the chain's slope is 0.013 at 70 C against 0.021 at 27 C.
2. Three levels (1.4, 1.62 and 1.9 V) reached by creeping at 0.1 mV/us, a slope and a bow each with
   a temperature law: 6.56 / 13.76 / 2.04 mV. At tt the taps read about 1 mV higher at 1.62 V
   after the creep from 1.4 V than after a ramp from 0 V (the hold is two settling constants, so
   the taps still remember their path), and the codes' gain read 2% high.
3. Each level its own run from 0 V: 1.32 / 10.63 / 2.01 mV. At ss_cold the selected column's lift
   rises from about 6 mV at 1.4 V to about 29 mV at 1.9 V, because the off switches' gate-induced
   leak grows with the supply, and the quadratic through 1.4, 1.62 and 1.9 V sagged 1 to 2 mV of
   vsel below the chain between the codes' trips (error +3.5, -9.4, -10.6 and +6.1 mV).
4. The outer levels at the trips of codes 1 and 14 estimated from the run at 1.62 V: 1.17 / 13.54 /
   1.93 mV. At ss_cold they fell at 1.34 and 1.67 V (code 14 estimated below 1.62 V, so the upper
   level took the least spread of 50 mV), and the quadratic through the knee of the lift above
   1.62 V sagged further at codes 5 and 10 (-13.5 and -9.5 mV). Not kept.

The third attempt is kept, since its worst figure over the corners is the least. At ss_cold its
miss does not come from the fit: at code 5 the chain held at 1.40 V (the level of that code's trip)
gives vsel within 0.02 mV of the model's, and with the comparator's offset the model trips at
1.3924 V, while the whole circuit trips at 1.4018 V in a window from 1.366 to 1.416 V. At ss_cold
the held rails keep their level through the falling half of the 0.1 mV/us sweep, so the measured
trip depends on where the window turns (R4-2 of the plan's review, up to 33 mV between the range
and drift benches). The model bench sweeps one wide window and its model holds no rail, so the two
can only meet once the trip at ss_cold no longer depends on the window. model_agreement stayed in
`signoff/pending` with 10.63 mV at ss_cold.

With the windows centred on each trip (Trip measurement), the model bench at ss_cold reads errors of
+4.14, -8.07, -10.31 and +4.91 mV at codes 1, 5, 10 and 14 (sim model at ss_cold): the window was
not the cause. The whole circuit's trip at 0 C is read on a sweep that starts 30 mV under it after
the hold, while the model takes vsel from the chain held at each level, and at ss and 0 C the chain
keeps up to 0.3 mV per mV of the sweep's distance (Trip measurement); code 8 read 4.6 mV apart in
windows 30 and 40 mV either side. The model has no term for that, and it is a likely cause of the
miss, though no run has separated it. The row stays pending at ss_cold until rule 5 and the
selector's injection are met in the chain's redesign, which removes the term instead of modelling it.

### Decoder logic and flow

The cell netlist `spice/dewtrip_decoder.spice` is proven equal to `rtl/dewtrip_decoder.sv` in Yosys
(`tclsh rtl/equivalence.tcl`, run by `tests/decoder.test`). `rtl/netlist.tcl` turns the subcircuit
into a structural Verilog module of the same cells, with pin orders from the kit's SPICE and supply
pins from the Liberty's pg_pin groups, so the level shifter keeps only A and X. The well diode is
left out, vdd becomes vdd_on where it reaches a logic pin, and the select pins become the buses sel
and sel_b. Swapped selects, a predecode input of the wrong polarity, a predecode gate without the
enable and a complement taken from the wrong select each make the proof fail.

`tclsh flow/run.tcl` runs the stock sky130hd flow on the source to `make finish` and the platform's
KLayout DRC, and times the routed design with the flow's extracted SPEF in OpenSTA, one corner a
session, with a 5% derate: setup at ss_n40C_1v60 and hold at ff_n40C_1v95. The decoder's rail sits
within a few mV of VDD and the selects must hold down to the lowest trimmed trip, and at 1.60 V the
-40 C library is the slower one (2.36 ns of setup slack against 2.67 ns at 100 C). The 10 ns
virtual clock only bounds paths that are static in use. Left to itself the resizer buffered the
pins with a delay cell (clkdlybuf4s15_1), which cost about 0.8 ns of setup slack at the slow corner,
so the pin buffers are buf_2. `make lvs` is not run, because KLayout stops on a pin count mismatch in
the platform's CDL. Note that the flow lays out a fresh synthesis of the source (49 cells with
buffered pins), not the hand-written netlist with its level shifters, which the platform lists as
don't-use. The two are tied by the logic proof alone.

### Datasheet runs

The datasheet's tables and plots come from the clean-clone CI of 811540c (`tclsh doc/plot.tcl` on
its build/signoff/dewtrip). At ss and 27 C the whole code range lies below 1.62 V (code 15 at
1.6145 V), and the steps there run 22.8 to 26.2 mV, where the earlier search gave 17.3 to 35.4 mV
from windows placed by the neighbouring codes. At ss_cold RSTN was released 60.5 ms after the start
of the 1 ms ramp in the CI of b020be9 and 48.7 ms in the CI of 811540c (Failures and fixes).

## The first circuit

### Device benches

### Reference

| corner | vref at 1.8 V | current | overshoot, 10 us / 1 ms ramp | settled within 2 mV, 10 us / 1 ms ramp | drop 50 us after a 0.3 V fall |
|---|---|---|---|---|---|
| tt | 0.2810 V | 77 pA | 61 / 4.7 mV | 88 / 1045 us | 1.4 mV |
| ss_cold | 0.2262 V | 5.0 pA | 119 / 93 mV | not within 6 ms | 0.8 mV |
| ff_hot | 0.3510 V | 9.9 nA | 4.4 / 0.0 mV | 11 / 933 us | 5.1 mV |

Run: sim reference_block at each corner with `--at ramp_us=10` and `--at ramp_us=1000` (reference
on its held rail, 20 fF of lumped load). The settled time counts from the start of the ramp.

Temperature coefficient, scratch DC sweep of the bare reference at VDD = 1.62 V, at 0, 35 and 70 C:
tt 0.2810, 0.2794 and 0.2794 V (1.6 mV peak to peak); ss 0.2185, 0.2164 and 0.2149 V (3.6 mV);
ff 0.3455, 0.3468 and 0.3497 V (4.2 mV). The line sensitivity is about 13 mV/V at tt.

### Ladder unit

| corner | Ru | Cu | Ru Cu | N² Ru Cu / π², N = 79 |
|---|---|---|---|---|
| tt | 0.130 GOhm | 24.9 fF | 3.25 us | 2.05 ms |
| ss_cold | 17.7 GOhm | 25.1 fF | 443 us | 280 ms |
| ff_hot | 1.16 MOhm | 27.2 fF | 0.032 us | 0.020 ms |

Run: scratch copies of `bench/ladder_unit.sp` on the first ladder (four pfet_01v8_lvt of
w = 4 um, l = 0.5 um a unit, M = 79). The present unit, one device of 3 x 0.35 um, gives Ru = 0.038,
3.25 and 0.00071 GOhm and Cu = 14.5, 14.3 and 15.5 fF at tt, ss_cold and ff_hot (sim ladder_unit
--schematic at each corner); the table after it is in The taps fell under their ratio at ss and
0 C. Ru Cu moves by a factor of about 85 from tt to ss_cold, so the ladder alone settles in
fractions of a millisecond at tt and in tens of milliseconds at ss_cold, and every tap carries a
MIM pair driven from vrefbuf.

### Duplicator column

Copy offset of one column, output against input at 0.324 V, with the selector's load, for the first
NMOS column (four nfet_01v8_lvt fingers of w = 10 um, l = 0.5 um, follower and sink):

| corner | gmin 1e-15, 1.62 / 1.98 V | gmin 1e-12, 1.62 / 1.98 V | column current |
|---|---|---|---|
| tt | 12.2 / 15.7 mV | 9.2 / 14.4 mV | 24 pA |
| ss_cold | 11.7 / 15.0 mV | -10.1 / 5.0 mV | 1.7 pA |
| ff_hot | 12.2 / 15.9 mV | 12.0 / 15.8 mV | 0.50 nA |

Run: scratch copies of `bench/duplicator_column.sp`. At ss_cold the default gmin moves the copy by
22 mV, which is 130 mV of trip, so the configuration sets gmin to 1e-15.

The present tap column (two pfet_01v8_lvt source fingers over one follower finger, w = 10 um,
l = 1 um) with the same load, input at 0.324 V, supply 1.62 V / 1.98 V:

| corner | gmin 1e-15 | gmin 1e-12 | whole duplicator's current at 1.8 V |
|---|---|---|---|
| tt | 39.3 / 43.5 mV | 37.1 / 41.8 mV | 5.8 nA |
| ss_cold | 35.4 / -2.1 mV | -144.9 / -108.2 mV | 0.034 nA |
| ff_hot | 47.4 / 52.4 mV | 47.4 / 52.4 mV | 826 nA |

Run: sim duplicator_column at each corner for gmin 1e-15, and scratch copies of the same deck with
`.option gmin=1e-12`. About 24 mV of the offset is the two-to-one finger ratio (n ut ln 2), which
the trim takes out; the rest is DIBL. At ss_cold the 1.98 V figure is taken before the output has
come up from below (it settles over tens of ms on about 2 pA a finger), and the default gmin drags
the copy 180 mV low, so the configuration sets gmin to 1e-15. The bench puts the whole duplicator on
VDD; in the monitor its rail sits one diode lower.

### Divider

| corner | error against VDD/5 at 1.62 V rising | at 1.5 V on the fall | ratio |
|---|---|---|---|
| tt | +1.9 mV | +0.39 mV | 0.2000 |
| ss_cold | +6.0 mV | +0.47 mV | 0.2000 |
| ff_hot | -0.04 mV | +0.26 mV | 0.2000 |

Run: scratch copies of `bench/divider_track.sp` with the five-diode divider and its 2.3 pF MIM
divider, loaded by the comparator and the bias block. The divider is now six diodes and VDD/6; the
bench has not been rerun on it.

### Choices from these figures

- vref sits at 0.28 V, where the reference is flattest over temperature.
- With vref at 0.28 V a tap near 1.62 V / 5 would lie above vref for the upper codes, so the divider
  is VDD/6 and the comparator works near 0.27 V.
- The tap chain's outputs rise with VDD by about 45 mV/V (each PMOS column adds about 12 mV/V through
  DIBL, the reference 13 mV/V), so a code step is vrefbuf / (M (1/6 - 0.045)). M = 90 gives a code
  range of 428 mV at tt, and k0 = 56 puts 1.62 V between codes 7 and 8 at tt (sign-off: trim at tt,
  trimmed trip 1.6056 V; the hold and fall benches chose code 8 at 1.634 V). M = 92 gave 418 mV.

### Failures and fixes

### The corner spread of vref is far wider than planned

The plan expected vref to move by 8 to 10% between tt and the extreme corners. It moves by -20%
(ss_cold) and +25% (ff_hot), so vref(ff_hot)/vref(ss_cold) is 1.55 against the 1.167 that
untrimmed_in_range needs at both extremes. The lvt leakage source shifts by about 90 mV at ss and ff
and enters vref almost one for one, while the pfet_01v8 diode's shift of about 26 mV cancels little
of it. A larger W/L of the source raises vref towards the planned 0.42 to 0.50 V but shrinks the
relative spread only a little (ratio 1.64 at W/L 40 with the temperature term), and it gives a
positive temperature coefficient that breaks the drift row (+0.27 mV/C, about 90 mV of trip drift).
The design therefore takes the flat point, W/L 20 over sixteen diode units. All trip points, steps
and the code range scale with vref, so trim cannot bring 1.62 V into range at ss_cold and ff_hot.
This is the first recorded attempt on untrimmed_in_range, trimmed_trip and step at the extreme
corners. The next attempt is a divider or a ladder foot whose voltage follows the lvt shift.

### Supply steps reached vref through the leakage source

With the source's gate, well and drain junction on VDD, vref rose 60 mV above its final value on the
10 us ramp at tt and fell 25 mV for 50 us after a 0.3 V supply fall at tt (scratch, bare reference).
A 25 mV drop of vref moves the trip point by about 140 mV. A pfet_01v8 cascode between the source and
vref did not help: the charge that the fall takes from the source's capacitance comes back only
through the source's own current, whichever node gives it. Fix: the reference runs from its own
rail, vquiet, which a lvt diode charges on every rise and a 1 pF MIM capacitor holds through a fall.
The drop after the fall is now 1.4 mV at tt, 0.8 mV at ss_cold and 5.1 mV at ff_hot. The duplicator
has a second rail of the same kind, because its nA would droop the reference's rail.

### vref cannot settle within the 1 ms ramp at ss_cold

At ss_cold the reference runs on 5 pA. vref overshoots by 93 mV on the 1 ms ramp and 119 mV on the
10 us ramp, from the coupling of its rail's rise, and it is still 1.7 mV apart between the two ramps
5 ms after they end. The overshoot is in the safe direction (trip point high), so reset is released
late at ss_cold. This is the case that the plan foresaw for release_delay at ss_cold.

### NMOS columns carried the rail's rise into the taps

The first duplicator used nfet_01v8_lvt followers with their drains on VDD. A follower's gate to
drain capacitance (about 15 fF) coupled the rail into its tap, against a 300 fF capacitor pair, and
the drain junction into the isolated p-well coupled it into the output. In a start-up run of the
chain at tt, tap0 was 57 mV high at 1 ms and vsel 52 mV high 5 ms after the ramp. The ladder pulls
such charge out only over tens of milliseconds. Moving the drains to a held rail did not help,
because the rail rises with VDD. Fix: PMOS columns, a pfet_01v8_lvt source at zero VGS on the rail
over a pfet_01v8_lvt follower to VSS in its own n-well on the output. The input then sees only the
follower's gate, whose other plates are VSS and the output, so no rail movement reaches a tap. The
follower pulls its output down hard and the source lifts it only by leakage, so an output comes from
below after power-up, and the settled flag (vrefok, below) waits for it.

### The deep n-well leaked more than the column carried

With the NMOS columns, the kit's deep n-well diode (ps2dn) leaked about 0.19 pA per um of perimeter at
70 C, which forced short, wide fingers and left 24 pA a column at tt. The PMOS columns need no deep
n-well. Their n-wells are modelled with the kit's ps2nw diode, which the sign-off model set does not
load, so `spice/ps2nw_corner.spice` wraps the kit's own model as a subcircuit at its nominal junction
multipliers and the configuration includes both.

### Charge left on the taps by the capacitor pairs

A ladder driven by an ideal vrefbuf ramp showed tap errors of up to 12 mV at 0.7 ms at tt (scratch):
the run of units above the taps and the units between capacitor pairs below them had only their
well capacitance to VSS, so they lagged and pulled on the taps, and a tap's pair counted 6 fF of
follower gate that a PMOS follower does not present. Fix: pairs on every third node below the taps
(120 fF), the units above the taps in one n-well on vref so that their nodes carry no well
capacitance, and 3 fF of gate in the pair ratios. The error at tap 8 is now about 7 mV at 0.7 ms and
falls to 2 mV by 3 ms (same scratch run).

### vref ran ahead of its copies

The ladder first hung from vref while its capacitor pairs were driven from vrefbuf, a column copy
18 mV above vref. The pairs then set each tap from vrefbuf and the ladder pulled it back towards
vref over its own time constant, about 10 ms at tt. Fix: the ladder hangs from vrefbuf. The vrefbuf
column's sixteen gates first hung on vref itself and their charge, as vrefbuf rose, lifted vref by
30 mV, which the reference's pA restore slowly. Fix: a four-finger copy, vrefcopy, carries those
gates.

### The settled flag

vref, vrefcopy and the columns come from below after power-up, so a comparator could see a low vsel
and release reset early. vrefok certifies the end of the chain: a slow copy of vrefcopy (one source
and one follower finger on a 75 fF MIM) must pass a low copy (two source fingers against four
followers, about 24 mV below). The slow copy first had 400 fF and held reset until 3.2 ms at tt.
With 75 fF, and with the low copy on one source finger, the 10 us ramp to 1.50 V at tt released RSTN
(1.5 V for about 0.5 ms, sim hold at tt): the ramp first lifted every column output through its
source's junction, the followers then pulled vsel down to its lagging tap, 0.11 V, and one source
finger lifted vsel and the bus back in 0.55 ms while the low copy, equally slow, let the flag rise
at 12 us. Fix: the low copy has two source fingers and the tap columns two source fingers over one
follower finger, so vsel recovers faster than the slow copy. The hold now stays at 0.5 mV at tt
(sim hold at tt).

### The comparator's input charge on a supply fall

The comparator's tail follows vdiv down on a supply fall, and the inn device's gate charge to its
n-well, which sits on the tail, pulls vsel down with it. With no capacitor on the bus, vsel fell by
5.6% of a 0.3 V fall at tt and 8.2% at ff_hot (sim coupling), and the brown-out delay at tt grew from
16 us to 153 us (sign-off), because the tap column lifts vsel back only by leakage. Three attempts
on the 2% row of the second review (vsel_coupling) are recorded:

1. A 34 fF MIM capacitor on the bus: 4.0 to 7.9% over the corners (sign-off). It is kept, because it
   brings the brown-out delay at tt back to 16.3 us (sim fall at tt) and the hold case still passes.
2. The input pair's n-well on the held rail vquiet instead of the tail: 1.94% at tt (sim coupling),
   but the rail's rise during power-up then lifted vsel and the slow copy through the same charge,
   and RSTN was released at 1.97 V on the 1 ms ramp at tt (sim function). Reverted.
3. A buffer column (four source fingers over one follower) between vsel and the comparator: 7.0% at
   tt at the end of the fall (sim coupling); the buffer restores its output in about 12 us at tt but
   would need about 180 us at ss_cold. Reverted.

The row stays open with its best figure.

### Steps grow towards the low codes

The trim run at tt gives steps from 32.5 mV (codes 0 to 1) to 24.7 mV (codes 14 to 15). Each
column's offset falls as its output rises, because its source sees less VDS and its DIBL current
drops, and the tap chain's outputs rise with VDD. Spreading M to bring the largest step under 30 mV
would cut the code range below 420 mV. This is the first recorded attempt on the step row at tt.

### Trip measurement

The reference side follows a falling supply more readily than a rising one, so the falling crossing
of a slow sweep lies lower than the rising one by about 30 mV at tt (first circuit). The first search
swept down only to the foot of its 50 mV window and found no falling crossing; it then swept down
twice as far. On the present chain the gap is 14 to 18 mV at tt, and the sweep ends 30 mV under the
foot of a window centred on the trip.

### The shared search timed out

The first search began with a coarse sweep from 1.22 to 2.2 V, whose rise at ss and 0 C lay up to
0.25 V above the trip, and moved its windows by strides from there. A bench at ss_cold spent about 9
of its 12 to 14 minutes choosing the code, so the benches of a corner then shared the chosen code
through a record under build/search, and the waiting ones slept while CI ran sixteen benches on the
eight cores. That broke two rules (benches share no results, CI takes no more benches than cores),
and it still failed: in clean-clone CI runs the trim and ramp searches at ss_cold passed signoff's
30 minutes (3478 s, then 4631 s with the model bench), and with an hour a run the trim at ss_cold
passed the hour (6321 s). The windows' place also moved the trip at ss_cold by up to 33 mV between
benches (1.6355 V in range and 1.6685 V in drift for the same tap). Fix: the tester's search, the
re-centred windows and shorter sweeps (Trip measurement, above), each bench on its own search, and
`signoff run -j` at the core count.

### The tester's run ended before its last read

Once untrimmed_in_range was judged at 0 and 70 C at every corner, the range bench stopped at tt and
0 C and at ss_cold and 70 C (clean-clone CI of 505f6f6): a run's stop time went into the deck to six
digits, so ngspice ended the tester's run up to a few hundred ns before the last code's read, which
the measurement refuses (tt and 0 C: wave to 64.1918 ms against a read at 64.19181589 ms). At 27 C
and at the corners' own temperatures the rounding had happened to fall upwards. The stop time is now
written to twelve digits, and both runs give their margins (sim range at tt and 0 C, and at ss_cold
and 70 C).

### The release time at ss_cold moved with the step

The ramp bench held for one settling time after the ramp (then 242 ms at ss_cold) on steps of a
5000th of the run, where it had held for two on a 20000th. Its rows did not move (startup_glitch
0.37 mV and release_delay 316.0 mV at ss_cold), but RSTN's release at ss_cold came at 48.7 ms
instead of 60.5 ms: with at most 49 us a step the settled flag's slow timer runs fast. Not fixed
yet. Since the settling hold at ss_cold became 60 s (Trip points were read before the tap chain
settled), the bench stepped on up to 12 ms after its first millisecond past the ramp there, and read
61.7 ms (clean-clone CI of 971b83a), a figure known only to about that step. The ramp now has
corners every 100 us through its first 0.3 s (steps of at most about 53 us; Trip points were read
before the tap chain settled, below), which takes in the release at ss_cold. That the release time
has converged with the step is not shown: steps of 49 us read 48.7 ms where steps of 12 us read
60.5 ms.

### The bias bench's ramp parameter

`{ramp_us}u` and `{ramp_us*1u}` do not parse inside an ngspice expression. The bench writes
`{ramp_us*1e-6}`.

### Comparator, bias and divider

- The comparator pair charges its inputs. When the pair biases up, charge flows from its gates to
  its n-well at the tail, about 17 fC at ss_cold. With a divider of a few hundred fF, vdiv sat 37 mV
  high at 1.62 V on the 1 ms ramp, and the diodes need milliseconds at ss_cold to remove it. Fix: a
  MIM divider of about 2.3 pF, which leaves +6 mV (scratch divider_track at ss_cold).
- With 24 mV between inputs near 0.45 V, cmp reached 0.88 V at ss_cold on the 1 ms ramp: as the bias
  came up near 0.66 V the starved pair let the small first-stage node run ahead of the larger mirror
  node. Fix: a small pre-bias from pbias into the mirror, with the mirror's output device 6% narrower
  to cancel the offset that it adds. Gating the second stage by the mirror voltage was tried and
  dropped, because it slowed the rise and, with a large input difference, kept cmp low.
- After a 10 us ramp the bias stayed in start-up for over 1.5 ms and drew 0.6 uA at ss_cold, because
  the weak device that discharges the start-up node (w = 0.42 um, l = 8 um) took that long. Fix: that
  device at w = 1 um, l = 1 um.
- The first comparator took 48 us to respond at ss_cold. A small lvt second-stage NMOS, a smaller
  output inverter, a weaker output PMOS with a larger cmp capacitor and 25% more bias current brought
  it to 19 us (scratch comparator_block at ss_cold, inputs at 0.324 V).
- The bias current rises with VDD at ss_cold, from 0.22 nA at 1.2 V to 0.38 nA at 1.85 V. Longer
  mirror or PTAT devices did not change it; the comparator is therefore slowest at low VDD (29.6 us
  at 1.2 V, ss_cold). This is not fixed.

### Detector and output

- The two-device stack of Eq. 1 of the duplicator paper (two pfet_01v8 diodes over a zero-VGS
  nfet_01v8_lvt sink) is flat within 20 mV in DC, but on the 1 ms ramp its node sat near VDD/2 by
  capacitive coupling and gfok never rose at tt or ss_cold: zero-VGS leakage at ss_cold slews that
  node at about 0.06 V/ms against 2 V/ms for the ramp. Fix: a MIM divider sets the detector's taps on
  any ramp, pA diodes hold their DC, and a ratio stage in weak inversion (a pfet_01v8 on VDD/2 against
  an nfet_01v8_lvt on VDD/10) compares them.
- gfok followed VDD up to 206 mV at ff_hot below 0.27 V, because the minimum-length PMOS of the last
  inverter out-leaked its NMOS. Fix: that NMOS in lvt at w = 1 um, the PMOS at l = 0.5 um.
- The ratio stage alone took 114 us to pull gfok low after a fall at tt and never did at ss_cold.
  Fix: a sag path. A node holds the last supply peak, and once VDD falls about 0.6 V below it, a PMOS
  with its gate on VDD turns on hard and a quarter-size mirror pulls the stage's node low. It needs
  neither bias nor leakage. Its coupling raised the threshold at ss_cold by about 30 mV, so the mirror
  was cut to a quarter.
- The output NAND3's PMOS devices at l = 0.15 um leaked 44 pA at tt and 1.8 V; l = 0.35 um fixed it.

### RSTN rose after a fast ramp that stopped below the trip point

At ff_hot, with code 1 (trip 1.6005 V at 70 C), a 10 us ramp from 0 V that stopped 50 or 80 mV under
the trip took RSTN to 1551.5 and 1386.8 mV for about 2 us after the ramp (sim hold_under at ff_hot),
and a 10 us return to 1.98 V after 10 us at 0 V took it to 1033.8 mV at VDD = 1.55 V (sim
fast_return at ff_hot). hold_low ramps to 1.50 V, 100 mV under that trip, and startup_glitch ramps
straight to 1.98 V, so neither showed it. Scratch runs with the nodes saved (code 0, ramp to 1.519
V) gave the cause. At the end of a fast ramp the bias is still in its start-up overdrive, with pbias
375 mV under VDD against 60 mV once settled, and the comparator's tail falls from 0.86 V to 0.45 V
over about 100 us. Through the input pair's gate-to-well charge the falling tail pulls vsel about
8 mV under its level within 1 us, faster than its column restores it, while vdiv on its 2.3 pF
moves slowly. With the bias replaced by ideal sources at their settled levels (scratch), vsel came
down from the precharge without a dip. On the fast return the tail rises from -0.16 V to 1.2 V and
lifts vdiv 37 mV above VDD/5 in the same way. At ff_hot the leakage timer had run out before gfok
rose, 8 us into the ramp, so the precharge had let go and the settled flag and gfok were both high.

Fix: the bias timer (Precharge and the settled flag). A first try cleared the leakage timer while
the start node was high. It released the precharge about 18 us after the ramp while the tail still
fell at 8 mV/us, and vsel came 2 mV under vdiv with VDD 50 mV under the trip (scratch). With the
bias timer, RSTN stays below 0.5 mV on 10, 30, 100 and 300 us ramps to 50 mV under the trip at
ff_hot and below 0.02 mV on the fast return (scratch), and supply steps between 1.62 V and 1.98 V in
5 us at tt and ff_hot leave the precharge off.

With the bias timer in place the same row failed at ss_cold: with code 15 and VDD 50 mV under the
trip, RSTN rose from 47 to 75 ms after the ramp (1614.5 mV, sim hold_under at ss_cold). The low copy
of the settled flag was then held at the columns' rail while the precharge ran. When the precharge
let go, it fell by about 0.8 V, and the gate-to-well charge of its eight followers, whose gates sit
on vref, pulled vref 22 mV under its level, while vrefcopy, coming down from its lifted level, pulled
some more. The reference restores that on 4 pA over about 10 ms, and vsel followed down to within
0.3 mV of vdiv (scratch, steps of at most 20 us; the bench's steps of 97 us gave a deeper dip).
Holding the low copy also drew the current of its eight followers from the columns' rail, which sat
0.36 V under VDD while the precharge ran. Fix: the low copy is no longer held, and the precharge's
stop is a fourth input of the output's NAND. vref now dips 6 mV, vsel stays 7.3 mV above vdiv, and
the columns' rail sits within 0.13 V of VDD (scratch). hold_under_trip then reads at most 0.63 mV
and fast_return_low at most 0.014 mV at the three corners (sim hold_under and fast_return at each
corner).

On an earlier circuit (before the divider change, ladder units of 1 x 0.5 um), the taps started
about 7.6 mV under their DC levels after a fast ramp at ff_hot (tap 1 at 328.3 mV 30 us after the
ramp against 335.9 mV after 2 ms, scratch) and reached them over about 1 ms, so the trip sat up to
about 37 mV low meanwhile. A hold 30 mV under the trip took RSTN high from 64 to 250 us after the
ramp (scratch, code 1). That lies inside the 50 mV that the start-up row allows, and the row
hold_under_trip judges RSTN only while VDD lies 50 mV or more under the trip. Its cause was the
ladder's start against its DC (tap_start).

With units of 3 x 0.35 um (The taps fell under their ratio at ss and 0 C, below), the taps sit
above their levels while the precharge runs. When it stops, about 22 us after the ramp, vsel falls
6 to 7 mV under its level for a few microseconds (tap 4 is still 5 mV under at 40 us), so the trip
lies 28 to 32 mV under its settled level. vsel is back within 0.1 mV about 200 us after VDD starts
to rise. These runs used the hold_under bench's deck at ff_hot from the clean-clone CI of 4e803b5
(core extracted, 12 ms), with vsel, vdiv and tap 4 also saved (scratch):

| code | hold | least vsel | vsel under vdiv | RSTN |
|---|---|---|---|---|
| 4 | 1.5668 V, 30 mV under | 5.94 mV under its level, 35.5 us | up to 0.76 mV, 34.1 to 38.9 us | at most 0.45 mV |
| 4 | 1.572 V, 25 mV under | | up to 1.67 mV, 34.1 to 47.0 us | at most 0.45 mV |
| 1 | 1.468 V, 31 mV under | 6.75 mV under its level, 32.2 us | up to 1.20 mV, 32.2 to 39.4 us | at most 0.45 mV |

The comparator does not follow so short an overdrive, but the margin is thin. On the schematic
ladder the same deck shows no dip: vsel settles from above and stays 6.4 mV over vdiv at 40 us.
The dip comes as vrefbuf falls from about 0.66 V to its level when the precharge stops; which of
the extracted ladder's capacitances carries it was not traced.

### Trip points were read before the tap chain settled

Every trip was read after the window's foot had been held for twice a settling time of 6 ms at
tt, 27 ms at ss and 0.6 ms at ff, at 27 C, growing e times every 18 K towards 0 C, at least 2 ms.
The ladder's taps settle far more slowly, with a tail that leakage sets. Runs held at the foot of
the best code's window, vsel and vdiv saved, at each process and 0, 27 and 70 C (scratch, core
extracted, signoff's start-up file), put vsel - vdiv at the end of the old hold away from its level
at the end of the run by:

| process | 0 C | 27 C | 70 C |
|---|---|---|---|
| tt | -1.62 mV (0.054 s, run 6 s) | -2.14 mV (12 ms, run 2 s) | -0.96 mV (2 ms, run 0.5 s) |
| ss | +26.80 mV (0.24 s, run 600 s) | +1.25 mV (54 ms, run 20 s) | +5.06 mV (5 ms, run 1 s) |
| ff | -4.82 mV (5.4 ms, run 2 s) | -2.84 mV (2 ms, run 0.6 s) | -0.01 mV (2 ms, run 0.2 s) |

The trip moves about five times as much. At ss and 0 C the taps fall for about a minute with a time
constant near 10 s (tap 9 from 317 mV at 1 s to 294 mV at 60 s, scratch), so code 9's trip there fell
from 1.6280 V after the old hold of 0.24 s to 1.5186 V after 60 s (sim settle at ss_cold, 0 C).
The own row trip_settled (bench settle) reads the chosen code's trip after the hold and after ten
times the hold in the same window; with the old holds it read 11.06 mV at tt and 27 C (1.6089 V
against 1.6199 V) and 13.26 mV at ff_hot and 27 C (1.6064 V against 1.6197 V, sim settle).

Fix: the settling times are a table at 0, 27 and 70 C for each process, exponential in temperature
between those points, with the holds in Trip measurement (above). At the end of each hold vsel - vdiv
lies within 0.05 mV of its level at the end of the same runs (0.009 mV at ss and 0 C). sim settle
at tt and 27 C then read 1.6200 V and 1.6202 V after 0.2 s and 2 s (0.15 mV), and at ss_cold and 0 C 1.5186 V and
1.5183 V after 60 s and 600 s (0.25 mV).

A first run of the new bench at ss_cold and 0 C read 2.32 mV (1.51856 V after 60 s, 1.52088 V
after 600 s), because the longest step was a 150th of each run, 0.4 s and 4 s. Reruns of the
bench's deck (scratch, signoff's start-up file) gave 1.51860 V after 120 s and 1.51885 V after
600 s on 0.4 s steps, and after 60 s 1.52069 V on 4 s steps, 1.51975 V on 0.1 s and 1.52094 V on
0.04 s. A longer hold now keeps the plain run's longest step. The trip at ss and 0 C thus depends
on the step by about 2 mV, which is the numerical uncertainty of the figures there. The power-up of
supply_slope, 32 of the old settling times, is now four of the new ones.

On the long holds a window whose foot lies just under the trip runs for many minutes at ss and
0 C, because the comparator then hovers near balance through the whole hold: code 9 in a window
from 1.5172 V (trip 1.5186 V) took 9.5 minutes against half a minute in a window centred on the
trip, and code 14 in a window from 1.663 V, after one that read it above 1.663 V, ran for over 25
minutes (sim settle and sim range at ss_cold, 0 C). A window that misses the trip moved two
half-heights, so its successor's foot lay on the old top; it now moves one and a half, and the two
overlap by a quarter of the window.

On the settled chain (clean-clone CI of 971b83a, core extracted) the best codes stay 7, 9 and 4,
and their trips at 27 C read 1.6200, 1.6090 and 1.6196 V (1.6090, 1.6152 and 1.6065 V before). At
ss_cold the settled taps at 0 C lie far lower than at 27 C: code 9 trips at 1.5194 V at 0 C,
1.6090 V at 27 C and 1.5709 V at 70 C, so drift reads 89.5 mV there (21.2 mV at tt, 28.2 mV at
ff_hot), and the brown-out fall from 1.8 V to 1.5 V ends only 19 mV under the trip, so
brownout_delay reads 68.7 us at ss_cold against 50 us. Both rows, met on the unsettled readings
(30.0 mV and 19.3 us), stand open. code_range at ss_cold rose from 370.3 to 412.7 mV, because
the steps at ss and 0 C now run 25.8 to 29.6 mV; the reading that put it out of reach together
with step at tt was made on the unsettled trips. untrimmed_in_range at ss_cold and 0 C fell from
133.1 to 41.4 mV (code 14 at 1.6614 V), and release_delay at ss_cold rose to 460.6 mV because the
trip it is measured from fell.

hold_under_trip failed at ss_cold in the same CI: 1469.4 mV 50 mV under the settled trip and
1439.4 mV 80 mV under. The hold bench holds for two settling holds, now 120 s at ss_cold, on steps
of a 5000th of the run (24 ms) after its first 5 ms, and RSTN went high for one or two of those
steps at 71 and 215 ms, while the settled flag rises. A scratch rerun of the 80 mV deck for its
first second showed pulses from 45 to 65 ms and 107 to 141 ms on steps of at most 1 ms, and RSTN
at 0.000 mV on steps of at most 50 us. The pulses are the steps', not the circuit's.

Fix: every run whose RSTN is read from a power-up, the ramp, the hold and the dropout's return, has
supply corners every 250 us through the first 0.3 s after that power-up where its own longest step
is over 150 us (search::startup). After its first 5 ms ngspice takes the longest step allowed,
which its error control does not shorten, and cuts its step at every corner. Scratch reruns of the
80 mV deck at ss_cold and 0 C over 0.4 s, signoff's start-up file:

| steps from 5 ms to 0.3 s | RSTN after 1 ms | points | run |
|---|---|---|---|
| at most 500 us | pulses from 45 to 118 ms | 12028 | 195 s |
| at most 250 us | 0.06 nV | 12791 | 210 s |
| at most 100 us | 0.7 nV | 15150 | 242 s |
| at most 50 us | 2.1 nV | 19112 | 274 s |
| corners every 250 us (longest step 133 us) | 3.4 nV | 16415 | 155 s |
| corners every 100 us (longest step 53 us) | 2.2 nV | 24267 | 211 s |

The span is twice the last pulse seen on the longest steps. A first try with corners every 20 us
(sim hold_under at ss_cold, 80 mV under, on the schematic) read 0.56 mV, the peak coming 4.5 us
into the 10 us ramp, with RSTN at most 0.6 nV after 1 ms, but its hold run took 11.5 minutes:
ngspice took 65447 steps of 3.3 us (median) in the span. After the span that run stepped on a
5000th of the run as before, and RSTN stayed under 0.05 nV from 0.3 s to 120 s on those steps. The
next try, corners every 100 us in every such run, read hold_low at 0.54 mV at ss_cold (sim hold,
schematic) but doubled the hold runs at tt, whose own steps of 80 us were already short: hold at
tt took 804 s against 379 s (clean-clone CI of cd305c1 against that of 971b83a). The corners now
lie 250 us apart and only where the run's own longest step is over 150 us: at ss_cold in the
ramp, hold and dropout runs, at tt in the dropout runs (steps of 0.2 ms), and at ff_hot in none.

### The searches away from 27 C waited on a window's foot

The clean-clone CI of 971b83a took 7822 s, over the two hours that a CI run may take. Every
whole-circuit bench at ss_cold spent most of its time at 0 C in one window of the chosen code. The
first window, centred on the code's reading at 27 C (1.6072 V), missed under the trip; the second,
from 1.5322 to 1.5922 V, held its foot 13 mV over the settled trip of 1.5194 V, and 18.2 s into
the minute's hold the falling trip passed the foot. The comparator's slow crossing took about 3300
of the run's 3768 points and 17 of the 19 minutes of that search (settle at ss_cold and 0 C in that
CI; the same three windows ran in every bench at ss_cold and 0 C).

Fix: away from 27 C the first window comes from the tester's reads at the run's own temperature
(search::centre), which place the code within about half a step and the step spread. In sim
hold_under at ss_cold, 80 mV under, the tester at 0 C took 2 minutes, the first window (1.4730 to
1.5330 V) 22 s and the one centred on 1.5194 V 31 s: the search at 0 C took 3 minutes instead of
19.

The clean-clone CI of cd305c1, with this and start-up corners every 100 us (Trip points were read
before the tap chain settled, above), took 6201 s. Its whole-circuit runs at ss_cold took 362 to
1460 s each where they had taken 1288 to 1883 s (drift 464 s against 1399 s, fast_return 363 s against 1439 s, the
four sag runs 2194 s together against 5501 s), while the model runs, which neither change touched,
took 34 to 49% longer than in the CI of 971b83a (at tt 655 s against 473 s) and the 30 range
samples 9% longer (5891 s against 5425 s), so the times also moved with the machine's load. signoff starts the benches in the order of the
rows that read them; the own rows now come with the longest benches at ss_cold first (settle,
hold_under, sag, dropout, fall_trip, fast_return), so that the short ones fill the end of the run.
With that order and the start-up corners 250 us apart the clean-clone CI of 201590e took 5357 s;
its longest runs were the hold at ss_cold (992 s), the trim at ss_cold and 0 C (750 s) and the
hold_under runs at ss_cold (589 to 731 s). Its figures equal those of cd305c1 except release_delay
at ss_cold (459.779 against 459.781 mV). In both, trip_settled at ss_cold and 0 C reads 0.85 mV
(1.51965 V after 60 s, 1.51880 V after 600 s), where the windows of 971b83a read 0.38 mV: the trip
is now taken in the window that the tester's first window leads to, and the step's share of the
figure at ss and 0 C is about 2 mV (Trip points were read before the tap chain settled, above).

### The taps fell under their ratio at ss and 0 C

With the settled chain, code 9 at ss_cold tripped at 1.5194 V at 0 C against 1.6090 V at 27 C, and
the brown-out fall from 1.8 V to 1.5 V ended 19 mV under that trip, so brownout_delay read 68.7 us
against 50 us (clean-clone CI of 971b83a; 68.73 us in sim fall at ss_cold on 65a9100). Scratch
operating points of the whole circuit at ss, code 9, VDD = 1.52 V, schematic blocks, with the
precharge released by node sets, located the fall in the ladder, not in the selector or the divider:

| node | 0 C | 27 C | 70 C |
|---|---|---|---|
| vrefbuf | 0.4239 V | 0.4188 V | 0.4108 V |
| tap9 | 0.2944 V | 0.3105 V | 0.2996 V |
| tap9 / vrefbuf (node 62 of 83: 0.7470) | 0.6946 | 0.7414 | 0.7293 |
| vsel | 0.2810 V | 0.2950 V | 0.2833 V |
| vdiv | 0.2789 V | 0.2761 V | 0.2708 V |

vrefbuf rose 5 mV from 27 to 0 C while tap 9 fell 16 mV: the ladder's ratio fell 7%, and the
column and the selector moved vsel by only 2 mV against the tap. The ladder alone on an ideal
0.42 V (scratch .op, its wells included) gave the same ratios. It carried 47 fA at ss and 0 C, 0.43 pA
at 27 C and 9.5 pA at 70 C. With gmin 1e-17 instead of the configuration's 1e-15, tap 9's ratio at
ss and 0 C was 0.7465, at 27 C 0.7462 and at 70 C still 0.7298. The fall at 0 C is thus the
simulator's 1e-15 S across each node's well junction, about 0.3 fA a node, against a unit that
carries 47 fA, and the fall at 70 C is the wells' own junction leakage against 9.5 pA. Both pull
every node towards vss, most near the middle of the ladder, by about G Ru N^2 / 8 of the top level
for a conductance G on each of N nodes. A ladder that a femtoampere a node moves by several percent
cannot hold its trips on silicon either, so the units carry more current rather than the simulator
taking a smaller gmin.

A ladder node as a leakage node, before sizing (unit current from the ladder alone at 0.42 V, Ru
from sim ladder_unit, node capacitance Cn about 75 fF with its pair, unit and well):

| unit | corner | unit current | Ru | Cn Ru | ladder settling N^2 Ru Cn / pi^2 | slew of a 5 mV start error at the unit current | droop G Ru N^2 / 8, G = 1e-15 S | junction injection from a rising rail |
|---|---|---|---|---|---|---|---|---|
| 1 x 0.5 um | tt | 7.5 pA | 0.675 GOhm | 51 us | 35 ms | 50 us | 0.06% | none |
| 1 x 0.5 um | ss_cold | 0.047 pA | 110 GOhm | 8.3 ms | 5.8 s | 8 ms | 9.5% | none |
| 1 x 0.5 um | ff_hot | 0.85 nA | 6.2 MOhm | 0.47 us | 0.32 ms | 0.44 us | 0% | none |
| 3 x 0.35 um | tt | 133 pA | 0.038 GOhm | 2.9 us | 2.0 ms | 2.8 us | 0% | none |
| 3 x 0.35 um | ss_cold | 1.46 pA | 3.25 GOhm | 0.24 ms | 0.17 s | 0.26 ms | 0.28% | none |
| 3 x 0.35 um | ff_hot | 7.2 nA | 0.71 MOhm | 0.05 us | 37 us | 0.05 us | 0% | none |

A unit at VDS = vrefbuf / 83, about 5 mV, is far below UT and works as a resistor, so its settling
constant is Cn Ru rather than Cn n UT / I, and the ladder's slowest mode is N^2 / pi^2 times that. No
junction of a ladder node lies on a rail: its well diode goes to vss, its units' junctions lie
between neighbouring nodes, and its upper capacitor on vrefbuf is a MIM device counted in the pair.
Units of 3 x 0.35 um were chosen from scratch operating points of the ladder alone at ss (ratio of
tap 9 at 0, 27 and 70 C; unit current at 0 C):

| unit | tap 9 ratio 0 / 27 / 70 C | current at 0 C |
|---|---|---|
| 1 x 0.5 um, as drawn before | 0.6954 / 0.7414 / 0.7296 | 47 fA |
| 3 x 0.5 um | 0.7345 / 0.7453 / 0.7376 | 0.17 pA |
| 10 x 0.5 um | 0.7130 / 0.7431 / 0.7226 | 70 fA |
| 1.5 x 0.35 um | 0.7428 / 0.7464 / 0.7442 | 0.50 pA |
| 2 x 0.35 um | 0.7445 / 0.7466 / 0.7448 | 0.81 pA |
| 3 x 0.35 um, chosen | 0.7456 / 0.7468 / 0.7453 | 1.46 pA |

The kit's models are binned in width, so a wider unit of l = 0.5 um does not carry proportionally
more (10 x 0.5 um less than 3 x 0.5 um at 0 C). The whole circuit's operating points with 3 x 0.35 um
units put code 9 at ss at about 1.626, 1.621 and 1.612 V at 0, 27 and 70 C (from vsel, vdiv and
the divider's gain), against 1.530, 1.614 and 1.583 V with the old units, and move tt and ff by
at most 3 mV. vrefbuf sits 1 to 2 mV lower at ss, because the buffer columns now feed 1.5 to 11 pA
into the ladder. At tt the ladder's 0.13 nA comes out of the buffer columns' sources, whose current
does not depend on the load, so the supply current does not move. The generator counts the larger well
(8.0 um2 against 4.3 um2) in each pair; the drawn ladder is 535.4 x 51.7 um and the unit's
lower gate contact is widened to the kit's least metal1 area (`signoff run
signoff/dewtrip_ladder.toml`: DRC 0, LVS match).

Runs on the drawn ladder, core extracted, against the clean-clone CI of 201590e:

| row | corner | 1 x 0.5 um units | 3 x 0.35 um units | run |
|---|---|---|---|---|
| brownout_delay | ss_cold | 68.7 us | 19.6 us (trip 1.6184 V at 0 C) | sim fall at ss_cold |
| drift | ss_cold | 89.3 mV | 17.3 mV (1.6184, 1.6155, 1.6011 V) | sim drift at ss_cold |
| trip_settled | ss_cold | 0.85 mV | 0.33 mV | sim settle at ss_cold |
| untrimmed_in_range | ss_cold, 0 / 70 C | 41.4 / 82.3 mV | 125.4 / 106.9 mV | sim range at ss_cold |
| fall_trip | ss_cold | 74.9 mV | 60.1 mV | sim fall_trip at ss_cold |
| code_range | ss_cold | 412.7 mV | 380.2 mV, steps 24.8 to 26.1 mV | sim trim at ss_cold |
| hold_under_trip | tt / ff_hot | 0.52 / 0.45 mV | 0.52 / 0.45 mV | sim hold_under at tt and ff_hot |
| tap_start | tt / ss_cold / ff_hot | 1.08 / 3.70 / 4.51 mV | 6.77 / 4.10 / 1.03 mV | signoff run signoff/dewtrip_ladder.toml |

At the other corners, one run of each bench (sim ramp, hold and fast_return at tt, sim ramp and
hold_under at ff_hot, sim ramp at ss_cold), with the CI of 201590e in brackets: code 7 trips at
1.6171 V at tt and 27 C (1.6200 V) and code 4 at 1.5968 V at ff_hot and 70 C (1.5979 V);
startup_glitch reads 0.64 / 0.30 mV at tt, 0.67 / 0.36 mV at ss_cold and 0.56 / 0.20 mV at ff_hot
on the 10 us / 1 ms ramps (the same); release_delay 119.7 mV at tt (125.3 mV), 361.7 mV at
ss_cold (459.8 mV) and 26.8 mV at ff_hot (16.9 mV); hold_low 0.42 mV and fast_return_low 0.013 mV
at tt.

fall_trip at ss_cold now reads 24.7 mV from 1.8 V at 0.1 mV/us (39.7 mV in the clean-clone CI of
971b83a), 20.3 mV from 1.98 V
at 1 mV/us and 2.0 mV from 1.8 V at 1 mV/us, and stays open on the fall from 1.98 V at 0.1 mV/us,
where RSTN falls at 1.5533 V, 65.1 mV under the trip. code_range at ss_cold fell back towards
the divider's gain, because the droop had widened the steps at 0 C; it stays open (Trip window over
process and temperature, above). tap_start at tt grew because the faster units carry the start
error of nodes 75 to 82, which have no pair, to the taps within the row's 100 us; at ff_hot the
units now remove most of the MIM corner's error by then.

The clean-clone CI of d5cf7c4 (exit 0 in 5751 s) read brownout_delay 14.7, 19.6 and 7.7 us and
drift 19.7, 16.6 and 23.9 mV at tt, ss_cold and ff_hot, so drift_stretch (25 mV) is met as well;
untrimmed_in_range 162.6 / 183.9, 125.3 / 106.9 and 97.1 / 120.8 mV at 0 / 70 C, and 44.9 to
206.5 mV on the 30 mismatch samples at tt; trip_settled at most 0.79 mV (ss_cold, 0 C); fall_trip
59.5 mV and code_range 380.7 mV at ss_cold; supply_current 16.96 nA at tt, as before. Its longest
runs were the hold_under runs at ss_cold, 15 to 18 minutes each against 10 to 12 in the CI of
201590e. With every block from its schematic (sim range --schematic at each corner on d5cf7c4)
untrimmed_in_range reads 162.0 / 183.9, 125.3 / 107.1 and 97.1 / 120.8 mV.

### Open: the trip point falls on a slow supply fall

On the 1 mV/us fall after the 1 ms ramp at tt, RSTN fell at 1.522 V on the first circuit of
revision 3 (sign-off, function at tt), about 110 mV below the trip point of the code (1.634 V, the
mean of a slow rise and fall). On the drawn chain it falls at 1.6013 V, 36 mV under code 8's trip of
1.6377 V (make tt), inside the 50 mV that the brown-out row's 50 us allow at 1 mV/us; the row
fall_trip now judges such falls at every corner (Falling trip, below). The held
rails droop with their loads while VDD falls, and the tap chain's outputs, which rise with their
rail, follow them down. The 0.1 V/us fall of the brown-out row is fast enough to escape it (16.3 us
at tt). A rail that stays flat above about 1.4 V would remove this and the 45 mV/V supply slope of
the tap chain; a first try with a diode-stack clamp fed by zero-VGS lvt leakage was not flat
(1.13 to 1.56 V over VDD = 1.3 to 1.98 V at tt, scratch) and drew 4.6 nA at tt, and was dropped.
