# deltaheadroom datasheet

deltaheadroom regulates the power-amplifier rail of a SKY130 transmitter from the battery. After every reset it searches for the lowest of 22 output taps (2.6 to 4.7 V in 100 mV steps) that still leaves more than 250 mV across its pass device with the amplifier at full current, and holds that tap. The amplifier so gets the highest supply that keeps 200 to 400 mV of headroom, whatever the battery between 3.0 and 5.0 V.

The regulator is a PMOS LDO of g5v0d10v5 devices. Its error amplifier, gate buffer and dropout comparator form one drawn core, and the pass device, the tapped res_xhigh_po divider with its tap tree and level shifters, and the bias are schematics. The control logic is synthesised into sky130_fd_sc_hd cells. Every figure below names the run that made it and whether it comes from the Python model, from schematics, or from simulations with the core extracted from its layout.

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

The table was typed out by `scripts/datasheet_table.py` (`make datasheet-table`) from the values that RUN_NAME left in `spec/values.csv`. The corners are tt (27 C, 3.6 V), ss_cold (ss, -40 C, 3.0 V) and ff_hot (ff, 125 C, 5.0 V). Min and max are over every corner, case and mismatch sample that the row runs, and typ is the tt run, or the range of the tt runs. Mismatch rows run six fixed-seed samples at tt.

TABLE

The model's final drop at tt and 3.65 V is within MODEL_ERROR mV of the transistors' (the goal model_error_mv allows 30 mV). Its output noise is an estimate from `.noise` at the final state. The kit leaves the bodies of res_xhigh_po silent and gives the fully-on NMOS switches of the tap tree negative thermal noise, so the divider and the tree are left out of `.noise` and the thermal noise of the resistance that FB sees (4kTR, about 95 kohm) is added through the gain from FB to VOUT. That part is about 27 uVrms at tt, and the amplifier's and the bias's devices give the rest.

## Search

The logic resets to code 21 with LOAD_REQ and DONE low. RST_N is released through a two-stage synchroniser, and the logic waits for BIAS_OK. Eight clocks later LOAD_REQ rises with the code still at 21. A step lasts five clocks. At its fifth clock the search ends if DROP_HI, sampled on a falling edge and synchronised, was high at that clock or the one before. Otherwise the code falls by one. When the code reaches 0, DONE rises at once. On DONE, LOAD_REQ falls and the code is held until the next reset. Codes never rise during a search.

| Event | Clocks after RST_N rises | Time |
|---|---|---|
| LOAD_REQ rises, code 21 | 11 | 0.34 ms |
| first decision | 16 | 0.49 ms |
| DONE at code 1 or 0, longest search | 116 | 3.51 ms |

The search at the typical corner is shown below (search bench at tt, 27 C, 3.65 V battery through 2 ohm with 80 mVpp of 20 kHz ripple, 20 mA, 10 uF, core extracted, `make plots`). RST_N is released at 0.25 ms. DROP_HI rises once the drop passes 250 mV at code 7, and DONE follows at the next decision, 2.60 ms after reset release, with a final drop of 308.6 mV.

![Search at the typical corner](search_tt.png)

## Final drop over the battery

The final drop falls by 100 mV when the battery crosses each tap's threshold and then grows with the battery until the next tap is reached, so it saws between about 250 and 350 mV. The ripple decides the code near each threshold. When a code leaves within about 15 mV of 250 mV, the filtered ripple's crest at one of the two samples of its step can stop the search there, or let it go on to the next code. The plot shows the model's sweep at each corner (`make model`, 401 batteries from 3.0 to 5.0 V) with the transistor runs of the final_drop and drop_typical rows on it (RUN_NAME, core extracted).

![Final drop against the battery](model_sweep.png)

The model and the transistors agree within 1 mV at 14 of the 15 transistor points. At ff_hot with a 3.0 V battery, code 1 leaves about 248 mV, and the transistors go on to code 0 (348.1 mV) where the model stops at code 1 (247.9 mV). Both are inside 200 to 400 mV.

## Ripple rejection

Ripple rejection from the VIN pin to VOUT at tt, 20 mA and 1 uF, at code 0 (3.046 V battery, 400 mV drop) and code 21 (4.952 V battery, 200 mV drop), from the psrr bench with the core extracted (`make plots`). At 20 kHz it is 51.0 and 38.1 dB. The worst case over the corners is 32.8 dB at ff_hot, code 21, 200 mV drop, so the stretch row of 40 dB is not met.

![Ripple rejection](psrr_tt.png)

## Loop stability

Loop gain and phase at the worst case of the phase_margin row, ss_cold with a 2.3 V drop, 20 mA and 1 uF (code 0, 4.944 V battery), by double injection at FB with the core extracted (loop bench, `make plots`). The phase margin is 49.8 degrees at 1.18 MHz.

![Loop gain and phase](loop_ss_cold.png)

## Load step

VOUT for a load step from 1 to 20 mA in 1 us at tt, 1 uF, 200 mV drop, 3.0 V battery (code 2), with the core extracted (load_step bench, `make plots`). The output falls 9.3 mV, most of it the load regulation and the ripple on VOUT rather than a brief undershoot.

![Load step](load_step_tt.png)

## Control logic

The control logic is placed and routed by the kit's stock OpenROAD flow (sky130_fd_sc_hd) with no routing or antenna violation. OpenSTA times it at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. Each corner is timed twice, with the wiring extracted again by OpenRCX from the kit's minimum and maximum interconnect rules, with propagated clocks, 0.25 ns of clock uncertainty and a 5 % derate on every cell and wire delay. The worst setup slack is 9154.8 ns against the 30.5 us clock period, and the worst hold slack is 0.240 ns, a reset removal check at the fast corner with the minimum wiring (flow bench).

## Layout

The core is drawn by `scripts/core_layout.py` (218.8 by 439.56 um) with common-centroid input pairs and threshold resistors. It passes DRC in KLayout and Magic and LVS, and its comparator threshold on the extracted netlist is 249.79 mV at tt (`signoff run signoff/core.toml`).

![Core layout](core_layout.png)

## Application notes

- **Output capacitor.** The loop is stable from 1 to 10 uF with about 10 mohm of ESR, from 0.1 to 20 mA, at any drop of 200 mV or more. The search is timed for 10 uF: the output falls 100 mV a step at 20 mA, which takes about 50 us into 10 uF, and the comparator's samples come 76 and 107 us after each step.
- **Sequencing.** Release RST_N only once VIN and VREF have settled. The logic holds the top tap until BIAS_OK is high, but a search that starts while the battery is still rising ends at a code that is too low, because codes never rise during a search. A new search needs a new reset.
- **Load during the search.** The amplifier must draw its full current while LOAD_REQ is high, since the comparator judges the drop at that current. A lighter load during the search leaves a larger drop at full current afterwards.
- **No current limit.** This version has none. At power-up the pass device charges the output capacitor from the battery, which in the search bench (10 uF) holds VIN at 2.53 V at 0.1 ms while the battery has reached 3.65 V, about 0.56 A through the battery's 2 ohm.
- **Select levels.** The tap tree and its level shifters run from VOUT. VOUT must reach about 2 V before the select lines follow CODE, which the pass device ensures within the first 100 us of power-up.
