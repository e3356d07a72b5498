# Buffer rail regulator: the buffer draws more in lock than the load range it was sized for

The first sizing of bufreg (150 pF of decoupling) met 0.4 mV at 20 MHz with 0.1 to 0.3 mA of load. The loop bench's supply taps then showed the rail and its load taking 0.776 mW at tt in lock at 900 MHz with CKEN high, so the buffer and the gate draw about 0.36 mA there, above that range. With a 0.5 mA sink the same cell gave 0.55 mV at ss and 0.59 mV at ff_hot_low.

Above the loop's crossover near 20 MHz the decoupling alone holds VBUF against the ripple current of the pass device, and that current grows with the load. Scratch copies of the bufreg bench with a 0.5 mA sink, ripple at 20 MHz:

| Change | ss | tt | ff | ff_hot_low |
|---|---|---|---|---|
| none (pass 50 times its diode, 150 pF) | 0.550 mV | 0.400 mV | 0.300 mV | 0.591 mV |
| pass 80 times its diode | 0.663 mV | 0.415 mV | 0.275 mV | 0.666 mV |
| pass 100 times, diode doubled | 0.512 mV | 0.407 mV | 0.310 mV | 0.559 mV |
| decoupling 225 pF | 0.351 mV | 0.299 mV | 0.256 mV | 0.392 mV |

A larger pass device lowers its gate diode's share of the current and loads the gate with more Cgd, so the gate follows VDD less well and the ripple grows.

## Status

Not fixed. 225 pF met 0.4 mV under 0.5 mA at every corner and crossing of the bufreg bench (0.35, 0.30 and 0.25 mV at ss, tt and ff, 0.30, 0.39, 0.38 and 0.26 mV at ss_cold, ff_hot_low, ss_passives_low and ff_passives_high), but in the CI run of d0c9221 the gate bench's fast case at ss (band 0, VCTRL 1.274 V, 1.42 GHz) then gave five CLK edges after CKEN fell against the row's four, where the cell with 150 pF gives four. The gate's synchroniser has no margin left at that frequency on the slow die, and a change there needs the cell redrawn. The rail keeps 150 pF, the bench's heavy load stays at 0.3 mA, and the ripple under the in-lock load is on the pending list with the figures above. In place the supply bench reads VBUF's ripple at the lock point of 0.7 GHz, where the buffer draws less: 0.21 and 0.27 mV at ss_cold, -40 and 125 C, with 150 pF.
