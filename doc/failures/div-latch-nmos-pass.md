# Divider: ratio latch written through an NMOS alone

The first ratio latches were written through a single NMOS against a weak keeper, to save devices. A high came through only as a source follower: bit0 rose to 0.75 to 0.86 V during the load window (about one DIVCK period, 0.5 ns at 1.5 GHz), below the trip point of the latch inverter, and fell back when the window closed. The divider kept code 0 and divided by 4 whatever P was (scratch deck with P held at 9, DIVCK 1.5 GHz, tt, schematic). Widening the pass device and lowering the trip point still left the write slow and marginal.

Each latch is now written through a transmission gate, with one inverter shared by the four gates for the complementary load signal. This costs six more devices.
