* pulses in en windows
.include fixture.spice
.include ../cells/core.spice
.include ../cells/chain.spice
.include wake_circuit.spice
.param gain1=7 gain2=7 code1=0 code2=0
.param planted=0 amplitude=4m clocked=1 lag=0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd en pat clk dp dn

* Decide four pulses on the matched chain, one a window
tran 20p 382n 0 0.1n
let supply = v(vdd)
let enable = v(en)
let pat = v(pat)
let clk = v(clk)
let dp = v(dp)
let dn = v(dn)
wrdata wake_pulse.txt supply enable pat clk dp dn
.endc
.end
