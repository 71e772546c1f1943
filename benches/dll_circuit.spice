* DLL with the bank's clock inputs
.include ../cells/dll.spice
.param period=16.667n start=2n edge=200p

* slicer clock input, its tail switch and four reset pfets
.subckt clock_load vdds vss clk
xmt vss clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmrln vdds clk vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrlp vdds clk vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrdn vdds clk vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrdp vdds clk vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clock_load

vdds vdds 0 {vdd}

* 60 MHz reference through 50 ohm
vref refdrive 0 pulse(0 {vdd} {start} {edge} {edge} {period/2 - edge} {period})
rref refdrive ref 50

xd vdds 0 ref rst_n clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15 clk16 clk17 clk18 clk19 clk20 clk21 clk22 clk23 clk24 clk25 clk26 clk27 clk28 clk29 clk30 clk31 dll
xload0 vdds 0 clk0 clock_load
xload1 vdds 0 clk1 clock_load
xload2 vdds 0 clk2 clock_load
xload3 vdds 0 clk3 clock_load
xload4 vdds 0 clk4 clock_load
xload5 vdds 0 clk5 clock_load
xload6 vdds 0 clk6 clock_load
xload7 vdds 0 clk7 clock_load
xload8 vdds 0 clk8 clock_load
xload9 vdds 0 clk9 clock_load
xload10 vdds 0 clk10 clock_load
xload11 vdds 0 clk11 clock_load
xload12 vdds 0 clk12 clock_load
xload13 vdds 0 clk13 clock_load
xload14 vdds 0 clk14 clock_load
xload15 vdds 0 clk15 clock_load
xload16 vdds 0 clk16 clock_load
xload17 vdds 0 clk17 clock_load
xload18 vdds 0 clk18 clock_load
xload19 vdds 0 clk19 clock_load
xload20 vdds 0 clk20 clock_load
xload21 vdds 0 clk21 clock_load
xload22 vdds 0 clk22 clock_load
xload23 vdds 0 clk23 clock_load
xload24 vdds 0 clk24 clock_load
xload25 vdds 0 clk25 clock_load
xload26 vdds 0 clk26 clock_load
xload27 vdds 0 clk27 clock_load
xload28 vdds 0 clk28 clock_load
xload29 vdds 0 clk29 clock_load
xload30 vdds 0 clk30 clock_load
xload31 vdds 0 clk31 clock_load
