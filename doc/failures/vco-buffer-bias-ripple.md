# Oscillator buffer: the self-bias carries supply ripple into BUFIN

The first buffer stage is AC-coupled from the ring and biased through a res_high_po from its own
output, so BUFIN's mean sits at BUF1's mean. Both rise with VDD. On the schematic at ss, 1.71 V,
-40 C (band 4, VCTRL 1.088 V, the proposed resize of the buffer), +20 mV on the cell pin raised
BUFIN's mean by 8.6 mV, and because the ring edge crosses BUFIN at only about 2.7 V/ns, BUFIN
reached any fixed level 3.8 ps earlier. That is 60% of the buffer's whole -6.35 ps. Sizing the
first stage does not touch it (doubling its nfet, its pfet, both with the coupling, or biasing
from a replica inverter's trip point all stayed within -6.0 to -6.5 ps).

## Fix tried

A bias time constant long against 1/(2 pi 20 MHz) keeps BUFIN's mean from following the ripple.
Drawn cell, extracted, ss, 1.71 V:

| Bias resistor | -40 C | 125 C |
|---|---|---|
| 37 kohm (res_high_po l=40) | 24.67 ps | stopped before it ended |
| 0.2 Mohm (res_xhigh_po l=30) | 18.86 ps, bench refused (drift 0.121 ps) | not run |
| 0.2 Mohm (res_high_po l=216) | 19.24 ps, bench refused (drift 0.112 ps) | 9.83 ps |

The refused figures are the bench's ripple_jitter on its own run with the drift limit lifted.

## Costs

- Start-up. With 0.8 Mohm the ring bench's ff run failed: CLK only swung fully some 60 ns after
  the start. 0.2 Mohm passes it.
- Ring load. A large bias resistor no longer shunts the first stage's gate at the ring frequency,
  so the ring sees the whole gate load. With the first stages three times the first cut the ring
  ran 4.7% slower at tt (band 4, 1.088 V), and vco_temp at ss, 1.71 V, -40 C placed 1.0 GHz in
  band 0 at 1.1733 V, 0.5 mV inside the accepted range (20 mV needed).

## Status

Open. None of these buffers is in the cell; the supply jitter row stays pending (doc/attempts/supply_jitter.md). With the first stages at the first cut's size and a bias of about 20 ns, the ring would carry less of the load, which was not run.
