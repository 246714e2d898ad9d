Phasegen switch window, enable capture, strobe, CMFB phases and clk_seq

.include build/xschem/tgate.spice

.param enable_delay=3n

* A tighter truncation-error tolerance puts enough time points on every internal edge to read crossings to about 10 ps.
.option trtol=1

* supplies and clock
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vclk clk_source 0 pulse(0 {vdd} 20n 0.2n 0.2n 49.8n 100n)
rclk clk_source clk 50

* enable patterns, changing in the middle of each period
* They hold still for the first four periods, which the post script skips.
vpattern_svcm1 pattern_svcm1 0 pwl(0 0 770n 0 770.2n {vdd} 870n {vdd} 870.2n 0)
ren_svcm1 en_svcm1_source en_svcm1 1k
vpattern_svcm2 pattern_svcm2 0 pwl(0 0 570n 0 570.2n {vdd} 670n {vdd} 670.2n 0 770n 0 770.2n {vdd})
ren_svcm2 en_svcm2_source en_svcm2 1k
vpattern_svcm3 pattern_svcm3 0 pwl(0 0 470n 0 470.2n {vdd} 570n {vdd} 570.2n 0 770n 0 770.2n {vdd})
ren_svcm3 en_svcm3_source en_svcm3 1k
vpattern_svcm4 pattern_svcm4 0 pwl(0 0 470n 0 470.2n {vdd} 670n {vdd} 670.2n 0 770n 0 770.2n {vdd} 870n {vdd} 870.2n 0)
ren_svcm4 en_svcm4_source en_svcm4 1k
vpattern_ssum1 pattern_ssum1 0 pwl(0 {vdd} 470n {vdd} 470.2n 0 770n 0 770.2n {vdd})
ren_ssum1 en_ssum1_source en_ssum1 1k
vpattern_ssum2 pattern_ssum2 0 pwl(0 {vdd} 470n {vdd} 470.2n 0 570n 0 570.2n {vdd} 670n {vdd} 670.2n 0 770n 0 770.2n {vdd} 870n {vdd} 870.2n 0)
ren_ssum2 en_ssum2_source en_ssum2 1k
vpattern_ssum3 pattern_ssum3 0 pwl(0 {vdd} 570n {vdd} 570.2n 0 770n 0 770.2n {vdd} 870n {vdd} 870.2n 0)
ren_ssum3 en_ssum3_source en_ssum3 1k
vpattern_ssum4 pattern_ssum4 0 pwl(0 {vdd} 670n {vdd} 670.2n 0 770n 0 770.2n {vdd} 870n {vdd} 870.2n 0)
ren_ssum4 en_ssum4_source en_ssum4 1k
vpattern_dout1 pattern_dout1 0 pwl(0 0 570n 0 570.2n {vdd} 670n {vdd} 670.2n 0)
ren_dout1 en_dout1_source en_dout1 1k
vpattern_dout2 pattern_dout2 0 pwl(0 0 470n 0 470.2n {vdd} 570n {vdd} 570.2n 0)
ren_dout2 en_dout2_source en_dout2 1k
vpattern_dout3 pattern_dout3 0 pwl(0 0 470n 0 470.2n {vdd} 570n {vdd} 570.2n 0 670n 0 670.2n {vdd})
ren_dout3 en_dout3_source en_dout3 1k
vpattern_dout4 pattern_dout4 0 pwl(0 0 470n 0 470.2n {vdd} 870n {vdd} 870.2n 0)
ren_dout4 en_dout4_source en_dout4 1k
vpattern_dhi1 pattern_dhi1 0 pwl(0 {vdd} 470n {vdd} 470.2n 0 670n 0 670.2n {vdd})
ren_dhi1 en_dhi1_source en_dhi1 1k
vpattern_dhi2 pattern_dhi2 0 pwl(0 {vdd} 470n {vdd} 470.2n 0 570n 0 570.2n {vdd} 870n {vdd} 870.2n 0)
ren_dhi2 en_dhi2_source en_dhi2 1k
vpattern_dhi3 pattern_dhi3 0 pwl(0 {vdd} 570n {vdd} 570.2n 0 670n 0 670.2n {vdd} 870n {vdd} 870.2n 0)
ren_dhi3 en_dhi3_source en_dhi3 1k
vpattern_dhi4 pattern_dhi4 0 pwl(0 0 670n 0 670.2n {vdd} 770n {vdd} 770.2n 0)
ren_dhi4 en_dhi4_source en_dhi4 1k
vpattern_dcm1 pattern_dcm1 0 pwl(0 0 570n 0 570.2n {vdd} 770n {vdd} 770.2n 0)
ren_dcm1 en_dcm1_source en_dcm1 1k
vpattern_dcm2 pattern_dcm2 0 pwl(0 0 470n 0 470.2n {vdd} 570n {vdd} 570.2n 0 670n 0 670.2n {vdd} 770n {vdd} 770.2n 0)
ren_dcm2 en_dcm2_source en_dcm2 1k
vpattern_dcm3 pattern_dcm3 0 pwl(0 0 470n 0 470.2n {vdd} 670n {vdd} 670.2n 0 770n 0 770.2n {vdd})
ren_dcm3 en_dcm3_source en_dcm3 1k
vpattern_dcm4 pattern_dcm4 0 pwl(0 {vdd} 470n {vdd} 470.2n 0 670n 0 670.2n {vdd} 770n {vdd} 770.2n 0)
ren_dcm4 en_dcm4_source en_dcm4 1k
vpattern_dlo1 pattern_dlo1 0 pwl(0 {vdd} 470n {vdd} 470.2n 0 570n 0 570.2n {vdd} 670n {vdd} 670.2n 0 770n 0 770.2n {vdd})
ren_dlo1 en_dlo1_source en_dlo1 1k
vpattern_dlo2 pattern_dlo2 0 pwl(0 {vdd} 570n {vdd} 570.2n 0 770n 0 770.2n {vdd})
ren_dlo2 en_dlo2_source en_dlo2 1k
vpattern_dlo3 pattern_dlo3 0 pwl(0 {vdd} 670n {vdd} 670.2n 0 770n 0 770.2n {vdd})
ren_dlo3 en_dlo3_source en_dlo3 1k
vpattern_dlo4 pattern_dlo4 0 pwl(0 0 570n 0 570.2n {vdd} 670n {vdd} 670.2n 0 870n 0 870.2n {vdd})
ren_dlo4 en_dlo4_source en_dlo4 1k
vpattern_din1 pattern_din1 0 pwl(0 0 470n 0 470.2n {vdd} 570n {vdd} 570.2n 0 870n 0 870.2n {vdd})
ren_din1 en_din1_source en_din1 1k
vpattern_din2 pattern_din2 0 pwl(0 0 470n 0 470.2n {vdd} 670n {vdd} 670.2n 0)
ren_din2 en_din2_source en_din2 1k
vpattern_rout pattern_rout 0 pwl(0 {vdd} 470n {vdd} 470.2n 0 870n 0 870.2n {vdd})
ren_rout en_rout_source en_rout 1k
vpattern_rsum pattern_rsum 0 pwl(0 {vdd} 470n {vdd} 470.2n 0 570n 0 570.2n {vdd} 670n {vdd} 670.2n 0)
ren_rsum en_rsum_source en_rsum 1k
vpattern_strobe pattern_strobe 0 pwl(0 {vdd} 470n {vdd} 470.2n 0 570n 0 570.2n {vdd})
ren_strobe en_strobe_source en_strobe 1k

