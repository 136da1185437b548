# Design notes

Figures below come from the schematic (kit models with junction areas, gmin 1e-15) unless they say
otherwise. "signoff sim BENCH --corner C" names the run that gave them. Runs marked "scratch" were
plain ngspice decks on the same kit header, outside the repository.

## Reference

| corner | vref at 1.8 V | current | 0 C / 27 C / 70 C at 1.62 V (tt process) |
|---|---|---|---|
| tt | 0.2810 V | 77 pA | |
| ss_cold | 0.2262 V | 5.0 pA | |
| ff_hot | 0.3510 V | 9.9 nA | |

Run: `signoff sim signoff/dewtrip.toml reference_block --corner C --at ramp_us=1000`.

Temperature coefficient (scratch DC sweep of the bare reference at VDD = 1.62 V): tt 0.2810,
0.2794 and 0.2794 V at 0, 35 and 70 C (1.6 mV peak to peak); ss 0.2185, 0.2164 and 0.2149 V (3.6 mV);
ff 0.3455, 0.3468 and 0.3497 V (4.2 mV). Line sensitivity is about 13 mV/V at tt.

### The corner spread of vref is far wider than planned

The plan expected vref to move by 8 to 10% between tt and the extreme corners. It moves by -20%
(ss_cold) and +25% (ff_hot), so vref(ff_hot)/vref(ss_cold) is 1.57 against the 1.167 that
untrimmed_in_range needs at both extremes. The lvt leakage source shifts by about 90 mV at ss and ff
and enters vref almost one for one, while the pfet_01v8 diode's shift of about 26 mV cancels little
of it. A larger W/L of the source raises vref towards the planned 0.42 to 0.50 V and shrinks the
relative spread only a little (0.33 V at W/L 40, ratio 1.64 with the temperature term), and it gives
a positive temperature coefficient that breaks the drift row (+0.27 mV/C, about 90 mV of trip
drift). The design therefore takes the flat point, W/L 20 over sixteen diode units, at vref = 0.28 V.
All trip points, steps and the code range scale with vref, so trim cannot bring 1.62 V into range at
ss_cold and ff_hot. This is the first recorded attempt on the rows untrimmed_in_range, trimmed_trip
and step at the extreme corners; the next attempt is a divider whose ratio follows the lvt shift.

### Supply steps reached vref through the leakage source

With the source's gate, well and drain junction on VDD, vref rose 60 mV above its final value on
the 10 us ramp at tt, and fell 25 mV for 50 us after a 0.3 V supply fall at tt (scratch, bare
reference). A 25 mV drop of vref moves the trip point by about 140 mV, far past the brown-out
overdrive. A pfet_01v8 cascode between the source and vref did not help: the charge that the fall
takes from the source's capacitance is restored only by the source's own current, whichever node
it is taken from. Fix: the reference runs from its own rail, vquiet, which a lvt diode charges on
every rise and a 1 pF MIM capacitor holds through a fall. The drop after the fall is now 1.4 mV at tt,
0.8 mV at ss_cold and 5.1 mV at ff_hot. Only the reference and the decoder draw from the rail, because
the duplicator's 3 nA would droop it by 150 mV in 50 us.

### vref cannot settle within the 1 ms ramp at ss_cold

At ss_cold the reference runs on 5 pA. vref still overshoots by 93 mV on the 1 ms ramp and 119 mV on
the 10 us ramp, from the coupling of the rail's rise, and it has not come within 2 mV of its final
value 5 ms after the ramp ended. The overshoot is in the safe direction (trip point high), so reset
is released late at ss_cold. This is the case that the plan foresaw for release_delay at ss_cold.
At tt vref is within 2 mV about 45 us after the 1 ms ramp ends, 4.7 mV high at its peak.
