* vco, behavioural: gain and centre are the bench's to set
.param vco_centre_ghz=2.4 vco_gain_mhz_v=150 vco_cvctrl_pf=0.6
.subckt vco VDD VDDQ VSS LP LN VCTRL B0 B1 B2 B3 IVCO CKV
Rterm IVCO VDD 10k
Rlp LP VSS 1k
Rln LN VSS 1k
Cvar VCTRL VSS {vco_cvctrl_pf*1e-12}
Bcontrol control VSS V = vco_centre_ghz + vco_gain_mhz_v*1e-3*(v(VCTRL)-0.6)
Aosc control dckv vco_osc
Aout [dckv] [CKV] vco_dac
* d_osc takes no expressions in its tables, so the control is in GHz
.model vco_osc d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model vco_dac dac_bridge(out_low=0 out_high=1.0 t_rise=20p t_fall=20p)
.ends vco
