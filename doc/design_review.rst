Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show. A second reading
of the plan added the cases marked S1 and S2. Nothing in either reading was simulated.
A later reading of the first whole circuit, its netlists and its waveforms, added L1 to L5,
each of which was run once as a failing case. A reading of the plan for margin, run time and
the drop-target register, against the circuits as built and their measured results, added
B1 to B6. The register is now built, and B5's row names the rows that run it. A reading of
the plan for the current limit, the drawn blocks and the macro's views added C1 to C5; the
limit, its start hold and every analog block are drawn, and C5 waits for the macro.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A PMOS source follower leaves the pass device 0.1 to 0.2 V of overdrive at ss,
       -40 C and a 2.92 V pin, so VOUT collapses under LOAD_REQ and the search ends at code 21.
     - serious
     - The gate buffer is a native NMOS follower from VIN with an NMOS sink. Its floor is
       the sink's saturation voltage. The gate must reach 1.45 V or lower at ss, -40 C,
       2.92 V, 20 mA and VIN - 0.7 V or higher at ff, 125 C, 5.04 V, 0.1 mA.
     - project rows ``buffer_gate_low`` and ``buffer_gate_high``; ``final_drop`` at ss_cold, 3.0 V
   * - R2
     - With the gate referred to ground, ripple rejection is about A beta and the output
       capacitor drops out. At code 21 a 40 dB amplifier gives 28 dB at 20 kHz.
     - serious
     - The error amplifier's load is referred to VIN, so the gate follows the battery
       ripple by a share k of 0.8 or more, and rejection is A beta / ((1 - k) + gds/gm).
     - ``ripple_rejection`` at 3.0 and 5.0 V, every corner; the psrr bench prints k
       (``gate_share``)
   * - R3
     - No single amplifier gain met rejection at code 21 and phase margin at code 0, and
       a narrow tap tree put the feedback pole near 3.5 to 5 MHz.
     - serious
     - Gain bounded to 34 to 40 dB over corners, tap gates W/L 10/0.5 or wider, at most
       150 fF added at the feedback node. The drawn tree adds 322 to 329 fF (extracted),
       which five such gates in series cannot get under; the loop pays 0.8 degrees for it.
     - ``phase_margin`` at 3.0 and 5.0 V, drops of 0.2 and 2.3 V, 0.1, 2 and 20 mA,
       1 and 10 uF, every corner, with every block extracted; ``tapmux_fb_cap`` on the tree
       extracted alone (``signoff/tapmux.toml``), unmet and pending
   * - R4
     - Final-state benches chose their code from the battery, which left 160 mV at the pin
       at 3.6 V, a state the search never produces, and floating-point taps flipped the choice.
     - serious
     - The code is chosen in whole millivolts from the pin drop, and the battery is then
       set from the output measured at that code. Every final-state bench prints the code
       and the drop it reached.
     - unit tests of the code choice at 3.0, 3.6 and 5.0 V and of the battery trim
   * - R5
     - At batteries of 3.0, 3.65 and 5.0 V every final drop lands at 260, 310 or 360 mV,
       so the rows pass for any threshold from 145 to 295 mV.
     - serious
     - ``final_drop`` runs at 3.0, 3.039, 3.041, 4.939 and 4.941 V, where code 2 or 21
       sits at 199 or 201 mV, and the model's least and greatest final drop over 3.0 to 5.0 V
       are held to 200 to 400 mV at every corner.
     - ``final_drop``, ``final_drop_mismatch``, the model's sweep rows
   * - R6
     - An unbiased open-drain comparator reads DROP_HI high, so a reset released before
       the bias is up ends the search at code 21.
     - minor
     - DROP_HI is held low until the bias is good, and the logic holds the search at
       code 21 until the synchronised BIAS_OK is high (S1).
     - project rows ``comparator_unbiased`` and ``search_late_reference``; the logic bench's
       case with a late BIAS_OK
   * - R7
     - With a 10 ms battery ramp the bias is up before the ramp ends, so the start-up time
       is negative, which a max limit refuses.
     - minor
     - The start-up time is clamped at 0.
     - ``bias_startup``
   * - R8
     - DONE can come 3.54 ms after reset, and a drop taken at a fixed time passes when dead
       logic holds code 21 at 5.0 V.
     - minor
     - Reset at 0.25 ms, run to 4.2 ms, final drop averaged over two ripple periods from
       0.2 ms after DONE, no DONE gives no figure.
     - search bench
   * - R9
     - Corner spread of res_high_po and MIM moves the filter from 20 to 25 us into 15 to
       32 us, so ripple or lag moves the final drop.
     - minor
     - 25 us typical and a two-sample decision. Budget 218 to 384 mV.
     - project row ``comparator_filter`` at each corner; ``final_drop``
   * - R10
     - The 1 V input shift multiplies sink and resistor mismatch, and the ladder's top
       segments were only 1 to 3 squares.
     - minor
     - Sinks of 300 um2 or more, shift resistors of 200 um2 or more, ladder segments of
       10 um2 or more.
     - ``final_drop_mismatch``; project rows ``comparator_threshold_mismatch`` and
       ``divider_steps_mismatch``
   * - R11
     - Fully-on nfet_g5v0d10v5 switches show negative thermal noise in this PDK, and
       res_xhigh_po may be silent in ``.noise``.
     - minor
     - The model adds their 4kTR from their resistance.
     - ``output_noise`` (the model bench)
   * - R12
     - Under d_cosim the logic draws no current, and after the load is removed VOUT coasts
       for milliseconds.
     - minor
     - The quiescent bench runs the logic as sky130_fd_sc_hd cells at transistor level in
       a deck of its own and averages over four clocks after DONE, and takes the
       regulator's current at its settled final state.
     - ``quiescent``
   * - R13
     - A fault judged by the final drop would add 15 search runs to CI.
     - minor
     - Circuit faults aim at short benches or at ``drop_typical``.
     - CI run time, recorded in the README
   * - R14
     - ngspice drops the temperature coefficient of res_xhigh_po.
     - minor
     - Only ladder ratios are relied on.
     - the ladder's taps at -40 and 125 C in the model bench's ladder deck (ss_cold and
       ff_hot)
   * - S1
     - A reset released while the battery still rises steps the code down under a forced-low
       DROP_HI and can end at code 0 with a 2.36 V drop, because codes never rise.
     - serious
     - BIAS_OK passes its own two-flop synchroniser, and the logic holds code 21 before the
       eight-clock wait until it is high. RST_N may be released only once VIN and VREF have
       settled, as the port table states.
     - the logic bench's case with a late BIAS_OK; project row ``search_late_reference``
   * - S2
     - The mismatch row misses a bad comparator threshold once the real taps are a few
       millivolts off, because 3.039 and 3.041 V test the window's edge only for exact taps.
     - serious
     - Each mismatch sample's measured threshold and taps go through the model's battery
       sweep, with its least and greatest final drop held to 200 to 400 mV.
     - project rows ``model_mismatch_sweep_least`` and ``model_mismatch_sweep_greatest``
   * - L1
     - The search bench's bridge into the logic had two thresholds. Between them it gives
       UNKNOWN, and Icarus took each clock edge twice, so the logic stepped every 2.5 clocks
       and every search figure was wrong (1.29 ms where 2.60 ms is right at tt, 3.65 V).
     - serious
     - Every bridge has one threshold at half of VDDL. The search figures measure the time
       from LOAD_REQ's rise to the first code step or to DONE, and fail the run unless it is
       five clocks (152.6 us) within 1 us. Every search row was measured again.
     - the search bench's ``first_step_us`` check with its known-answer, 2.5-clock, 10-clock
       and garbled tests; every search row
   * - L2
     - The native follower stopped the pass gate 0.695 V under VIN at ff, 125 C, 5.04 V,
       where the pass device still carries 0.11 mA with 0.48 V, so the regulator could not
       hold its output at 0.1 mA and four loop cases gave no figure.
     - serious
     - The gate must reach VIN - 0.38 V or higher at ff, 125 C, 5.04 V, 0.1 mA and 1.45 V
       or lower at ss, -40 C, 2.92 V, 20 mA. A native diode matched to the follower lifts
       the gate back to the amplifier's output, with a PMOS pull-up of 4 IB and a sink of
       10 IB. The buffer bench gives 0.171 to 0.184 V of headroom and a floor of 0.615 to
       0.656 V over the three corners (schematic).
     - project rows ``buffer_gate_high`` (new limit) and ``buffer_gate_low``;
       ``phase_margin`` with a figure in all 72 runs
   * - L3
     - Leaving dropout, the load-tracking sink fell to 60 nA, the gate sat at its top for
       about 100 us, VOUT undershot its new tap by 150 mV and the search stopped one code
       early (ss_cold, 3.0 V, code 2 and 167 mV).
     - serious
     - The buffer drives the gate both ways with 10 uA or more and brings it back from
       either end within 5 us. The search's final code is held to the code due from the
       settled pin and the nominal taps. The fixed sink of 10 IB gives 15.8 to 36.8 uA and
       returns of 0.31 to 1.11 us (buffer bench, three corners, schematic), and the same
       search ends at code 1 with the gate back within about 1.5 us of each tap.
     - buffer bench rows for drive and return time at both ends; project rows
       ``search_code`` (3.04 V, every corner), ``search_code_typical`` and
       ``search_code_late_reference`` (tt, 3.65 V)
   * - L4
     - Phase margin was 35.5 degrees at ss, -40 C, a 2.3 V drop, 20 mA and 1 uF, because
       the amplifier's weak-inversion gain rose cold.
     - serious
     - The amplifier's load resistor was lowered from 1.6 to 1 Mohm and a sink of IB/4 rests
       its output where the gate sits at 20 mA. With the new buffer and the extracted core
       the case gives 49.8 degrees, and the least of all 72 runs is that one (loop bench,
       every corner).
     - ``phase_margin``, every case, every corner
   * - L5
     - The quiescent bench ran the kit-cell logic with 1 ns clock edges, because with 5 or
       20 ns edges or another integration method it counted early or never.
     - minor
     - The flip-flops' latch nodes hold about 1 fC, under the default charge tolerance of
       the truncation check, so time steps crossed a latch flipping with its clock steady.
       The bench sets chgtol to 0.1 fC and the time step to at most 0.1 us, and stops when
       LOAD_REQ is off the 11th clock after reset release or DONE is off the five-clock grid.
     - ``quiescent`` with 5 ns clock edges and its sequence check, with known-answer tests
   * - B1
     - A lag doublet that adds 10 dB below 50 kHz costs 5.2 degrees at the worst loop's
       1.18 MHz crossover (ss_cold, 2.3 V drop, 20 mA, 1 uF), which had 49.8 degrees, and a
       wider pass device lowers the gate pole and also takes phase.
     - serious
     - The worst loop was raised first: twice the amplifier's current at the same gain moved
       its output pole up. The doublet's pole sits near 20 kHz and its zero near 80 kHz, and
       the pass device grew only to 12 mm. Each attempt's phase cost is in the design notes.
     - ``phase_margin`` with the project row ``phase_margin_held`` (50 degrees), all 72
       cases, and ``ripple_rejection_stretch`` with the project row ``ripple_rejection_held``
       at every corner, in the same run, with the core extracted
   * - B2
     - A soft start that limits the inrush to 40 mA brings 10 uF to 3.4 V only after the first
       decision, so the search ends at code 21 in dropout.
     - serious
     - The limit is 75 mA or more, and the limiter's flag ILIM holds the search while it
       clamps (C1), so no decision falls in the charge. A hold through BIAS_OK, as first
       planned, holds nothing (C1).
     - ``search_hold`` and ``search_hold_active`` (4.9 V, VREF late, every corner);
       ``search_code`` at 3.04 V and ``search_time`` at every corner with the limit built
   * - B3
     - Measuring the quiescent current after a whole search with the logic as kit cells runs
       4.5 ms of transient at 0.1 us steps beside the extracted core, about 30 CPU minutes.
     - serious
     - The analog part comes from a final-state deck with no load at the code and battery
       that the tt search reaches at 3.6 V, and the logic's own current from a deck of the
       cells alone, driven through the search's sequence to DONE with its sequence check.
     - ``quiescent``, with its parts printed and its CPU time recorded in the README
   * - B4
     - Drawing the ladder from one unit resistor gave steps of 83 to 116 mV with about 150
       devices, and needed 350 or more for 95 to 105 mV.
     - serious
     - The ladder is drawn as built: one width (5.73 um), each segment its own length, all
       strips parallel with the same heads, a dummy strip at each end.
     - ``ladder_steps_min`` and ``ladder_steps_max`` on the ladder extracted alone
       (``signoff/ladder.toml``); ``divider_steps`` and ``divider_steps_mismatch`` with the
       ladder and the tap tree extracted; the planted slip ``ladder_tap_far_end`` (LVS)
   * - B5
     - Scaling the comparator's current to set a threshold of 350 mV moves both inputs to
       1.17 V at a 2.92 V pin, under the 1.7 V that the gate-capacitor filters rely on.
     - minor
     - The threshold is set by the number of units in the VOUT-side string, so both inputs
       trip at VIN - 1.25 V at every setting.
     - ``comparator_threshold`` (DSEL 00) and ``comparator_threshold_200``, ``_300`` and
       ``_350`` at every corner, each with its ``_mismatch`` row (6 samples); the search rows
       ``search_drop_*`` and ``search_code_*`` at tt and 3.65 V; the model's
       ``model_sweep_least_*`` and ``model_sweep_greatest_*`` at every corner and under
       mismatch; the logic bench's setting cases, which catch the planted fault
       ``drop_target_every_clock``
   * - B6
     - The quiescent sum can drop the analog blocks' small current from VDDL (level-shifter
       inputs, the comparator's load, the bias flag).
     - minor
     - The final-state deck measures VDDL as well as VIN, and the cells' deck adds the logic's
       own VDDL current.
     - ``quiescent``, which prints each part and their sum
   * - C1
     - The logic reads BIAS_OK once, to start, so a hold through BIAS_OK only forces DROP_HI
       low, which means step down. At 5.0 V and a 60 mA limit the search ends at code 19.
     - serious
     - The limiter's flag ILIM enters the logic through a two-flop synchroniser. While it is
       high before DONE, the step counter returns to the step's first clock and the code is
       held. LOAD_REQ waits for it at the end of the eight-clock wait, and after DONE it is
       ignored.
     - the logic bench's hold cases (before LOAD_REQ, across a decision, released one clock
       before a decision, after DONE), which catch the planted fault ``hold_keeps_count``;
       ``final_drop`` at 4.939 and 4.941 V and ``search_hold`` at every corner
   * - C2
     - A decision on the clock after the clamp lets go reads the filter's lag, about 160 mV
       at 70 mA, 4.939 V and a 32 us filter, and ends at code 21 where code 20 is due.
     - serious
     - When ILIM falls the step's five clocks start again, so the next decision comes five
       to six clocks after the flag falls.
     - ``search_hold`` and ``search_hold_active`` at every corner; the logic bench's
       release case
   * - C3
     - A standing reference at I_LIM/N (N = 600) flows at no load, 193 to 383 uA against the
       150 uA row.
     - serious
     - The sense current is mirrored down 26:1 against a 0.6 IB reference, and the excess
       reaches the gate through a 10:1 mirror, which must also overcome the buffer's 6 IB
       sink. At no load only the reference's own 0.6 IB leg flows, and the limiter draws
       3.1 uA.
     - ``quiescent_limiter`` (the quiescent split bench); ``quiescent``
   * - C4
     - At a 60 mA limit, 10 uF charges back to a 4.7 V tap at 40 mA in 1.16 ms after a short,
       against 1 ms.
     - serious
     - The limit is 75 to 150 mA.
     - ``current_limit``, ``current_limit_mismatch`` and ``short_recovery`` at every corner
   * - C5
     - Estimated strap resistors in ``dh_ldo`` would fail the macro's LVS, since a strap is
       one net in the layout.
     - serious
     - The straps are drawn for at most 50 mOhm each, and their estimates are printed by
       the pass device's script, not added to a netlist.
     - the pass device's script's printed estimates; the macro's LVS, not built yet
   * - D1
     - RST_N 10 us after VREF, ss_cold, 3.0 V, 20 mA from power-up: the charge outlasts
       the wait; DONE at 3.69 ms.
     - minor
     - Limiter reference 0.6 IB; ILIM's second flop on the falling edge.
     - ``search_time_prompt`` and ``_loaded``, every corner