* The sequencer's flip-flops: each enable is launched by clk_seq, enable_delay after its rising edge.
abridge_clock [clk_seq] [d_clk_seq] to_logic
adelay d_clk_seq d_launch launch_delay
.model launch_delay d_buffer rise_delay={enable_delay} fall_delay={enable_delay}
abridge_pattern [pattern_svcm1 pattern_svcm2 pattern_svcm3 pattern_svcm4 pattern_ssum1 pattern_ssum2 pattern_ssum3 pattern_ssum4 pattern_dout1 pattern_dout2 pattern_dout3 pattern_dout4 pattern_dhi1 pattern_dhi2 pattern_dhi3 pattern_dhi4 pattern_dcm1 pattern_dcm2 pattern_dcm3 pattern_dcm4 pattern_dlo1 pattern_dlo2 pattern_dlo3 pattern_dlo4 pattern_din1 pattern_din2 pattern_rout pattern_rsum pattern_strobe]
+ [d_pattern_svcm1 d_pattern_svcm2 d_pattern_svcm3 d_pattern_svcm4 d_pattern_ssum1 d_pattern_ssum2 d_pattern_ssum3 d_pattern_ssum4 d_pattern_dout1 d_pattern_dout2 d_pattern_dout3 d_pattern_dout4 d_pattern_dhi1 d_pattern_dhi2 d_pattern_dhi3 d_pattern_dhi4 d_pattern_dcm1 d_pattern_dcm2 d_pattern_dcm3 d_pattern_dcm4 d_pattern_dlo1 d_pattern_dlo2 d_pattern_dlo3 d_pattern_dlo4 d_pattern_din1 d_pattern_din2 d_pattern_rout d_pattern_rsum d_pattern_strobe] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aflop_svcm1 d_pattern_svcm1 d_launch null null d_en_svcm1 null flop
aflop_svcm2 d_pattern_svcm2 d_launch null null d_en_svcm2 null flop
aflop_svcm3 d_pattern_svcm3 d_launch null null d_en_svcm3 null flop
aflop_svcm4 d_pattern_svcm4 d_launch null null d_en_svcm4 null flop
aflop_ssum1 d_pattern_ssum1 d_launch null null d_en_ssum1 null flop
aflop_ssum2 d_pattern_ssum2 d_launch null null d_en_ssum2 null flop
aflop_ssum3 d_pattern_ssum3 d_launch null null d_en_ssum3 null flop
aflop_ssum4 d_pattern_ssum4 d_launch null null d_en_ssum4 null flop
aflop_dout1 d_pattern_dout1 d_launch null null d_en_dout1 null flop
aflop_dout2 d_pattern_dout2 d_launch null null d_en_dout2 null flop
aflop_dout3 d_pattern_dout3 d_launch null null d_en_dout3 null flop
aflop_dout4 d_pattern_dout4 d_launch null null d_en_dout4 null flop
aflop_dhi1 d_pattern_dhi1 d_launch null null d_en_dhi1 null flop
aflop_dhi2 d_pattern_dhi2 d_launch null null d_en_dhi2 null flop
aflop_dhi3 d_pattern_dhi3 d_launch null null d_en_dhi3 null flop
aflop_dhi4 d_pattern_dhi4 d_launch null null d_en_dhi4 null flop
aflop_dcm1 d_pattern_dcm1 d_launch null null d_en_dcm1 null flop
aflop_dcm2 d_pattern_dcm2 d_launch null null d_en_dcm2 null flop
aflop_dcm3 d_pattern_dcm3 d_launch null null d_en_dcm3 null flop
aflop_dcm4 d_pattern_dcm4 d_launch null null d_en_dcm4 null flop
aflop_dlo1 d_pattern_dlo1 d_launch null null d_en_dlo1 null flop
aflop_dlo2 d_pattern_dlo2 d_launch null null d_en_dlo2 null flop
aflop_dlo3 d_pattern_dlo3 d_launch null null d_en_dlo3 null flop
aflop_dlo4 d_pattern_dlo4 d_launch null null d_en_dlo4 null flop
aflop_din1 d_pattern_din1 d_launch null null d_en_din1 null flop
aflop_din2 d_pattern_din2 d_launch null null d_en_din2 null flop
aflop_rout d_pattern_rout d_launch null null d_en_rout null flop
aflop_rsum d_pattern_rsum d_launch null null d_en_rsum null flop
aflop_strobe d_pattern_strobe d_launch null null d_en_strobe null flop
.model flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
abridge_enable [d_en_svcm1 d_en_svcm2 d_en_svcm3 d_en_svcm4 d_en_ssum1 d_en_ssum2 d_en_ssum3 d_en_ssum4 d_en_dout1 d_en_dout2 d_en_dout3 d_en_dout4 d_en_dhi1 d_en_dhi2 d_en_dhi3 d_en_dhi4 d_en_dcm1 d_en_dcm2 d_en_dcm3 d_en_dcm4 d_en_dlo1 d_en_dlo2 d_en_dlo3 d_en_dlo4 d_en_din1 d_en_din2 d_en_rout d_en_rsum d_en_strobe]
+ [en_svcm1_source en_svcm2_source en_svcm3_source en_svcm4_source en_ssum1_source en_ssum2_source en_ssum3_source en_ssum4_source en_dout1_source en_dout2_source en_dout3_source en_dout4_source en_dhi1_source en_dhi2_source en_dhi3_source en_dhi4_source en_dcm1_source en_dcm2_source en_dcm3_source en_dcm4_source en_dlo1_source en_dlo2_source en_dlo3_source en_dlo4_source en_din1_source en_din2_source en_rout_source en_rsum_source en_strobe_source] to_enable
.model to_enable dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n input_load=2f

