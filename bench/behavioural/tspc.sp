* tspc, behavioural
.subckt tspc VDDQ VSS CKV CK2
Ain [CKV] [dclk] tspc_adc
Aff dqb dclk null null dq dqb tspc_ff
Aout [dq] [CK2] tspc_dac
.model tspc_adc adc_bridge(in_low=0.49 in_high=0.51)
.model tspc_ff d_dff(clk_delay=30p rise_delay=10p fall_delay=10p ic=0)
.model tspc_dac dac_bridge(out_low=0 out_high=1.0 t_rise=20p t_fall=20p)
.ends tspc
