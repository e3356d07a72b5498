# Regulator bench: dropout read with VCTRL at the supply

The first dropout measure set VCTRL to VDD with a 3 mA load and read VDD - VREG. It gave 787, 711 and 871 mV at tt, ss and ff. With VCTRL at VDD the NMOS pair's tail rises to about 1 V, and the OTA output cannot pull the pass gate below the tail, so the pass device is never driven hard. The figure described the bench, not the regulator's headroom.

The bench now sweeps VCTRL to VDD and reads VDD - VREG where the follower's slope has fallen to one half. That is 189 mV at ss with 1 kohm and 328 mV with 430 ohm, 3.2 mA at that point (`signoff sim signoff/viglo.toml reg --corner ss`, figures `dropout_mv` and `dropout_heavy_mv`). The same limit holds in use: the lowest gate voltage is about VCTRL less one NMOS gate-source voltage.
