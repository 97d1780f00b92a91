* DROP TARGET
* The setting dsel (0 to 3) as its two pins, DSEL1 and DSEL0 (1 or 0), and the comparator's
* threshold at that setting: 250 mV at 00, 200 at 01, 300 at 10 and 350 at 11.
.param dsel_bit0={dsel - 2 * floor(dsel / 2)}
.param dsel_bit1={floor(dsel / 2)}
.param threshold={dsel > 2.5 ? 0.35 : dsel > 1.5 ? 0.3 : dsel > 0.5 ? 0.2 : 0.25}
