# deltaheadroom datasheet

deltaheadroom regulates the power-amplifier rail of a SKY130 transmitter from the battery. After every reset it searches for the lowest of 22 output taps (2.6 to 4.7 V in 100 mV steps) that still leaves more than 250 mV across its pass device with the amplifier at full current, and holds that tap. The amplifier so gets the highest supply that keeps 200 to 400 mV of headroom, whatever the battery between 3.0 and 5.0 V. Two pins, DSEL[1:0], move that threshold to 200, 300 or 350 mV for an amplifier that needs less or more headroom (Drop-target settings).

The regulator is a PMOS LDO of g5v0d10v5 devices. Its error amplifier, gate buffer, dropout comparator and current limiter form one drawn core, and the pass device is drawn with the limiter's sense finger inside its array. The tapped res_xhigh_po divider, its tap tree, the level shifters and the bias are drawn as blocks of their own, and the whole-circuit benches simulate every one of them as extracted from its layout. The wires between the blocks are still estimated capacitors until the macro is placed. The control logic is synthesised into sky130_fd_sc_hd cells. Every figure below names the run that made it and whether it comes from the Python model, from schematics, or from extracted layouts.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 3.0 to 5.0 V | battery pin, after the battery's source impedance |
| VOUT | output | 2.6 to 4.7 V | amplifier rail, 0.1 to 20 mA, 1 to 10 uF outside |
| VSS | supply | 0 V | ground |
| VDDL | supply | 1.62 to 1.98 V | logic supply |
| VREF | input | 1.2 V | reference, about 1 kohm source |
| CLK | input | 1.8 V | 32.768 kHz clock |
| RST_N | input | 1.8 V | active-low reset, asynchronous assert |
| DSEL[1:0] | input | 1.8 V | drop target: the comparator's threshold, 250 mV at 00, sampled at reset release (Drop-target settings) |
| LOAD_REQ | output | 1.8 V | asks the amplifier for its maximum current during the search |
| DONE | output | 1.8 V | the search has ended and the code is held |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Battery at VIN | 3.0 | 3.6 | 5.0 | V |
| Battery source resistance, as simulated | | 2 | | ohm |
| Battery ripple, as simulated | | 80 | | mVpp at 20 kHz |
| Logic supply VDDL | 1.62 | 1.8 | 1.98 | V |
| Reference VREF | | 1.2 | | V |
| Clock CLK | | 32.768 | | kHz |
| Load current | 0.1 | | 20 | mA |
| Output capacitor (outside, 10 mohm ESR as simulated) | 1 | | 10 | uF |
| Temperature | -40 | 27 | 125 | C |

## Electrical characteristics

The table below was typed out by `scripts/datasheet_table.py` (`make datasheet-table`) from the `spec/values.csv` that the whole `signoff run signoff/headroom.toml` left in the `.ci/run` on a clean clone of commit fde5d43 (2026-12-26), which gave SIGNOFF PASS on every configuration but the tap tree's, whose capacitance row stands in `signoff/pending`. The corners are tt (27 C, 3.6 V), ss_cold (ss, -40 C, 3.0 V, resistors and capacitors high) and ff_hot (ff, 125 C, 5.0 V, resistors and capacitors low). The sources say which rows come from the model and which from extracted layouts, with the core's own blocks as schematics where a block bench places them alone. The wires between blocks are estimated capacitors in every source. Mismatch rows run six fixed-seed samples at tt, and one row runs them at ff_hot. Rows without a DSEL setting in their conditions run at DSEL 00.

