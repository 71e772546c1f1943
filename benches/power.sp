* chain power with test mode off
.include fixture.spice
.include ../cells/core.spice
.include ../cells/chain.spice
.param gain1=7 gain2=7 code1=0 code2=0

vdd vdd 0 {vdd}
vslicer vslicer 0 {vdd}
iibias vdd ibias 100u
vclk clk 0 0

vin drive 0 dc 0
xantenna drive inp inn 0 antenna
xbench vdd 0 vslicer ibias inp inn outp outn obsp obsn clk dp dn statics

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The operating point is not trusted for idle current, so run a transient.
* Run the stages on, then powered down.
foreach enable 1 0
  alterparam enable = $enable
  reset
  tran 0.1n 300n
  let supply = v(vdd)
  let current = i(vdd)
  wrdata power_en{$enable}.txt supply current
end
.endc
.end
