Areflip conversion of one DC input, transistors and co-simulated sequencer

.include spice/areflip.spice
.include spice/mdac.spice
.include spice/wires.spice

.param vin=0.09 release=0.8u

* The sequencer's clock-to-output from its routed netlist (tclsh flow/flow.tcl, en_ outputs, 5 %
* derate): 2.15 ns at the slow Liberty corner (1.60 V, 100 C), taken at 1.7 V; 1.10 ns at
* typical; 0.72 ns at fast (1.95 V, -40 C), held at 1.05 ns at 1.9 V because d_cosim's own 1 ns
* cannot be shortened. A later enable only narrows the margin before the window ends.
.param logic_delay={vdd < 1.75 ? 2.15n : vdd > 1.85 ? 1.05n : 1.10n}

* supply, ramped over 0.5 us, and bench references through 50 ohm
vsupply supply 0 pwl(0 0 0.5u {vdd})
rsupply supply vdd 1
vcm_src cm_src 0 pwl(0 0 0.5u {vdd/2})
rcm cm_src vcm 50
vrefp_src refp_src cm_src 0.4
rrefp refp_src vrefp 50
vrefn_src cm_src refn_src 0.4
rrefn refn_src vrefn 50
vqp_src qp_src cm_src 0.1
rqp qp_src vqp 50
vqn_src cm_src qn_src 0.1
rqn qn_src vqn 50
ibias vdd ibias pwl(0 0 0.5u 10u)

* differential input through 1 kohm per side
vinp_src inp_src cm_src {vin/2}
rinp inp_src vinp 1k
vinn_src cm_src inn_src {vin/2}
rinn inn_src vinn 1k

* 10 MHz clock, 0.2 ns edges, 50 ohm
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 50

xdut vinp vinn vrefp vrefn vcm vqp vqn ibias clk
+ en_svcm1 en_svcm2 en_svcm3 en_svcm4 en_ssum1 en_ssum2 en_ssum3 en_ssum4
+ en_dout1 en_dout2 en_dout3 en_dout4 en_dhi1 en_dhi2 en_dhi3 en_dhi4
+ en_dcm1 en_dcm2 en_dcm3 en_dcm4 en_dlo1 en_dlo2 en_dlo3 en_dlo4
+ en_din1 en_din2 en_rout en_rsum en_strobe
+ hi lo clk_seq vdd 0 areflip

* sequencer, out of reset 0.3 us after the ramp while its reset holds the outputs at vcm; the hold
* comes 3.1 us later, after the thirty tracking periods, and the code 5 us after the release
vrst rst 0 pwl(0 0 {release} 0 {release+0.2n} {vdd})
.include benches/sequencer.spice

.meas tran vin_v param='vin'
.meas tran vdd_v param='vdd'
.meas tran release_s param='release'

.control
set num_threads=1
option klu rshunt=1e12

* ngspice cuts the truncation tolerance to 1 wherever XSPICE devices are present, which
* doubled this run's time points. 4 keeps the held input within 2 uV of the run at 1. At 7 the
* steps grew to 0.9 ns across the comparators' reset in mid-period, and their latches came out wrong.
option xtrtol=4
save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(xdut.outp) v(xdut.outn) v(vcm) i(vsupply)
save v(clk) v(en_svcm1) v(en_svcm2) v(en_svcm3) v(en_svcm4) v(en_ssum1) v(en_ssum2) v(en_ssum3)
+ v(en_ssum4) v(en_dout1) v(en_dout2) v(en_dout3) v(en_dout4) v(en_dhi1) v(en_dhi2) v(en_dhi3)
+ v(en_dhi4) v(en_dcm1) v(en_dcm2) v(en_dcm3) v(en_dcm4) v(en_dlo1) v(en_dlo2) v(en_dlo3)
+ v(en_dlo4) v(en_din1) v(en_din2) v(en_rout) v(en_rsum) v(en_strobe) v(xdut.g_svcm1)
+ v(xdut.g_svcm2) v(xdut.g_svcm3) v(xdut.g_svcm4) v(xdut.g_ssum1) v(xdut.g_ssum2) v(xdut.g_ssum3)
+ v(xdut.g_ssum4) v(xdut.g_dout1) v(xdut.g_dout2) v(xdut.g_dout3) v(xdut.g_dout4) v(xdut.g_dhi1)
+ v(xdut.g_dhi2) v(xdut.g_dhi3) v(xdut.g_dhi4) v(xdut.g_dcm1) v(xdut.g_dcm2) v(xdut.g_dcm3)
+ v(xdut.g_dcm4) v(xdut.g_dlo1) v(xdut.g_dlo2) v(xdut.g_dlo3) v(xdut.g_dlo4) v(xdut.g_din1)
+ v(xdut.g_din2) v(xdut.g_rout) v(xdut.g_rsum) v(xdut.gb_svcm1) v(xdut.gb_svcm2) v(xdut.gb_svcm3)
+ v(xdut.gb_svcm4) v(xdut.gb_ssum1) v(xdut.gb_ssum2) v(xdut.gb_ssum3) v(xdut.gb_ssum4)
+ v(xdut.gb_dout1) v(xdut.gb_dout2) v(xdut.gb_dout3) v(xdut.gb_dout4) v(xdut.gb_dhi1)
+ v(xdut.gb_dhi2) v(xdut.gb_dhi3) v(xdut.gb_dhi4) v(xdut.gb_dcm1) v(xdut.gb_dcm2) v(xdut.gb_dcm3)
+ v(xdut.gb_dcm4) v(xdut.gb_dlo1) v(xdut.gb_dlo2) v(xdut.gb_dlo3) v(xdut.gb_dlo4) v(xdut.gb_din1)
+ v(xdut.gb_din2) v(xdut.gb_rout) v(xdut.gb_rsum)
tran 1n 5.84u

