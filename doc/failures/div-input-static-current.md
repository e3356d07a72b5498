# Divider: the input pmos conducted with its gate at VBUF

The first inverter at the divider's input runs on VDD and takes DIVCK, which swings to VBUF only. Its pmos was pfet_01v8 w=1.5 l=0.15. With DIVCK high it drew 12.2 uA at ff, 1.89 V, 125 C with VBUF at 0.78 VDD and 9.6 uA at 0.80 VDD, against a limit of 5 uA.

## Fix

The pmos was made pfet_01v8_hvt w=2 l=0.15. In the same operating point (drain at VSS, gate at the given fraction of VDD, ff, 1.89 V, 125 C) it draws 0.60 uA at 0.78 VDD and 0.36 uA at 0.80 VDD. Its drive with the gate at VSS and the drain at VDD/2 at ss, 1.71 V, -40 C is 147 uA, 98% of the old device's 150 uA, so CKB rises as fast as before.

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

Of these four, only the device that leaks kept the divider's margin at that crossing, so the first stage's speed rather than its pmos's threshold alone sets it.

## Cause at the crossings

The div bench's deck at ss, 1.71 V, -40 C with DIVCK at 2.104 GHz and P swept, 60 input periods, shows the w=2 high-threshold device raising CKB late. CK fell 143 ps after DIVCK fell and rose 113 ps after DIVCK rose, so CK was high for 282 ps of the 475 ps period and the first cell had 193 ps of low phase. With the standard device CK fell after 132 ps and was high for 274 ps. Centring the duty cycle with a smaller nmos alone did not hold at 2.3 GHz, where CKB then peaked at 1.54 V, so the pull-up itself had to be stronger.

## Fix at the crossings

The pmos is now pfet_01v8_hvt w=3 l=0.15 in two fingers. It draws 1.16 uA at 0.78 VDD and 0.74 uA at 0.798 VDD in the operating point above, under the 5 uA limit. CK now falls 114 ps after DIVCK falls and is high for 242 ps of 475 ps. The charge DIVCK takes per swing to 0.78 VDD (tt, 1.8 V, 27 C, cell's own 2 fF of wire included) rose from 6.7 to 7.9 fF, inside the 20 fF that the oscillator's tap is sized for.

The div bench's own deck was run at one frequency at ss, 1.71 V, -40 C on commit ffe305e with only the input stage changed, the ratio swept and toggled at three phases as the bench does:

| Input stage | Static current at ff, 1.89 V, 125 C, gate at 0.798 VDD | Errors at 2.104 GHz | Errors at 2.3 GHz |
|---|---|---|---|
| pfet_01v8_hvt w=2 l=0.15, nmos lvt w=1.5 (before) | 0.38 uA | 25 | 34 |
| pfet_01v8_hvt w=2 l=0.15, nmos lvt w=1 | 0.38 uA | 0 | 86 |
| pfet_01v8_hvt w=3 l=0.15 nf=2, nmos lvt w=1.5 (in the cell) | 0.74 uA | 0 | 0 |

The smaller nmos centres CK's duty cycle at 2.104 GHz (251 ps high) by delaying CK's rising edge by 27 ps, and leaves CKB short of VDD at 2.3 GHz. The wider pmos also counted with no error at ff, 1.71 V, -40 C and 3.2 GHz, so the margin is 1.42 times the fastest ring at ss_passives_low and 1.41 times at ff_hot_low.

The div bench was then run with the w=3 device on commit ffe305e, extracted oscillator (`signoff sim benches/crossings.toml div --corner C` and `signoff sim signoff/viglo.toml div --corner C`). It counted every ratio at the required frequency with no error at both temperatures, and the slowest band counted too:

| Corner | Fastest ring, -40 C | Required, -40 C | Required, 125 C | Errors | Delay DIVCK to FB | Power at 1 GHz |
|---|---|---|---|---|---|---|
| ss_cold | 1.554 GHz | 2.021 GHz | 2.004 GHz | 0 | 266.3 ps | 248.4 uW |
| ff_hot_low | 2.262 GHz | 2.941 GHz | 2.681 GHz | 0 | 204.2 ps | 283.1 uW |
| ss_passives_low | 1.618 GHz | 2.104 GHz | 2.062 GHz | 0 | 286.8 ps | 270.0 uW |
| ff_passives_high | 2.596 GHz | 3.375 GHz | 3.026 GHz | 0 | 156.0 ps | 312.3 uW |
| tt | 2.123 GHz | 2.759 GHz | 2.546 GHz | 0 | 208.5 ps | 289.4 uW |
| ss | 1.554 GHz | 2.021 GHz | 2.004 GHz | 0 | 286.8 ps | 270.0 uW |
| ff | 2.739 GHz | 3.561 GHz | 3.123 GHz | 0 | 156.0 ps | 312.3 uW |

At ss_passives_low the bench gave 284.3 ps and 269.7 uW on the same commit with the w=2 device, so the wider pmos costs 2.5 ps of delay and 0.3 uW.
