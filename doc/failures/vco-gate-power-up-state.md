# Clock gate: closed at power-up only by its discharged nodes

The gate's two flip-flops and its latch are dynamic. With CKEN low their closed state is MASTER1 high, SLAVE1 low, MASTER2 high, SLAVE2 low, LATCH high and GATEEN low. Nothing set that state after power-up. The nodes start discharged, and a discharged LATCH drives GATEEN to VBUF, which opens the NAND. REGEN rises before VBUF is up, and the ring starts at about 0.84 us, while VBUF is still under 0.5 V at tt. In a start-up transient of the schematic cells (reg, bufreg and vco at tt, 27 C, 1.8 V, every node discharged, CKEN low, REGEN raised at 50 ns) with the gate as it was, GATEEN followed VBUF to 0.37 V until the first clock edges closed the latch. No CLK pulse reached 10% of VDD in that run, but only because GATED's swing stayed under the taper's nmos threshold, a margin that nothing in the design held.

## Fix

The synchroniser and the latch are now cleared asynchronously while REGEN is low and until VBUF is up. CLR is a NAND on VDD of REGEN and VBUF, and CLRB is its inverter on VDD. CLR drives nmos from SLAVE1, SLAVE2 and GATEEN to VSS, which work while VBUF is near 0 because their gates swing to VDD. CLRB drives pmos from VBUF to MASTER1, MASTER2 and LATCH. The forced state is the one that CKEN low holds, so the clear never fights the gate's own devices.

The release point is set by the NAND's VBUF input. A first cut with a high-threshold pmos (pfet_01v8_hvt w=0.42 l=1) against an nmos of w=0.42 l=4 released at 0.37 to 0.43 of VDD in DC sweeps of the NAND alone, because the high-threshold pmos turns off before the nmos turns on. The same pmos at l=0.5 aborted at ss in the model's parameter check (Pclm not positive). A standard pmos of w=1 l=0.5 against the l=4 nmos releases at 0.40 to 0.52 of VDD over tt, ss and ff, -40 and 125 C, 1.71 and 1.89 V, and draws 2.7 nA with its gate at 0.78 VDD at ff, 1.89 V, 125 C.

| Run | Corner | Result |
|---|---|---|
| Start-up transient, schematic, as above | tt, 27 C, 1.8 V | no CLK pulse above 10% of VDD, GATEEN under 5 mV, CLR released at 1.32 us with VBUF at 0.82 V |
| Gate bench start-up case, schematic, before the restoring stage was widened | tt, ss, ff | no CLK pulse above 10% of VDD, GATED under 0.1 V |
| Gate bench start-up case, extracted | ss, 125 C, 1.71 V | no CLK pulse above 10% of VDD, GATED peaks at 0.10 V |

The gate bench's timing on the schematic and the extracted cell is in the note on the clear's load.
