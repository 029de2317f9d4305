* div6, behavioural
.subckt div6 VDD VSS IN CNT FB HOLD
Ain [IN] [din] div_adc
Ahold [HOLD] [dhold] div_hold_adc
Ahalf dhb din null null dh dhb div_ff
Anor [dq1 dq2] dn1 div_nor
Aq1 dn1 dh null null dq1 dq1b div_ff
* HOLD is taken on CNT's falling edge
Aretime dhold dhb null null dheld dheldb div_ff
Arestart [dq1 dheld] dd2 div_or
Aq2 dd2 dh null null dq2 dq2b div_ff
Aout [dh dq2] [CNT FB] div_dac
.model div_adc adc_bridge(in_low=0.49 in_high=0.51)
.model div_hold_adc adc_bridge(in_low=0.49 in_high=0.51 rise_delay=10p fall_delay=10p)
.model div_ff d_dff(clk_delay=30p rise_delay=10p fall_delay=10p ic=0)
.model div_nor d_nor(rise_delay=10p fall_delay=10p)
.model div_or d_or(rise_delay=10p fall_delay=10p)
.model div_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends div6