Electrical characteristics from the .ci/run on a clean clone of commit fde5d43 (2026-12-26). Min and max are over every corner, case and mismatch sample listed; typ is the tt run, or the range of the tt runs.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Final drop after the search, typical corner alone, 3.65 V battery | tt; battery 3.65 V | 311.5 | 311.5 | 311.5 | mV | 200 to 400 mV | extracted layout |
| Final drop at 20 mA with ripple, untrimmed, 10 uF | tt, ss_cold, ff_hot; battery 3, 3.039, 3.041, 4.939, 4.941 V | 259.0 | 261.1 to 305.0 | 305.9 | mV | 200 to 400 mV | extracted layout |
| Final drop under mismatch, batteries at the edge of the window | tt, 6 mismatch samples; battery 3.039, 3.041 V | 292.5 | 292.5 to 316.2 | 316.2 | mV | 200 to 400 mV | extracted layout |
| Search finished after reset release, 10 uF | tt, ss_cold, ff_hot; battery 3, 3.039, 3.041, 4.939, 4.941 V | 0.6146 | 0.6451 to 3.514 | 3.514 | ms | at most 3.6 ms | extracted layout |
| Ripple rejection at 20 kHz, final state, 20 mA, 1 uF | tt, ss_cold, ff_hot; battery 3, 5 V; load 20 mA; COUT 1 uF; drop 0.2, 0.4 V | 41.54 | 46.45 to 58.69 | 58.69 | dB | at least 30 dB | extracted layout |
| Ripple rejection at 20 kHz, stretch | tt, ss_cold, ff_hot; battery 3, 5 V; load 20 mA; COUT 1 uF; drop 0.2, 0.4 V | 41.54 | 46.45 to 58.69 | 58.69 | dB | at least 40 dB (stretch) | extracted layout |
| Regulator loop phase margin, 0.1 to 20 mA, 1 to 10 uF, drop of 200 mV or more | tt, ss_cold, ff_hot; battery 3, 5 V; load 0.1, 2, 20 mA; COUT 1, 10 uF; drop 0.2, 2.3 V | 56.48 | 60.58 to 89.15 | 89.73 | deg | at least 45 deg | extracted layout |
| Output dip for a 1 to 20 mA step in 1 us, 1 uF, final state | tt, ss_cold, ff_hot; battery 3, 5 V; low load 1 mA; high load 20 mA; edge 1 us; COUT 1 uF; drop 0.2, 0.4 V | 5.842 | 6.929 to 10.82 | 15.70 | mV | at most 60 mV | extracted layout |
| Quiescent current, logic included, no load | tt | 136.0 | 136.0 | 136.0 | uA | at most 150 uA | extracted layout |
| Phase margin of the reference-to-current loop of the bias | tt, ss_cold, ff_hot | 82.99 | 84.03 | 84.95 | deg | at least 45 deg | extracted, comparator as schematic |
| Bias current within 10% of final after the battery ramp ends, 0 if sooner | tt, ss_cold, ff_hot; battery ramp 0.01, 10 ms | 0 | 0 | 0.6383 | us | at most 100 us | extracted, comparator as schematic |
| Final drop from the model, typical corner, 3.65 V battery | tt; battery 3.65 V | 311.5 | 311.5 | 311.5 | mV | reported (stretch) | model |
| Output noise from the model, 10 Hz to 100 kHz, final state, 20 mA | tt, ss_cold, ff_hot | 41.84 | 52.56 | 71.86 | uVrms | reported (stretch) | model |
| Self-checking bench of the control logic, failed checks | tt | 0 | 0 | 0 |  | at most 0 | logic simulation |
| Outputs left unknown after reset in Icarus | tt | 0 | 0 | 0 |  | at most 0 | logic simulation |
| Routing and DRC violations of the control logic after the OpenROAD flow | tt | 0 | 0 | 0 |  | at most 0 | OpenROAD flow |
| Worst setup slack at the slow and fast corners, 5% derate | tt | 9155 | 9155 | 9155 | ns | at least 0 ns | OpenROAD flow |
| Worst hold slack at the slow and fast corners, 5% derate | tt | 0.2480 | 0.2480 | 0.2480 | ns | at least 0 ns | OpenROAD flow |
| Smallest and largest output step between adjacent taps | tt, ss_cold, ff_hot | 99.40 | 99.74 | 99.74 | mV | at least 95 mV | extracted layout |
| Largest output step between adjacent taps | tt, ss_cold, ff_hot | 99.88 | 99.88 | 99.95 | mV | at most 105 mV | extracted layout |
| Smallest output step between adjacent taps under mismatch | tt, 6 mismatch samples | 98.03 | 98.03 to 98.88 | 98.88 | mV | at least 95 mV | extracted layout |
| Pass gate with the amplifier at its low end, 20 mA, battery pin 40 mV under the corner supply | tt, ss_cold, ff_hot | 0.6146 | 0.6257 | 0.6577 | V | at most 1.45 V | extracted, buffer as schematic |
| Gap from VIN to the pass gate with the amplifier 150 mV under VIN, 0.1 mA (the pass device alone carries 0.11 mA with its gate 0.48 V under VIN when hot) | tt, ss_cold, ff_hot | 0.1742 | 0.1798 | 0.1887 | V | at most 0.38 V | extracted, buffer as schematic |
| Current the buffer pulls from the gate held 100 mV over its floor, amplifier at its low end | tt, ss_cold, ff_hot | 17.46 | 20.59 | 22.40 | uA | at least 10 uA | extracted, buffer as schematic |
| Current the buffer pushes into the gate held at its floor, amplifier in the middle of its swing | tt, ss_cold, ff_hot | 21.25 | 23.92 | 29.05 | uA | at least 10 uA | extracted, buffer as schematic |
| Current the buffer pushes into the gate held 100 mV under its top, amplifier 150 mV under VIN | tt, ss_cold, ff_hot | 15.66 | 16.00 | 16.00 | uA | at least 10 uA | extracted, buffer as schematic |
| Current the buffer pulls from the gate held at its top, amplifier in the middle of its swing | tt, ss_cold, ff_hot | 31.95 | 33.71 | 36.53 | uA | at least 10 uA | extracted, buffer as schematic |
| Time for the pass gate to come within 10% of its move after the amplifier steps from its low end to the middle of its swing | tt, ss_cold, ff_hot | 0.9328 | 1.096 | 1.418 | us | at most 5 us | extracted, buffer as schematic |
| Time for the pass gate to come within 10% of its move after the amplifier steps from 150 mV under VIN to the middle of its swing | tt, ss_cold, ff_hot | 0.4163 | 0.6099 | 1.076 | us | at most 5 us | extracted, buffer as schematic |
| Gain of the error amplifier into the gate buffer at 400 kHz, above its lag doublet, where it sets the loop's crossover | tt, ss_cold, ff_hot | 34.91 | 36.25 | 36.25 | dB | 34 to 40 dB | extracted, amplifier and buffer as schematic |
| Ripple rejection at 20 kHz in every case of the ripple rejection row, at every corner, with every block extracted | tt, ss_cold, ff_hot; battery 3, 5 V; load 20 mA; COUT 1 uF; drop 0.2, 0.4 V | 41.54 | 46.45 to 58.69 | 58.69 | dB | at least 40 dB | extracted layout |
| Regulator loop phase margin in all 72 cases of the phase margin row, with every block extracted | tt, ss_cold, ff_hot; battery 3, 5 V; load 0.1, 2, 20 mA; COUT 1, 10 uF; drop 0.2, 2.3 V | 56.48 | 60.58 to 89.15 | 89.73 | deg | at least 50 deg | extracted layout |
| Gain of the error amplifier at 100 Hz, below its lag doublet, which carries the ripple rejection and the input error | tt, ss_cold, ff_hot | 41.68 | 43.17 | 43.17 | dB | at least 40 dB | extracted, amplifier and buffer as schematic |
| Amplifier input error at a 200 mV drop and 20 mA, referred to VOUT through the divider ratio of that output | tt, ss_cold, ff_hot | -0.4123 | -0.3204 | -0.3204 | mV | -20 to 20 mV | extracted, amplifier and buffer as schematic |
| Amplifier input error referred to VOUT, as above, under mismatch | tt, 6 mismatch samples | -8.938 | -8.938 to -0.9609 | -0.9609 | mV | -20 to 20 mV | extracted, amplifier and buffer as schematic |
| Amplifier input error referred to VOUT under mismatch at the fast, hot corner, where the gain is lowest | ff_hot, 6 mismatch samples | -11.67 |  | -0.5559 | mV | -20 to 20 mV | extracted, amplifier and buffer as schematic |
| Pin drop at which DROP_HI switches, mean of rising and falling | tt, ss_cold, ff_hot | 249.3 | 249.3 | 249.6 | mV | 245 to 255 mV | extracted, comparator as schematic |
| Comparator threshold under mismatch | tt, 6 mismatch samples | 247.3 | 247.3 to 257.3 | 257.3 | mV | 235 to 265 mV | extracted, comparator as schematic |
| Time constant of the comparator's input filter | tt, ss_cold, ff_hot | 23.45 | 24.91 | 26.51 | us | 18 to 32 us | extracted, comparator as schematic |
| DROP_HI with VREF absent | tt, ss_cold, ff_hot | 0.002738 | 0.004524 | 0.007370 | V | at most 0.3 V | extracted, comparator as schematic |
| Final drop when VREF rises 0.75 ms after reset release, typical corner | tt; battery 3.65 V; VREF at 1 ms | 311.7 | 311.7 | 311.7 | mV | 200 to 400 mV | extracted layout |
| Final code less the code due from the settled pin and the nominal taps, 3.04 V battery | tt, ss_cold, ff_hot; battery 3.04 V | 0 | 0 | 0 |  | 0 | extracted layout |
| Final code less the code due, typical corner, 3.65 V battery | tt; battery 3.65 V | 0 | 0 | 0 |  | 0 | extracted layout |
| Final code less the code due when VREF rises 0.75 ms after reset release, typical corner | tt; battery 3.65 V; VREF at 1 ms | 0 | 0 | 0 |  | 0 | extracted layout |
| Least final drop from the model over batteries of 3.0 to 5.0 V in 5 mV steps, 20 mA, 10 uF | tt, ss_cold, ff_hot | 239.3 | 241.6 | 241.6 | mV | at least 200 mV | model |
| Greatest final drop from the model over batteries of 3.0 to 5.0 V in 5 mV steps, 20 mA, 10 uF | tt, ss_cold, ff_hot | 348.7 | 350.8 | 350.8 | mV | at most 400 mV | model |
| Least final drop from the model over the battery sweep, each mismatch sample's own threshold and taps | tt, 6 mismatch samples | 239.1 | 239.1 to 248.9 | 248.9 | mV | at least 200 mV | model |
| Greatest final drop from the model over the battery sweep, each mismatch sample's own threshold and taps | tt, 6 mismatch samples | 349.6 | 349.6 to 361.2 | 361.2 | mV | at most 400 mV | model |
| Comparator threshold with DSEL 01, mean of rising and falling | tt, ss_cold, ff_hot; dsel 1 | 199.7 | 199.7 | 199.9 | mV | 195 to 205 mV | extracted, comparator as schematic |
| Comparator threshold with DSEL 01 under mismatch | tt, 6 mismatch samples; dsel 1 | 198.2 | 198.2 to 205.7 | 205.7 | mV | 185 to 215 mV | extracted, comparator as schematic |
| Comparator threshold with DSEL 10, mean of rising and falling | tt, ss_cold, ff_hot; dsel 2 | 299.4 | 299.4 | 299.6 | mV | 295 to 305 mV | extracted, comparator as schematic |
| Comparator threshold with DSEL 10 under mismatch | tt, 6 mismatch samples; dsel 2 | 296.7 | 296.7 to 309.1 | 309.1 | mV | 285 to 315 mV | extracted, comparator as schematic |
| Comparator threshold with DSEL 11, mean of rising and falling | tt, ss_cold, ff_hot; dsel 3 | 349.0 | 349.0 | 349.3 | mV | 345 to 355 mV | extracted, comparator as schematic |
| Comparator threshold with DSEL 11 under mismatch | tt, 6 mismatch samples; dsel 3 | 345.8 | 345.8 to 360.7 | 360.7 | mV | 335 to 365 mV | extracted, comparator as schematic |
| Final drop with DSEL 01, typical corner, 3.65 V battery | tt; battery 3.65 V; dsel 1 | 211.8 | 211.8 | 211.8 | mV | 150 to 350 mV | extracted layout |
| Final code less the code due from the 200 mV threshold, typical corner, 3.65 V battery | tt; battery 3.65 V; dsel 1 | 0 | 0 | 0 |  | 0 | extracted layout |
| Final drop with DSEL 10, typical corner, 3.65 V battery | tt; battery 3.65 V; dsel 2 | 311.5 | 311.5 | 311.5 | mV | 250 to 450 mV | extracted layout |
| Final code less the code due from the 300 mV threshold, typical corner, 3.65 V battery | tt; battery 3.65 V; dsel 2 | 0 | 0 | 0 |  | 0 | extracted layout |
| Final drop with DSEL 11, typical corner, 3.65 V battery | tt; battery 3.65 V; dsel 3 | 411.4 | 411.4 | 411.4 | mV | 300 to 500 mV | extracted layout |
| Final code less the code due from the 350 mV threshold, typical corner, 3.65 V battery | tt; battery 3.65 V; dsel 3 | 0 | 0 | 0 |  | 0 | extracted layout |
| Least final drop from the model with DSEL 01 over batteries of 3.0 to 5.0 V, 20 mA, 10 uF | tt, ss_cold, ff_hot; dsel 1 | 189.8 | 191.7 | 192.0 | mV | at least 150 mV | model |
| Greatest final drop from the model with DSEL 01 over batteries of 3.0 to 5.0 V, 20 mA, 10 uF | tt, ss_cold, ff_hot; dsel 1 | 300.8 | 300.8 | 305.5 | mV | at most 350 mV | model |
| Least final drop from the model with DSEL 01 over batteries of 3.0 to 5.0 V, each mismatch sample's own threshold and taps | tt, 6 mismatch samples; dsel 1 | 189.2 | 189.2 to 199.0 | 199.0 | mV | at least 150 mV | model |
| Greatest final drop from the model with DSEL 01 over batteries of 3.0 to 5.0 V, each mismatch sample's own threshold and taps | tt, 6 mismatch samples; dsel 1 | 300.3 | 300.3 to 309.6 | 309.6 | mV | at most 350 mV | model |
| Least final drop from the model with DSEL 10 over batteries of 3.0 to 5.0 V, 20 mA, 10 uF | tt, ss_cold, ff_hot; dsel 2 | 289.3 | 291.4 | 291.4 | mV | at least 250 mV | model |
| Greatest final drop from the model with DSEL 10 over batteries of 3.0 to 5.0 V, 20 mA, 10 uF | tt, ss_cold, ff_hot; dsel 2 | 398.5 | 400.7 | 400.7 | mV | at most 450 mV | model |
| Least final drop from the model with DSEL 10 over batteries of 3.0 to 5.0 V, each mismatch sample's own threshold and taps | tt, 6 mismatch samples; dsel 2 | 287.9 | 287.9 to 298.8 | 298.8 | mV | at least 250 mV | model |
| Greatest final drop from the model with DSEL 10 over batteries of 3.0 to 5.0 V, each mismatch sample's own threshold and taps | tt, 6 mismatch samples; dsel 2 | 395.2 | 395.2 to 411.4 | 411.4 | mV | at most 450 mV | model |
| Least final drop from the model with DSEL 11 over batteries of 3.0 to 5.0 V, 20 mA, 10 uF | tt, ss_cold, ff_hot; dsel 3 | 339.2 | 341.3 | 341.3 | mV | at least 300 mV | model |
| Greatest final drop from the model with DSEL 11 over batteries of 3.0 to 5.0 V, 20 mA, 10 uF | tt, ss_cold, ff_hot; dsel 3 | 448.5 | 450.7 | 450.7 | mV | at most 500 mV | model |
| Least final drop from the model with DSEL 11 over batteries of 3.0 to 5.0 V, each mismatch sample's own threshold and taps | tt, 6 mismatch samples; dsel 3 | 336.4 | 336.4 to 351.8 | 351.8 | mV | at least 300 mV | model |
| Greatest final drop from the model with DSEL 11 over batteries of 3.0 to 5.0 V, each mismatch sample's own threshold and taps | tt, 6 mismatch samples; dsel 3 | 445.1 | 445.1 to 461.3 | 461.3 | mV | at most 500 mV | model |
| Pass current into VOUT shorted to VSS through 0.5 ohm, from the final state at code 21 | tt, ss_cold, ff_hot; battery 5 V; COUT 10 uF | 118.1 | 118.8 | 120.7 | mA | 75 to 150 mA | extracted layout |
| Pass current into the short, as above, under mismatch | tt, 6 mismatch samples; battery 5 V; COUT 10 uF | 107.9 | 107.9 to 127.9 | 127.9 | mA | 75 to 150 mA | extracted layout |
| Time for VOUT to come within 20 mV of its level before the short, after the short is released, 10 uF, 20 mA, with DONE and the code held | tt, ss_cold, ff_hot; battery 5 V; COUT 10 uF | 539.5 | 557.0 | 568.3 | us | at most 1000 us | extracted layout |
| Peak pass current during the short over its settled value | tt, ss_cold, ff_hot; battery 5 V; COUT 1, 10 uF | 0.05300 | 0.07507 to 4.183 | 6.449 | % | at most 10 % | extracted layout |
| Pin drop at code 21 with the load on, before the first decision, 3.0 V battery (dropout) | tt, ss_cold, ff_hot; battery 3 V | 11.60 | 12.92 | 14.67 | mV | at most 100 mV | extracted layout |
| Peak pass current from power-up to DONE into 10 uF | tt, ss_cold, ff_hot; battery 3, 3.039, 3.041, 4.939, 4.941 V | 115.1 | 115.1 to 123.5 | 128.7 | mA | at most 150 mA | extracted layout |
| Final code less the code due, 4.9 V battery, VREF rising 0.75 ms after reset release, so that the limiter holds the search | tt, ss_cold, ff_hot; battery 4.9 V; VREF at 1 ms | 0 | 0 | 0 |  | 0 | extracted layout |
| Time ILIM holds the search from half a clock before LOAD_REQ is due to DONE, in the run above | tt, ss_cold, ff_hot; battery 4.9 V; VREF at 1 ms | 462.4 | 473.2 | 476.1 | us | at least 30 us | extracted layout |
| Search finished after a prompt reset release, load idle until LOAD_REQ, 3.0 V battery, 10 uF | tt, ss_cold, ff_hot; battery 3 V; VREF at 0.1202 ms; VREF's rise 2 us; RST_N released at 0.1322 ms; run 4.4 ms | 3.540 | 3.540 | 3.540 | ms | at most 3.6 ms | extracted layout |
| Search finished after a prompt reset release, 20 mA drawn from power-up, 3.0 V battery, 10 uF | tt, ss_cold, ff_hot; battery 3 V; VREF at 0.1202 ms; VREF's rise 2 us; RST_N released at 0.1322 ms; load before LOAD_REQ 20 mA; run 4.4 ms | 3.540 | 3.540 | 3.571 | ms | at most 3.6 ms | extracted layout |
| Pin drop with the buffer at its low end and 20 mA drawn, limiter in place, 3.0 V battery | tt, ss_cold, ff_hot; battery 3 V | 14.10 | 15.91 | 18.18 | mV | at most 100 mV | extracted, limiter and buffer as schematic |
| ILIM in the dropout above; a flag there would hold every search on a low battery | tt, ss_cold, ff_hot; battery 3 V | 3.865e-09 | 6.221e-07 | 0.0004196 | V | at most 0.3 V | extracted, limiter and buffer as schematic |
| VOUT over its tap after the battery returns from a 0.4 V step down, 10 uF, 20 mA, DONE and the code held | tt, ss_cold, ff_hot; battery 5 V; COUT 10 uF | 9.275 | 12.59 | 12.59 | mV | at most 50 mV | extracted layout |
| VOUT's distance from its tap 0.7 ms after the battery returns, 10 uF | tt, ss_cold, ff_hot; battery 5 V; COUT 10 uF | 0 | 0 | 0 | mV | at most 10 mV | extracted layout |
| VOUT over its tap after the battery returns from a 0.4 V step down, 1 uF | tt, ss_cold, ff_hot; battery 5 V; COUT 1 uF | 30.82 | 39.77 | 39.77 | mV | reported (stretch) | extracted layout |
| Final code less the code due, the clock stopped for 1 ms in mid-search, 3.65 V battery | tt, ss_cold, ff_hot; battery 3.65 V; clock stopped at 1.501 ms; run 5.2 ms | 0 | 0 | 0 |  | 0 | extracted layout |
| Final code less the code due, RST_N low for 10 us in mid-search, 3.65 V battery | tt, ss_cold, ff_hot; battery 3.65 V; RST_N pulse at 1.5 ms; run 5.2 ms | 0 | 0 | 0 |  | 0 | extracted layout |
| Code 20 us after the reset pulse in mid-search, with LOAD_REQ low | tt, ss_cold, ff_hot; battery 3.65 V; RST_N pulse at 1.5 ms; run 5.2 ms | 21.00 | 21.00 | 21.00 |  | 21 | extracted layout |
| Highest VOUT from power-up with VDDL held at 0 V, 5.0 V battery | tt, ss_cold, ff_hot; battery 5 V | 4.709 | 4.715 | 4.715 | V | at most 4.8 V | extracted layout |
| Settled VOUT's distance from the nearest tap, VDDL held at 0 V | tt, ss_cold, ff_hot; battery 5 V | 1.719 | 4.631 | 9.890 | mV | at most 50 mV | extracted layout |
| Highest VDDL, held at 0 V through 1 kohm, while the battery powers up | tt, ss_cold, ff_hot; battery 5 V | 0.0001491 | 0.0001618 | 0.0001755 | V | at most 1.98 V | extracted layout |
| Supply current of the current limiter at no load, code 7, 3.6 V battery | tt | 3.070 | 3.070 | 3.070 | uA | at most 5 uA | extracted, amplifier, buffer, comparator and limiter as schematic |

