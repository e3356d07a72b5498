# Modulator noise left over in integer mode

A modulator that only stops adding F when F goes to 0 keeps its residues and pipeline. The
second and third accumulators keep adding the frozen residues, so y goes on toggling and integer
mode carries the full modulator noise.

In a scratch variant of the bit-true model (viglo/mash.py with the clear removed), a switch from
F = 13107 to F = 0 after 5000 cycles left y nonzero in 75% of the following 20000 cycles. With
the clear, viglo_mash resets every register on the REF edge that loads F = 0, and y is 0 from
that edge on. The mash bench (`signoff sim signoff/viglo.toml mash --corner tt`) runs 256
integer cycles after 2^18 fractional ones and compares every sample with the model, which
clears the same way. tests/test_mash.py checks the clear in the model and in the RTL.
