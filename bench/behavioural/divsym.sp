* divsym, behavioural
.subckt divsym VDDQ VSS CLKN CLKP Q QB
Ain [CLKN] [dclk] sym_adc
Aff dqb dclk null null dq dqb sym_ff
Aout [dq dqb] [Q QB] sym_dac
.model sym_adc adc_bridge(in_low=0.49 in_high=0.51)
.model sym_ff d_dff(clk_delay=30p rise_delay=10p fall_delay=10p ic=0)
.model sym_dac dac_bridge(out_low=0 out_high=1.0 t_rise=20p t_fall=20p)
.ends divsym
