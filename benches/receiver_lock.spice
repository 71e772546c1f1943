* DLL locked alone for the receiver
.include dll_circuit.spice
.param cycles=20
.tran 0.1n {start + (cycles + 2.5)*period}

* reset from the fast end, released between ref edges
vreset rst_n 0 pwl(0 0 {start + 1.5*period} 0 {start + 1.5*period + 200p} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdds ref rst_n xd.vctrl xd.refd xd.tap31
option reltol=1e-3 klu
run
let supply = v(vdds)
let vctrl = v(xd.vctrl)
let refd = v(xd.refd)
let tap31 = v(xd.tap31)
wrdata receiver_lock.txt supply ref rst_n vctrl refd tap31
.endc
.end
