Areflip residue for +0.8 V and -0.8 V, both amplify phases, fixed enables

.include spice/areflip.spice
.include spice/mdac.spice
.include spice/wires.spice

* The MDAC is sampled twice, at +0.4 V and then -0.4 V differential, with the decision held at 0,
* so each amplify phase ideally gives twice the input. Enables change 2 ns after the clock edge,
* as the sequencer's do. C3 follows the output from the hold on, as in the converter. Periods: track 0-24, hold 25, a1 26, a2 27, track 28-32, hold 33, a1 34, a2 35.
.param vin_pos=0.4 vin_neg=-0.4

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

* input through 1 kohm per side, switched to the negative case in the second track
vdiff diff 0 pwl(0 {vin_pos} 2.85u {vin_pos} 2.8502u {vin_neg})
einp inp_src cm_src diff 0 0.5
rinp inp_src vinp 1k
einn cm_src inn_src diff 0 0.5
rinn inn_src vinn 1k

vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 50

* enable waveforms, each through 1 kohm
vtrack track_src 0 pwl(0 {vdd} 2.502u {vdd} 2.5022u 0 2.802u 0 2.8022u {vdd} 3.302u {vdd} 3.3022u 0)
vupto_a1 upto_a1_src 0 pwl(0 {vdd} 2.702u {vdd} 2.7022u 0 2.802u 0 2.8022u {vdd} 3.502u {vdd} 3.5022u 0)
vhold_to_a2 hold_to_a2_src 0 pwl(0 0 2.502u 0 2.5022u {vdd} 2.802u {vdd} 2.8022u 0 3.302u 0 3.3022u {vdd})
vhold_a1 hold_a1_src 0 pwl(0 0 2.502u 0 2.5022u {vdd} 2.702u {vdd} 2.7022u 0 3.302u 0 3.3022u {vdd} 3.502u {vdd} 3.5022u 0)
vhold_a2 hold_a2_src 0 pwl(0 0 2.502u 0 2.5022u {vdd} 2.602u {vdd} 2.6022u 0 2.702u 0 2.7022u {vdd} 2.802u {vdd}
+ 2.8022u 0 3.302u 0 3.3022u {vdd} 3.402u {vdd} 3.4022u 0 3.502u 0 3.5022u {vdd})
va1 a1_src 0 pwl(0 0 2.602u 0 2.6022u {vdd} 2.702u {vdd} 2.7022u 0 3.402u 0 3.4022u {vdd} 3.502u {vdd} 3.5022u 0)
va2 a2_src 0 pwl(0 0 2.702u 0 2.7022u {vdd} 2.802u {vdd} 2.8022u 0 3.502u 0 3.5022u {vdd})
vtrack_a2 track_a2_src 0 pwl(0 {vdd} 2.502u {vdd} 2.5022u 0 2.702u 0 2.7022u {vdd} 3.302u {vdd} 3.3022u 0 3.502u 0 3.5022u {vdd})
von on_src 0 {vdd}
voff off_src 0 0
rtrack track_src track 1k
rupto_a1 upto_a1_src upto_a1 1k
rhold_to_a2 hold_to_a2_src hold_to_a2 1k
rhold_a1 hold_a1_src hold_a1 1k
rhold_a2 hold_a2_src hold_a2 1k
ra1 a1_src a1 1k
ra2 a2_src a2 1k
rtrack_a2 track_a2_src track_a2 1k
ron on_src on 1k
roff off_src off 1k

* enables: svcm1-4 ssum1-4 dout1-4 dhi1-4 dcm1-4 dlo1-4 din1-2 rout rsum strobe
xdut vinp vinn vrefp vrefn vcm vqp vqn ibias clk
+ track track upto_a1 on hold_to_a2 hold_to_a2 off off
+ hold_a1 hold_a2 hold_a1 a2 off off off off
+ a2 a1 track_a2 upto_a1 off off off off
+ track track track track hold_a2
+ hi lo clk_seq vdd 0 areflip

.meas tran vin_pos param='vin_pos'
.meas tran vin_neg param='vin_neg'

.control
set num_threads=1
option klu rshunt=1e12
save v(xdut.outp) v(xdut.outn)
tran 1n 3.6u
let residue = v(xdut.outp) - v(xdut.outn)
meas tran pos_a1 find residue at=2.699u
meas tran pos_a2 find residue at=2.799u
meas tran neg_a1 find residue at=3.499u
meas tran neg_a2 find residue at=3.599u
.endc
.end
