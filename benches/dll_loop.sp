* DLL loop direction and restart near lock
.include dll_circuit.spice
.param restart={start + 18*period}
.tran 0.1n {start + 28.5*period}

* reset from the fast end, then a 0.2 ns rst_n near lock
* The restart pulse ends 0.4 ns after a ref edge, just ahead of refd and tap 31, and its reset pfet
* moves tap 31 ahead of refd in the next cycles.
vreset rst_n 0 pwl(0 0 {start + 1.5*period} 0 {start + 1.5*period + 200p} {vdd} {restart} {vdd}
+ {restart + 100p} 0 {restart + 300p} 0 {restart + 400p} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdds ref rst_n xd.vctrl xd.refd xd.tap31
option reltol=1e-3 klu
run
rusage totiter traniter tranpoints time
let supply = v(vdds)
let vctrl = v(xd.vctrl)
let refd = v(xd.refd)
let tap31 = v(xd.tap31)
wrdata dll_loop.txt supply ref rst_n vctrl refd tap31
.endc
.end
