# Divider: the input pmos conducted with its gate at VBUF

The first inverter at the divider's input runs on VDD and takes DIVCK, which swings to VBUF only. Its pmos was pfet_01v8 w=1.5 l=0.15. With DIVCK high it drew 12.2 uA at ff, 1.89 V, 125 C with VBUF at 0.78 VDD and 9.6 uA at 0.80 VDD, against a limit of 5 uA.

## Fix

The pmos is now pfet_01v8_hvt w=2 l=0.15. In the same operating point (drain at VSS, gate at the given fraction of VDD, ff, 1.89 V, 125 C) it draws 0.60 uA at 0.78 VDD and 0.36 uA at 0.80 VDD. Its drive with the gate at VSS and the drain at VDD/2 at ss, 1.71 V, -40 C is 147 uA, 98% of the old device's 150 uA, so CKB rises as fast as before.

The div bench at ss (`signoff sim signoff/viglo.toml div --corner ss`, extracted oscillator) then counted with no error at -40 and 125 C, to 2.021 GHz at -40 C (1.30 times the fastest ring, 1.554 GHz) and 2.004 GHz at 125 C. Its delay from DIVCK to FB was 284 ps and its power 270 uW. The oscillator of that run was drawn before the latch and clock changes described in the note on the clear's load, with the same divider tap.
