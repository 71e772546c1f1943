* untrimmed offset against trim range
.include fixture.spice
.include ../cells/core.spice
.include ../cells/chain.spice
.param gain1=7 gain2=7 code1=0 code2=0

vdd vdd 0 {vdd}
vslicer vslicer 0 {vdd}
iibias vdd ibias 100u
vclk clk 0 0

* antenna with no signal
vin drive 0 dc 0
xantenna drive inp inn 0 antenna
xbench vdd 0 vslicer ibias inp inn outp outn obsp obsn clk dp dn statics

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each op opens a new plot, so results pass between steps as variables.
* Untrimmed offsets, then both full banks of stage 1
foreach word 0 63 31
  alterparam code1 = $word
  reset
  op
  let level = v(xbench.xrx.xchain.xloop.xcore.v1p) - v(xbench.xrx.xchain.xloop.xcore.v1n)
  set stage1_$word = "$&level"
end

* Search stage 1 at DC by the logic's rule, sign first, then bits 4 to 0
let sign = 32 * ($stage1_0 gt 0)
set sign = "$&sign"
set code = $sign
foreach bitvalue 16 8 4 2 1
  let trial = $code + $bitvalue
  set trial = "$&trial"
  alterparam code1 = $trial
  reset
  op
  let level = v(xbench.xrx.xchain.xloop.xcore.v1p) - v(xbench.xrx.xchain.xloop.xcore.v1n)
  let keep = (level gt 0) eq ($sign gt 0)
  if keep
    set code = $trial
  end
end

* Offset left at the BUF output, then both full banks of stage 2
alterparam code1 = $code
foreach word 0 63 31
  alterparam code2 = $word
  reset
  op
  let level = v(outp) - v(outn)
  set stage2_$word = "$&level"
end

setplot new
let word = vector(3)
let stage1 = vector(3)
let stage1[0] = $stage1_0
let stage1[1] = $stage1_63
let stage1[2] = $stage1_31
let stage2 = vector(3)
let stage2[0] = $stage2_0
let stage2[1] = $stage2_63
let stage2[2] = $stage2_31
let searched = word * 0 + $code
wrdata mismatch.txt word stage1 stage2 searched
.endc
.end
