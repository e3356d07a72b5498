# vmon: high limit comparator never tripped

The first window monitor used the same comparator for both limits: an NMOS pair of 4 um by 1 um with a PMOS mirror load of 2 um length. In the vmon bench at tt, WLO set and cleared near 0.50 VDD but WHI stayed low up to 0.81 VDD. An operating point at VCTRL = 1.45 V showed the mirror node at 0.69 V. The long PMOS load needs about 1.1 V of gate drive at 1.3 uA (pfet_01v8 at 2 um has a threshold near 1 V), so the pair's drains sat below its common source at 0.78 VDD and the pair had no current to steer.

The loads are now 0.5 um long (about 0.95 V at tt, 1.1 V at ss -40 C), and the high comparator's pair is narrow and long (0.5 um by 4 um). Its larger gate voltage moves the common source down and leaves the pair about 0.2 V of drain headroom at 0.78 VDD. The low comparator keeps the wide pair, which its 0.50 VDD input needs at ss -40 C.

The hysteresis current was first an eighth of the load, which gave 16 mV on WLO. With 1/64 (high) and 1/32 (low) of the load it is 3 to 9 mV at tt, ss and ff.

Runs: `signoff sim signoff/viglo.toml vmon --corner tt` before and after, an operating point of the monitor alone at tt, and the same bench at ss and ff for the final figures.
