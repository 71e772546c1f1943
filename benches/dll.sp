* DLL lock and tap timing
.include dll_bank.spice
.param cycles=28
.tran 0.1n {start + (cycles + 4.5)*period}

* reset from an empty loop capacitor, released between ref edges
* vctrl starts at 0 V, the slowest state, so the time until the PFD's reset asserts is the shortest
* rst_n that restarts the loop from anywhere.
.ic v(xs.xdll.vctrl)=0
vreset rst_n 0 pwl(0 0 {start + 3.5*period} 0 {start + 3.5*period + 200p} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdds ref rst_n xs.xdll.vctrl xs.xdll.refd xs.xdll.xpfd.reset_arm xs.xdll.tap0 xs.xdll.tap1 xs.xdll.tap2
+ xs.xdll.tap3 xs.xdll.tap4 xs.xdll.tap5 xs.xdll.tap6 xs.xdll.tap7 xs.xdll.tap8 xs.xdll.tap9 xs.xdll.tap10
+ xs.xdll.tap11 xs.xdll.tap12 xs.xdll.tap13 xs.xdll.tap14 xs.xdll.tap15 xs.xdll.tap16 xs.xdll.tap17
+ xs.xdll.tap18 xs.xdll.tap19 xs.xdll.tap20 xs.xdll.tap21 xs.xdll.tap22 xs.xdll.tap23 xs.xdll.tap24
+ xs.xdll.tap25 xs.xdll.tap26 xs.xdll.tap27 xs.xdll.tap28 xs.xdll.tap29 xs.xdll.tap30 xs.xdll.tap31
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
let vctrl = v(xs.xdll.vctrl)
let refd = v(xs.xdll.refd)
let hold = v(xs.xdll.xpfd.reset_arm)
* name each tap by its number
let tap0 = v(xs.xdll.tap0)
let tap1 = v(xs.xdll.tap1)
let tap2 = v(xs.xdll.tap2)
let tap3 = v(xs.xdll.tap3)
let tap4 = v(xs.xdll.tap4)
let tap5 = v(xs.xdll.tap5)
let tap6 = v(xs.xdll.tap6)
let tap7 = v(xs.xdll.tap7)
let tap8 = v(xs.xdll.tap8)
let tap9 = v(xs.xdll.tap9)
let tap10 = v(xs.xdll.tap10)
let tap11 = v(xs.xdll.tap11)
let tap12 = v(xs.xdll.tap12)
let tap13 = v(xs.xdll.tap13)
let tap14 = v(xs.xdll.tap14)
let tap15 = v(xs.xdll.tap15)
let tap16 = v(xs.xdll.tap16)
let tap17 = v(xs.xdll.tap17)
let tap18 = v(xs.xdll.tap18)
let tap19 = v(xs.xdll.tap19)
let tap20 = v(xs.xdll.tap20)
let tap21 = v(xs.xdll.tap21)
let tap22 = v(xs.xdll.tap22)
let tap23 = v(xs.xdll.tap23)
let tap24 = v(xs.xdll.tap24)
let tap25 = v(xs.xdll.tap25)
let tap26 = v(xs.xdll.tap26)
let tap27 = v(xs.xdll.tap27)
let tap28 = v(xs.xdll.tap28)
let tap29 = v(xs.xdll.tap29)
let tap30 = v(xs.xdll.tap30)
let tap31 = v(xs.xdll.tap31)
wrdata dll.txt supply ref rst_n vctrl refd hold tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31
.endc
.end