The model's final drop at tt and 3.65 V is within 0.03 mV of the transistors' (the goal model_error_mv allows 30 mV; 0.024 mV in the same run). Its output noise is an estimate from `.noise` at the final state. The kit leaves the bodies of res_xhigh_po silent and gives the fully-on NMOS switches of the tap tree negative thermal noise, so the divider and the tree are left out of `.noise` and the thermal noise of the resistance that FB sees (4kTR, about 95 kohm) is added through the gain from FB to VOUT. That part is about 33 uVrms at tt, and the amplifier's and the bias's devices give 41 uVrms (`make model` at tt on commit 778f1b8).

## Search

The logic resets to code 21 with LOAD_REQ and DONE low. RST_N is released through a two-stage synchroniser, and the logic waits for BIAS_OK. Eight clocks later LOAD_REQ rises with the code still at 21. A step lasts five clocks. At its fifth clock the search ends if DROP_HI, sampled on a falling edge and synchronised, was high at that clock or the one before. Otherwise the code falls by one. When the code reaches 0, DONE rises at once. On DONE, LOAD_REQ falls and the code is held until the next reset. Codes never rise during a search. While the current limiter clamps the pass current (ILIM, an internal flag) before DONE, the search is held: at the end of the wait LOAD_REQ does not rise, and after LOAD_REQ each step starts again from its first clock, so the next decision comes five clocks after the logic sees the flag fall. The logic sees the flag one clock after the rising edge that samples it. After DONE the flag is ignored, so a short or a battery step starts no new search.

