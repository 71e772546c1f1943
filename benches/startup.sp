* bias start-up
.include fixture.spice
.include ../cells/core.spice
.include ../cells/chain.spice
.param gain1=7 gain2=7 code1=0 code2=0
.param ramp=1u

* supply and bias current ramp together from zero
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iibias vdd ibias dc 100u pwl(0 0 {ramp} 100u)
vslicer vslicer 0 {vdd}
vclk clk 0 0

vin drive 0 dc 0
xantenna drive inp inn 0 antenna
xbench vdd 0 vslicer ibias inp inn outp outn obsp obsn clk dp dn statics

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* load drops stand for the tail currents, one stage each
define drop(top, a, b) top - (a + b) / 2

op
let tia = drop(v(vdd), v(xbench.xrx.xchain.xloop.tiap), v(xbench.xrx.xchain.xloop.tian))
let vga1 = drop(v(vdd), v(xbench.xrx.xchain.xloop.xcore.v1p), v(xbench.xrx.xchain.xloop.xcore.v1n))
let vga2 = drop(v(vdd), v(xbench.xrx.xchain.xloop.xcore.v2p), v(xbench.xrx.xchain.xloop.xcore.v2n))
let buf = drop(v(vdd), v(outp), v(outn))
let index = vector(1)
wrdata startup_op.txt index tia vga1 vga2 buf

foreach ramp 1e-6 1e-4
  if $ramp < 1e-5
    set name = fast
  else
    set name = slow
  end
  alterparam ramp = $ramp
  reset
  let stop = $ramp + 6e-6
  tran 2n $&stop 0 20n
  let supply = v(vdd)
  let tia = drop(v(vdd), v(xbench.xrx.xchain.xloop.tiap), v(xbench.xrx.xchain.xloop.tian))
  let vga1 = drop(v(vdd), v(xbench.xrx.xchain.xloop.xcore.v1p), v(xbench.xrx.xchain.xloop.xcore.v1n))
  let vga2 = drop(v(vdd), v(xbench.xrx.xchain.xloop.xcore.v2p), v(xbench.xrx.xchain.xloop.xcore.v2n))
  let buf = drop(v(vdd), v(outp), v(outn))
  wrdata startup_{$name}.txt supply tia vga1 vga2 buf
end
.endc
.end
