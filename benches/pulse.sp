* pulse reception
.include fixture.spice
.include ../cells/core.spice
.include ../cells/chain.spice
.param gain1=7 gain2=7 code1=0 code2=0
.param amplitude=4m lag=0.5n

vdd vdd 0 {vdd}
vslicer vslicer 0 {vdd}
iibias vdd ibias 100u

* PAM pattern scaled to the EMF peak
xpattern pat 0 pattern
edrive drive 0 pat 0 {amplitude}
xantenna drive inp inn 0 antenna

* slicer clock, one rising edge a pulse after the chain delay
vclock clkdrive 0 pulse(0 {vdd} {20n + lag} 100p 100p 5n 20n)
rclock clkdrive clk 50

xbench vdd 0 vslicer ibias inp inn outp outn obsp obsn clk dp dn statics

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 4 mV peak at maximum gain, then 200 mV at minimum gain
foreach code 7 0
  alterparam gain1 = $code
  alterparam gain2 = $code
  if $code > 3
    alterparam amplitude = 4m
  else
    alterparam amplitude = 200m
  end
  reset
  tran 20p 172n
  let supply = v(vdd)
  let pat = v(pat)
  let clk = v(clk)
  let dp = v(dp)
  let dn = v(dn)
  let out = v(outp) - v(outn)
  wrdata pulse_g{$code}.txt pat clk dp dn supply out
end
.endc
.end
