* pfd, behavioural
.subckt pfd VDD VSS EN REF FB UP UPB DN DNB LDET
Ain [REF FB EN] [dref dfb den] pfd_adc
Aone one pfd_high
Aup one dref null drst dup dupb pfd_ff
Adn one dfb null drst ddn ddnb pfd_ff
Aand [dup ddn] dboth pfd_and
Adelay dboth dlate pfd_delay
Aoff den doff pfd_not
Aclear [dlate doff] drst pfd_or
Aout [dup dupb ddn ddnb dref dfb] [UP UPB DN DNB refck fbck] pfd_dac
Vldet LDET VSS 0
.model pfd_adc adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01})
.model pfd_high d_pullup
.model pfd_ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p ic=0)
.model pfd_and d_and(rise_delay=10p fall_delay=10p)
.model pfd_delay d_buffer(rise_delay=150p fall_delay=20p)
.model pfd_not d_inverter(rise_delay=10p fall_delay=10p)
.model pfd_or d_or(rise_delay=10p fall_delay=10p)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends pfd
