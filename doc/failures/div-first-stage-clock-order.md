# Divider: clocked PMOS at the supply end of the first stage

The first cut of the divider put the clocked PMOS of every TSPC first stage at the supply end, above the logic pull-up network. The node between the two charged to VDD while the clock was low. When a logic PMOS turned on during the clock-high phase, that node shared its charge into the first-stage node, which is meant to hold low then. In the third cell the modulus flop rose during evaluation, so mod2 stayed high for most of the period and the chain ran as two cells: P = 9 divided by 4 (scratch deck with P held at 9, DIVCK 1.5 GHz, tt, schematic).

The clocked PMOS now sits next to the first-stage node, with the logic network between it and VDD, so nothing can reach that node while the clock is high. The same deck then divided by 9.