| Event | Clocks after RST_N rises | Time |
|---|---|---|
| LOAD_REQ rises, code 21 | 11 | 0.34 ms |
| first decision | 16 | 0.49 ms |
| DONE at code 1 or 0, longest search | 116 | 3.51 to 3.54 ms, with the clock's phase |
| the same, RST_N released 10 us after VREF, 20 mA drawn from power-up, ss_cold, 3.0 V | 117 | 3.571 ms |

RST_N may be released as soon as VIN and VREF have settled. The output then charges 10 uF at the current limit through most of the eight-clock wait, and LOAD_REQ waits until the logic sees ILIM low. With 20 mA drawn from power-up at ss_cold this costs one clock (search bench, row search_time_prompt_loaded, in the run that the table below names); with the load idle until LOAD_REQ, or at tt and ff_hot, the longest search takes 116 clocks.

The search at the typical corner is shown below (search bench at tt, 27 C, 3.65 V battery through 2 ohm with 80 mVpp of 20 kHz ripple, 20 mA, 10 uF, every block extracted, `make plots` on the circuits of commit 17d3321). RST_N is released at 0.25 ms, with DSEL at 00, so TSEL stays low. DROP_HI is high while the output charges at the current limit, and low again before LOAD_REQ. It rises once the drop passes 250 mV at code 7, and DONE follows at the next decision, 2.60 ms after reset release, with a final drop of 311.5 mV.

