.subckt ctrl vdd vss clk en bgood sel0 sel1 hold s0 s1
ain [clk en bgood sel0 sel1] [dclk den dbgood dsel0 dsel1] ctrl_in
acore [dclk den dbgood dsel0 dsel1] [dhold ds0 ds1] ctrl_logic
aout [dhold ds0 ds1] [hold_i s0_i s1_i] ctrl_out

* kit buffers drive the pfd and the bias
xhold hold_i vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xs0 s0_i vss vss vdd vdd s0 sky130_fd_sc_hd__buf_2
xs1 s1_i vss vss vdd vdd s1 sky130_fd_sc_hd__buf_2

* one threshold, because an unknown state between two reads as a clock edge in verilog
.model ctrl_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model ctrl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"])
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
.ends ctrl
