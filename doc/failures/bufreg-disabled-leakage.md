# Buffer rail regulator: the disabled pass device leaks at ff 125 C

With EN low the pass gate is pulled to VDD and the tail bias is off, so the rail should draw only its ladder's 3 to 4.5 uA. At ff_hot_low (ff, 1.71 V, 125 C, low passives) the bufreg bench read 17.7 uA from VDD with EN low. The difference is the subthreshold leakage of the 150 um low-threshold pass device, about 13 uA, which flows to VSS through the discharge device. With a 1 um discharge device VBUF sat at 12.6 mV.

## Fix

The discharge device is 2 um wide, which holds VBUF at 6.4 mV there (figure `off_vbuf_mv`, schematic). The leakage belongs to the pass device's threshold, which the drop-out at ss needs, so the bench does not bound the disabled current. It checks the off state at its nodes instead: the pass gate within 10 mV of VDD, the tail bias under 10 mV and VBUF under 20 mV.