* device under test
xdut clk en_svcm1 en_svcm2 en_svcm3 en_svcm4 en_ssum1 en_ssum2 en_ssum3 en_ssum4 en_dout1 en_dout2
+ en_dout3 en_dout4 en_dhi1 en_dhi2 en_dhi3 en_dhi4 en_dcm1 en_dcm2 en_dcm3 en_dcm4 en_dlo1 en_dlo2
+ en_dlo3 en_dlo4 en_din1 en_din2 en_rout en_rsum en_strobe g_svcm1 gb_svcm1 g_svcm2 gb_svcm2
+ g_svcm3 gb_svcm3 g_svcm4 gb_svcm4 g_ssum1 gb_ssum1 g_ssum2 gb_ssum2 g_ssum3 gb_ssum3 g_ssum4
+ gb_ssum4 g_dout1 gb_dout1 g_dout2 gb_dout2 g_dout3 gb_dout3 g_dout4 gb_dout4 g_dhi1 gb_dhi1 g_dhi2
+ gb_dhi2 g_dhi3 gb_dhi3 g_dhi4 gb_dhi4 g_dcm1 gb_dcm1 g_dcm2 gb_dcm2 g_dcm3 gb_dcm3 g_dcm4 gb_dcm4
+ g_dlo1 gb_dlo1 g_dlo2 gb_dlo2 g_dlo3 gb_dlo3 g_dlo4 gb_dlo4 g_din1 gb_din1 g_din2 gb_din2 g_rout
+ gb_rout g_rsum gb_rsum strobe cmfb_p1 cmfb_p1b cmfb_p2 cmfb_p2b clk_seq vdd 0 phasegen

