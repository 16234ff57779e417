* behavioural detector and pump, for closing the loop before the transistor blocks
.subckt bpfd ref div up dn vdd vss
Aref [ref div] [refd divd] adc_in
Aff1 vone refd NULL reset up_d NULL dff_model
Aff2 vone divd NULL reset dn_d NULL dff_model
Aand [up_d dn_d] reset_n and_model
Adel reset_n reset buf_model
Aout [up_d dn_d] [up dn] dac_out
Avone [vdd] [vone] adc_in1
.model adc_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model adc_in1 adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model dff_model d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 rise_delay=5e-12 fall_delay=5e-12)
.model and_model d_and(rise_delay=5e-12 fall_delay=5e-12)
.model buf_model d_buffer(rise_delay=40e-12 fall_delay=40e-12)
.model dac_out dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends bpfd

.subckt bpump up dn out vdd vss icp=35u
Bsrc vss out I = {icp} * 0.5 * (1 + tanh(40 * (V(up, vss) - 0.35))) - {icp} * 0.5 * (1 + tanh(40 * (V(dn, vss) - 0.35)))
.ends bpump
