* chain gain and bandwidth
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

* sweep every gain code with both stages at the same code
foreach code 7 6 5 4 3 2 1 0
  alterparam gain1 = $code
  alterparam gain2 = $code
  reset
  ac dec 20 1meg 10g
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gr = real(gain)
  let gi = imag(gain)
  wrdata ac_g{$code}.txt gr gi
end

* step each stage alone with the other at maximum gain
foreach stage 1 2
  foreach code 7 6 5 4 3 2 1 0
    if $stage = 1
      alterparam gain1 = $code
      alterparam gain2 = 7
    else
      alterparam gain1 = 7
      alterparam gain2 = $code
    end
    reset
    ac dec 20 1meg 10g
    let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
    let gr = real(gain)
    let gi = imag(gain)
    wrdata ac_s{$stage}_g{$code}.txt gr gi
  end
end

* full banks on the n side (63) and on the p side (31) at maximum gain
alterparam gain1 = 7
alterparam gain2 = 7
foreach trim 63 31
  alterparam code1 = $trim
  alterparam code2 = $trim
  reset
  ac dec 20 1meg 10g
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gr = real(gain)
  let gi = imag(gain)
  wrdata ac_bank{$trim}.txt gr gi
end
.endc
.end
