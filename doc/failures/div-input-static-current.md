# Divider: the input pmos conducted with its gate at VBUF

The first inverter at the divider's input runs on VDD and takes DIVCK, which swings to VBUF only. Its pmos was pfet_01v8 w=1.5 l=0.15. With DIVCK high it drew 12.2 uA at ff, 1.89 V, 125 C with VBUF at 0.78 VDD and 9.6 uA at 0.80 VDD, against a limit of 5 uA.

## Fix

The pmos is now pfet_01v8_hvt w=2 l=0.15. In the same operating point (drain at VSS, gate at the given fraction of VDD, ff, 1.89 V, 125 C) it draws 0.60 uA at 0.78 VDD and 0.36 uA at 0.80 VDD. Its drive with the gate at VSS and the drain at VDD/2 at ss, 1.71 V, -40 C is 147 uA, 98% of the old device's 150 uA, so CKB rises as fast as before.

The div bench at ss (`signoff sim signoff/viglo.toml div --corner ss`, extracted oscillator) then counted with no error at -40 and 125 C, to 2.021 GHz at -40 C (1.30 times the fastest ring, 1.554 GHz) and 2.004 GHz at 125 C. Its delay from DIVCK to FB was 284 ps and its power 270 uW. The oscillator of that run was drawn before the latch and clock changes described in the note on the clear's load, with the same divider tap.

## Crossings

At two crossings the divider then miscounted at 1.3 times the fastest ring at -40 C, where it had counted with the standard device (`signoff sim benches/crossings.toml div --corner C` on commit abc1c2e, extracted oscillator): at ff_hot_low one error at 2.941 GHz (correct up to 2.909 GHz, 1.286 times the ring's 2.262 GHz) and at ss_passives_low 25 errors at 2.104 GHz (correct up to 2.058 GHz, 1.272 times). ss_cold and ff_passives_high counted with no error. Scratch copies of the checkout with only this pmos changed, run the same way at ss_passives_low:

| Input pmos | Static current at ff, 1.89 V, 125 C, gate at 0.798 VDD | Errors at 2.102 GHz, -40 C |
|---|---|---|
| pfet_01v8 w=1.5 l=0.15 (before) | 9.82 uA | 0 |
| pfet_01v8_hvt w=2 l=0.15 (in the cell) | 0.38 uA | 25 |
| pfet_01v8 w=2 l=0.2 | not run | 83 |
| pfet_01v8 w=1.5 l=0.17 | 1.76 uA | 34 |
| pfet_01v8_hvt w=1.5 l=0.15 | 0.40 uA | 34 |

Only the device that leaks keeps the divider's margin at that crossing, so the first stage's speed rather than its pmos alone sets it. The high-threshold device stays in the cell and the miss is on the pending list; a level restorer at the input (DIVCK brought to VDD before the first inverter) or a faster first stage is the next step.
