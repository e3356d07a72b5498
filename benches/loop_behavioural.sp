VIGLO closed loop on behavioural blocks, integer mode at 900 MHz

.param kv=1e9 fvco0=900e6 vlock=1.05 icp=20u ndiv=9
.param rf=4.6k c1=96p c2=5.4p

* REFERENCE
vref refa 0 pulse(0 1.8 2n 50p 50p 4.95n 10n)
aref [refa] [ref] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* OSCILLATOR: frequency from VREG, which follows VCTRL through a 50 MHz pole
rreg vctrl vregf 1k
creg vregf 0 3.18p
avco vregf clk vco
.model vco square(cntl_array=[0.5 1.5] freq_array=[{fvco0+kv*(0.5-vlock)} {fvco0+kv*(1.5-vlock)}]
+ out_low=0 out_high=1.8 duty_cycle=0.5 rise_time=20p fall_time=20p)
aclk [clk] [clkd] adc
adiv clkd fb div
.model div d_fdiv(div_factor={ndiv} high_cycles=4 rise_delay=10p fall_delay=10p)

* DETECTOR: two resettable flip-flops and a delayed AND
aup one ref zero rst up upb dff
adn one fb zero rst dn dnb dff
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
aand [up dn] rst and
.model and d_and(rise_delay=150p fall_delay=10p)
aone one d_one1
.model d_one1 d_pullup(load=0)
anull zero d_zero1
.model d_zero1 d_pulldown(load=0)

* PUMP AND FILTER
adac [up dn fb] [upa dna fba] dac
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
gpump 0 vctrl cur='icp*(v(upa)-v(dna))/1.8'
rlf vctrl n1 {rf}
cl1 n1 0 {c1}
cl2 vctrl 0 {c2}

.ic v(vctrl)={vlock+0.05} v(n1)={vlock+0.05} v(vregf)={vlock+0.05}
.options method=trap
.tran 20p 6u uic
.control
set num_threads=1
run
wrdata loop_behavioural.txt v(refa) v(fba) v(clk) v(vctrl)
.endc
.end
