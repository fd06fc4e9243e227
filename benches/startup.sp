Ourson-Taps startup: bias start-up on a 10 us supply ramp
* Every tap is steered to outp, so started means outp - outn within 1% of 0.6 V.
* The start is timed from t0, when the ramp passes 1.71 V, and judged against
* 0.6 V itself, because a bias that never starts would settle at once against
* its own final value. The run goes on until the gate-line filters have opened.

.include $ROOT/spice/ourson_taps.spice
.include $ROOT/spice/bias.spice

* SUPPLY RAMP AND REFERENCE
* The ramp starts at 0 V, so the operating point at t = 0 is the zero state. The
* dc values serve the operating point after the run.
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vramp supply_ramp 0 dc {vdd} pwl(0 0 10u {vdd})
vreference vref_source 0 dc 0.6 ac 1
rreference vref_source vref 1k

* TRIM CODE 7
rtrim0 supply_ramp trim0 1k
rtrim1 supply_ramp trim1 1k
rtrim2 supply_ramp trim2 1k
rtrim3 0 trim3 1k

* CLOCK HELD LOW
vclock clk_in 0 0

* EVERY TAP ON OUTP
rd0 supply_ramp d0 1k
rd1 supply_ramp d1 1k
rd2 supply_ramp d2 1k
rd3 supply_ramp d3 1k
rd4 supply_ramp d4 1k
rd5 supply_ramp d5 1k
rd6 supply_ramp d6 1k
rd7 supply_ramp d7 1k
rd8 supply_ramp d8 1k
rd9 supply_ramp d9 1k
rd10 supply_ramp d10 1k
rd11 supply_ramp d11 1k
rd12 supply_ramp d12 1k
rd13 supply_ramp d13 1k
rd14 supply_ramp d14 1k
rd15 supply_ramp d15 1k
rd16 supply_ramp d16 1k
rd17 supply_ramp d17 1k
rd18 supply_ramp d18 1k
rd19 supply_ramp d19 1k
rd20 supply_ramp d20 1k
rd21 supply_ramp d21 1k
rd22 supply_ramp d22 1k
rd23 supply_ramp d23 1k
rd24 supply_ramp d24 1k
rd25 supply_ramp d25 1k
rd26 supply_ramp d26 1k
rd27 supply_ramp d27 1k
rd28 supply_ramp d28 1k
rd29 supply_ramp d29 1k
rd30 supply_ramp d30 1k
rd31 supply_ramp d31 1k

* MACRO
xdut vdd 0 vref clk_in clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 trim0 trim1 trim2 trim3 outp outn ourson_taps
cline clk 0 64f
cnextp outp 0 2p
cnextn outn 0 2p

.control
set failed = 0
tran 10n 45u 0 50n
let supply = v(vdd)[length(v(vdd)) - 1]
let t0 = 10e-6*1.71/supply
let t0_us = 1e6*t0
echo "t0_us = $&t0_us"

* OUTPUT SETTLING
* An output still outside the band at the end of the run has not settled, and
* its settle time is printed as the run's length after t0, a lower bound that
* fails the row.
let differential = v(outp) - v(outn)
wrdata startup_output.txt differential
wrdata startup_supply.txt v(vdd)
let final = differential[length(differential) - 1]
let run_end = time[length(time) - 1]
echo "final differential $&final V"
let deviation = abs(differential - 0.6)
if abs(final - 0.6) > 0.006
  echo "not settled: the output ends at $&final V, outside 1% of 0.6 V"
  let settle_us = 1e6*(run_end - t0)
  echo "settle_us = $&settle_us"
else
  let last_exit = -1
  meas tran last_exit when deviation=0.006 cross=last
  if last_exit < 0
    echo "error: the output ends within 1% of 0.6 V but no entry into the band was found"
    set failed = 1
  else
    let settle = max(last_exit - t0, 0)
    let settle_us = 1e6*settle
    echo "settle_us = $&settle_us"
  end
end

* GATE LINE
let source_gate = v(vdd) - v(xdut.vbp)
let source_gate_level = 0.99*source_gate[length(source_gate) - 1]
let gate_line = -1
meas tran gate_line when source_gate=$&source_gate_level cross=last
if gate_line < 0
  echo "not settled: vbp never reached 99% of its final source-gate voltage"
  let vbp_us = 1e6*(run_end - t0)
  echo "vbp_us = $&vbp_us"
else
  let vbp_us = 1e6*(gate_line - t0)
  echo "vbp_us = $&vbp_us"
end

* FILTER BYPASS
* hold opens the gate-line filters 10 to 25 us after the start-up pull-downs let go, and
* below 0.3 V both bypasses are off. The full scale that the filters hold at the end of
* the run, against the operating point,
* is the step that the bypass leaves. It dies away with the filters' own time constant,
* taken from the corner of the response from vref to the output, and bypass_settle_s is
* the time it takes to fall below 0.001% of full scale. A bypass still closed at the end
* is printed as a step of 100%.
let hold = v(xdut.xbias.hold)
set end_scale = "$&final"
if hold[length(hold) - 1] > 0.3
  echo "not opened: hold is still above 0.3 V at the end of the run"
  set bypass_step = 100
else
  meas tran bypass_open when hold=0.3 fall=1
  let bypass_open_us = 1e6*(bypass_open - t0)
  echo "bypass_open_us = $&bypass_open_us"
  set bypass_step = 0
end
op
let operating_scale = v(outp) - v(outn)
echo "operating_scale_v = $&operating_scale"
if $bypass_step = 0
  let bypass_step_pct = 100*($end_scale - operating_scale)/0.6
else
  let bypass_step_pct = 100
end
echo "bypass_step_pct = $&bypass_step_pct"
set bypass_step = "$&bypass_step_pct"
ac dec 20 1m 1k
let response = mag(v(outp) - v(outn))/mag(v(vref))
let low_response = response[0]
echo "low_frequency_response = $&low_response"
let corner = -1
meas ac corner when response=0.7071*low_response fall=1
if corner < 0
  echo "error: no corner found in the response from vref to the output"
  set failed = 1
else
  let time_constant = 1/(2*pi*corner)
  let bypass_settle_s = 0
  if abs($bypass_step) > 0.001
    let bypass_settle_s = time_constant*ln(abs($bypass_step)/0.001)
  end
  echo "filter_corner_hz = $&corner"
  echo "filter_time_constant_s = $&time_constant"
  echo "bypass_settle_s = $&bypass_settle_s"
end

if $failed = 1
  quit 1
end
.endc
.end
