* chain input match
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

* differential impedance at the pins, maximum and minimum gain
foreach code 7 0
  alterparam gain1 = $code
  alterparam gain2 = $code
  reset
  ac dec 40 10meg 1g
  let current = (v(xantenna.sp) - v(inp)) / 50
  let impedance = (v(inp) - v(inn)) / current
  let zr = real(impedance)
  let zi = imag(impedance)
  wrdata s11_g{$code}.txt zr zi
end
.endc
.end
