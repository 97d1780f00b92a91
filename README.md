# deltaheadroom

deltaheadroom is a self-adjusting supply regulator, a hard macro for the power-amplifier rail of a SKY130 transmitter. A PMOS LDO of g5v0d10v5 devices runs from the battery (3.0 to 5.0 V) and gives the amplifier the highest clean supply that the battery allows. After every reset its control logic sets the top output tap (4.7 V), asks the amplifier for its maximum current, and steps the output down 100 mV every five clocks until a dropout comparator sees more than 250 mV across the pass device. That code is then held, so the pass device keeps 200 to 400 mV of headroom whatever the battery.

The technique is the adjustable-dropout search of "Automatically Adjustable Supply System" (M. Atanasijević-Kunc, V. Kunc, Informacije MIDEM, Sections 2 to 4).

```
 battery --2 ohm--+ VIN ----------------------------------------+------------+
                  |                                             |            |
             +----+-----+    +-------+    +--------+      +-----+-----+      |
 VREF 1.2 V->| dh_bias  |--->| dh_ea |--->| dh_buf |-gate->|  dh_pass  |--+---+-- VOUT -> amplifier
             +----------+    +---+---+    +--------+  ^   +-----+-----+  |       1 to 10 uF
                  | bias         ^ FB           clamp |         | sense  |
                  |              |           +--------+--+      | finger |
                  |              |   ILIM <--+  dh_ilim  |<-----+        |
                  |              |           +-----------+               |
                  |          +---+-------+    +-----------+              |
                  |          | dh_tapmux |<---| dh_ladder |<-------------+
                  |          +---+-------+    +-----------+              |
                  |              ^ S, SB (VOUT domain)                   |
                  |          +---+---------+ x5                          |
                  |          | dh_lvlshift |                             |
                  |          +---+---------+                             |
                  |              ^ CODE[4:0] (1.8 V)                     |
 CLK 32.768 kHz ->|          +---+-----+  DROP_HI  +--------+<-- VIN ---+
 RST_N ---------->|--------->| dh_ctrl |<----------| dh_cmp |<-- VOUT
 DSEL[1:0] ------>|--------->|         |---------->|        |  TSEL[1:0], through two
                  +-BIAS_OK->+---------+   TSEL    +--------+  more dh_lvlshift
                     ILIM ------>+  +--> LOAD_REQ, DONE
```

