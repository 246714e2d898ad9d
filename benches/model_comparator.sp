* Both comparators sit on each of two output pairs, as they share the MDAC's outputs in the
* converter. On the first pair the differential output rises by ramp_step a strobe from
* high_start and the high comparator is read, on the second it falls from low_start and the low
* comparator (inputs reversed) is read. The caller sets the three parameters. The thresholds are
* read from the voltage at the comparators' inputs, which lags the ramp by about 1 mV.

* The default charge tolerance lets the integration error move a decision by a few mV.
.option chgtol=1e-16

vdd vdd 0 {vdd}
vqp_source vqp_source 0 {vdd/2+0.1}
vqn_source vqn_source 0 {vdd/2-0.1}
rqp vqp_source vqp 50
rqn vqn_source vqn 50

* strobe high for 10 ns of every 40 ns, as the converter's is for about 9 ns after the
* falling clock edge
vstrobe strobe_source 0 pulse(0 {vdd} 20n 0.2n 0.2n 10n 40n)
rstrobe strobe_source strobe 100

* Each output through the MDAC's output impedance in amplify: 4.4 kOhm at 1 MHz and 1.0 to
* 1.4 pF from 100 MHz to 10 GHz (extracted core, tt). Through the comparator bench's 2 kOhm and
* 250 fF the kickback of both comparators raises the threshold by about 14 mV.
bhigh vo_high 0 v={high_start}+{ramp_step}*time/40n
blow vo_low 0 v={low_start}-{ramp_step}*time/40n
bhighp highp_source 0 v={vdd/2}+v(vo_high)/2
bhighn highn_source 0 v={vdd/2}-v(vo_high)/2
blowp lowp_source 0 v={vdd/2}+v(vo_low)/2
blown lown_source 0 v={vdd/2}-v(vo_low)/2
rhighp highp_source outp_high 4k
rhighn highn_source outn_high 4k
rlowp lowp_source outp_low 4k
rlown lown_source outn_low 4k
chighp outp_high 0 1.1p
chighn outn_high 0 1.1p
clowp outp_low 0 1.1p
clown outn_low 0 1.1p

xhigh outp_high outn_high vqp vqn strobe high high_b vdd 0 comparator
xlow_load outn_high outp_high vqp vqn strobe low_load low_load_b vdd 0 comparator
xhigh_load outp_low outn_low vqp vqn strobe high_load high_load_b vdd 0 comparator
xlow outn_low outp_low vqp vqn strobe low low_b vdd 0 comparator

.control
set num_threads=1
set wr_singlescale
tran 0.1n 1.02u 0 1n
let vd_high = v(outp_high)-v(outn_high)
let vd_low = v(outp_low)-v(outn_low)
linearize v(strobe) v(high) vd_high v(low) vd_low
wrdata comparator.txt v(strobe) v(high) vd_high v(low) vd_low
.endc
.end
