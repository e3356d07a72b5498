# The ratio select's path to the divider at the slow corner

The divider's ratio latches are open from the rising edge of its mod1, one ring period before the
rising FB edge, until 70 ps after it (divider schematic, ratio latches), and P must hold still
while they are open. The ratio register moved p on the falling FB edge, through the select
flip-flop and a multiplexer. The divider holds FB low for only two ring periods at P = 4 and 5
(divider at P = 4, 5, 7 and 12 on the ring at tt, from the loop bench's divider deck: high for 2,
3, 3 and 2 periods), so p had one ring period, about 1.0 ns at 0.99 GHz, from the falling edge at
the logic's pin to the opening of the window. Through the FB tree, the select and the multiplexer
the stock flow's netlist took 2.8 to 3.1 ns at the slow corner (ss_100C_1v60, 5% derate): setup
slack -2.0 ns on the four p paths. The zero-delay logic bench and the co-simulated loop, whose
logic answered in about 0.1 ns, did not see it, and their checks held p still for a symmetric
1 ns about each FB edge, which has no ground in the divider.

The select now moves on the rising FB edge, to the slot that the next rising edge reads, with the
tracker's correction of that same edge (fix_next), so the slot read at each FB edge is the one it
read before and p has an FB period less the window to settle. A slot written at a REF edge that
FB led now reaches p after that FB edge, which is harmless for the divider, whose latches closed
70 ps after it. The logic bench and the ratio register's testbench now hold p still over the
divider's window (one ring period plus 110 ps before each FB edge, 0.1 ns after it), and count a
change at an FB or a REF edge only on the setup side, since in the chip it comes through a tree
and a flip-flop. The co-simulation wrapper delays p by 0.45 ns more (0.5 ns in all), the least
that the FB tree and the flip-flop give at the fast corner, so the transistor divider latches the
ratio of its own edge.

The two slots bound the other side. A slot written at one REF edge must be settled at p one ring
period before the FB edge that reads it, so FB may lead that REF edge by 10 ns less REF's tree,
the slot's flip-flop, the multiplexer, the window and 0.1 ns of uncertainty. The constraints take
the 5.4 ns of the design review's first item (a 20 MHz step at 0.7 GHz with the modulator). In the
flow bench's routed netlist (run on the working tree before the commit that brought the flow)
the slot reaches p 3.13 ns after its REF edge at the slow corner and 1.13 ns at the fast one, so
FB may lead by 5.65 and 7.65 ns. The sequencer allows steps of 40 MHz, which the plan puts at up
to 8.3 ns of lead, more than either.

The register now has three slots, written in turn, and the FB edge that belongs to REF edge k reads
the slot written at edge k-2, which holds still until edge k+1. FB may then lead its REF edge by
20 ns less the slot path and the window, and the tracker pairs FB with the REF edge within 10 ns of
it, as the detector does. The select follows a Johnson count of REF edges (six states, one bit
changing an edge) and a copy of its parity on the falling REF edge, which name the half period of a
three-period frame with one bit changing at each half period. The constraints bound the slot path
at 6.36 ns and take the window at 0.7 GHz (1.54 ns) for the lead, so FB may lead by 12.1 ns. The
logic bench's cases step_lead_slow and step_lead_fast step 40 MHz down to 701.25 MHz in fractional
lock with the divider reading each slot 6.36 ns after its REF edge and the select 3.2 ns after its FB
edge (the bounds), then 0.94 and 0.58 ns (the fast corner's routed delays): on the ring model that
leads furthest FB led by 9.04 ns (3.0 ns of margin at the bounds), and no FB edge saw p move in its
window or latched a code other than the logic's. The modulator's sequence reaches the divider one
REF cycle later, which the lock detector's trust delay takes (seven cycles).
