Ourson-Taps dip: the output after a supply dip to 0.9 V
* The macro runs from its operating point, the supply falls to 0.9 V in 0.5 us, stays
* there for 2 us and returns in 0.5 us. The output is judged against its level before
* the dip, 56 us after the supply is back. The taps sit in the delay line's reset
* state, all on outn. Run outside CI by make dip.

.include $ROOT/spice/ourson_taps.spice
.include $ROOT/spice/bias.spice

* SUPPLY DIP
* The operating point at t = 0 is the running macro at the corner's supply.
vsupply vdd 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.5u 0.9 3.5u 0.9 4u {vdd})
vramp supply_ramp 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.5u 0.9 3.5u 0.9 4u {vdd})
.include $ROOT/benches/held_macro.inc

.control
set failed = 0
tran 2n 60u 0 10n
let differential = v(outp) - v(outn)
wrdata dip_output.txt differential
wrdata dip_lines.txt v(vdd) v(xdut.vbp) v(xdut.vbp_taps) v(xdut.vcas) v(xdut.vcas_taps) v(xdut.xbias.xswitch.quiet) v(xdut.xbias.hold) v(xdut.xbias.kick)
let before = differential[0]
let final = differential[length(differential) - 1]
let run_end = time[length(time) - 1]
echo "before_v = $&before"
echo "final_v = $&final"
let error_pct = 100*(final - before)/abs(before)
echo "error_at_56us_pct = $&error_pct"
let band = 0.01*abs(before)
let deviation = abs(differential - before)
if abs(final - before) > band
  echo "not settled within 1% by the end of the run"
  let settle_us = 1e6*(run_end - 4e-6)
  echo "settle_us = $&settle_us"
else
  let last_exit = -1
  meas tran last_exit when deviation=$&band cross=last
  if last_exit < 0
    echo "error: no exit from the 1% band found"
    set failed = 1
  else
    let settle_us = 1e6*max(last_exit - 4e-6, 0)
    echo "settle_us = $&settle_us"
  end
end
if $failed = 1
  quit 1
end
.endc
.end
