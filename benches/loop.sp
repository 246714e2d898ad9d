MDAC loop gains in amplify and hold, and the CMFB loop

* Middlebrook's double injection at the OTA outputs, which the MDAC brings out as ports of their
* own (drvp, drvn) beside the outputs that the capacitors, the CMFB and the comparators see. One
* break there cuts every loop: the differential one through C1 and C2, the CMFB, and the common-
* mode path through C1 and the input pair, which the tail's output resistance makes positive and
* above unity at DC, so a common-mode break anywhere else reads a loop that is not the real one.

.include build/xschem/bias.spice
.include build/xschem/comparator.spice
.include spice/mdac.spice
.include benches/mdac_static.spice

* 1 in hold, 0 in amplify
vhold hold 0 0
vwindow window 0 0

.control
set num_threads=1
save outp outn drvp drvn vinjp#branch vinjn#branch

* amplify, differential: voltage, then current injection
alter vinjp ac=1
alter vinjn ac=-1
ac dec 40 1k 3g
let tv = -(v(drvp)-v(drvn))/(v(outp)-v(outn))
alter vinjp ac=0
alter vinjn ac=0
alter iinjp ac=1
alter iinjn ac=-1
ac dec 40 1k 3g
let ia = i(vinjp)-i(vinjn)
let ti = ia/(2-ia)
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
wrdata loop_amplify.txt real(t) imag(t)

* amplify, common mode
alter iinjp ac=0
alter iinjn ac=0
alter vinjp ac=1
alter vinjn ac=1
ac dec 40 1k 3g
let tv = -(v(drvp)+v(drvn))/(v(outp)+v(outn))
alter vinjp ac=0
alter vinjn ac=0
alter iinjp ac=1
alter iinjn ac=1
ac dec 40 1k 3g
let ia = i(vinjp)+i(vinjn)
let ti = ia/(2-ia)
let t = (ac3.tv*ti-1)/(ac3.tv+ti+2)
wrdata loop_cm.txt real(t) imag(t)

* hold, differential
alter vhold dc=1
alter iinjp ac=0
alter iinjn ac=0
alter vinjp ac=1
alter vinjn ac=-1
ac dec 40 1k 3g
let tv = -(v(drvp)-v(drvn))/(v(outp)-v(outn))
alter vinjp ac=0
alter vinjn ac=0
alter iinjp ac=1
alter iinjn ac=-1
ac dec 40 1k 3g
let ia = i(vinjp)-i(vinjn)
let ti = ia/(2-ia)
let t = (ac5.tv*ti-1)/(ac5.tv+ti+2)
wrdata loop_hold.txt real(t) imag(t)
.endc
.end
