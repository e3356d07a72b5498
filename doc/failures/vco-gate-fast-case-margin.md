# Clock gate: no margin in the fast case at ss

The gate bench's fast case runs the band that serves 1.0 GHz with VCTRL 0.1 V over the accepted range's top, 1.42 GHz in band 0 at ss (125 C, 1.71 V). On the cell in use it gave a shortest pulse of 0.4005 of the period and four stop cycles, on the limits of 0.4 and 4. With the ring 0.2% faster (buffer coupling capacitors 2.8 um instead of 3 um, 1.4233 GHz) the first pulse after a CKEN rise fell to 0.382.

A probe of that run's extracted deck (CLKR low for 395 ps of a 703 ps period) showed the enable's path from the falling CLKR edge: CLKL rose after 78 ps, LATCH fell 89 ps later and GATEEN crossed VBUF/2 152 ps after LATCH, 319 ps in all. GATEEN was still rising when CLKR rose. The disabling path took 215 to 237 ps. The steady pulses at that frequency are 0.44 of the period, because CLKR's own duty cycle is 44% there.

## Sizings tried

Each was drawn with the cell's script, passed DRC and LVS, and ran `signoff sim signoff/viglo.toml gate --corner ss` on its extracted netlist with the 2.8 um coupling capacitors. Widths are in um, other devices as in the cell.

| Latch and enable devices | Normal case, 1.0 GHz | Fast case, 1.4233 GHz |
|---|---|---|
| as in the cell | 0.470, 3 stop cycles | first pulse 0.382, 4 stop cycles, 1 partial pulse |
| XLTN 1.5, XS2IN 1.5, XLIP 3.5 | 0.482, CLK not held low in one window | last pulse 0.276, 5 stop cycles |
| XLIP 3, XLIN 2, XLTP 2.5, XLTN 1.2, XS2IP 1.5, XS2IN 1.2 | first pulse 0.398 in one window, 1 partial pulse | 0.403, 4 stop cycles |
| XLIP 3, XLIN 2, XLTP 2, XLTN 1.5 | 0.466, 3 stop cycles | first pulse 0.397, 4 stop cycles, 1 partial pulse |
| XLIP 2.5, XLIN 2, XLTP 2 | 0.466, 3 stop cycles | first pulse 0.386, 4 stop cycles, 1 partial pulse |

With 2.9 um coupling capacitors (1.4219 GHz in the fast case), the cell's sizes gave a first pulse of 0.398 and XLIP 3, XLIN 2, XLTP 2, XLTN 1.5 gave 0.407, and in both CLK was not held low in one CKEN-low window after four edges, where CKEN fell close to the synchroniser's sampling edge.

The latch's nmos was also clocked from BUF2, which is CLKR's complement one stage earlier, with CLKL's inverter removed and the 3 um capacitors. At ss the fast case (1.4211 GHz) then gave a first pulse of 0.4025 but a last pulse of 0.320 and five stop cycles, The latch then opens one stage before CLKR falls, while the NAND still passes CLKR, which is the likely cause of the short last pulse; that run was not probed. At tt and ff every gate row held (0.478 and 0.489).

XLIP 3, XLIN 2.5, XLTP 3, XLTN 1.5, XS2IP 1.5, XS2IN 1.2 lost CLK's swing in band 0 at the window's top at ss in the ring bench, from the load on CLKR. Wider latch devices trade the enabling path against the disabling one and against the second flip-flop's resolution, and none gave both cases margin. The cell keeps its sizes and its 3 um capacitors. Margin needs a shorter enable path that still opens the latch only after CLKR falls, a synchroniser that resolves faster at ss, or a faster rail for the gate.
