* delay-locked loop
.subckt dll vdds vss ref rst_n
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15
+ clk16 clk17 clk18 clk19 clk20 clk21 clk22 clk23 clk24 clk25 clk26 clk27 clk28 clk29 clk30 clk31

* pass ref through one more starved cell
* The PFD then compares two edges of one shape whatever edge ref has, and every tap is timed from refd.
* Tap 31 drives the PFD's input in place of a next cell, so it carries every tap's load. The line must
* fold back so that the PFD sits beside both of its ends, because a few femtofarads of extra wire on tap 31
* slow cell 31 alone by tens of picoseconds. The cell's own tap buffer (clkref) drives no slicer, which
* changes only that buffer's output edge, not refd's.
xcellref vdds vss ref refd clkref vctrl vcp delay

* delay line, tap k at the output of cell k
xcell0 vdds vss refd tap0 clk0 vctrl vcp delay
xcell1 vdds vss tap0 tap1 clk1 vctrl vcp delay
xcell2 vdds vss tap1 tap2 clk2 vctrl vcp delay
xcell3 vdds vss tap2 tap3 clk3 vctrl vcp delay
xcell4 vdds vss tap3 tap4 clk4 vctrl vcp delay
xcell5 vdds vss tap4 tap5 clk5 vctrl vcp delay
xcell6 vdds vss tap5 tap6 clk6 vctrl vcp delay
xcell7 vdds vss tap6 tap7 clk7 vctrl vcp delay
xcell8 vdds vss tap7 tap8 clk8 vctrl vcp delay
xcell9 vdds vss tap8 tap9 clk9 vctrl vcp delay
xcell10 vdds vss tap9 tap10 clk10 vctrl vcp delay
xcell11 vdds vss tap10 tap11 clk11 vctrl vcp delay
xcell12 vdds vss tap11 tap12 clk12 vctrl vcp delay
xcell13 vdds vss tap12 tap13 clk13 vctrl vcp delay
xcell14 vdds vss tap13 tap14 clk14 vctrl vcp delay
xcell15 vdds vss tap14 tap15 clk15 vctrl vcp delay
xcell16 vdds vss tap15 tap16 clk16 vctrl vcp delay
xcell17 vdds vss tap16 tap17 clk17 vctrl vcp delay
xcell18 vdds vss tap17 tap18 clk18 vctrl vcp delay
xcell19 vdds vss tap18 tap19 clk19 vctrl vcp delay
xcell20 vdds vss tap19 tap20 clk20 vctrl vcp delay
xcell21 vdds vss tap20 tap21 clk21 vctrl vcp delay
xcell22 vdds vss tap21 tap22 clk22 vctrl vcp delay
xcell23 vdds vss tap22 tap23 clk23 vctrl vcp delay
xcell24 vdds vss tap23 tap24 clk24 vctrl vcp delay
xcell25 vdds vss tap24 tap25 clk25 vctrl vcp delay
xcell26 vdds vss tap25 tap26 clk26 vctrl vcp delay
xcell27 vdds vss tap26 tap27 clk27 vctrl vcp delay
xcell28 vdds vss tap27 tap28 clk28 vctrl vcp delay
xcell29 vdds vss tap28 tap29 clk29 vctrl vcp delay
xcell30 vdds vss tap29 tap30 clk30 vctrl vcp delay
xcell31 vdds vss tap30 tap31 clk31 vctrl vcp delay

* compare tap 31 with the next ref edge
xpfd vdds vss refd tap31 rst_n vctrl up upb dn dnb pfd
xpump vdds vss up upb dn dnb rst_n vctrl vcp cpump
xbias vdds vss vctrl vcp dll_bias

* add wire loads
cwref ref vss 10f
cwvctrl vctrl vss 30f
.ends dll
