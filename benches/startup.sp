Output common mode after the supply ramp, CMFB from uncharged capacitors

.include spice/areflip.spice
.include spice/mdac.spice
.include spice/wires.spice

* Every node starts at 0 V and the clock runs from the start. The MDAC tracks, with its outputs
* and summing nodes reset to vcm as the sequencer holds them in reset, until 3.5 us; then it
* enters the hold configuration (C1 and C2 in feedback, outputs free), so that only the CMFB,
* charged from nothing during the ramp, sets the output common mode read 3 us after the ramp.

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
vcm_src cm_src 0 pwl(0 0 1u {vdd/2})
rcm cm_src vcm 50
vrefp_src refp_src cm_src 0.4
rrefp refp_src vrefp 50
vrefn_src cm_src refn_src 0.4
rrefn refn_src vrefn 50
vqp_src qp_src cm_src 0.1
rqp qp_src vqp 50
vqn_src cm_src qn_src 0.1
rqn qn_src vqn 50
ibias vdd ibias pwl(0 0 1u 10u)
rinp cm_src vinp 1k
rinn cm_src vinn 1k

vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 50

* track until 3.5 us, then hold: ssum1 ssum2 dout1 dout2, C3 on the output, C4 idle on vcm
vtrack_src track_src 0 pwl(0 0 1u {vdd} 3.502u {vdd} 3.5022u 0)
rtrack track_src track 1k
vhold_src hold_src 0 pwl(0 0 3.502u 0 3.5022u {vdd})
rhold hold_src hold 1k
von_src on_src 0 pwl(0 0 1u {vdd})
ron on_src on 1k
roff 0 off 1k

* enables: svcm1-4 ssum1-4 dout1-4 dhi1-4 dcm1-4 dlo1-4 din1-2 rout rsum strobe
xdut vinp vinn vrefp vrefn vcm vqp vqn ibias clk
+ track track on on hold hold off off
+ hold hold hold off off off off off
+ off off track on off off off off
+ track track track track off
+ hi lo clk_seq vdd 0 areflip

.control
set num_threads=1
option klu rshunt=1e12
save v(xdut.outp) v(xdut.outn) v(vcm)
tran 1n 4u uic
let cm_offset = (v(xdut.outp) + v(xdut.outn))/2 - v(vcm)
meas tran cm_offset_avg avg cm_offset from=3.9u to=4u
meas tran cm_offset_max max cm_offset from=3.9u to=4u
meas tran cm_offset_min min cm_offset from=3.9u to=4u
.endc
.end
