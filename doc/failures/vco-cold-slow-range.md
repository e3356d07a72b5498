# Tuning range too narrow for a cold slow die

The sequencer calibrates each target at the temperature and supply it starts at, and refuses a predicted lock point outside the accepted range (the control window less the guard and the drift, 1.015 to 1.174 V at 1.71 V and 1.105 to 1.314 V at 1.89 V). Every target from 0.7 to 1.0 GHz must land at least 20 mV inside it at tt, ss and ff, at -40 and 125 C, on 1.71 and 1.89 V.

## What failed

On the drawn cell of commit 828e45d (ring pull-down nfet_01v8_lvt at l=0.3, 2.8 um bank units), extracted, at ss, 1.71 V, -40 C, band 0 ran at 0.787 GHz at Vmid and 1.0 GHz needed VCTRL 1.184 V in band 0, 10 mV above the accepted range (CAL_FAIL). At ss, 1.71 V, 125 C the same target sat 26 mV from the top. At the other end, 0.7 GHz at ff, 1.89 V, -40 C sat in band 15 at 1.154 V, 49 mV above the bottom.

## Cause

The ring is slowest on a slow die when cold, and the bank's range was centred on the fast die: band 15 at ff reached 0.7 GHz with 29 mV to spare over the 20 mV, while band 0 at ss cold fell 30 mV short. No shift of the whole range can meet both ends, so the range had to widen. The ring's own capacitance dominates band 0 (at three times the first cut the fixed load is about a fifth of a node, from the note on the extracted ring's speed), so wider devices gain little speed there, while a shorter pull-down cuts its gate capacitance and raises its current together.

## Tried

Scratch runs of band 0 and band 15 at Vmid and at the two Kv taps through the regulator, on the extracted netlist of commit 828e45d with the device sizes edited in it (wiring kept). The predicted VCTRL is the sequencer's rule for that band; the margin is from the nearer end of the accepted range.

| Cell | ss, 1.71 V, -40 C: band 0 at Vmid, 1.0 GHz at | ff, 1.89 V, -40 C: band 15 at Vmid, 0.7 GHz at | ff, 1.89 V, 125 C: band 15 at Vmid, 0.7 GHz at |
|---|---|---|---|
| 828e45d | 0.787 GHz, 1.184 V (-9.8 mV) | 0.786 GHz, 1.154 V (49.0 mV) | |
| pull-down l=0.2 | 0.868 GHz, 1.142 V (31.9 mV) | 0.877 GHz, 1.110 V (5.0 mV) | |
| pull-down l=0.2, 3.0 um units | | 0.811 GHz, 1.142 V (37.4 mV) | 0.833 GHz, 1.100 V (-5.0 mV) |
| pull-down l=0.2, 3.2 um units | 0.864 GHz, 1.144 V (30.3 mV) | | 0.774 GHz, 1.144 V (39.0 mV) |

The shorter pull-down raised band 0 at ss cold by 10.4% and band 15 by 5.9% there, but band 15 at ff by 11.6%, and at ff, 125 C it made the hot ring the fastest at the bottom of the window. With 3.0 um units ff at 125 C still refused 0.7 GHz, so the units went to 3.2 um. Band 0 hardly moves with the unit size (1.861 against 1.865 GHz at ff cold for 3.0 against 2.8 um), because an off plate loads its node only through its own small capacitance to ground.

## Fix

- Ring pull-down nfet_01v8_lvt at l=0.2 (was 0.3), same 3.2 um fingers. Below 0.26 um the kit's generator alternates the gate contacts, so the layout joins the finger ends with a poly strip above the diffusion, as it does for the 0.15 um devices.
- Bank units 3.2 um by 3.2 um (22.9 fF in the generator's estimate, 1.29 times the 2.8 um unit). The column of fifteen units grew from 55.5 to 61.5 um and everything above it moved up by 6 um. The units start 1.4 um right of the plate tracks, as the MIM spacing rules ask.

The shorter pull-down gives up the twice-minimum length that was kept for flicker noise, and its gate area falls by a third, so its input-referred flicker noise power rises by about half. The phase noise and jitter rows were not run again on this cell.

## Figures

From `signoff sim -j 3 signoff/viglo.toml vco_temp --corner tt,ss,ff --at temp=-40,125 --at vdd=1.71,1.89`, extracted cell, regulator schematic:

| Condition | Targets refused | Accept margin (mV) | Headroom (mV) |
|---|---|---|---|
| tt, -40 C, 1.71 V | 0 | 66.6 | 143.0 |
| tt, -40 C, 1.89 V | 0 | 95.9 | 155.7 |
| tt, 125 C, 1.71 V | 0 | 60.9 | 111.6 |
| tt, 125 C, 1.89 V | 0 | 82.0 | 119.9 |
| ss, -40 C, 1.71 V | 0 | 26.8 | 133.6 |
| ss, -40 C, 1.89 V | 0 | 90.4 | 146.4 |
| ss, 125 C, 1.71 V | 0 | 56.0 | 101.1 |
| ss, 125 C, 1.89 V | 0 | 83.4 | 109.4 |
| ff, -40 C, 1.71 V | 0 | 70.7 | 150.9 |
| ff, -40 C, 1.89 V | 0 | 76.9 | 166.2 |
| ff, 125 C, 1.71 V | 0 | 73.0 | 121.2 |
| ff, 125 C, 1.89 V | 0 | 45.9 | 132.6 |

At ss, 1.71 V, -40 C, 1.0 GHz now lands in band 0 at 1.147 V. The least headroom, 101.1 mV at ss, 1.71 V, 125 C (111.8 mV before), is the bottom of the accepted range in band 1: the hotter, shorter pull-down moves it 58.9 mV down. That row holds by 1.1 mV, so a change that makes the ring faster when hot at low VCTRL will break it.

The regulator's error at heavy load still takes about 24 mV off VREG at the top of the accepted range at ss cold and at the bottom at ff, 125 C. A regulator with less error there speeds band 0 at ss cold and band 15 at ff hot alike, so both ends have to be measured again with it.

From `signoff sim -j 3 --samples 0 signoff/viglo.toml vco --corner tt,ss,ff` on the same cell:

| Corner | f_low (GHz) | f_high (GHz) | Overlap | Kv/f0 at 0.7 / 0.9 / 1.0 GHz (per volt) | Ring current at the top |
|---|---|---|---|---|---|
| tt | 0.237 | 2.044 | 172.8% | 2.17 / 2.16 / 2.14 | 1.51 mA |
| ss | 0.175 | 1.539 | 154.8% | 2.27 / 2.15 / 2.15 | 1.14 mA |
| ff | 0.358 | 2.731 | 168.3% | 2.18 / 2.04 / 2.05 | 2.06 mA |

Over ten mismatch samples at tt (`signoff sim -j 3 --samples 10 signoff/viglo.toml vco --corner tt`) the least overlap is 171.1%.

The ring bench of the drawn block alone (`signoff run signoff/vco.toml`) gives 1.669 GHz at ss, 2.242 GHz at tt and 3.027 GHz at ff for band 0 with VREG at the window's top. Band 0 at ff is 15% faster than before, so the divider was run again at ff (`signoff sim -j 1 signoff/viglo.toml div --corner ff`): the fastest ring ran at 2.731 GHz at -40 C and 2.397 GHz at 125 C, and the divider counted every ratio at 3.551 and 3.116 GHz with no miscount.

At the crossings (`signoff sim benches/crossings.toml vco_temp --corner C --at temp=T --at vdd=V`), ss_cold (ss, -40 C, 1.71 V, passives high) is the ss row above, with 26.8 mV of margin, and ff_passives_high (ff, -40 C, 1.89 V, passives high) places every target with 90.1 mV of margin and 162.2 mV of headroom.

## Open

The margin at ss, 1.71 V, -40 C (26.8 mV) leaves little for more load on the ring nodes. In a scratch run on the edited netlist, first buffer stages and dummies three times wider with coupling capacitors three times larger slowed band 0 there by 3.0% (0.864 to 0.839 GHz at Vmid) and moved 1.0 GHz from 1.144 to 1.154 V, 10.6 mV closer to the top; on the drawn cell that would leave about 16 mV. Such a buffer needs more drive in the ring at ss cold first. The next lever is the standard third of the pull-up, which is weak at ss, -40 C. It was kept for the drift at the top of the accepted range at ff, 1.89 V, 125 C, which is now +12 mV with 132.6 mV of headroom, so part of it could move to low-threshold devices. That was not run.
