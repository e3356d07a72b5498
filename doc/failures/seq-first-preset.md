# seq: first band count before the first preset had settled

The sequencer waited 512 REF cycles after REGEN rose and then opened its first band count at Vmid. At power-up the loop filter is discharged, and the preset charges it from 0 V through the ladder, the switch and the filter resistor. The vmon bench gives 3.9 to 7.1 us from a discharged filter to 1 mV of Vmid over the corners and crossings (schematic), against the 5.12 us of 512 cycles. Later tap changes move VCTRL by 0.1 V only and settle within 4.64 us.

The logic bench did not see it, because its model filter started each case where the last one had left it and only Kv counts were held to 2 mV. With each cold start discharging the model filter and every count held to 2 mV, the 512-cycle start gave 5.7 to 6.0 mV at the first band count in four cases.

REG_UP now lasts 1024 REF cycles (10.24 us), which the first preset needs from 0 V with margin. Every later preset change keeps its 512 cycles. The start-up sequence grows by 5.12 us, which the lock time does not include.

Runs: `signoff sim signoff/viglo.toml logic` with the 512-cycle and the 1024-cycle REG_UP (4 failures, then none).
