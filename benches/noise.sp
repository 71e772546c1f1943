* chain noise figure
.include fixture.spice
.include ../cells/core.spice
.include ../cells/chain.spice
.param gain1=7 gain2=7 code1=0 code2=0

vdd vdd 0 {vdd}
vslicer vslicer 0 {vdd}
iibias vdd ibias 100u
vclk clk 0 0

vin drive 0 dc 0 ac 1
xantenna drive inp inn 0 antenna
xbench vdd 0 vslicer ibias inp inn outp outn obsp obsn clk dp dn statics

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Refer the output noise to the antenna EMF, whose gain from vin is one.
noise v(outp, outn) vin lin 1 100meg 100meg
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum

* Integrate the noise that reaches the tester's comparator in test mode, tap2 selected.
alterparam testmode = 1
reset
noise v(obsp, obsn) vin dec 20 100k 10g
setplot noise3
let rms = onoise_total
let index = vector(1)
wrdata noise_obs.txt index rms
.endc
.end
