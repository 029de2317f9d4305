* splitter, behavioural
.subckt splitter VDDQ VSS CK2 CLKN CLKP
Ain [CK2] [dck] split_adc
Ainv dck dckb split_inv
Aout [dck dckb] [CLKN CLKP] split_dac
.model split_adc adc_bridge(in_low=0.49 in_high=0.51)
.model split_inv d_inverter(rise_delay=10p fall_delay=10p)
.model split_dac dac_bridge(out_low=0 out_high=1.0 t_rise=20p t_fall=20p)
.ends splitter