* switch loads, one tgate a side and wire on each line
xp_svcm1 mid mid g_svcm1 gb_svcm1 vdd 0 tgate
xn_svcm1 mid mid g_svcm1 gb_svcm1 vdd 0 tgate
cg_svcm1 g_svcm1 0 15f
cgb_svcm1 gb_svcm1 0 15f
xp_svcm2 mid mid g_svcm2 gb_svcm2 vdd 0 tgate
xn_svcm2 mid mid g_svcm2 gb_svcm2 vdd 0 tgate
cg_svcm2 g_svcm2 0 15f
cgb_svcm2 gb_svcm2 0 15f
xp_svcm3 mid mid g_svcm3 gb_svcm3 vdd 0 tgate
xn_svcm3 mid mid g_svcm3 gb_svcm3 vdd 0 tgate
cg_svcm3 g_svcm3 0 15f
cgb_svcm3 gb_svcm3 0 15f
xp_svcm4 mid mid g_svcm4 gb_svcm4 vdd 0 tgate
xn_svcm4 mid mid g_svcm4 gb_svcm4 vdd 0 tgate
cg_svcm4 g_svcm4 0 15f
cgb_svcm4 gb_svcm4 0 15f
xp_ssum1 mid mid g_ssum1 gb_ssum1 vdd 0 tgate
xn_ssum1 mid mid g_ssum1 gb_ssum1 vdd 0 tgate
cg_ssum1 g_ssum1 0 15f
cgb_ssum1 gb_ssum1 0 15f
xp_ssum2 mid mid g_ssum2 gb_ssum2 vdd 0 tgate
xn_ssum2 mid mid g_ssum2 gb_ssum2 vdd 0 tgate
cg_ssum2 g_ssum2 0 15f
cgb_ssum2 gb_ssum2 0 15f
xp_ssum3 mid mid g_ssum3 gb_ssum3 vdd 0 tgate
xn_ssum3 mid mid g_ssum3 gb_ssum3 vdd 0 tgate
cg_ssum3 g_ssum3 0 15f
cgb_ssum3 gb_ssum3 0 15f
xp_ssum4 mid mid g_ssum4 gb_ssum4 vdd 0 tgate
xn_ssum4 mid mid g_ssum4 gb_ssum4 vdd 0 tgate
cg_ssum4 g_ssum4 0 15f
cgb_ssum4 gb_ssum4 0 15f
xp_dout1 mid mid g_dout1 gb_dout1 vdd 0 tgate
xn_dout1 mid mid g_dout1 gb_dout1 vdd 0 tgate
cg_dout1 g_dout1 0 15f
cgb_dout1 gb_dout1 0 15f
xp_dout2 mid mid g_dout2 gb_dout2 vdd 0 tgate
xn_dout2 mid mid g_dout2 gb_dout2 vdd 0 tgate
cg_dout2 g_dout2 0 15f
cgb_dout2 gb_dout2 0 15f
xp_dout3 mid mid g_dout3 gb_dout3 vdd 0 tgate
xn_dout3 mid mid g_dout3 gb_dout3 vdd 0 tgate
cg_dout3 g_dout3 0 15f
cgb_dout3 gb_dout3 0 15f
xp_dout4 mid mid g_dout4 gb_dout4 vdd 0 tgate
xn_dout4 mid mid g_dout4 gb_dout4 vdd 0 tgate
cg_dout4 g_dout4 0 15f
cgb_dout4 gb_dout4 0 15f
xp_dhi1 mid mid g_dhi1 gb_dhi1 vdd 0 tgate
xn_dhi1 mid mid g_dhi1 gb_dhi1 vdd 0 tgate
cg_dhi1 g_dhi1 0 15f
cgb_dhi1 gb_dhi1 0 15f
xp_dhi2 mid mid g_dhi2 gb_dhi2 vdd 0 tgate
xn_dhi2 mid mid g_dhi2 gb_dhi2 vdd 0 tgate
cg_dhi2 g_dhi2 0 15f
cgb_dhi2 gb_dhi2 0 15f
xp_dhi3 mid mid g_dhi3 gb_dhi3 vdd 0 tgate
xn_dhi3 mid mid g_dhi3 gb_dhi3 vdd 0 tgate
cg_dhi3 g_dhi3 0 15f
cgb_dhi3 gb_dhi3 0 15f
xp_dhi4 mid mid g_dhi4 gb_dhi4 vdd 0 tgate
xn_dhi4 mid mid g_dhi4 gb_dhi4 vdd 0 tgate
cg_dhi4 g_dhi4 0 15f
cgb_dhi4 gb_dhi4 0 15f
xp_dcm1 mid mid g_dcm1 gb_dcm1 vdd 0 tgate
xn_dcm1 mid mid g_dcm1 gb_dcm1 vdd 0 tgate
cg_dcm1 g_dcm1 0 15f
cgb_dcm1 gb_dcm1 0 15f
xp_dcm2 mid mid g_dcm2 gb_dcm2 vdd 0 tgate
xn_dcm2 mid mid g_dcm2 gb_dcm2 vdd 0 tgate
cg_dcm2 g_dcm2 0 15f
cgb_dcm2 gb_dcm2 0 15f
xp_dcm3 mid mid g_dcm3 gb_dcm3 vdd 0 tgate
xn_dcm3 mid mid g_dcm3 gb_dcm3 vdd 0 tgate
cg_dcm3 g_dcm3 0 15f
cgb_dcm3 gb_dcm3 0 15f
xp_dcm4 mid mid g_dcm4 gb_dcm4 vdd 0 tgate
xn_dcm4 mid mid g_dcm4 gb_dcm4 vdd 0 tgate
cg_dcm4 g_dcm4 0 15f
cgb_dcm4 gb_dcm4 0 15f
xp_dlo1 mid mid g_dlo1 gb_dlo1 vdd 0 tgate
xn_dlo1 mid mid g_dlo1 gb_dlo1 vdd 0 tgate
cg_dlo1 g_dlo1 0 15f
cgb_dlo1 gb_dlo1 0 15f
xp_dlo2 mid mid g_dlo2 gb_dlo2 vdd 0 tgate
xn_dlo2 mid mid g_dlo2 gb_dlo2 vdd 0 tgate
cg_dlo2 g_dlo2 0 15f
cgb_dlo2 gb_dlo2 0 15f
xp_dlo3 mid mid g_dlo3 gb_dlo3 vdd 0 tgate
xn_dlo3 mid mid g_dlo3 gb_dlo3 vdd 0 tgate
cg_dlo3 g_dlo3 0 15f
cgb_dlo3 gb_dlo3 0 15f
xp_dlo4 mid mid g_dlo4 gb_dlo4 vdd 0 tgate
xn_dlo4 mid mid g_dlo4 gb_dlo4 vdd 0 tgate
cg_dlo4 g_dlo4 0 15f
cgb_dlo4 gb_dlo4 0 15f
xp_din1 mid mid g_din1 gb_din1 vdd 0 tgate
xn_din1 mid mid g_din1 gb_din1 vdd 0 tgate
cg_din1 g_din1 0 15f
cgb_din1 gb_din1 0 15f
xp_din2 mid mid g_din2 gb_din2 vdd 0 tgate
xn_din2 mid mid g_din2 gb_din2 vdd 0 tgate
cg_din2 g_din2 0 15f
cgb_din2 gb_din2 0 15f
xp_rout mid mid g_rout gb_rout vdd 0 tgate
xn_rout mid mid g_rout gb_rout vdd 0 tgate
cg_rout g_rout 0 15f
cgb_rout gb_rout 0 15f
xp_rsum mid mid g_rsum gb_rsum vdd 0 tgate
xn_rsum mid mid g_rsum gb_rsum vdd 0 tgate
cg_rsum g_rsum 0 15f
cgb_rsum gb_rsum 0 15f

