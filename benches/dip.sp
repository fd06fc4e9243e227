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
vreference vref_source 0 dc 0.6 ac 1
rreference vref_source vref 1k

* TRIM CODE 14
rtrim0 0 trim0 1k
rtrim1 supply_ramp trim1 1k
rtrim2 supply_ramp trim2 1k
rtrim3 supply_ramp trim3 1k

* CLOCK HELD LOW
vclock clk_in 0 0

* EVERY TAP ON OUTN
rd0 0 d0 1k
rd1 0 d1 1k
rd2 0 d2 1k
rd3 0 d3 1k
rd4 0 d4 1k
rd5 0 d5 1k
rd6 0 d6 1k
rd7 0 d7 1k
rd8 0 d8 1k
rd9 0 d9 1k
rd10 0 d10 1k
rd11 0 d11 1k
rd12 0 d12 1k
rd13 0 d13 1k
rd14 0 d14 1k
rd15 0 d15 1k
rd16 0 d16 1k
rd17 0 d17 1k
rd18 0 d18 1k
rd19 0 d19 1k
rd20 0 d20 1k
rd21 0 d21 1k
rd22 0 d22 1k
rd23 0 d23 1k
rd24 0 d24 1k
rd25 0 d25 1k
rd26 0 d26 1k
rd27 0 d27 1k
rd28 0 d28 1k
rd29 0 d29 1k
rd30 0 d30 1k
rd31 0 d31 1k

* MACRO
xdut vdd 0 vref clk_in clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 trim0 trim1 trim2 trim3 outp outn ourson_taps
cline clk 0 64f
cnextp outp 0 2p
cnextn outn 0 2p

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
