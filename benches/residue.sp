Areflip residue of both capacitor pairs for +-0.8 V residues, fixed enables

.include spice/areflip.spice
.include spice/mdac.spice
.include spice/wires.spice

* Four frames: +0.4 V and -0.4 V held and amplified by pair A with D = 0, then +0.6 V and -0.6 V
* amplified by pair A with D = +1 and -1 to +-0.4 V and by pair B with D = 0 to +-0.8 V. The
* enables come from benches/residue_enables.txt, 3 ns after each clock edge, as the sequencer's do.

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
ibias vdd ibias 10u

* differential input through 1 kohm per side, changed halfway through each track
vdiff diff 0 pwl(0 0.4 2.85u 0.4 2.8502u -0.4 3.55u -0.4 3.5502u 0.6 4.45u 0.6 4.4502u -0.6)
einp inp_src cm_src diff 0 0.5
rinp inp_src vinp 1k
einn cm_src inn_src diff 0 0.5
rinn inn_src vinn 1k

vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 50

aenables
+ [d_svcm1 d_svcm2 d_svcm3 d_svcm4 d_ssum1 d_ssum2 d_ssum3 d_ssum4 d_dout1 d_dout2 d_dout3 d_dout4
+  d_dhi1 d_dhi2 d_dhi3 d_dhi4 d_dcm1 d_dcm2 d_dcm3 d_dcm4 d_dlo1 d_dlo2 d_dlo3 d_dlo4
+  d_din1 d_din2 d_rout d_rsum d_strobe] pattern
.model pattern d_source input_file="$ROOT/benches/residue_enables.txt"
abridge
+ [d_svcm1 d_svcm2 d_svcm3 d_svcm4 d_ssum1 d_ssum2 d_ssum3 d_ssum4 d_dout1 d_dout2 d_dout3 d_dout4
+  d_dhi1 d_dhi2 d_dhi3 d_dhi4 d_dcm1 d_dcm2 d_dcm3 d_dcm4 d_dlo1 d_dlo2 d_dlo3 d_dlo4
+  d_din1 d_din2 d_rout d_rsum d_strobe]
+ [en_svcm1 en_svcm2 en_svcm3 en_svcm4 en_ssum1 en_ssum2 en_ssum3 en_ssum4
+  en_dout1 en_dout2 en_dout3 en_dout4 en_dhi1 en_dhi2 en_dhi3 en_dhi4
+  en_dcm1 en_dcm2 en_dcm3 en_dcm4 en_dlo1 en_dlo2 en_dlo3 en_dlo4
+  en_din1 en_din2 en_rout en_rsum en_strobe] to_enable
.model to_enable dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n input_load=2f

xdut vinp vinn vrefp vrefn vcm vqp vqn ibias clk
+ en_svcm1 en_svcm2 en_svcm3 en_svcm4 en_ssum1 en_ssum2 en_ssum3 en_ssum4
+ en_dout1 en_dout2 en_dout3 en_dout4 en_dhi1 en_dhi2 en_dhi3 en_dhi4
+ en_dcm1 en_dcm2 en_dcm3 en_dcm4 en_dlo1 en_dlo2 en_dlo3 en_dlo4
+ en_din1 en_din2 en_rout en_rsum en_strobe
+ hi lo clk_seq vdd 0 areflip

.control
set num_threads=1
option klu rshunt=1e12 xtrtol=4
save v(xdut.outp) v(xdut.outn) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vcm)
tran 1n 5.3u
let residue = v(xdut.outp) - v(xdut.outn)
let input = v(vinp) - v(vinn)
let reference = v(vrefp) - v(vrefn)
let common = (v(xdut.outp) + v(xdut.outn))/2 - v(vcm)

* each value at 0.2 ns before the clock edge that ends its period
meas tran pos04_held find input at=2.4998u
meas tran pos04_a1a find residue at=2.6998u
meas tran pos04_a2a find residue at=2.7998u
meas tran pos04_hold_cm find common at=2.5998u
meas tran neg04_held find input at=3.1998u
meas tran neg04_a1a find residue at=3.3998u
meas tran neg04_a2a find residue at=3.4998u
meas tran pos06_held find input at=3.8998u
meas tran pos06_a1a find residue at=4.0998u
meas tran pos06_a2a find residue at=4.1998u
meas tran pos06_a1b find residue at=4.2998u
meas tran pos06_a2b find residue at=4.3998u
meas tran pos06_vref find reference at=4.0998u
meas tran neg06_held find input at=4.7998u
meas tran neg06_a1a find residue at=4.9998u
meas tran neg06_a2a find residue at=5.0998u
meas tran neg06_a1b find residue at=5.1998u
meas tran neg06_a2b find residue at=5.2998u
meas tran neg06_vref find reference at=4.9998u
.endc
.end
