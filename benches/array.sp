Ourson-Taps unit array: tap currents against the reference stack
* The tails sit at the tap's working level (vdd - 0.59 V) and ref at the chain top of code 7
* (0.6 V). Both gate lines are driven as the bias drives them at the top level: vbp is found
* by secant steps so that the reference stack carries 49 units of 0.51 uA, and vcas sits
* ten unit currents times 42 kOhm below it.

* SUPPLY
vsupply vdd 0 {vdd}

* GATE LINES
.param gate = {vdd - 1.25}
vgate gate_source 0 {gate}
rgate gate_source vbp 1k
vcascode cascode_source 0 {gate - 0.214}
rcascode cascode_source vcas 1k

* REFERENCE STACK AND TAILS
vref ref_source 0 0.6
rref ref_source ref 100
vtail0 tail0_source 0 {vdd - 0.59}
rtail0 tail0_source tail0 100
vtail1 tail1_source 0 {vdd - 0.59}
rtail1 tail1_source tail1 100
vtail2 tail2_source 0 {vdd - 0.59}
rtail2 tail2_source tail2 100
vtail3 tail3_source 0 {vdd - 0.59}
rtail3 tail3_source tail3 100
vtail4 tail4_source 0 {vdd - 0.59}
rtail4 tail4_source tail4 100
vtail5 tail5_source 0 {vdd - 0.59}
rtail5 tail5_source tail5 100
vtail6 tail6_source 0 {vdd - 0.59}
rtail6 tail6_source tail6 100
vtail7 tail7_source 0 {vdd - 0.59}
rtail7 tail7_source tail7 100
vtail8 tail8_source 0 {vdd - 0.59}
rtail8 tail8_source tail8 100
vtail9 tail9_source 0 {vdd - 0.59}
rtail9 tail9_source tail9 100
vtail10 tail10_source 0 {vdd - 0.59}
rtail10 tail10_source tail10 100
vtail11 tail11_source 0 {vdd - 0.59}
rtail11 tail11_source tail11 100
vtail12 tail12_source 0 {vdd - 0.59}
rtail12 tail12_source tail12 100
vtail13 tail13_source 0 {vdd - 0.59}
rtail13 tail13_source tail13 100
vtail14 tail14_source 0 {vdd - 0.59}
rtail14 tail14_source tail14 100
vtail15 tail15_source 0 {vdd - 0.59}
rtail15 tail15_source tail15 100
vtail16 tail16_source 0 {vdd - 0.59}
rtail16 tail16_source tail16 100
vtail17 tail17_source 0 {vdd - 0.59}
rtail17 tail17_source tail17 100
vtail18 tail18_source 0 {vdd - 0.59}
rtail18 tail18_source tail18 100
vtail19 tail19_source 0 {vdd - 0.59}
rtail19 tail19_source tail19 100
vtail20 tail20_source 0 {vdd - 0.59}
rtail20 tail20_source tail20 100
vtail21 tail21_source 0 {vdd - 0.59}
rtail21 tail21_source tail21 100
vtail22 tail22_source 0 {vdd - 0.59}
rtail22 tail22_source tail22 100
vtail23 tail23_source 0 {vdd - 0.59}
rtail23 tail23_source tail23 100
vtail24 tail24_source 0 {vdd - 0.59}
rtail24 tail24_source tail24 100
vtail25 tail25_source 0 {vdd - 0.59}
rtail25 tail25_source tail25 100
vtail26 tail26_source 0 {vdd - 0.59}
rtail26 tail26_source tail26 100
vtail27 tail27_source 0 {vdd - 0.59}
rtail27 tail27_source tail27 100
vtail28 tail28_source 0 {vdd - 0.59}
rtail28 tail28_source tail28 100
vtail29 tail29_source 0 {vdd - 0.59}
rtail29 tail29_source tail29 100
vtail30 tail30_source 0 {vdd - 0.59}
rtail30 tail30_source tail30 100
vtail31 tail31_source 0 {vdd - 0.59}
rtail31 tail31_source tail31 100

* ARRAY
* The reference stack and the taps share the gate lines, as they do at the top level.
xarray vdd vbp vcas vbp vcas ref tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16 tail17 tail18 tail19 tail20 tail21 tail22 tail23 tail24 tail25 tail26 tail27 tail28 tail29 tail30 tail31 unit_array

.control
set failed = 0

* GATE LINE SEARCH
* Six secant steps on the reference current, from two points 50 mV apart. Values cross
* from one operating point to the next as strings, since each op opens a new plot.
op
let supply = v(vdd)
set supply_value = "$&supply"
let gate = supply - 1.3
set gate_low = "$&gate"
alter vgate dc = $gate_low
let cascode = gate - 0.214
set cascode_value = "$&cascode"
alter vcascode dc = $cascode_value
op
let current = i(vref)
set current_low = "$&current"
let gate = $supply_value - 1.25
set gate_high = "$&gate"
let cascode = gate - 0.214
set cascode_value = "$&cascode"
alter vgate dc = $gate_high
alter vcascode dc = $cascode_value
op
let current = i(vref)
set current_high = "$&current"
foreach step 1 2 3 4 5 6
  let span = $gate_high - $gate_low
  let rise = $current_high - $current_low
  if abs(rise) < 1e-12 | abs(span) < 1e-6
    break
  end
  let gate = $gate_high + (24.99e-6 - $current_high)*span/rise
  if gate > $supply_value - 0.5
    let gate = $supply_value - 0.5
  end
  if gate < $supply_value - 1.8
    let gate = $supply_value - 1.8
  end
  set gate_low = $gate_high
  set current_low = $current_high
  set gate_high = "$&gate"
  let cascode = gate - 0.214
  set cascode_value = "$&cascode"
  alter vgate dc = $gate_high
  alter vcascode dc = $cascode_value
  op
  let current = i(vref)
  set current_high = "$&current"
end

* OPERATING POINT
let reference = i(vref)
let reference_error = 100*(reference/24.99e-6 - 1)
let source_gate = v(vdd) - v(vbp)
let reference_ua = 1e6*reference
echo "reference_ua = $&reference_ua"
echo "gate_vsg = $&source_gate"
if abs(reference_error) > 1
  echo "error: the reference stack carries $&reference_error % off its 24.99 uA"
  set failed = 1
end

* TAP CURRENTS
* Each tap against its coefficient times a reference unit, in % of the largest tap.
compose units values 1 2 4 6 9 12 15 18 20 22 23 23 23 23 22 22 22 22 23 23 23 23 22 20 18 15 12 9 6 4 2 1
let unit = reference/49
let worst = 0
let worst_tap = -1
let total = 0
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let current = i(vtail$tap)
  let total = total + current
  let error = 100*(current - units[$tap]*unit)/(23*unit)
  echo "tap $tap error $&error %"
  if abs(error) > abs(worst)
    let worst = error
    let worst_tap = $tap
  end
end
let ratio = total/reference
echo "tap_ratio = $&ratio"
echo "worst_tap = $&worst_tap"
echo "tap_error_pct = $&worst"
if abs(ratio - 10) > 0.5
  echo "error: the taps carry $&ratio times the reference stack, expected 10"
  set failed = 1
end

* A wrong operating point gives a failing figure rather than a void run.
let worst_abs = abs(worst)
if $failed = 1
  let worst_abs = 100
end
echo "worst_tap_error_pct = $&worst_abs"
.endc
.end