* strobe, CMFB and sequencer loads
cstrobe strobe 0 55f
ccmfb_p1 cmfb_p1 0 20f
ccmfb_p1b cmfb_p1b 0 20f
ccmfb_p2 cmfb_p2 0 20f
ccmfb_p2b cmfb_p2b 0 20f
xsequencer clk_seq 0 0 0 vdd vdd sequencer_q sky130_fd_sc_hd__dfxtp_1
cclk_seq clk_seq 0 20f

.control
set num_threads=1
save clk clk_seq strobe cmfb_p1 cmfb_p1b cmfb_p2 cmfb_p2b vdd g_svcm1 gb_svcm1 g_svcm2 gb_svcm2
save g_svcm3 gb_svcm3 g_svcm4 gb_svcm4 g_ssum1 gb_ssum1 g_ssum2 gb_ssum2 g_ssum3 gb_ssum3 g_ssum4
save gb_ssum4 g_dout1 gb_dout1 g_dout2 gb_dout2 g_dout3 gb_dout3 g_dout4 gb_dout4 g_dhi1 gb_dhi1
save g_dhi2 gb_dhi2 g_dhi3 gb_dhi3 g_dhi4 gb_dhi4 g_dcm1 gb_dcm1 g_dcm2 gb_dcm2 g_dcm3 gb_dcm3
save g_dcm4 gb_dcm4 g_dlo1 gb_dlo1 g_dlo2 gb_dlo2 g_dlo3 gb_dlo3 g_dlo4 gb_dlo4 g_din1 gb_din1
save g_din2 gb_din2 g_rout gb_rout g_rsum gb_rsum en_svcm1 en_svcm2 en_svcm3 en_svcm4 en_ssum1
save en_ssum2 en_ssum3 en_ssum4 en_dout1 en_dout2 en_dout3 en_dout4 en_dhi1 en_dhi2 en_dhi3 en_dhi4
save en_dcm1 en_dcm2 en_dcm3 en_dcm4 en_dlo1 en_dlo2 en_dlo3 en_dlo4 en_din1 en_din2 en_rout en_rsum
save en_strobe vdd#branch
* Steps of at most 0.2 ns: with nothing but the strobe's load moving in mid-period, ngspice took
* 0.37 ns steps across the strobe's fall at ff and read 0.47 ns of fall and 6.3 ns of width where
* 0.2 ns steps and 0.05 ns steps both give 0.21 ns and 6.81 ns (ff, 85 C, 1.7 V).
tran 1n 1020n 0 0.2n

