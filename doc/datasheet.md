# deltaheadroom datasheet

deltaheadroom regulates the power-amplifier rail of a SKY130 transmitter from the battery. After every reset it searches for the lowest of 22 output taps (2.6 to 4.7 V in 100 mV steps) that still leaves more than 250 mV across its pass device with the amplifier at full current, and holds that tap. The amplifier gets the highest supply that keeps 200 to 400 mV of headroom, whatever the battery.

The figures of every specification row, with the runs that made them, are in the results table of the README. This sheet gives the operating conditions and the behaviour behind them. Figures of the whole circuit here come from simulations with the core extracted from its drawn layout, and the other blocks as schematics (search bench, `signoff sim`, 2026-12-24).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Battery at VIN | 3.0 | 3.6 | 5.0 | V |
| Logic supply VDDL | 1.62 | 1.8 | 1.98 | V |
| Reference VREF | | 1.2 | | V |
| Clock CLK | | 32.768 | | kHz |
| Load current | 0.1 | | 20 | mA |
| Output capacitor (outside) | 1 | | 10 | uF |
| Temperature | -40 | 27 | 125 | C |

## Search

The search at the typical corner is shown below (search bench at tt, 27 C, 3.65 V battery through 2 ohm with 80 mVpp of 20 kHz ripple, 20 mA, 10 uF, core extracted, `make plots`). RST_N is released at 0.25 ms. The logic waits for BIAS_OK, raises LOAD_REQ eight clocks later and steps the code down every five clocks. DROP_HI rises once the drop passes 250 mV at code 7, and DONE follows at the next decision, 2.60 ms after reset release, with a final drop of 308.6 mV.

![Search at the typical corner](search_tt.png)

| Event | Clocks after RST_N rises |
|---|---|
| LOAD_REQ rises, code 21 | 11 |
| first decision | 16 |
| code 0 or 1 and DONE, longest search | 116 (3.51 ms) |

## Notes for the integrator

- RST_N must be released only once VIN and VREF have settled. The logic holds the top tap until BIAS_OK is high, but a search that starts while the battery is still rising ends at a code that is too low, because codes never rise during a search.
- There is no current limit. At power-up the pass device charges the output capacitor from the battery, which in the plot above (10 uF) holds VIN at 2.53 V at 0.1 ms, when the battery has reached 3.65 V: about 0.56 A through the battery's 2 ohm.
- The tap tree and its level shifters run from VOUT. VOUT must reach about 2 V before the select lines follow CODE, which the pass device ensures within the first 100 us of power-up.
