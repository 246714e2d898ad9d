Comparator threshold, decision time, kickback and energy

* input common mode off vcm, for example --at cm_shift=0.025
.param cm_shift=0

* The default charge tolerance (10 fC) lets the integration error move a decision by a few mV,
* which shows as decisions flipping back and forth along the fine ramp.
.option chgtol=1e-16

* supplies and references
vdd vdd 0 {vdd}
vsense vdd vdd_plus 0
vcm vcm 0 {vdd/2}
vqp ref_high vcm 0.1
vqn ref_low vcm -0.1
rqp ref_high vqp 50
rqn ref_low vqn 50

* differential input, set by alter from the control block
vstart start 0 0
vrate rate 0 0
vstep step 0 0
vsign sign 0 pulse(-1 1 25n 1n 1n 99n 200n)
bdiff vd 0 v=v(start) + v(rate)*time + v(step)*v(sign)

* OTA outputs
bsourcep inp_source 0 v={vdd/2 + cm_shift} + v(vd)/2
bsourcen inn_source 0 v={vdd/2 + cm_shift} - v(vd)/2
routp inp_source inp 2k
routn inn_source inn 2k
coutp inp 0 250f
coutn inn 0 250f

* strobe through a kit buffer, high while clk is low
vclock strobe_in 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
xdriver strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* comparators at +0.2 V (measured) and -0.2 V
xplus inp inn vqp vqn strobe q qb vdd_plus 0 comparator
xminus inp inn vqn vqp strobe q_minus qb_minus vdd 0 comparator

* sequencer flip-flops on clk_seq, about 1 ns after the rising clk edge
vsequencer clk_seq 0 pulse(0 {vdd} 1n 0.2n 0.2n 49.8n 100n)
xreadp clk_seq q 0 0 vdd vdd q_read sky130_fd_sc_hd__dfxtp_1
xreadm clk_seq q_minus 0 0 vdd vdd q_minus_read sky130_fd_sc_hd__dfxtp_1
xloadp qb 0 0 vdd vdd qb_load sky130_fd_sc_hd__inv_1
xloadm qb_minus 0 0 vdd vdd qb_minus_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
save v(vdd) v(strobe) v(q) v(vd) v(inp) v(inn) v(inp_source) v(inn_source) v(vqp) v(vqn) v(ref_high) v(ref_low) i(vsense)

* coarse ramp, 4 mV a strobe from 100 mV
alter vstart dc = 0.1
alter vrate dc = 4e4
alter vstep dc = 0
tran 1n 5.05u
meas tran supply find v(vdd) at=10n
let half = supply/2
set half = "$&half"
* These estimates only place the next stimulus. The post script finds the threshold itself.
* td skips the first strobe, which may move q away from its operating point value.
meas tran coarse_vd find v(vd) when v(q)=$half rise=1 td=60n
let fine_start = coarse_vd - 5m
set fine_start = "$&fine_start"
linearize v(strobe) v(q) v(vd)
wrdata coarse.txt v(strobe) v(q) v(vd)

* fine ramp, 0.2 mV a strobe across the coarse bracket
alter vstart dc = $fine_start
alter vrate dc = 2e3
tran 1n 3.05u
meas tran fine_vd find v(vd) when v(q)=$half rise=1 td=60n
let center = fine_vd - 100u
set center = "$&center"
linearize v(strobe) v(q) v(vd)
wrdata fine.txt v(strobe) v(q) v(vd)

* 1 mV either side of the threshold, one strobe each
alter vstart dc = $center
alter vrate dc = 0
alter vstep dc = 1m
tran 1n 1.05u
meas tran charge integ i(vsense) from=200n to=1000n
meas tran idle_current avg i(vsense) from=330n to=345n
wrdata alternate.txt v(strobe) v(q) v(vd) v(inp) v(inp_source) v(inn) v(inn_source) v(vqp) v(ref_high) v(vqn) v(ref_low)

* swing extremes, vcm +- 0.425 V on each side
alter vstart dc = 0
alter vstep dc = 0.85
tran 1n 0.65u
wrdata extreme.txt v(strobe) v(q) v(vd) v(inp) v(inp_source) v(inn) v(inn_source) v(vqp) v(ref_high) v(vqn) v(ref_low)
.endc
.end
