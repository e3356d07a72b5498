# Divider: a clock that swings to VBUF only

With the oscillator's divider tap on VBUF, DIVCK swings 0.3 to 0.4 V short of VDD. The divider's
TSPC cells run on VDD and take DIVCK on their clocked pmos, which then never turns fully off. The
div bench (its input driven through two inverters on 0.78 VDD sized like the tap, extracted
oscillator for the ring's fastest and slowest frequencies, `signoff sim -j 2 signoff/viglo.toml
div --corner ss,ff`) gave:

| Corner | Fastest ring | Counted correctly to | Errors at the slowest band |
|---|---|---|---|
| ss, -40 C | 1.556 GHz | 2.001 GHz, 1.29 times the fastest | 0 |
| ss, 125 C | 1.544 GHz | 2.007 GHz | 0 |
| ff, -40 C | 2.740 GHz | 3.561 GHz | 0 |
| ff, 125 C | 2.403 GHz | 3.123 GHz | 35 of 144 periods at 0.466 GHz |

At ff, 125 C the first cell lost its dynamic state at the slowest band, and at ss, -40 C it fell
just short of the plan's 1.3 times the fastest ring.

## Fix

Two inverters on VDD at the divider's input (standard-threshold pmos that stays off with its gate
at VBUF, low-threshold nmos) give the cells a full-swing clock. The same bench then counted with
no error at both corners and both temperatures, to 2.023 GHz at ss, -40 C (1.30 times) and
3.561 GHz at ff, -40 C. The divider's delay from DIVCK to FB rose from 180 to 283 ps at ss and
its power from 154 to 269 uW.
