* Oscillator and dividers of the loop's settling run, behavioural, with digital nets between
* them, so that only CLKOUT, CNT and FB carry analog edges
.subckt vco VDD VDDQ VSS LP LN VCTRL B0 B1 B2 B3 IVCO CKV
Rterm IVCO VDD 10k
Rlp LP VSS 1k
Rln LN VSS 1k
* the varactors' capacitance and the tank frequency in GHz, which the loop bench sets from the model
Cvar VCTRL VSS 0.6p
Bcontrol control VSS V = 2.4
Aosc control CKV chain_osc
* d_osc takes no expressions in its tables, so the control is in GHz
.model chain_osc d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.ends vco

.subckt tspc VDDQ VSS CKV CK2
Aff ck2b CKV null null CK2 ck2b chain_tspc
.model chain_tspc d_dff(clk_delay=30p rise_delay=10p fall_delay=10p ic=0)
.ends tspc

.subckt splitter VDDQ VSS CK2 CLKN CLKP
Abuf CK2 CLKN chain_buf
Ainv CK2 CLKP chain_inv
.model chain_buf d_buffer(rise_delay=10p fall_delay=10p)
.model chain_inv d_inverter(rise_delay=10p fall_delay=10p)
.ends splitter

.subckt divsym VDDQ VSS CLKN CLKP Q QB
Aff QB CLKN null null Q QB chain_sym
.model chain_sym d_dff(clk_delay=30p rise_delay=10p fall_delay=10p ic=0)
.ends divsym

.subckt outbuf VDD VDDQ VSS IN OUT
Aout [IN] [OUT] chain_out
.model chain_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends outbuf

.subckt div6 VDD VSS IN CNT FB HOLD
Ahold [HOLD] [dhold] chain_hold
Ahalf dhb IN null null dh dhb chain_ff
Anor [dq1 dq2] dn1 chain_nor
Aq1 dn1 dh null null dq1 dq1b chain_ff
* HOLD is taken on CNT's falling edge
Aretime dhold dhb null null dheld dheldb chain_ff
Arestart [dq1 dheld] dd2 chain_or
Aq2 dd2 dh null null dq2 dq2b chain_ff
Aout [dh dq2] [CNT FB] chain_dac
.model chain_hold adc_bridge(in_low=0.49 in_high=0.51 rise_delay=10p fall_delay=10p)
.model chain_ff d_dff(clk_delay=30p rise_delay=10p fall_delay=10p ic=0)
.model chain_nor d_nor(rise_delay=10p fall_delay=10p)
.model chain_or d_or(rise_delay=10p fall_delay=10p)
.model chain_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends div6
