# Unknown outputs after reset in Icarus

The first ratio testbench declared rst_n with an initial value of 0. Icarus applies a
declaration value without an event, so the asynchronous resets (`negedge rst_n`) never ran and
y, p and aligned stayed unknown after reset was released. The testbench logged unknown outputs
from the first REF edge.

A reset must be driven from an unknown value or from 1 to 0 inside an initial block, so that
the falling edge is an event. Both testbenches under tests/tb now do that and fail on any
unknown output. The reset test of the logic must drive its reset the same way.