![Search at the typical corner](search_tt.png)

## Final drop over the battery

The final drop falls by 100 mV when the battery crosses each tap's threshold and then grows with the battery until the next tap is reached, so it saws between about 250 and 350 mV. The ripple decides the code near each threshold. When a code leaves within about 15 mV of 250 mV, the filtered ripple's crest at one of the two samples of its step can stop the search there, or let it go on to the next code. The plot shows the model's sweep at each corner with DSEL at 00 (`make model` on commit 778f1b8, 401 batteries from 3.0 to 5.0 V) with the transistor runs of the final_drop and drop_typical rows on it (the signoff run on commit 778f1b8, core extracted).

![Final drop against the battery](model_sweep.png)

The model and the transistors agree within 0.35 mV at all 16 transistor points (the sweep read at its nearest 5 mV step and moved along its slope of 1 mV per mV of battery). At ff_hot with a 3.0 V battery, where the earlier amplifier's error at VOUT (up to 18.8 mV over the corners) left code 1 about 2 mV under the threshold, the present amplifier's error of under 0.5 mV leaves 259 mV, and both stop at code 1.

## Drop-target settings

DSEL[1:0] sets the comparator's threshold T, and with it the final drop. The logic loads DSEL on the clock edges while its synchronised reset is still low, so the pins are read from RST_N rising to the second rising clock edge after it, and holds the setting as TSEL[1:0] until the next reset: a change of DSEL during a search or after DONE does nothing until then. TSEL sets how many of the 21 units of the comparator's VOUT-side string stay in series, at the same comparator current, so both inputs trip at VIN - 1.25 V at every setting. Each setting moves the sawtooth of the final drop by about T - 250 mV.