* energy over the five measured periods
let power = -v(vdd)*i(vdd)
meas tran period_energy integ power from=420.1n to=920.1n

* waveforms for the post script
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata gates.txt v(clk) v(clk_seq) v(strobe) v(cmfb_p1) v(cmfb_p1b) v(cmfb_p2) v(cmfb_p2b) v(vdd) v(g_svcm1) v(gb_svcm1) v(g_svcm2) v(gb_svcm2) v(g_svcm3) v(gb_svcm3) v(g_svcm4) v(gb_svcm4) v(g_ssum1) v(gb_ssum1) v(g_ssum2) v(gb_ssum2) v(g_ssum3) v(gb_ssum3) v(g_ssum4) v(gb_ssum4) v(g_dout1) v(gb_dout1) v(g_dout2) v(gb_dout2) v(g_dout3) v(gb_dout3) v(g_dout4) v(gb_dout4) v(g_dhi1) v(gb_dhi1) v(g_dhi2) v(gb_dhi2) v(g_dhi3) v(gb_dhi3) v(g_dhi4) v(gb_dhi4) v(g_dcm1) v(gb_dcm1) v(g_dcm2) v(gb_dcm2) v(g_dcm3) v(gb_dcm3) v(g_dcm4) v(gb_dcm4) v(g_dlo1) v(gb_dlo1) v(g_dlo2) v(gb_dlo2) v(g_dlo3) v(gb_dlo3) v(g_dlo4) v(gb_dlo4) v(g_din1) v(gb_din1) v(g_din2) v(gb_din2) v(g_rout) v(gb_rout) v(g_rsum) v(gb_rsum)

