# div: long range miscounts at 1.3 times the fastest ring

The divider must count every ratio from 4 to 15 up to 1.3 times the fastest ring of its corner (band 0 at the window's top), at -40 C and at 125 C. The div bench measures that ring at each temperature on the present regulator and oscillator, then runs the divider there with P stepped through every code and with P alternating between 9 and 10 at three phases of FB.

## What failed

The first divider counted at 125 C everywhere and missed at -40 C on every corner run:

| Corner | Required at -40 C (GHz) | Miscounts at required | Highest correct (GHz) | Lowest wrong (GHz) |
|---|---|---|---|---|
| tt | 2.537 | 2 in the sweep | 2.403 | 2.430 |
| ss | 1.910 | 44 in the sweep, 33 with P alternating | 1.624 | 1.641 |
| ff | 3.382 | 8 in the sweep | 2.706 | not searched |

The tt row is from the bench and its search (below) on the present ring and regulator, with the first divider in a scratch copy of the tree. The required figures and miscounts at ss and ff are from the first runs, on an earlier regulator whose fastest ring was 1 to 4% faster. The ss search ran in scratch decks, and the ff figure is the last of the old fixed steps (0.8 of the required) that counted.

At tt, -40 C and 2.6 GHz, codes 8 to 10 and 12 divided by 4, 11 by 4 or 8, 13 by 5 and 14 by 6. Wider devices in the third cell made it worse, so the slow cell looked like the cause.

## Cause

The cells were not at fault. Node timing of the failing periods showed that the ratio latches were not written. The load window was a NOR of mod1_b and FB with two 1 um PMOS in series, and it drove the four pass gates, the load inverter and 4 fF of wire. At tt, -40 C and 2.6 GHz it rose in about 200 ps and reached only 1.49 V before FB closed it. In that window bit3 rose to about 1.0 V against its keeper and fell back to 0 when the window closed. Writing a 0 still worked, but bit3 could not be written high, so codes 8 to 15 divided as codes 0 to 7 do (by 4, 4, 4, 4, 4, 5, 6 and 7). A wider third cell put more gate load on bit2 and bit3, which slowed the write further.

## Fix

Two changes, in this order:

- load_b is a NAND of mod1 and retime_b (FB before its output inverter), 2 um devices, and load follows through a 3/1.5 um inverter. The window opens about 110 ps after mod1 rises and closes about 70 ps after FB rises (tt, -40 C, 2.6 GHz), where the first divider's closed 65 to 81 ps after FB. The ratio register changes P only at the falling FB edge, two DIVCK periods or more after the rising one, so its timing is unchanged.
- Each keeper is a clocked inverter that is off while load is high (note "Divider: ratio latch keeper fights the write at speed"). The faster window alone still left 15 miscounts at tt, -40 C and 2.6 GHz.

The divider now has 137 MOS (129 before). Its delay from DIVCK to FB grew from 113 to 135 ps at tt, because retime_b also drives the NAND. The settling run fits this delay at each corner from its own runs.

## Results

`signoff sim signoff/viglo.toml div --corner tt|ss|ff` and `signoff sim benches/crossings.toml div --corner ss_passives_low|ss_cold|ff_hot_low|ff_passives_high` (schematic). Every figure counted without a wrong period, in the code sweep, with P alternating at each of three phases, and on the slowest ring (band 15 at the window's bottom), which shows that the slowest cell holds its state at 125 C.

| Corner | Fastest ring at -40 C (GHz) | Required at -40 C (GHz) | Fastest ring at 125 C (GHz) | Required at 125 C (GHz) | Miscounts |
|---|---|---|---|---|---|
| tt | 1.952 | 2.537 | 1.684 | 2.190 | 0 |
| ss | 1.453 | 1.889 | 1.340 | 1.742 | 0 |
| ff | 2.496 | 3.245 | 2.052 | 2.668 | 0 |
| ss_passives_low | 1.527 | 1.985 | 1.387 | 1.803 | 0 |
| ss_cold | 1.453 | 1.889 | 1.340 | 1.742 | 0 |
| ff_hot_low | 2.087 | 2.714 | 1.776 | 2.309 | 0 |
| ff_passives_high | 2.417 | 3.142 | 1.994 | 2.592 | 0 |

The last two rows ran on a regulator from before its last change, whose fastest ring was up to 3% faster (tt at -40 C 1.997 GHz, ff 2.570 GHz), and counted there too. The divider bench at ss_cold is the ss bench with the same ring, because the bench sets its own temperatures.

The divider draws 166 uW at tt with DIVCK at 1 GHz and P held at 9 (159 uW before). Every new device is a single finger of pfet_01v8 or nfet_01v8 and ran through the kit's model checks at tt, ss and ff, at -40 and 125 C. The loop bench at tt (`signoff sim signoff/viglo.toml loop --corner tt`, schematic) still locks, in 1.69 us, with 9 CLK edges a REF cycle, a spur of -69.1 dBc and 3.075 mW.

Above the required frequency, the code sweep alone (scratch decks of the bench, schematic) counted at -40 C up to 3.03 GHz at tt (first miscount found at 3.08 GHz), 2.24 GHz at ss (2.28) and 3.96 GHz at ff (4.02), which is 1.19 to 1.22 times the required frequency in the table. The cause of those miscounts was not looked at. In the same decks the load window closed 56 to 102 ps after the rising FB edge (ff at -40 C to ss at 125 C), and FB stayed high for at least 614 ps.

When the top frequency miscounts, the bench now searches for the highest correct frequency: it halves the frequency until the code sweep counts, then bisects geometrically until the lowest wrong and the highest correct frequency are within 2%, at most six steps. It prints both (div_fmax_ok_*_ghz, div_fmin_wrong_*_ghz). The search uses the code sweep alone, without the alternating ratios. The figures of the first divider above come from the same search in scratch decks.
