* wake from power-down
.include fixture.spice
.include ../cells/core.spice
.include ../cells/chain.spice
.include wake_circuit.spice
.param gain1=7 gain2=7 code1=0 code2=0
.param planted=2m amplitude=0 clocked=0 lag=0.5n

* Two windows suffice. The first wakes from the operating point with en low, and every later
* one from a settled window and 60 ns off, so the third repeats the second, the slowest.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd en outp outn

* Settle with the planted EMF, no pulse and the slicer idle
* A 0.2 ns step reads within 0.003 ns of a 0.1 ns step, where 0.5 ns reads up to 0.03 ns short.
tran 100p 202n 0 0.2n
let supply = v(vdd)
let enable = v(en)
let out = v(outp) - v(outn)
wrdata wake_settle.txt supply enable out
.endc
.end