* clk, the 29 enables, the 28 g and the 28 gb lines, for the enable margin
set wr_singlescale
wrdata enables.txt v(clk) v(en_svcm1) v(en_svcm2) v(en_svcm3) v(en_svcm4) v(en_ssum1) v(en_ssum2)
+ v(en_ssum3) v(en_ssum4) v(en_dout1) v(en_dout2) v(en_dout3) v(en_dout4) v(en_dhi1) v(en_dhi2)
+ v(en_dhi3) v(en_dhi4) v(en_dcm1) v(en_dcm2) v(en_dcm3) v(en_dcm4) v(en_dlo1) v(en_dlo2)
+ v(en_dlo3) v(en_dlo4) v(en_din1) v(en_din2) v(en_rout) v(en_rsum) v(en_strobe) v(xdut.g_svcm1)
+ v(xdut.g_svcm2) v(xdut.g_svcm3) v(xdut.g_svcm4) v(xdut.g_ssum1) v(xdut.g_ssum2) v(xdut.g_ssum3)
+ v(xdut.g_ssum4) v(xdut.g_dout1) v(xdut.g_dout2) v(xdut.g_dout3) v(xdut.g_dout4) v(xdut.g_dhi1)
+ v(xdut.g_dhi2) v(xdut.g_dhi3) v(xdut.g_dhi4) v(xdut.g_dcm1) v(xdut.g_dcm2) v(xdut.g_dcm3)
+ v(xdut.g_dcm4) v(xdut.g_dlo1) v(xdut.g_dlo2) v(xdut.g_dlo3) v(xdut.g_dlo4) v(xdut.g_din1)
+ v(xdut.g_din2) v(xdut.g_rout) v(xdut.g_rsum) v(xdut.gb_svcm1) v(xdut.gb_svcm2) v(xdut.gb_svcm3)
+ v(xdut.gb_svcm4) v(xdut.gb_ssum1) v(xdut.gb_ssum2) v(xdut.gb_ssum3) v(xdut.gb_ssum4)
+ v(xdut.gb_dout1) v(xdut.gb_dout2) v(xdut.gb_dout3) v(xdut.gb_dout4) v(xdut.gb_dhi1)
+ v(xdut.gb_dhi2) v(xdut.gb_dhi3) v(xdut.gb_dhi4) v(xdut.gb_dcm1) v(xdut.gb_dcm2) v(xdut.gb_dcm3)
+ v(xdut.gb_dcm4) v(xdut.gb_dlo1) v(xdut.gb_dlo2) v(xdut.gb_dlo3) v(xdut.gb_dlo4) v(xdut.gb_din1)
+ v(xdut.gb_din2) v(xdut.gb_rout) v(xdut.gb_rsum)
* the differential output over the frame, for the datasheet's residue plot
wrdata residue.txt v(xdut.outp) v(xdut.outn)

meas tran tvalid when v(valid)=0.5 rise=1
let frame_start = tvalid - 4.9u
let hold_end = tvalid - 1.8u - 10n
let read_at = tvalid + 20n
meas tran idd_avg avg i(vsupply) from=$&frame_start to=$&tvalid
meas tran hold_outp find v(xdut.outp) at=$&hold_end
meas tran hold_outn find v(xdut.outn) at=$&hold_end
meas tran hold_vcm find v(vcm) at=$&hold_end
meas tran bit0 find v(code0) at=$&read_at
meas tran bit1 find v(code1) at=$&read_at
meas tran bit2 find v(code2) at=$&read_at
meas tran bit3 find v(code3) at=$&read_at
meas tran bit4 find v(code4) at=$&read_at
meas tran bit5 find v(code5) at=$&read_at
meas tran bit6 find v(code6) at=$&read_at
meas tran bit7 find v(code7) at=$&read_at
meas tran bit8 find v(code8) at=$&read_at
meas tran bit9 find v(code9) at=$&read_at
.endc
.end
