# Oscillator: supply ripple through the buffer's delay

At ss, 1.71 V and -40 C, 20 mV at 20 MHz on VDD gave 33.58 ps p-p of CLK time interval error on the drawn cell (limit 25 ps), at the lock point that the sequencer picks for 0.7 GHz (band 1, VCTRL 1.0944 V, 0.6987 GHz). No band reaches 0.7 GHz at the low end of the accepted range there. This is from `signoff sim -j 1 signoff/viglo.toml vco_supply --corner ss --at temp=-40` on commit 828e45d with the two-point bench, which puts the ripple on the regulator, the vco cell's VDD pin and the high band bits together.

## Split by path

The same point with the ripple on one path at a time, the others at a clean 1.71 V. The phase is that of the error's fundamental against the ripple's sine. A delay that shrinks at high VDD reads near 180 deg, and a ring that runs faster at high VDD reads near +90 deg.

| Ripple on | Extracted cell | Schematic of the cell |
|---|---|---|
| every path | 33.58 ps at 160 deg | 24.07 ps at 156 deg |
| regulator VDD and enable | 15.52 ps at 97 deg | 11.66 ps at 98 deg |
| vco cell VDD pin | 27.56 ps at 180 deg | 20.48 ps at 179 deg |
| high band bits | 1.28 ps at -94 deg | 1.85 ps at -90 deg |

The extracted figures are at band 1, 1.0944 V. The schematic ring is faster, so its own lock point is band 4, 1.088 V. The one-path runs cover 4 ripple periods (the regulator-only extracted run and the every-path runs cover 10). The paths add as phasors within 1 ps. The cell path is a delay, at right angles to the regulator path, so the total is close to the root of the sum of squares.

## Cause

The cell path is the buffer's static delay sensitivity. On the schematic, ring1 rising to CLK rising took 346.4 ps at 1.71 V and 336.2 ps at 1.73 V on the cell pin, 10.2 ps for 20 mV, which is the whole 20.5 ps p-p. The first stage (141 ps) gives 2.5 ps of it, stage 2 (109 ps) 4.0 ps, stage 3 0.2 ps and stage 4 (82 ps) 3.2 ps. CLK's rising edge comes through the first stage's NMOS, stage 2's PMOS, stage 3's NMOS and stage 4's PMOS. The standard PMOS has about 0.8 V of overdrive at ss -40 C, and gains 4.4% of current for +20 mV. The first stage is small against a slow input (BUFIN swings 0.9 V p-p at under 6 V/ns), so its output slows stage 2 as well.

Keeping the ripple off one group of devices at a time (a clean source in a scratch schematic) gave the cell path's shares: the first stage and its two dummies 7.5 ps, stage 2 and the divider tap 8.2 ps, stages 3 and 4 3.8 ps, the hold devices' bulk 0.03 ps. The band and hold gates (the bits path) carry under 2 ps.

## Fix proposed

This is on the schematic in a scratch copy, not yet in the drawn cell. The buffer is made faster where its CLK-rising transitions are slow, and the first stages keep their coupling ratio and bias time constant:

| Device | Line | Reason |
|---|---|---|
| XCOUPLE | `XCOUPLE BUFIN RING1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=3 mult=3` | 102 fF, nine times the larger gate load |
| XBIAS | `XBIAS BUFIN BUF1 VSS sky130_fd_pr__res_high_po w=0.35 l=40` | 37 kohm, keeps the bias time constant with three times the coupling |
| XFIRSTP | `XFIRSTP BUF1 BUFIN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.870 as=1.740 pd=0.58 ps=6.58` | three times, halves the first stage's delay |
| XFIRSTN | `XFIRSTN BUF1 BUFIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.870 pd=0.58 ps=3.58` | low threshold as before, three times, a size that runs at every corner |
| XSTAGE2P | `XSTAGE2P BUF2 BUF1 VDD VDD sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 nf=2 ad=1.958 as=3.915 pd=0.58 ps=14.08` | three times, its pull-up gives CLK's rising edge |
| XSTAGE2N | `XSTAGE2N BUF2 BUF1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.580 as=1.160 pd=0.58 ps=4.58` | twice |
| XSTAGE3N | `XSTAGE3N BUF3 BUF2 VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.610 pd=0.58 ps=9.58` | drives the doubled stage 4 pull-up |
| XSTAGE4P | `XSTAGE4P CLK BUF3 VDD VDD sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=8 ad=8.120 as=10.150 pd=2.32 ps=16.32` | twice, CLK's rising edge into 200 fF |

The dummy loads on RING2 and RING3 (XCOUPLEDUMMY, XBIASDUMMY, XFIRSTPDUMMY and XFIRSTNDUMMY) take the same sizes as the first stage, so the three ring nodes stay equally loaded. No low-threshold device is added.

| Schematic, probe at the fix's own lock point | Drawn cell's schematic | Fix |
|---|---|---|
| ss -40 C, every path | 24.07 ps (band 4, 1.088 V) | 17.46 ps (band 4, 1.0941 V) |
| ss -40 C, cell pin only | 20.48 ps at 179 deg | 17.43 ps at -154 deg |
| ss 125 C, every path | 15.28 ps (band 6, 1.0855 V) | 11.05 ps (band 6, 1.0932 V) |
| ss 125 C, cell pin only | 12.34 ps at 170 deg | 8.93 ps at -176 deg |
| ring1 to CLK, ss -40 C | 346 ps | 194 ps |
| delay change for +20 mV, ss -40 C | -10.2 ps | -6.5 ps |

The delay part of the cell path fell from 20.5 to 15.7 ps at ss -40 C. The larger first stages also load the ring more at high VDD, a frequency path of about 7.6 ps near -90 deg, which lies against the regulator path and so lowers the total. That share moves with the regulator's rejection, so it is not counted on. The ring runs 2.9% slower at band 0 at ss -40 C and 1.9% at tt, which the calibration coverage at ss 125 C for 1.0 GHz must still be checked against on the drawn cell.

Cost: the cell pin drew 725.5 uA at tt, 1.8 V, at band 4 and 1.088 V (1.053 GHz), and 881.1 uA with the fix (1.033 GHz), so about 0.28 mW more, against a loop power of 3.946 mW at tt and a limit of 25 mW. The extra devices take of the order of 100 um2 of transistor width and 96 um2 of MIM, and the bias resistors get 80 um shorter, against a cell of 18,840 um2, but the buffer column of the layout must be redrawn.

Tried and dropped: low-threshold PMOS (l=0.35, same widths) for the stage 2 and stage 4 pull-ups gave -5.8 ps for +20 mV against -6.5 ps, with a longer delay and more current.

## Status

Open. On the re-centred cell of commit b89caa2 the bench gives 32.0 ps at ss, 1.71 V, -40 C (band 1, 1.080 V) and 21.3 ps at 125 C. The fix above and two variants with a long bias resistor were drawn and measured on their extracted netlists (doc/attempts/supply_jitter.md). The cold case met 25 ps with two of them, but their larger first stages slowed the ring so that 1.0 GHz at the same condition kept too little calibration margin, so none is in the cell.
