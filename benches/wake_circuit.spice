* wake bench circuit
vdd vdd 0 {vdd}
vslicer vslicer 0 {vdd}
iibias vdd ibias 100u

* en low 60 ns then high 40 ns, with the 200 ps edges of a logic output
ven endrive 0 pulse(0 {vdd} 59.9n 200p 200p 39.8n 100n)
ren endrive en 50

* one pulse a window, alternating sign, leading edge at half height 15 ns after en rises
xpattern pat 0 window_pattern delay=60n

* planted DC plus the pulses scaled to the EMF peak
vplanted offset 0 {planted}
edrive drive offset pat 0 {amplitude}
xantenna drive inp inn 0 antenna

* slicer clock, one rising edge a window after the chain delay
vclock clkdrive 0 pulse(0 {vdd*clocked} {76n + lag} 100p 100p 5n 100n)
rclock clkdrive clk 50

xrx vdd 0 vslicer ibias inp inn outp outn obsp obsn clk dp dn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap en rx
xlevels vdd 0 g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap levels
