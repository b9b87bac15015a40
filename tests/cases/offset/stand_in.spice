* ----------------------------------------------------------------------------
* stand_in.spice   behavioural comparator with a set offset
* ----------------------------------------------------------------------------
* Test input of the offset bench's arithmetic. Ideal switches and holding
* capacitors, and a flip-flop that takes HP - HN against the offset at each
* rising CLK. The offset is off0 above a held level of 1.3 V (the k = 0
* common mode at 1.8 V) and off7 below it.

.subckt strongarm INP INN SAMPLE CLK OUT OUTB VDD VSS off0=0 off7=0
ssp  INP HP SAMPLE VSS swmod
ssn  INN HN SAMPLE VSS swmod
chp  HP  VSS 100f
chn  HN  VSS 100f
bdec DEC VSS v = v(HP) - v(HN) > (v(HP) > 1.3 ? off0 : off7) ? 1.8 : 0
aadc [DEC CLK] [DECD CLKD] adc
aff  DECD CLKD NULL NULL OUTD OUTBD flop
adac [OUTD OUTBD] [OUT OUTB] dac
.model swmod sw vt=0.9 vh=0.01 ron=100 roff=1e12
.model adc   adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model flop  d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12)
.model dac   dac_bridge(out_low=0 out_high=1.8 t_rise=20e-12 t_fall=20e-12)
.ends
