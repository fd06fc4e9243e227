Ourson-Taps restart: bias start-up on a 10 us supply ramp shortly after a power-down
* The macro runs from its operating point, the supply falls to 0 V in 1 us, stays
* there for 10 us and ramps back in 10 us, with every tap in the delay line's reset
* state, all on outn. The start is timed from t0, when the ramp passes 1.71 V, and
* judged against the output before the power-down. The run goes on until the
* gate-line filters have opened.

.include $ROOT/spice/ourson_taps.spice
.include $ROOT/spice/bias.spice

* SUPPLY POWER-DOWN AND RAMP
* The operating point at t = 0 is the running macro at the corner's supply.
vsupply vdd 0 dc {vdd} pwl(0 {vdd} 1u 0 11u 0 21u {vdd})
vramp supply_ramp 0 dc {vdd} pwl(0 {vdd} 1u 0 11u 0 21u {vdd})
.include $ROOT/benches/held_macro.inc

.control
set failed = 0
tran 2n 56u 0 10n
let supply = v(vdd)[length(v(vdd)) - 1]
let t0 = 11e-6 + 10e-6*1.71/supply
let t0_us = 1e6*t0
echo "t0_us = $&t0_us"

* LINES LEFT BY THE POWER-DOWN
* The filtered gate lines at the end of the 10 us at 0 V.
meas tran vbp_taps_off find v(xdut.vbp_taps) at=10.9u
meas tran vcas_taps_off find v(xdut.vcas_taps) at=10.9u

* OUTPUT SETTLING
* The output is judged against its level before the power-down. An output still
* outside the band at the end of the run has not settled, and its settle time is
* printed as the run's length after t0, a lower bound that fails the row.
let differential = v(outp) - v(outn)
wrdata restart_output.txt differential
wrdata restart_lines.txt v(vdd) v(xdut.vbp) v(xdut.vbp_taps) v(xdut.vcas) v(xdut.vcas_taps) v(xdut.xbias.xswitch.quiet) v(xdut.xbias.hold) v(xdut.xbias.kick)
let before = differential[0]
let final = differential[length(differential) - 1]
let run_end = time[length(time) - 1]
echo "before_v = $&before"
echo "final differential $&final V"
let band = 0.01*abs(before)
let deviation = abs(differential - before)
let magnitude = abs(differential)
let peak_after = 0
meas tran peak_after max magnitude from=$&t0 to=$&run_end
if abs(final - before) > band
  echo "not settled: the output ends at $&final V, outside 1% of $&before V"
  let settle_us = 1e6*(run_end - t0)
  echo "settle_us = $&settle_us"
else
  let last_exit = -1
  meas tran last_exit when deviation=$&band cross=last
  if last_exit < 0
    echo "error: the output ends within 1% of its level before the power-down but no entry into the band was found"
    set failed = 1
  else
    let settle = max(last_exit - t0, 0)
    let settle_us = 1e6*settle
    echo "settle_us = $&settle_us"
  end
end

if $failed = 1
  quit 1
end
.endc
.end
