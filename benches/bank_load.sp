* slicer bank input admittance
.include fixture.spice
.include ../cells/bank.spice
.param sign=1

vslicer vslicer 0 {vdd}
vclk clk 0 0

* drive both loads from BUF's output common mode
* BUF's loads drop about 0.1 V (1.70 V at tt from the chain's operating point), which sets the
* input pairs' bias and so their gate capacitance.
vbankp bankp 0 dc {vdd - 0.1} ac 1
vbankn bankn 0 dc {vdd - 0.1} ac {sign}
vmodelp modelp 0 dc {vdd - 0.1} ac 1
vmodeln modeln 0 dc {vdd - 0.1} ac {sign}

* load the bank sources with the whole bank, clocks low
xbank vslicer 0 bankp bankn
+ clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 bank

* load the model sources with the benches' model
xmodel vslicer 0 modelp modeln clk dp dn bank_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep differential (dm) and common-mode (cm) drive, admittance of one input
foreach sign -1 1
  if $sign < 0
    set mode = dm
  else
    set mode = cm
  end
  echo "bank_load: $mode sweep"
  alterparam sign = $sign
  reset
  ac dec 40 1meg 10g
  let bank = -(i(vbankp) + $sign * i(vbankn)) / 2
  let model = -(i(vmodelp) + $sign * i(vmodeln)) / 2
  let bank_r = real(bank)
  let bank_i = imag(bank)
  let model_r = real(model)
  let model_i = imag(model)
  wrdata bank_load_{$mode}.txt bank_r bank_i model_r model_i
end
.endc
.end
