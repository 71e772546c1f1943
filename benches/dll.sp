* DLL lock and tap timing
.include dll_circuit.spice
.param cycles=28
.tran 0.1n {start + (cycles + 4.5)*period}

* reset from an empty loop capacitor, released between ref edges
* vctrl starts at 0 V, the slowest state, so the time until the PFD's reset asserts is the shortest
* rst_n that restarts the loop from anywhere.
.ic v(xd.vctrl)=0
vreset rst_n 0 pwl(0 0 {start + 3.5*period} 0 {start + 3.5*period + 200p} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdds ref rst_n xd.vctrl xd.refd xd.xpfd.reset_arm xd.tap0 xd.tap1 xd.tap2
+ xd.tap3 xd.tap4 xd.tap5 xd.tap6 xd.tap7 xd.tap8 xd.tap9 xd.tap10
+ xd.tap11 xd.tap12 xd.tap13 xd.tap14 xd.tap15 xd.tap16 xd.tap17
+ xd.tap18 xd.tap19 xd.tap20 xd.tap21 xd.tap22 xd.tap23 xd.tap24
+ xd.tap25 xd.tap26 xd.tap27 xd.tap28 xd.tap29 xd.tap30 xd.tap31
* Acquire at reltol = 1e-3, then measure at 1e-4
* The loop capacitor integrates every solver error on vctrl, which at 1e-3 wanders tap 31 by up to about
* 100 ps, so the first 12 cycles after the release (to 260 ns) can't count as locked and the rest run at the sign-off's 1e-4.
option reltol=1e-3 klu
stop when time > 260n
run
delete all
option reltol=1e-4
resume
rusage totiter traniter tranpoints time
let supply = v(vdds)
let vctrl = v(xd.vctrl)
let refd = v(xd.refd)
let hold = v(xd.xpfd.reset_arm)
* name each tap by its number
let tap0 = v(xd.tap0)
let tap1 = v(xd.tap1)
let tap2 = v(xd.tap2)
let tap3 = v(xd.tap3)
let tap4 = v(xd.tap4)
let tap5 = v(xd.tap5)
let tap6 = v(xd.tap6)
let tap7 = v(xd.tap7)
let tap8 = v(xd.tap8)
let tap9 = v(xd.tap9)
let tap10 = v(xd.tap10)
let tap11 = v(xd.tap11)
let tap12 = v(xd.tap12)
let tap13 = v(xd.tap13)
let tap14 = v(xd.tap14)
let tap15 = v(xd.tap15)
let tap16 = v(xd.tap16)
let tap17 = v(xd.tap17)
let tap18 = v(xd.tap18)
let tap19 = v(xd.tap19)
let tap20 = v(xd.tap20)
let tap21 = v(xd.tap21)
let tap22 = v(xd.tap22)
let tap23 = v(xd.tap23)
let tap24 = v(xd.tap24)
let tap25 = v(xd.tap25)
let tap26 = v(xd.tap26)
let tap27 = v(xd.tap27)
let tap28 = v(xd.tap28)
let tap29 = v(xd.tap29)
let tap30 = v(xd.tap30)
let tap31 = v(xd.tap31)
wrdata dll.txt supply ref rst_n vctrl refd hold tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31
.endc
.end
