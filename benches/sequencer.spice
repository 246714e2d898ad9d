* The sequencer in Icarus, with its bridges. It reads clk_seq, rst, hi and lo, and drives the
* en_ nodes, the code0 to code9 readings and valid (0 and 1 V). logic_delay stands for the
* flip-flops' clock-to-output and is split in two. d_cosim holds its outputs back by a delay of
* its own, which must stay ahead of any rejected analog step (1 ps gave time-reversal errors), so
* it takes 1 ns and the delay buffer on clk_seq the rest. Left unset, that 1 ns came on top.
abridge_in [clk_seq rst hi lo] [d_clk_seq d_rst d_hi d_lo] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
adelay d_clk_seq d_clk_late sequencer_delay
.model sequencer_delay d_buffer rise_delay={logic_delay-1n} fall_delay={logic_delay-1n}
aseq [d_clk_late d_rst d_hi d_lo]
+ [d_svcm4 d_svcm3 d_svcm2 d_svcm1 d_ssum4 d_ssum3 d_ssum2 d_ssum1
+  d_dout4 d_dout3 d_dout2 d_dout1 d_dhi4 d_dhi3 d_dhi2 d_dhi1
+  d_dcm4 d_dcm3 d_dcm2 d_dcm1 d_dlo4 d_dlo3 d_dlo2 d_dlo1
+  d_din2 d_din1 d_rout d_rsum d_strobe
+  d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] sequencer
.model sequencer d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/rtl/areflip_sequencer.vvp"]
abridge_out
+ [d_svcm1 d_svcm2 d_svcm3 d_svcm4 d_ssum1 d_ssum2 d_ssum3 d_ssum4
+  d_dout1 d_dout2 d_dout3 d_dout4 d_dhi1 d_dhi2 d_dhi3 d_dhi4
+  d_dcm1 d_dcm2 d_dcm3 d_dcm4 d_dlo1 d_dlo2 d_dlo3 d_dlo4
+  d_din1 d_din2 d_rout d_rsum d_strobe]
+ [en_svcm1 en_svcm2 en_svcm3 en_svcm4 en_ssum1 en_ssum2 en_ssum3 en_ssum4
+  en_dout1 en_dout2 en_dout3 en_dout4 en_dhi1 en_dhi2 en_dhi3 en_dhi4
+  en_dcm1 en_dcm2 en_dcm3 en_dcm4 en_dlo1 en_dlo2 en_dlo3 en_dlo4
+  en_din1 en_din2 en_rout en_rsum en_strobe] to_enable
.model to_enable dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n input_load=2f
abridge_code [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9 d_valid]
+ [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid] to_reading
.model to_reading dac_bridge out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n
rvalid valid 0 1meg
