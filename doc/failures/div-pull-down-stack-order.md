# Divider: switching input at the top of the swallow stack

The swallow pull-down of the first cell was a three-transistor stack with mod0 next to the first-stage node and the static inputs (bit0, swallow_enable) below it. With swallow_enable low (codes 0 to 3) the inner nodes of the stack kept charge from an earlier cycle. When mod0 rose during the clock-high phase while the first-stage node was low, the stack lifted that node to 0.8 V, out0 stopped near 1.0 V for half a period, and the first period of code 3 counted 3 input periods (the div bench's code sweep, DIVCK 1.5 GHz, tt, schematic).

Every series pull-down in the divider now has its static inputs next to the first-stage node and the input that switches with the clock at the foot. The code sweep then gave no wrong period at tt, ss and ff.
