OTA DC gain over the output swing

.include build/xschem/ota.spice

* The output is stepped by a bench servo that moves the differential input through a
* 1 TOhm, 1 F low-pass (corner far below 1 mHz), so each point is a true operating point
* and the 10 Hz AC response is the open-loop gain there; a bench servo on cmfb holds the
* output common mode at vcm.

* Each side swings to vcm +-0.428 V: 0.4 V of residue and 28 mV of common-mode error at the
* hold, the most the converter has read (ss_cold). The error can fall on either side of vcm,
* so both ends of the sweep carry it.

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vbn vbcn vbcp vbcm vdd 0 bias
vcm vcm 0 {vdd/2}

* differential servo
vtarget target 0 0
bservo servo 0 v=100*(v(outp)-v(outn)-v(target))
rservo servo servo_slow 1e12
cservo servo_slow 0 1
bdrivep drivep 0 v=v(vcm)+v(servo_slow)/2
bdriven driven 0 v=v(vcm)-v(servo_slow)/2
vacp inp drivep dc 0 ac 0.5
vacn inn driven dc 0 ac -0.5

* common-mode servo
bcm cmfb 0 v=max(0, min(v(vdd), v(vbcm)+20*((v(outp)+v(outn))/2-v(vcm))))

xota inp inn outp outn cmfb vbn vbcn vbcp vdd 0 ota

* comparator and sampling load
coutp outp 0 300f
coutn outn 0 300f

.control
set num_threads=1
foreach level -0.856 -0.642 -0.428 -0.214 0 0.214 0.428 0.642 0.856
  alter vtarget dc=$level
  op
  let swing = v(outp)-v(outn)
  echo "gain_point_target $level"
  print swing
  ac lin 1 10 10
  let gain_db = db(v(outp)-v(outn))
  print gain_db
end
.endc
.end
