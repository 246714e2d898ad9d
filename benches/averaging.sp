Capacitor error averaging through two bit cycles, equal and 2% unequal pairs

.include build/xschem/tgate.spice
.include build/xschem/ota.spice
.include build/xschem/cmfb.spice
.include spice/mdac.spice
.include spice/wires.spice

* The sequencer tracks 0.15 V differential, holds it, runs cycle 1 on pair A with D = 0 (residue
* 0.3 V) and cycle 2 on pair B with D = +1 (residue -0.2 V); the bench forces those decisions.
* One sequencer drives two MDACs on the schematic, each built from its OTA, CMFB and capacitor
* array with the estimated wire loads, one with C1 to C4 equal and one with C2 and C4 2% larger:
* (7.8286 + 0.15)^2 = 1.02 * (7.75 + 0.15)^2. With averaging the mean residue of cycle 2 barely
* moves, without it by about 4 mV. The frame starts at 0.2 us: hold 30, cycle 1 a1 31 and a2 32,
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

* One phase generator drives both MDACs, so both see the same switch edges; the comparators are
* left out, because the bench forces the decisions. Each MDAC has its own bias.
xphase clk
+ en_svcm1 en_svcm2 en_svcm3 en_svcm4 en_ssum1 en_ssum2 en_ssum3 en_ssum4
+ en_dout1 en_dout2 en_dout3 en_dout4 en_dhi1 en_dhi2 en_dhi3 en_dhi4
+ en_dcm1 en_dcm2 en_dcm3 en_dcm4 en_dlo1 en_dlo2 en_dlo3 en_dlo4
+ en_din1 en_din2 en_rout en_rsum en_strobe
+ g_svcm1 gb_svcm1 g_svcm2 gb_svcm2 g_svcm3 gb_svcm3 g_svcm4 gb_svcm4
+ g_ssum1 gb_ssum1 g_ssum2 gb_ssum2 g_ssum3 gb_ssum3 g_ssum4 gb_ssum4
+ g_dout1 gb_dout1 g_dout2 gb_dout2 g_dout3 gb_dout3 g_dout4 gb_dout4
+ g_dhi1 gb_dhi1 g_dhi2 gb_dhi2 g_dhi3 gb_dhi3 g_dhi4 gb_dhi4
+ g_dcm1 gb_dcm1 g_dcm2 gb_dcm2 g_dcm3 gb_dcm3 g_dcm4 gb_dcm4
+ g_dlo1 gb_dlo1 g_dlo2 gb_dlo2 g_dlo3 gb_dlo3 g_dlo4 gb_dlo4
+ g_din1 gb_din1 g_din2 gb_din2 g_rout gb_rout g_rsum gb_rsum
+ strobe cmfb_p1 cmfb_p1b cmfb_p2 cmfb_p2b clk_seq vdd 0 phasegen

xequal_ota equal_sump equal_sumn equal_outp equal_outn equal_cmfb vbn_equal vbcn_equal vbcp_equal vdd 0 ota
xequal_cmfb equal_outp equal_outn equal_cmfb vcm vbcm_equal cmfb_p1 cmfb_p1b cmfb_p2 cmfb_p2b vdd 0 cmfb
xequal_array vinp vinn equal_sump equal_sumn equal_outp equal_outn vrefp vrefn vcm
+ g_svcm1 gb_svcm1 g_svcm2 gb_svcm2 g_svcm3 gb_svcm3 g_svcm4 gb_svcm4
+ g_ssum1 gb_ssum1 g_ssum2 gb_ssum2 g_ssum3 gb_ssum3 g_ssum4 gb_ssum4
+ g_dout1 gb_dout1 g_dout2 gb_dout2 g_dout3 gb_dout3 g_dout4 gb_dout4
+ g_dhi1 gb_dhi1 g_dhi2 gb_dhi2 g_dhi3 gb_dhi3 g_dhi4 gb_dhi4
+ g_dcm1 gb_dcm1 g_dcm2 gb_dcm2 g_dcm3 gb_dcm3 g_dcm4 gb_dcm4
+ g_dlo1 gb_dlo1 g_dlo2 gb_dlo2 g_dlo3 gb_dlo3 g_dlo4 gb_dlo4
+ g_din1 gb_din1 g_din2 gb_din2 g_rout gb_rout g_rsum gb_rsum
+ vdd 0 mdac_array w1={wunit} w2={wunit} w3={wunit} w4={wunit}
xequal_wires equal_sump equal_sumn equal_outp equal_outn equal_cmfb 0 mdac_wires
xbias_equal ibias_equal vbn_equal vbcn_equal vbcp_equal vbcm_equal vdd 0 bias