| DSEL | T | Final-drop window | Threshold at tt, ss_cold, ff_hot | Threshold under mismatch, 6 samples at tt | Search at tt, 3.65 V: code, final drop | Model's final drop over 3.0 to 5.0 V, every corner and mismatch sample |
|---|---|---|---|---|---|---|
| 00 | 250 mV | 200 to 400 mV | 249.35, 249.45, 249.58 mV | 247.3 to 257.3 mV | 7, 311.5 mV | 239.1 to 361.2 mV |
| 01 | 200 mV | 150 to 350 mV | 199.74, 199.82, 199.94 mV | 198.2 to 205.7 mV | 8, 211.8 mV | 189.2 to 309.6 mV |
| 10 | 300 mV | 250 to 450 mV | 299.38, 299.51, 299.62 mV | 296.7 to 309.1 mV | 7, 311.5 mV | 287.9 to 411.4 mV |
| 11 | 350 mV | 300 to 500 mV | 348.99, 349.14, 349.25 mV | 345.8 to 360.7 mV | 6, 411.4 mV | 336.4 to 461.3 mV |

The thresholds come from the comparator bench (the comparator as schematic, its bias extracted), the searches from the search bench with every block extracted, each ending at the code due from its threshold, and the sweeps from the model; all are from the `.ci/run` on a clean clone of commit fde5d43. At 3.65 V the search with DSEL 10 stops at the same code as with 00, since code 7 leaves 311.5 mV, over both thresholds. The threshold of the specified setting moved down by 0.27 to 0.28 mV at the three corners when the setting switches were added (249.63, 249.73 and 249.84 mV before, comparator bench).

The plot shows the model's sweep at each setting and corner (`make model` on commit 778f1b8) with each setting's search on transistors at tt and 3.65 V, and at DSEL 00 the transistor points of the plot above (signoff run on commit 778f1b8, core extracted). The model and the transistors agree within 0.11 mV at the three points of the other settings.

![Final drop against the battery at each setting](drop_targets.png)

## Current limit

A current limiter in the core holds the pass current at about 120 mA (at most 128.7 mA at the start of a charge from 0 V) when the output is shorted or the output capacitor charges. One finger of the pass device's 600 is its sense device, drawn inside the array with a pass finger's neighbours. A common-gate device holds the finger's drain at VOUT, so that the finger reads the pass current in dropout as well as in saturation. The sense current is mirrored down 26 times against a reference of 0.6 IB (3 uA), and the excess is mirrored ten times into a PMOS that pulls the pass gate up against the buffer's sink. Until the sense current passes 26 times the reference, about 48 mA of pass current at the finger's ratio, the clamp is off, so the loop, the load step and the ripple rejection do not see it. With no load the limiter draws only its reference's 3 uA.

While the clamp acts, the limiter raises the internal flag ILIM to the logic, which holds the search (Search). At power-up into 10 uF the output therefore charges at the limit while the logic waits, and the first decision comes five clocks after the charge ends, when the comparator's filter has caught up with the settled drop.

All figures are from the `.ci/run` on a clean clone of commit fde5d43 (every block extracted), except the last, which comes from the quiescent split bench in the same run with the core's blocks as schematics.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Current limit, VOUT shorted through 0.5 ohm from code 21, 5.0 V battery, 10 uF | tt, ss_cold, ff_hot | 118.1 | 118.8 | 120.7 | mA |
| Current limit under mismatch | tt, 6 samples | 107.9 | | 127.9 | mA |
| Peak pass current over its settled value in the short | 1 and 10 uF, every corner | 0.05 | | 6.4 | % |
| Return of VOUT to within 20 mV of its level after the short, 10 uF, 20 mA | tt, ss_cold, ff_hot | 539 | 557 | 568 | us |
| Peak pass current from power-up to DONE, 10 uF | batteries 3.0 to 4.941 V, every corner | 115.1 | | 128.7 | mA |
| Time the limiter holds the search, 4.9 V battery, VREF 0.75 ms after reset release | tt, ss_cold, ff_hot | 462 | 473 | 476 | us |
| Pin drop at code 21, 20 mA, 3.0 V battery (dropout) | tt, ss_cold, ff_hot | 11.6 | 12.9 | 14.7 | mV |
| Limiter supply current at no load | tt, code 7, 3.6 V | | 3.07 | | uA |

The limit, the recovery and the overshoot come from the short bench, which starts the whole circuit on a 5.0 V battery with DSEL at 01, so that the search ends at code 21 at its first decision, and then shorts VOUT to ground through 0.5 ohm for 1 ms. Code 21 is the final state only on a battery of 4.9 V or more, and 5.0 V gives the pass device its largest drain voltage. DONE stays high and the code is held through the short and after it. The short at tt is shown below (the short bench of `make plots` at tt on the circuits of commit 17d3321, every block extracted: 118.8 mA, back within 20 mV in 557 us).

![Short at the typical corner](short_tt.png)

There is no thermal shutdown. A short holds about 0.5 W in the pass device (the whole battery at the limit), which the system must clear. The heating of the pass device during a short was not simulated.

## Abnormal sequences

Four sequences outside the normal one are run at every corner with every block extracted (the `.ci/run` on a clean clone of commit fde5d43). A short of the output is under Current limit.

