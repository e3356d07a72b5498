# Drawn gate: slow to resolve at ss, and a CLK duty of 0.42

The gate bench on the extracted cell (signoff sim of the gate bench at tt, ss, ff and the
crossings, lock point for 1.0 GHz) passed at tt, ff, ff_hot_low and ff_passives_high but failed
at ss, ss_cold and ss_passives_low: the first CLK pulse after CKEN rose was 0.22 to 0.25 of the
period, five pulses passed after CKEN fell, and one low window was not held. The schematic cell
passed at the same conditions (0.46 to 0.47).

A probe of the extracted deck at ss showed each flip-flop output taking 0.5 to 0.7 ns to settle
after a late sample: the transmission gates (0.42 um) and inverters (pfet 0.5/0.35, nfet
0.42/0.15) drove a few fF of wiring each on a 1.32 V rail. The latch's output then rose across
the rising CLKR edge and cut the first pulse. The steady CLK was high for only 0.42 of the period
at ss, because the taper's first nmos, a standard device, takes a gate that swings to VBUF only.

## Fix

- Transmission gates at 0.84 um, flip-flop inverters at pfet 1.0 and nfet 0.84, the CKEN input
  inverter likewise, the latch's inverter at pfet 2.0 and nfet 1.1, CLKB's inverter at pfet 3 and
  nfet 1.5. In the extracted deck with these widths the first pulse was 0.419 and CLK stopped
  after three pulses.
- XTAPER1N is low-threshold: the steady CLK pulse went from 0.424 to 0.451 of the period.
- The larger flip-flops on CLKR then cost CLK its swing at ss in band 0 at the top of the window
  (ring bench, 1.29 V against 1.54 V). The flip-flops now take their clock from CKF, an inverter
  on CLKB, and only the latch, the NAND, CLKB's inverter and the tap load CLKR. The extracted deck
  with that change gave 1.61 V in the ring bench at ss (1.672 GHz), and in the gate probe at ss a
  first pulse of 0.450, a steady pulse of 0.455 and a stop after two pulses.
