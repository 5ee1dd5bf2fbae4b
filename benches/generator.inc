* Duty-cycle generator in Icarus, reset from the bench, phases to the IP through 1 kOhm
* The deck defines the model generator with its codes and the node rst_n_a.
arst [rst_n_a] [rst_n] reset_in
.model reset_in adc_bridge(in_low={0.3*dvdd} in_high={0.7*dvdd})
agen [rst_n] [phi_n_d phib_d] generator
aphases [phi_n_d phib_d] [phi_n_src phib_src] phase_out
.model phase_out dac_bridge(out_low=0 out_high={dvdd} out_undef=0 t_rise=100p t_fall=100p)
rphi_n phi_n_src phi_n 1k
rphib phib_src phib 1k