| Sequence | Conditions | Result | Limit |
|---|---|---|---|
| VDDL absent | VDDL and the logic's outputs held at 0 V through 1 kohm, 5.0 V battery, 0.1 mA, 10 uF | VOUT settles at code 21, 1.7 to 9.9 mV from its 4.7 V tap, and peaks at 4.715 V; VDDL stays under 0.18 mV | one tap, at most 4.8 V; VDDL at most 1.98 V |
| Clock stopped | clock held low for 1 ms from 1.25 ms after reset release, 3.65 V battery | the search ends at code 7, the code due, 1 ms later than without the stop | the code due |
| Reset pulse | RST_N low for 10 us at 1.25 ms after reset release, 3.65 V battery | code 21 with LOAD_REQ low 20 us after the pulse; the new search ends at code 7 | code 21, then the code due |
| Battery step | battery from 5.0 to 4.6 V in 10 us at 1.0 ms from power-up, after DONE at code 21 (0.83 ms at tt), and back after 1 ms, 20 mA | VOUT overshoots its tap by 9.3 to 12.6 mV at 10 uF and by 30.8 to 39.8 mV at 1 uF, and is back on it with the code held | at most 50 mV at 10 uF; 1 uF printed |

- **VDDL absent.** Without VDDL neither pull-down of a level shifter acts. A native keeper in each shifter makes it power up with its output high, so the tap tree sees code 31 and selects the top tap through one switch. Without the keeper both outputs rose with VOUT to about half of it, no switch conducted, and at ss_cold the output stalled at 1.23 V with FB held at VREF through the feed-forward capacitor.
- **Clock stopped.** The clock stops and restarts in its low half, so no short pulse reaches the logic. The step count stands still with the code held, and the decision after the restart sees a drop that has long settled.
- **Reset pulse.** The pulse falls between two clock edges, so only the logic's asynchronous clear acts on it. The search then starts again as after power-up, from code 21 with the eight-clock wait.
- **Battery step.** DSEL 01 ends the search at code 21 on a 5.0 V battery, as in the short bench, and the top tap goes furthest into dropout. VOUT follows the battery down by 155 to 185 mV with the pass gate at its floor. When the battery returns, the pass device charges the output at the current limit until the loop takes over, so the overshoot is about the limiter's excess current times the gate's return time over the capacitor.

## Ripple rejection

Ripple rejection from the VIN pin to VOUT at tt, 20 mA and 1 uF, at code 0 (3.044 V battery, 400 mV drop) and code 21 (4.947 V battery, 200 mV drop), from the psrr bench with every block extracted (`make plots` on the circuits of commit 0a557d8). At 20 kHz it is 58.7 and 46.5 dB. The amplifier's lag doublet lifts its gain below about 20 kHz (43.2 dB at 100 Hz against 36.3 dB at 400 kHz, ea bench at tt), and the 12 mm pass device lets the gate move less for the same ripple. The worst case of each corner is 41.5 dB at ff_hot, 46.5 dB at tt and 48.6 dB at ss_cold, each at code 21 with a 200 mV drop (the `.ci/run` on a clean clone of commit 0a557d8), so the stretch row of 40 dB is met at every corner, and the project row ripple_rejection_held keeps it. The ripple rejection and loop rows run at DSEL 00; the setting changes only the comparator, which is not in the regulator's loop.

![Ripple rejection](psrr_tt.png)

## Loop stability

Loop gain and phase at the worst case of the phase_margin row, ss_cold with a 2.3 V drop, 20 mA and 1 uF (code 0, 4.946 V battery), by double injection at FB with every block extracted (loop bench, `make plots` on the circuits of commit 0a557d8). The phase margin is 56.5 degrees at 1.41 MHz. The least margin of each corner is 56.5 degrees at ss_cold, 60.6 at tt and 66.7 at ff_hot, all with a 2.3 V drop, 20 mA and 1 uF (the `.ci/run` on a clean clone of commit 0a557d8), and the project row phase_margin_held keeps 50 degrees in all 72 cases. The lag doublet's dip in phase lies between about 20 and 80 kHz, far under this crossover; it costs most where a 10 uF loop crosses there, and those cases keep 68.5 degrees or more.

![Loop gain and phase](loop_ss_cold.png)

## Load step

VOUT for a load step from 1 to 20 mA in 1 us at tt, 1 uF, 200 mV drop, 3.0 V battery (code 2), with every block extracted (load_step bench, `make plots` on the circuits of commit 0a557d8). The output falls 7.6 mV at its lowest, about 1 us after the step, and is back within about 4 mV of its level before the step some 5 us later; those 4 mV are the load regulation, with the ripple on VOUT on top.

![Load step](load_step_tt.png)

## Quiescent current

