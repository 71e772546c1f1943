* core gain and bandwidth from a TIA-like drive
.include ../cells/core.spice
.include ../cells/bias.spice
.include ../cells/slicer.spice
.include ../cells/bank.spice

vdd vdd 0 {vdd}

* bias the tails from the project's own constant-gm cell, as in the chain
iibias vdd ibias 100u
xbias vdd 0 ibias vbn vbi bias
cwvbn vbn 0 100f

* drive the core like the TIA, 200 ohm a side at its 1.30 V output common mode
vcm cm 0 1.3
vin drive 0 dc 0 ac 1
edp sp cm drive 0 0.5
edn cm sn drive 0 0.5
rsp sp inp 200
rsn sn inn 200

* set both stages to code 7, both trim codes to 0, the taps off and the stages on
xcore vdd 0 inp inn outp outn vbn vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tracep tracen vdd core

* load the outputs with the slicer bank, its clocks low, and 100 um of wire
xbank vdd 0 outp outn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 bank
cwop outp 0 10f
cwon outn 0 10f

* load the trace with its wire, held near ground as the pad buffer holds it with obs_en low
cwtrp tracep 0 40f
cwtrn tracen 0 40f
xpullp tracep vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpulln tracen vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
set num_threads=1

* sweep the differential gain from the drive's EMF
ac dec 40 1meg 20g
let gain = db((v(outp) - v(outn)) / v(drive))

* measure the low-frequency gain and the -3 dB point
* A failed measure keeps its old value, so each one starts from an impossible value.
let low_found = -1000
meas ac low_found find gain at=1meg
let corner_found = -1
if low_found > -1000
  let target = low_found - 3
  meas ac corner_found when gain=target fall=1
end

* print the figures only where their measures ran
if low_found > -1000
  let gain_db = low_found
  echo "gain_db = $&gain_db"
else
  echo "core: no gain at 1 MHz"
end
if corner_found > 0
  let bw_mhz = corner_found / 1e6
  echo "bw_mhz = $&bw_mhz"
else
  echo "core: the gain never falls 3 dB below its low-frequency value"
end
.endc
.end
