Capacitor error averaging through two bit cycles, equal and 2% unequal pairs

.include spice/areflip.spice
.include spice/mdac.spice
.include spice/wires.spice

* The sequencer tracks 0.15 V differential, holds it, runs cycle 1 on pair A with D = 0 (residue
* 0.3 V) and cycle 2 on pair B with D = +1 (residue -0.2 V); the bench forces those decisions.
* One sequencer drives two converters, one with C1 to C4 equal and one with C2 and C4 2% larger:
* (7.8286 + 0.15)^2 = 1.02 * (7.75 + 0.15)^2. With averaging the mean residue of cycle 2 barely
* moves, without it by about 6 mV. The frame starts at 0.2 us: hold 30, cycle 1 a1 31 and a2 32,
* cycle 2 a1 33 and a2 34.
.param vin=0.15 wunit=7.75 wlarge=7.8286 logic_delay=3n

vsupply vdd 0 {vdd}
vcm_src cm_src 0 {vdd/2}
rcm cm_src vcm 50
vrefp_src refp_src cm_src 0.4
rrefp refp_src vrefp 50
vrefn_src cm_src refn_src 0.4
rrefn refn_src vrefn 50
vqp_src qp_src cm_src 0.1
rqp qp_src vqp 50
vqn_src cm_src qn_src 0.1
rqn qn_src vqn 50
ibias_equal vdd ibias_equal 10u
ibias_unequal vdd ibias_unequal 10u

vinp_src inp_src cm_src {vin/2}
rinp inp_src vinp 1k
vinn_src cm_src inn_src {vin/2}
rinn inn_src vinn 1k

vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 50

xequal vinp vinn vrefp vrefn vcm vqp vqn ibias_equal clk
+ en_svcm1 en_svcm2 en_svcm3 en_svcm4 en_ssum1 en_ssum2 en_ssum3 en_ssum4
+ en_dout1 en_dout2 en_dout3 en_dout4 en_dhi1 en_dhi2 en_dhi3 en_dhi4
+ en_dcm1 en_dcm2 en_dcm3 en_dcm4 en_dlo1 en_dlo2 en_dlo3 en_dlo4
+ en_din1 en_din2 en_rout en_rsum en_strobe
+ hi_equal lo_equal clk_seq vdd 0 areflip w1={wunit} w2={wunit} w3={wunit} w4={wunit}

xunequal vinp vinn vrefp vrefn vcm vqp vqn ibias_unequal clk
+ en_svcm1 en_svcm2 en_svcm3 en_svcm4 en_ssum1 en_ssum2 en_ssum3 en_ssum4
+ en_dout1 en_dout2 en_dout3 en_dout4 en_dhi1 en_dhi2 en_dhi3 en_dhi4
+ en_dcm1 en_dcm2 en_dcm3 en_dcm4 en_dlo1 en_dlo2 en_dlo3 en_dlo4
+ en_din1 en_din2 en_rout en_rsum en_strobe
+ hi_unequal lo_unequal clk_seq_unequal vdd 0 areflip w1={wunit} w2={wlarge} w3={wunit} w4={wlarge}

* sequencer with forced decisions: hi rises in cycle 1's a2, so D1 = 0 and D2 = +1
vrst rst 0 pwl(0 0 50n 0 50.2n {vdd})
vhigh high_src 0 pwl(0 0 3.45u 0 3.4502u {vdd})
voff off_src 0 0
abridge_in [clk_seq rst high_src off_src] [d_clk_seq d_rst d_hi d_lo] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
adelay d_clk_seq d_clk_late sequencer_delay
.model sequencer_delay d_buffer rise_delay={logic_delay} fall_delay={logic_delay}
aseq [d_clk_late d_rst d_hi d_lo]
+ [d_svcm4 d_svcm3 d_svcm2 d_svcm1 d_ssum4 d_ssum3 d_ssum2 d_ssum1
+  d_dout4 d_dout3 d_dout2 d_dout1 d_dhi4 d_dhi3 d_dhi2 d_dhi1
+  d_dcm4 d_dcm3 d_dcm2 d_dcm1 d_dlo4 d_dlo3 d_dlo2 d_dlo1
+  d_din2 d_din1 d_rout d_rsum d_strobe
+  d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/areflip_sequencer.vvp"]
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

.control
set num_threads=1
option klu rshunt=1e12
save v(xequal.outp) v(xequal.outn) v(xunequal.outp) v(xunequal.outn)
tran 1n 3.7u
let equal = v(xequal.outp) - v(xequal.outn)
let unequal = v(xunequal.outp) - v(xunequal.outn)
meas tran equal_first_a1 find equal at=3.399u
meas tran equal_first_a2 find equal at=3.499u
meas tran equal_second_a1 find equal at=3.599u
meas tran equal_second_a2 find equal at=3.699u
meas tran unequal_first_a1 find unequal at=3.399u
meas tran unequal_first_a2 find unequal at=3.499u
meas tran unequal_second_a1 find unequal at=3.599u
meas tran unequal_second_a2 find unequal at=3.699u
.endc
.end