With no load at the tt search's final state (code 7, 3.6 V battery, 27 C) the macro draws 136.00 uA: 135.98 uA from the battery and 0.012 uA from VDDL, of which the logic's kit cells draw 0.010 uA (quiescent bench, the `.ci/run` on a clean clone of commit fde5d43). The part of each block comes from a deck with a 0 V source in every supply pin of every block (quiescent split bench, the same run, with the core's blocks placed one by one as schematics and every other block extracted).

| Block | Supply current |
|---|---|
| Bias | 22.66 uA |
| Error amplifier | 44.22 uA |
| Gate buffer | 55.63 uA |
| Comparator | 2.10 uA |
| Current limiter | 3.07 uA |
| Ladder (3.31 V over 400 kohm) | 8.28 uA |
| Tap tree | under 1 nA |
| Seven level shifters | 6 nA |
| Sum of the blocks | 135.97 uA |

## Control logic

The control logic is placed and routed by the kit's stock OpenROAD flow (sky130_fd_sc_hd) with no routing or antenna violation. OpenSTA times it at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. Each corner is timed twice, with the wiring extracted again by OpenRCX from the kit's minimum and maximum interconnect rules, with propagated clocks, 0.25 ns of clock uncertainty and a 5 % derate on every cell and wire delay. The worst setup slack is 9154.9 ns against the 30.5 us clock period, and the worst hold slack is 0.248 ns, the removal check of the synchronised reset at the flip-flop of the last DROP_HI sample, at the fast corner with the minimum wiring (flow bench in the `.ci/run` on a clean clone of commit fde5d43). The logic is 65 kit cells, 22 of them flip-flops: two hold the drop-target setting and two synchronise ILIM, the second on the falling edge.

## Layout

Every analog block is drawn by a short script of its own in `layout/`, and the scripts share one module of layers, contacts, vias and device shapes (`layout/kit_shapes.py`). Each block passes DRC in KLayout and Magic and LVS in a sign-off configuration of its own, which also holds it to one row on its extracted netlist alone. The figures below come from the `.ci/run` on a clean clone of commit fde5d43.

| Block | Script | Size | Area | Own row, extracted (tt, ss_cold, ff_hot) |
|---|---|---|---|---|
| Core (`dh_core`) | `core_layout.py` | 292.70 by 480.46 um | 140,631 um2 | comparator threshold 249.50, 249.57, 249.78 mV (245 to 255 mV) |
| Pass device (`dh_pass`) | `pass_layout.py` | 110.00 by 156.00 um | 17,160 um2 | drop at 20 mA, gate at 1.45 V: 18.29, 40.59, 12.63 mV (at most 100 mV) |
| Bias (`dh_bias`) | `bias_layout.py` | 142.50 by 204.36 um | 29,121 um2 | loop phase margin 84.03, 84.95, 82.99 degrees (at least 45) |
| Ladder (`dh_ladder`) | `ladder_layout.py` | 239.55 by 87.25 um | 20,901 um2 | tap steps at a 3.6 V output 99.51 to 99.93 mV (95 to 105 mV) |
| Tap tree (`dh_tapmux`) | `tapmux_layout.py` | 58.25 by 207.00 um | 12,058 um2 | capacitance added at FB, code 21: 322.4, 324.9, 328.7 fF (at most 150 fF, not met) |
| Level shifter (`dh_lvlshift`), placed seven times | `lvlshift_layout.py` | 21.20 by 73.50 um | 1,558 um2 each | Y and YB from their rails at VOUT 2.6 V, input 1.62 V: 0.08, 0.006, 1.57 mV (at most 50 mV) |

The blocks add up to 0.231 mm2 before they are placed in one macro. The tap tree misses its capacitance row. Its five W/L 10/0.5 switches in series, the size that keeps it conducting at the lowest output, hold about 168 fF of gate alone, and in loop runs outside CI the worst case lost 0.8 degrees to the extracted tree against its schematic. With every block extracted that worst case (ss_cold, 2.3 V drop, 20 mA, 1 uF) keeps 56.48 degrees, against 62.93 with every block as schematic.

![Drawn blocks, from left: pass device, core, bias, ladder, tap tree, level shifter](blocks_layout.png)

The core is drawn by `layout/core_layout.py` in four columns (comparator, amplifier, buffer, limiter), 292.70 by 480.46 um (0.141 mm2), with common-centroid input pairs and threshold resistors, NMOS gate capacitors for the comparator's input filters, the comparator's setting switches at the top of its VOUT-side string, the amplifier's lag doublet as resistors under one MIM capacitor, and the limiter's sense mirror as 26 unit fingers around its one output finger. The gate and the sense finger's drain leave on its right edge, toward the pass device. It passes DRC in KLayout and Magic and LVS, and its comparator threshold at DSEL 00 on the extracted netlist is 249.50, 249.57 and 249.78 mV at tt, ss_cold and ff_hot (`signoff run signoff/core.toml` in the `.ci/run` on a clean clone of commit fde5d43).

![Core layout](core_layout.png)

The pass device is drawn by `layout/pass_layout.py` as six rows of two 1 mm blocks of 50 fingers, 110 by 156 um (0.017 mm2), with the sense finger between the two blocks of the third row. Its gate bus and the sense finger's drain leave on the west edge, toward the core, and VIN and VOUT on the east edge, as a met3 and a met4 plate over the array. Every strap and via array is drawn for four times 150 mA at the kit's DC current densities, which the kit gives at 90 C. The straps' resistance, estimated from their squares and the sheet resistances of the kit's Magic tech file, is 46.98 mOhm for VIN and 46.57 mOhm for VOUT, so at the limit each drops about 5 mV. It passes DRC and LVS, and its drop at 20 mA with its gate at 1.45 V and the pin 40 mV under the corner's battery is 18.29, 40.59 and 12.63 mV at tt, ss_cold and ff_hot on the extracted netlist (`signoff run signoff/pass.toml` in the `.ci/run` on a clean clone of commit 0a557d8). Magic extracts each finger as a device, and the whole-circuit benches use that extraction with the fingers of each block merged into one device of 50 (`make extracted`), with every extracted capacitor kept.

![Pass device layout](pass_layout.png)

## Application notes

- **Output capacitor.** The loop is stable from 1 to 10 uF with about 10 mohm of ESR, from 0.1 to 20 mA, at any drop of 200 mV or more. The search is timed for 10 uF: the output falls 100 mV a step at 20 mA, which takes about 50 us into 10 uF, and the comparator's samples come 76 and 107 us after each step.
- **Sequencing.** Release RST_N only once VIN and VREF have settled. The logic holds the top tap until BIAS_OK is high, but a search that starts while the battery is still rising ends at a code that is too low, because codes never rise during a search. A new search needs a new reset.
- **Load during the search.** The amplifier must draw its full current while LOAD_REQ is high, since the comparator judges the drop at that current. With a lighter load the pin sits higher by the battery's source drop, the search can stop at a higher code, and the drop at full current afterwards can then fall short of 250 mV by up to that source drop (40 mV for 20 mA through 2 ohm).
- **Short circuit.** The limiter holds a short at about 100 mA (Current limit), with the whole battery across the pass device, about 0.5 W at 5.0 V. There is no thermal shutdown, so a short must be cleared by the system. When it is, the output returns to its tap with the code held.
- **Drop target.** Tie DSEL to VDDL or VSS, or hold it steady from RST_N rising until the second rising clock edge after it. A new setting needs a new reset, which also starts a new search. A higher setting leaves the amplifier more headroom for modulation peaks and a lower supply; a lower one the reverse.
- **Select levels.** The tap tree and its level shifters run from VOUT. VOUT must reach about 2 V before the select lines follow CODE, which the pass device ensures within the first 100 us of power-up.
- **Logic supply absent.** Without VDDL the logic does not run and the level shifters get no input. Each shifter then powers up with its output high, so the tap tree selects the top tap and VOUT settles at 4.7 V, or at the battery less the pass device's drop on a lower battery (Abnormal sequences). Nothing drives VDDL from inside the macro.
