* DLL lock, tap timing and sampler power
.include ../cells/bank.spice
.include ../cells/dll.spice
.include ../cells/sampler.spice
.param cycles=28 period=16.667n start=2n
.tran 0.1n {start + (cycles + 2.5)*period}

vdds vdds 0 {vdd}

* 60 MHz reference through 50 ohm, reset released between ref edges
vref refdrive 0 pulse(0 {vdd} {start} 200p 200p {period/2 - 200p} {period})
rref refdrive ref 50
vreset rst_n 0 pwl(0 0 {start + 1.5*period} 0 {start + 1.5*period + 200p} {vdd})

* bank inputs at BUF's output common mode through its load, 10 mV apart
* BUF's loads drop about 0.1 V (1.70 V at tt in the chain's operating point), as in bank_load.
vinp inpdrive 0 {vdd - 0.1 + 0.005}
vinn inndrive 0 {vdd - 0.1 - 0.005}
rinp inpdrive inp 330
rinn inndrive inn 330

xs vdds 0 ref rst_n inp inn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 tap7 tap15 tap23 sampler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdds ref rst_n xs.xdll.vctrl vdds#branch xs.xdll.tap0 xs.xdll.tap1 xs.xdll.tap2 xs.xdll.tap3 xs.xdll.tap4 xs.xdll.tap5 xs.xdll.tap6 xs.xdll.tap7 xs.xdll.tap8 xs.xdll.tap9 xs.xdll.tap10 xs.xdll.tap11 xs.xdll.tap12 xs.xdll.tap13 xs.xdll.tap14 xs.xdll.tap15 xs.xdll.tap16 xs.xdll.tap17 xs.xdll.tap18 xs.xdll.tap19 xs.xdll.tap20 xs.xdll.tap21 xs.xdll.tap22 xs.xdll.tap23 xs.xdll.tap24 xs.xdll.tap25 xs.xdll.tap26 xs.xdll.tap27 xs.xdll.tap28 xs.xdll.tap29 xs.xdll.tap30 xs.xdll.tap31
* Acquire at reltol = 1e-3, then measure at 3e-4
* The loop capacitor integrates every solver error on vctrl, which at 1e-3 wanders tap 31 by up to about
* 100 ps. Eight cycles after the reset release the error is still over 140 ps at every corner, so no cycle
* run at 1e-3 can count as locked.
option reltol=1e-3 klu
stop when time > 160n
run
delete all
option reltol=3e-4
resume
rusage totiter traniter tranpoints time
let supply = v(vdds)
let current = -i(vdds)
let vctrl = v(xs.xdll.vctrl)
wrdata dll.txt supply ref rst_n vctrl current xs.xdll.tap0 xs.xdll.tap1 xs.xdll.tap2 xs.xdll.tap3 xs.xdll.tap4 xs.xdll.tap5 xs.xdll.tap6 xs.xdll.tap7 xs.xdll.tap8 xs.xdll.tap9 xs.xdll.tap10 xs.xdll.tap11 xs.xdll.tap12 xs.xdll.tap13 xs.xdll.tap14 xs.xdll.tap15 xs.xdll.tap16 xs.xdll.tap17 xs.xdll.tap18 xs.xdll.tap19 xs.xdll.tap20 xs.xdll.tap21 xs.xdll.tap22 xs.xdll.tap23 xs.xdll.tap24 xs.xdll.tap25 xs.xdll.tap26 xs.xdll.tap27 xs.xdll.tap28 xs.xdll.tap29 xs.xdll.tap30 xs.xdll.tap31
.endc
.end