* enable margin table: time, clk, the 29 enables, the 28 g and the 28 gb lines
unset wr_vecnames
wrdata margin.txt v(clk) v(en_svcm1) v(en_svcm2) v(en_svcm3) v(en_svcm4) v(en_ssum1) v(en_ssum2) v(en_ssum3) v(en_ssum4) v(en_dout1) v(en_dout2) v(en_dout3) v(en_dout4) v(en_dhi1) v(en_dhi2) v(en_dhi3) v(en_dhi4) v(en_dcm1) v(en_dcm2) v(en_dcm3) v(en_dcm4) v(en_dlo1) v(en_dlo2) v(en_dlo3) v(en_dlo4) v(en_din1) v(en_din2) v(en_rout) v(en_rsum) v(en_strobe) v(g_svcm1) v(g_svcm2) v(g_svcm3) v(g_svcm4) v(g_ssum1) v(g_ssum2) v(g_ssum3) v(g_ssum4) v(g_dout1) v(g_dout2) v(g_dout3) v(g_dout4) v(g_dhi1) v(g_dhi2) v(g_dhi3) v(g_dhi4) v(g_dcm1) v(g_dcm2) v(g_dcm3) v(g_dcm4) v(g_dlo1) v(g_dlo2) v(g_dlo3) v(g_dlo4) v(g_din1) v(g_din2) v(g_rout) v(g_rsum) v(gb_svcm1) v(gb_svcm2) v(gb_svcm3) v(gb_svcm4) v(gb_ssum1) v(gb_ssum2) v(gb_ssum3) v(gb_ssum4) v(gb_dout1) v(gb_dout2) v(gb_dout3) v(gb_dout4) v(gb_dhi1) v(gb_dhi2) v(gb_dhi3) v(gb_dhi4) v(gb_dcm1) v(gb_dcm2) v(gb_dcm3) v(gb_dcm4) v(gb_dlo1) v(gb_dlo2) v(gb_dlo3) v(gb_dlo4) v(gb_din1) v(gb_din2) v(gb_rout) v(gb_rsum)
set wr_vecnames

linearize en_svcm1 en_svcm2 en_svcm3 en_svcm4 en_ssum1 en_ssum2 en_ssum3 en_ssum4 en_dout1 en_dout2 en_dout3 en_dout4 en_dhi1 en_dhi2 en_dhi3 en_dhi4 en_dcm1 en_dcm2 en_dcm3 en_dcm4 en_dlo1 en_dlo2 en_dlo3 en_dlo4 en_din1 en_din2 en_rout en_rsum en_strobe
wrdata enables.txt v(en_svcm1) v(en_svcm2) v(en_svcm3) v(en_svcm4) v(en_ssum1) v(en_ssum2) v(en_ssum3) v(en_ssum4) v(en_dout1) v(en_dout2) v(en_dout3) v(en_dout4) v(en_dhi1) v(en_dhi2) v(en_dhi3) v(en_dhi4) v(en_dcm1) v(en_dcm2) v(en_dcm3) v(en_dcm4) v(en_dlo1) v(en_dlo2) v(en_dlo3) v(en_dlo4) v(en_din1) v(en_din2) v(en_rout) v(en_rsum) v(en_strobe)
.endc

.end
