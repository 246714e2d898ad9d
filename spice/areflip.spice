* Areflip analog top level: MDAC, comparators, bias and phase generator

* The sequencer (rtl/areflip_sequencer.sv) drives the en_ inputs from clk_seq and reads hi and lo.
* The MDAC's OTA outputs (drvp, drvn) join its outputs here.
.subckt areflip vinp vinn vrefp vrefn vcm vqp vqn ibias clk
+ en_svcm1 en_svcm2 en_svcm3 en_svcm4 en_ssum1 en_ssum2 en_ssum3 en_ssum4
+ en_dout1 en_dout2 en_dout3 en_dout4 en_dhi1 en_dhi2 en_dhi3 en_dhi4
+ en_dcm1 en_dcm2 en_dcm3 en_dcm4 en_dlo1 en_dlo2 en_dlo3 en_dlo4
+ en_din1 en_din2 en_rout en_rsum en_strobe
+ hi lo clk_seq vdd vss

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
+ strobe cmfb_p1 cmfb_p1b cmfb_p2 cmfb_p2b clk_seq vdd vss phasegen

xmdac vinp vinn outp outn outp outn sump sumn cmfb vrefp vrefn vcm
+ g_svcm1 gb_svcm1 g_svcm2 gb_svcm2 g_svcm3 gb_svcm3 g_svcm4 gb_svcm4
+ g_ssum1 gb_ssum1 g_ssum2 gb_ssum2 g_ssum3 gb_ssum3 g_ssum4 gb_ssum4
+ g_dout1 gb_dout1 g_dout2 gb_dout2 g_dout3 gb_dout3 g_dout4 gb_dout4
+ g_dhi1 gb_dhi1 g_dhi2 gb_dhi2 g_dhi3 gb_dhi3 g_dhi4 gb_dhi4
+ g_dcm1 gb_dcm1 g_dcm2 gb_dcm2 g_dcm3 gb_dcm3 g_dcm4 gb_dcm4
+ g_dlo1 gb_dlo1 g_dlo2 gb_dlo2 g_dlo3 gb_dlo3 g_dlo4 gb_dlo4
+ g_din1 gb_din1 g_din2 gb_din2 g_rout gb_rout g_rsum gb_rsum
+ cmfb_p1 cmfb_p1b cmfb_p2 cmfb_p2b vbn vbcn vbcp vbcm vdd vss mdac

xbias ibias vbn vbcn vbcp vbcm vdd vss bias

* Decisions at +Vref/4 and -Vref/4: the low comparator sees the output reversed
xhigh outp outn vqp vqn strobe hi high_b vdd vss comparator
xlow outn outp vqp vqn strobe lo low_b vdd vss comparator

xwires
+ g_svcm1 gb_svcm1 g_svcm2 gb_svcm2 g_svcm3 gb_svcm3 g_svcm4 gb_svcm4
+ g_ssum1 gb_ssum1 g_ssum2 gb_ssum2 g_ssum3 gb_ssum3 g_ssum4 gb_ssum4
+ g_dout1 gb_dout1 g_dout2 gb_dout2 g_dout3 gb_dout3 g_dout4 gb_dout4
+ g_dhi1 gb_dhi1 g_dhi2 gb_dhi2 g_dhi3 gb_dhi3 g_dhi4 gb_dhi4
+ g_dcm1 gb_dcm1 g_dcm2 gb_dcm2 g_dcm3 gb_dcm3 g_dcm4 gb_dcm4
+ g_dlo1 gb_dlo1 g_dlo2 gb_dlo2 g_dlo3 gb_dlo3 g_dlo4 gb_dlo4
+ g_din1 gb_din1 g_din2 gb_din2 g_rout gb_rout g_rsum gb_rsum
+ strobe cmfb_p1 cmfb_p1b cmfb_p2 cmfb_p2b clk_seq hi lo vss areflip_wires
.ends areflip