The error amplifier, gate buffer, comparator and current limiter form the core (`dh_core`). Every analog block is drawn with klayout.db by a short script of its own in `layout/` (core, pass device with the limiter's sense finger, bias, ladder, tap tree, level shifter), and the scripts share `layout/kit_shapes.py` (`make layout`, into build/; no GDS is committed). The whole-circuit benches simulate every block as extracted from its layout. The fingers of the core, the pass device and the bias are merged back into their devices by `scripts/merge_fingers.py` (`make extracted`; the pass device's 600 into the schematic's twelve blocks), since one device per finger made a search run 3.4 times longer and put the bias's operating points on false solutions. Each drawn block has its own sign-off configuration in `signoff/`: DRC in KLayout and Magic, LVS, and one row on its extracted netlist alone.

The gate buffer is a native NMOS follower from VIN whose matched native diode lifts the gate back to the amplifier's output, fed by a PMOS pull-up of 4 IB and drained by a sink of 10 IB. The gate so reaches from about 0.62 V to 0.18 V under VIN and comes back from either end within about 1 us, which the search needs when the output leaves dropout. Every block is a hand-written SPICE subcircuit in `circuits/`, except the ladder and the tap tree, which short scripts in `scripts/` type out. The control logic is `rtl/dh_ctrl.sv`.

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
| DSEL[1:0] | input | 1.8 V | drop target: the comparator's threshold of 250 (00), 200 (01), 300 (10) or 350 mV (11), sampled at reset release |
| LOAD_REQ | output | 1.8 V | asks the amplifier for its maximum current during the search |
| DONE | output | 1.8 V | the search has ended and the code is held |

DSEL is read only at reset release: the logic loads it on the clock edges while its synchronised reset is still low, and holds it as TSEL until the next reset, so it must be steady from RST_N rising until the second rising clock edge after that. A change of DSEL at any other time does nothing until the next reset. RST_N must be released only once VIN and VREF have settled. The logic also waits at the top tap for the bias to be good, but a battery that is still rising ends the search at a code that is too low, because codes never rise during a search.

## Results

Every figure below comes from the `.ci/run` on a clean clone of commit fde5d43 (2026-12-26), with an empty HOME, unless a line names another run. It gave SIGNOFF PASS on `signoff/headroom.toml` and on the configurations of five of the six drawn blocks (`bias`, `core`, `ladder`, `lvlshift`, `pass`), and SIGNOFF OPEN on the sixth, `signoff/tapmux.toml`, whose capacitance row is the one open item of `signoff/pending` that is a figure of the design (below). Every analog block is drawn, and the whole-circuit benches (search, psrr, loop, load_step, short, battery_step, vddl_absent, and the regulator deck of quiescent) simulate every one as extracted from its layout, with the fingers of the core, the pass device and the bias merged back into devices (`make extracted`): these are marked extracted. Only the wires between the blocks are still estimated capacitors in `dh_ldo`. Block benches use the extracted blocks too, with the core's own blocks (amplifier, buffer, comparator, limiter) as schematics where they place them alone; these are marked extracted with the schematic part named. The model bench runs its own decks at each corner, with every block extracted in its regulator deck, and its figures are marked model. The corners are tt (27 C, 3.6 V), ss_cold (ss, -40 C, 3.0 V, passives high) and ff_hot (ff, 125 C, 5.0 V, passives low). Mismatch rows run six fixed-seed samples at tt, and one project row runs them at ff_hot. No row of the specification is open, and the drop-target register that it names as later work is built (Drop-target settings, below). `signoff/pending` lists the tap tree's capacitance row and three run-time budgets of ours. Rows without a setting run at DSEL 00, the specified 250 mV threshold. The sign-off's own table marks every row "configured", since a configuration of kind models does not tell an extracted block from a schematic; the sources here are read from the decks.

| Row | Limit | Result over tt, ss_cold and ff_hot | Worst case | Source | State |
|---|---|---|---|---|---|
| drop_typical | 200 to 400 mV | 311.5 mV | tt, 3.65 V, code 7 | extracted | met |
| final_drop | 200 to 400 mV | 259.0 to 305.9 mV | 259.0 at ff_hot, 3.0 V; 305.9 at ss_cold, 4.941 V | extracted | met |
| final_drop_mismatch | 200 to 400 mV | 292.5 to 316.2 mV, 6 samples at 3.039 and 3.041 V | tt, 3.039 V, sample 3 | extracted | met |
| search_time | at most 3.6 ms | 0.61 to 3.51 ms | 3.0 to 3.041 V, every corner | extracted | met |
| ripple_rejection | at least 30 dB | 41.5 to 58.7 dB | ff_hot, 5.0 V, 0.2 V drop | extracted | met |
| ripple_rejection_stretch | at least 40 dB | least 41.5 dB at ff_hot, 46.4 at tt, 48.6 at ss_cold | ff_hot, 5.0 V, 0.2 V drop | extracted | met |
| phase_margin | at least 45 deg | 56.5 to 89.7 deg, all 72 cases | ss_cold, 2.3 V drop, 20 mA, 1 uF (tt 60.6, ff_hot 66.7) | extracted | met |
| load_step_dip | at most 60 mV | 5.8 to 15.7 mV | ff_hot, 5.0 V, 0.2 V drop | extracted | met |
| quiescent | at most 150 uA | 136.00 uA: 135.98 from the battery, the rest from VDDL | tt, 3.6 V, code 7, logic as kit cells | extracted | met |
| bias_phase_margin | at least 45 deg | 83.0 to 85.0 deg | ff_hot | extracted, comparator as schematic | met |
| bias_startup | at most 100 us | 0 to 0.64 us | ss_cold, 10 us ramp | extracted, comparator as schematic | met |
| logic_bench, logic_reset | 0 | 0 and 0 | Icarus | RTL | met |
| flow_violations | 0 | 0 | OpenROAD, sky130hd | gate level | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 9154.9 and 0.248 ns | slow and fast Liberty, each with the kit's minimum and maximum wiring, 5 % derate | gate level | met |
| model_drop_typical | reported | 311.50 mV | tt, 3.65 V | model | reported |
| goal model_error_mv | at most 30 mV | 0.024 mV | tt, 3.65 V | model and extracted | met |
| output_noise | reported | 41.8 to 71.9 uVrms (52.6 at tt) | ff_hot | model | reported |

The project adds its own rows for the blocks, the search and the model:

| Row | Limit | Result over tt, ss_cold and ff_hot | Source | State |
|---|---|---|---|---|
| divider_steps, divider_steps_top | 95 to 105 mV | 99.40 to 99.95 mV | extracted | met |
| divider_steps_mismatch | at least 95 mV | 98.0 mV, 6 samples | extracted | met |
| buffer_gate_low | at most 1.45 V | 0.615 to 0.658 V | extracted, buffer as schematic | met |
| buffer_gate_high (VIN less gate) | at most 0.38 V | 0.174 to 0.189 V | extracted, buffer as schematic | met |
| buffer sink and source, both ends | at least 10 uA | 15.7 to 36.5 uA | extracted, buffer as schematic | met |
| buffer return, both ends | at most 5 us | 0.42 to 1.42 us | extracted, buffer as schematic | met |
| amplifier_gain (at 400 kHz, above the lag doublet) | 34 to 40 dB | 34.9 to 36.3 dB | extracted, amplifier and buffer as schematic | met |
| amplifier_gain_low (at 100 Hz) | at least 40 dB | 41.7 to 43.2 dB | extracted, amplifier and buffer as schematic | met |
| amplifier_offset (referred to VOUT, 20 mA, 200 mV drop) | -20 to 20 mV | -0.42 to -0.32 mV | extracted, amplifier and buffer as schematic | met |
| amplifier_offset_mismatch (samples at tt) | -20 to 20 mV | -8.9 to -1.0 mV, 6 samples | extracted, amplifier and buffer as schematic | met |
| amplifier_offset_mismatch_ff_hot | -20 to 20 mV | -11.7 to -0.6 mV, 6 samples | extracted, amplifier and buffer as schematic | met |
| ripple_rejection_held (every case of ripple_rejection) | at least 40 dB | 41.5 to 58.7 dB | extracted | met |
| phase_margin_held (all 72 cases of phase_margin) | at least 50 deg | 56.5 to 89.7 deg | extracted | met |
| comparator_threshold | 245 to 255 mV | 249.35 to 249.57 mV | extracted, comparator as schematic | met |
| comparator_threshold_mismatch | 235 to 265 mV | 247.3 to 257.3 mV, 6 samples | extracted, comparator as schematic | met |
| comparator_filter | 18 to 32 us | 23.5 to 26.5 us | extracted, comparator as schematic | met |
| comparator_unbiased (DROP_HI with no VREF) | at most 0.3 V | 2.7 to 7.4 mV | extracted, comparator as schematic | met |
| search_late_reference (VREF 0.75 ms after reset release) | 200 to 400 mV | 311.7 mV | extracted | met |
| search_code (3.04 V), search_code_typical and search_code_late_reference (3.65 V) | final code equal to the code due | equal at every corner | extracted | met |
| current_limit (VOUT shorted through 0.5 ohm, code 21, 5.0 V) | 75 to 150 mA | 118.1 to 120.7 mA | extracted | met |
| current_limit_mismatch | 75 to 150 mA | 107.9 to 127.9 mA, 6 samples | extracted | met |
| short_recovery (10 uF, 20 mA, DONE and the code held) | at most 1000 us | 539 to 568 us | extracted | met |
| short_ringing (1 and 10 uF) | at most 10 % | 0.05 to 6.4 % (6.4 at ff_hot, 1 uF) | extracted | met |
| dropout_unclamped (code 21, 20 mA, 3.0 V) | at most 100 mV | 11.6 to 14.7 mV | extracted | met |
| inrush (power-up to DONE, 10 uF, batteries of final_drop) | at most 150 mA | 115.1 to 128.7 mA | extracted | met |
| search_hold, search_hold_active (4.9 V, VREF late) | the code due; at least 30 us | equal at every corner; 462 to 476 us | extracted | met |
| search_time_prompt, search_time_prompt_loaded (3.0 V, RST_N 10 us after VREF, load idle until LOAD_REQ or 20 mA from power-up) | at most 3.6 ms | 3.540 ms, and 3.571 ms at ss_cold with 20 mA from power-up | extracted | met |
| limiter_dropout, limiter_dropout_flag (block bench, 3.0 V) | at most 100 mV; at most 0.3 V | 14.1 to 18.2 mV; under 0.5 mV | extracted, limiter and buffer as schematic | met |
| quiescent_limiter (quiescent split bench) | at most 5 uA | 3.07 uA | extracted, the core's blocks as schematics | met |
| battery_step (5.0 V to 4.6 V and back after DONE, code 21, 10 uF) | at most 50 mV over the tap | 9.3 to 12.6 mV, code and DONE held | extracted | met |
| battery_step_return (0.7 ms after the return) | at most 10 mV | under 0.001 mV | extracted | met |
| battery_step_1uF | printed | 30.8 to 39.8 mV | extracted | printed |
| clock_stopped (clock low for 1 ms in mid-search, 3.65 V) | the code due | equal at every corner | extracted | met |
| reset_mid_search, reset_mid_search_restart (RST_N low for 10 us in mid-search, 3.65 V) | code 21 20 us after the pulse, then the code due | 21, then equal, at every corner | extracted | met |
| vddl_absent, vddl_absent_tap, vddl_absent_supply (VDDL held at 0 V, 5.0 V) | at most 4.8 V; 50 mV from a tap; VDDL at most 1.98 V | 4.709 to 4.715 V; code 21, 1.7 to 9.9 mV; under 0.18 mV | extracted | met |
| model_sweep_least, model_sweep_greatest (3.0 to 5.0 V in 5 mV steps) | 200 to 400 mV | 239.3 to 350.8 mV | model | met |
| model_mismatch_sweep_least, model_mismatch_sweep_greatest (each sample's own threshold and taps) | 200 to 400 mV | 239.1 to 361.2 mV, 6 samples | model | met |

Drop-target settings. Each setting other than 00 has its own rows (DSEL 00 is held by the rows above); the window is T - 50 to T + 150 mV. Thresholds come from the comparator bench (the comparator as schematic, its bias extracted), the searches from one search bench run at tt and 3.65 V with every block extracted, and the sweeps from the model at every corner and with each mismatch sample's own threshold and taps.

| Rows | DSEL, T | Limit | Result | Source | State |
|---|---|---|---|---|---|
| comparator_threshold_200, _mismatch | 01, 200 mV | 195 to 205 mV; 185 to 215 mV | 199.74 to 199.94 mV; 198.2 to 205.7 mV, 6 samples | extracted, comparator as schematic | met |
| comparator_threshold_300, _mismatch | 10, 300 mV | 295 to 305 mV; 285 to 315 mV | 299.39 to 299.62 mV; 296.7 to 309.1 mV | extracted, comparator as schematic | met |
| comparator_threshold_350, _mismatch | 11, 350 mV | 345 to 355 mV; 335 to 365 mV | 348.99 to 349.25 mV; 345.8 to 360.7 mV | extracted, comparator as schematic | met |
| search_drop_200, search_code_200 | 01 | 150 to 350 mV; the code due | 211.8 mV at code 8; equal | extracted | met |
| search_drop_300, search_code_300 | 10 | 250 to 450 mV; the code due | 311.5 mV at code 7; equal | extracted | met |
| search_drop_350, search_code_350 | 11 | 300 to 500 mV; the code due | 411.4 mV at code 6; equal | extracted | met |
| model_sweep_least_200, _greatest_200, and their _mismatch rows | 01 | 150 to 350 mV | 189.8 to 305.5 mV; 189.2 to 309.6 mV, 6 samples | model | met |
| model_sweep_least_300, _greatest_300, and their _mismatch rows | 10 | 250 to 450 mV | 289.3 to 400.7 mV; 287.9 to 411.4 mV | model | met |
| model_sweep_least_350, _greatest_350, and their _mismatch rows | 11 | 300 to 500 mV | 339.2 to 450.7 mV; 336.4 to 461.3 mV | model | met |

The six planted faults of `signoff/headroom.toml` each fail their row in that run: the drop-target register loading DSEL on every clock and the start hold keeping its count (logic_bench), the logic's rising-edge DROP_HI sampling (logic_bench), the comparator's threshold resistor of four units (comparator_threshold), the divider's top string shared among seven gaps instead of eight units, in its script, its netlist and so its drawing (model_sweep_least), and the limiter's common-gate device with its gate on VSS (limiter_dropout_flag, ILIM at VDDL in dropout).

Each drawn block has a configuration of its own, which checks DRC in KLayout and Magic and LVS, and holds the extracted block alone to one row at tt, ss_cold and ff_hot:

| Configuration | Block | Size | Own row | Result, extracted | State |
|---|---|---|---|---|---|
| `signoff/core.toml` | error amplifier, gate buffer, comparator, current limiter | 292.70 by 480.46 um | comparator threshold at DSEL 00, 245 to 255 mV | 249.50, 249.57, 249.78 mV | SIGNOFF PASS |
| `signoff/pass.toml` | pass device with its sense finger | 110 by 156 um | drop at 20 mA, gate at 1.45 V, at most 100 mV | 18.29, 40.59, 12.63 mV | SIGNOFF PASS |
| `signoff/bias.toml` | bias, with FB and S of its loop as pins | 142.50 by 204.36 um | loop phase margin, at least 45 deg | 84.03, 84.95, 82.99 deg | SIGNOFF PASS |
| `signoff/ladder.toml` | tapped res_xhigh_po divider | 239.55 by 87.25 um | steps between taps at a 3.6 V output, 95 to 105 mV | 99.51 to 99.93 mV | SIGNOFF PASS |
| `signoff/lvlshift.toml` | level shifter, placed seven times | 21.20 by 73.50 um | Y and YB from their rails, VOUT 2.6 V, input 1.62 V, at most 50 mV | 0.08, 0.006, 1.57 mV | SIGNOFF PASS |
| `signoff/tapmux.toml` | five-level tap tree with the feed-forward capacitor | 58.25 by 207.00 um | capacitance added at FB with code 21, at most 150 fF | 322.4, 324.9, 328.7 fF | SIGNOFF OPEN |

The tap tree's row is not met. Its switches are W/L 10/0.5 so that the NMOS alone conducts at the lowest output, and five of them conduct in series at any code, which gives about 168 fF of gate alone (244 to 250 fF for the whole tree on the schematic). The same review finding asks for both the switch size and the bound, so the row stands in `signoff/pending` with its three attempts in `doc/design_notes.md` (Tap tree drawn). The loop pays for it: in loop runs outside CI the worst case lost 0.8 degrees to the extracted tree against its schematic, and with every block extracted the worst case of phase_margin keeps 56.5 degrees against 62.9 with every block as schematic (`doc/design_notes.md`, Every block extracted).

In `signoff/core.toml` the layout fault (a gate of the comparator's input quad on the wrong input) is caught by LVS, and in `signoff/ladder.toml` the ladder's (T12's wire drawn one gap over, onto T13's joint) is caught by LVS too.

![Drawn blocks, from left: pass device, core, bias, ladder, tap tree, level shifter](doc/blocks_layout.png)

The quiescent bench runs the regulator at the tt search's final code (code 7 at 3.6 V) from its operating point with no load, and the control logic as kit cells in a deck of its own, driven through the search to DONE on a clock sixteen times the real one and then measured on its own 32.768 kHz clock. The whole-circuit bench it replaced gave 114.85 uA on the circuits before the lag doublet; the present bench gives 112.10 uA on those circuits (the old bench measured 1 ms after DONE, while the pass device was still charging the 1 uF and the load still decaying), and the doubled amplifier of the present design adds 20.8 uA (`doc/design_notes.md`, Quiescent bench).

The crossings of the ranges (slow and cold with a 5.0 V battery, fast and hot with 3.0 V, and passives opposite to the transistors) were run once on the schematic with `make crossings` on commit b5d3e5c. Every row holds there; the least ripple rejection is 40.8 dB (fast and hot with passives high) and the least phase margin 63.1 degrees (slow and cold with a 5.0 V battery). The table is in `doc/design_notes.md`.

That `.ci/run` took 1650 s of wall time and 11084 s of CPU (10943 s user, 141 s system) on 8 cores, 248 unit tests included, against the 20 minutes we aim at. It stands in `signoff/pending` as ci_time, with the quiescent bench's run time, 631.4 s of CPU in it against 300 s. It holds six searches more than the run on commit 0a557d8 (1346 s of wall time, 8627 s of CPU, the quiescent bench at 342.5 s), for the prompt reset release, and this machine ran slower: run side by side with one thread each, the longest search (ss_cold, 3.041 V) took 120.5 s of CPU on fde5d43 and 136.7 s on commit 535884d, before the faster charge and the falling-edge ILIM stage, and the quiescent bench's logic deck took 577 s with the 65 cells of now against 606 s with the 63 before them. Earlier the same longest search had taken 74.1 s of CPU, against our budget of 120 s. The attempts on the run time are in `doc/design_notes.md` (Run time with the limiter). The final `.ci/run`, on a clean clone of commit 8e9f484, was green with the same values of `signoff/headroom.toml`, file for file; since fde5d43 only documents, the table's labels and the form of the quiescent deck's nodesets changed. It took 1674 s of wall time and 10958 s of CPU, with the quiescent bench at 519.6 s (1656 s, 10977 s and 579.7 s on bb5ed90).

## Model

`model/` replays the search in Python from block simulations that its bench (`model/bench.py`, a command bench of `signoff/headroom.toml`) runs at the corner that signoff gives, with the corner's models and cells:

- a ladder deck gives each code's tap ratio and the resistance that FB sees through the tap tree;
- the comparator's own block bench gives its rising and falling thresholds and the time constants of its two filters;
- a regulator deck, with every block extracted, gives the amplifier's error at FB at codes 0, 21 and the code nearest the battery, its move with the pin, the dropout resistance, the supply current, and the 20 kHz ripple at the pin and the output.

The search is then replayed in 0.25 us steps from reset release, with the logic's own timing, the output slewing down at 20 mA into 10 uF after each step while the pin rises by the source drop that the pass device no longer carries, each comparator input through its own first-order filter, DROP_HI through its two thresholds, and the two samples of each step. It runs at the bench's battery and over 3.0 to 5.0 V in 5 mV steps, and prints the final drop, its least and greatest over the sweep, and the output noise. The noise is `.noise` at the final state, 10 Hz to 100 kHz, with the divider and the tap tree replaced by the thermal noise of their port at FB, since the kit leaves the bodies of res_xhigh_po silent and gives fully-on NMOS switches negative noise. Against the transistors, the model's final drop agrees within 0.35 mV at all 16 points of the drop_typical and final_drop rows at DSEL 00, and within 0.11 mV at the search points of the three other settings, in the whole signoff run on commit 778f1b8 (the sweep read at its nearest 5 mV step and moved along its slope of 1 mV per mV of battery). `make model` writes each corner's whole sweep and noise spectrum into build/model/, and `make plots` puts them on the datasheet's plot.

The datasheet, `doc/datasheet.md`, gives the characteristics table that `make datasheet-table` types from a sign-off run, the search sequence, the curves and the application notes.

## Use

The project needs ngspice 45 (with d_cosim), Icarus Verilog, Yosys and `signoff`, the project's sign-off command, on the PATH. `.ci/run` installs the rest.

```
make sim     # the search at the typical corner, 3.6 V: final drop, code and search time
make test    # builds everything, runs the unit tests and signoff on each configuration in signoff/
make layout  # draws the core and the pass device into build/layout/ (make layout-plot redraws their PNGs)
make extracted  # extracts the pass device and merges its fingers for the whole-circuit benches
make model   # the model's battery sweep and noise spectrum at each corner, into build/model/
make plots   # the datasheet's curves (needs make model and a whole sign-off run for the transistor points)
make datasheet-table  # the datasheet's characteristics table from the last whole sign-off run
make crossings  # each block's bench at the range crossings, once, outside CI
```

`signoff run signoff/headroom.toml` judges the transistor-level benches in `benches/` and the model bench in `model/` against the locked rows of the specification over the typical, slow-cold and fast-hot corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists every row not met yet with its reason, and every part not built yet.
