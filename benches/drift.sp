* offset over temperature after a room-temperature trim
.include search.spice

.control
* Read the final code words of the search, bit 5 the sign
let last = length(time) - 1
let half = v(vdd)[last] / 2
set word1 = 0
set word2 = 0
set weight = 1
foreach bit 0 1 2 3 4 5
  let level = c1_$bit
  let next = $word1 + $weight * (level[last] gt half)
  set word1 = "$&next"
  let level = c2_$bit
  let next = $word2 + $weight * (level[last] gt half)
  set word2 = "$&next"
  let next = 2 * $weight
  set weight = "$&next"
end

* Hold the codes in normal use: gains at 7, stages on, tap2 and pad buffer off
alterparam fixed = 1
alterparam code1 = $word1
alterparam code2 = $word2

* Return to the sign-off's tolerance, which the search loosened
option reltol=1e-4

* Settle at each temperature. A reset puts back the deck's own temperature, so the
* temperature is set after it.
set temps = ( 27 -40 85 )
foreach case 1 2 3
  reset
  option temp=$temps[$case]
  op
  let level = v(outp) - v(outn)
  set offset_$case = "$&level"
  let level = v(ibias)
  set bias_$case = "$&level"
end

* Write a row a temperature, with the bias diode's voltage to show that it took effect
setplot new
let temp = vector(3)
let temp[0] = $temps[1]
let temp[1] = $temps[2]
let temp[2] = $temps[3]
let offset = vector(3)
let offset[0] = $offset_1
let offset[1] = $offset_2
let offset[2] = $offset_3
let bias = vector(3)
let bias[0] = $bias_1
let bias[1] = $bias_2
let bias[2] = $bias_3
let code1 = temp * 0 + $word1
let code2 = temp * 0 + $word2
wrdata drift.txt temp offset code1 code2 bias
.endc
.end
