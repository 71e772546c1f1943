* TIA loop stability
.include fixture.spice
.include ../cells/core.spice
.include ../cells/chain.spice
.param gain1=7 gain2=7 code1=0 code2=0
.param vp=0 vn=0 ip=0 in=0

vdd vdd 0 {vdd}
vslicer vslicer 0 {vdd}
iibias vdd ibias 100u
vclk clk 0 0

* Break each feedback resistor at its input end, inputs open and pads kept.
vbreakp inp fbp dc 0 ac {vp}
vbreakn inn fbn dc 0 ac {vn}
iinjectp 0 inp dc 0 ac {ip}
iinjectn 0 inn dc 0 ac {in}

xchain vdd 0 inp inn outp outn ibias obsp obsn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap vdd fbp fbn chain_open
xlevels vdd 0 g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap levels

* slicer bank, route and pads as in every bench
xbank vslicer 0 outp outn clk dp dn bank_input
cwop outp 0 10f
cwon outn 0 10f
cobsp obsp 0 5p
cobsn obsn 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* differential (dm) and common-mode (cm) loops, voltage then current injection
foreach sign -1 1
  if $sign < 0
    set mode = dm
  else
    set mode = cm
  end
  alterparam vp = 1
  alterparam vn = $sign
  alterparam ip = 0
  alterparam in = 0
  reset
  ac dec 40 1meg 20g
  let xr = real(v(inp))
  let xi = imag(v(inp))
  let yr = real(v(fbp))
  let yi = imag(v(fbp))
  wrdata stb_{$mode}_v.txt xr xi yr yi
  alterparam vp = 0
  alterparam vn = 0
  alterparam ip = 1
  alterparam in = $sign
  reset
  ac dec 40 1meg 20g
  let ir = real(-i(vbreakp))
  let ii = imag(-i(vbreakp))
  let jr = 1 + 0 * ir
  let ji = 0 * ir
  wrdata stb_{$mode}_i.txt ir ii jr ji
end
.endc
.end
