# div: long range miscounts at 1.3 times the fastest ring

The divider must count every ratio from 4 to 15 up to 1.3 times the fastest ring of its corner (band 0 at the window's top), at -40 C and at 125 C. The div bench now measures that ring at each temperature on the present regulator and oscillator, then runs the divider there with P stepped through every code and with P alternating between 9 and 10 at three phases of FB.

| Corner | Temperature | Fastest ring (GHz) | Required (GHz) | Miscounts at required | Highest correct tried (GHz) |
|---|---|---|---|---|---|
| tt | -40 C | 2.023 | 2.630 | 29 in the sweep | 2.104 |
| tt | 125 C | 1.725 | 2.243 | 0 | 2.243 |
| ss | -40 C | 1.470 | 1.910 | 44 in the sweep, 33 with P alternating | 1.528 |
| ss | 125 C | 1.352 | 1.757 | 0 | 1.757 |
| ff | -40 C | 2.602 | 3.382 | 8 in the sweep | 2.706 |
| ff | 125 C | 2.109 | 2.742 | 0 | 2.742 |
| ff_hot_low | -40 C | 2.139 | 2.781 | 32 in the sweep | 2.224 |
| ff_hot_low | 125 C | 1.804 | 2.345 | 0 | 2.345 |
| ss_passives_low | -40 C | 1.518 | 1.974 | 44 in the sweep, 33 with P alternating | 1.579 |
| ss_passives_low | 125 C | 1.395 | 1.813 | 0 | 1.813 |

The slowest ring (band 15 at the window's bottom, 0.09 to 0.49 GHz) was counted without error at both temperatures, which shows that the slowest cell holds its state at 125 C. The alternating ratios passed at every phase except at ss, -40 C, where the divider also miscounts them at 1.91 GHz.

At tt, -40 C and 2.63 GHz, codes 8 to 12 divided by 4, 13 by 5, 14 by 6 and 15 by 7, and one period of code 5 by 4. The long range stops adding its eight periods, so the range-extension cell or the modulus chain behind it loses a race at this input rate. Doubling the widths of the third cell's toggle and modulus flops made it worse: every code from 5 up then divided by 4, which points at the timing of mod2 against the second cell rather than at drive strength. The divider is not mended. The highest correct frequency in the table is the last of 0.8, 0.65, 0.5 and 0.4 times the required one that counted without error, so the true limit lies between it and the next step up.

Runs: `signoff sim signoff/viglo.toml div --corner tt|ss|ff` and `signoff sim benches/crossings.toml div --corner ff_hot_low|ss_passives_low` (schematic, figures div_errors_top_*, div_fmax_ok_*_ghz), and scratch reruns of the tt, -40 C deck with every miscounted period listed, before and after the wider third cell.