xunequal_ota unequal_sump unequal_sumn unequal_outp unequal_outn unequal_cmfb vbn_unequal vbcn_unequal vbcp_unequal vdd 0 ota
xunequal_cmfb unequal_outp unequal_outn unequal_cmfb vcm vbcm_unequal cmfb_p1 cmfb_p1b cmfb_p2 cmfb_p2b vdd 0 cmfb
xunequal_array vinp vinn unequal_sump unequal_sumn unequal_outp unequal_outn vrefp vrefn vcm
+ g_svcm1 gb_svcm1 g_svcm2 gb_svcm2 g_svcm3 gb_svcm3 g_svcm4 gb_svcm4
+ g_ssum1 gb_ssum1 g_ssum2 gb_ssum2 g_ssum3 gb_ssum3 g_ssum4 gb_ssum4
+ g_dout1 gb_dout1 g_dout2 gb_dout2 g_dout3 gb_dout3 g_dout4 gb_dout4
+ g_dhi1 gb_dhi1 g_dhi2 gb_dhi2 g_dhi3 gb_dhi3 g_dhi4 gb_dhi4
+ g_dcm1 gb_dcm1 g_dcm2 gb_dcm2 g_dcm3 gb_dcm3 g_dcm4 gb_dcm4
+ g_dlo1 gb_dlo1 g_dlo2 gb_dlo2 g_dlo3 gb_dlo3 g_dlo4 gb_dlo4
+ g_din1 gb_din1 g_din2 gb_din2 g_rout gb_rout g_rsum gb_rsum
+ vdd 0 mdac_array w1={wunit} w2={wlarge} w3={wunit} w4={wlarge}
xunequal_wires unequal_sump unequal_sumn unequal_outp unequal_outn unequal_cmfb 0 mdac_wires
xbias_unequal ibias_unequal vbn_unequal vbcn_unequal vbcp_unequal vbcm_unequal vdd 0 bias

* gate lines and phases carry the wire loads of one converter
xwires
+ g_svcm1 gb_svcm1 g_svcm2 gb_svcm2 g_svcm3 gb_svcm3 g_svcm4 gb_svcm4
+ g_ssum1 gb_ssum1 g_ssum2 gb_ssum2 g_ssum3 gb_ssum3 g_ssum4 gb_ssum4
+ g_dout1 gb_dout1 g_dout2 gb_dout2 g_dout3 gb_dout3 g_dout4 gb_dout4
+ g_dhi1 gb_dhi1 g_dhi2 gb_dhi2 g_dhi3 gb_dhi3 g_dhi4 gb_dhi4
+ g_dcm1 gb_dcm1 g_dcm2 gb_dcm2 g_dcm3 gb_dcm3 g_dcm4 gb_dcm4
+ g_dlo1 gb_dlo1 g_dlo2 gb_dlo2 g_dlo3 gb_dlo3 g_dlo4 gb_dlo4
+ g_din1 gb_din1 g_din2 gb_din2 g_rout gb_rout g_rsum gb_rsum
+ strobe cmfb_p1 cmfb_p1b cmfb_p2 cmfb_p2b clk_seq hi lo 0 areflip_wires

* sequencer with forced decisions: hi rises in cycle 1's a2, so D1 = 0 and D2 = +1
vrst rst 0 pwl(0 0 50n 0 50.2n {vdd})
vhi hi 0 pwl(0 0 3.45u 0 3.4502u {vdd})
vlo lo 0 0
.include benches/sequencer.spice

.control
set num_threads=1
option klu rshunt=1e12 xtrtol=4
save v(equal_outp) v(equal_outn) v(unequal_outp) v(unequal_outn)
tran 1n 3.7u
let equal = v(equal_outp) - v(equal_outn)
let unequal = v(unequal_outp) - v(unequal_outn)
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
