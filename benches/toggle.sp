Ourson-Taps toggle: output with 218 units toggling against the same code held
* Taps 10 to 21 stay on outp. Taps k and 31 - k (k = 0 to 9) have equal weights and
* swap sides on every clock, so the ideal output is the same on every clock. The
* second run holds the same code, and the difference of the two at the sample
* instants is the toggle-dependent error.

.include $ROOT/spice/ourson_taps.spice
.include $ROOT/spice/bias.spice

.param toggle_ohm = 1k hold_ohm = 1e12

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 0.6
rreference vref_source vref 1k

* TRIM CODE 7
vhigh trim_high 0 {vdd}
rtrim0 trim_high trim0 1k
rtrim1 trim_high trim1 1k
rtrim2 trim_high trim2 1k
rtrim3 0 trim3 1k

* CLOCK
* Low for the first half period, as in the stream bench.
.param period = {1/12.288e6}
vclock clock_source 0 pulse(0 {vdd} {period/2} 150p 150p {period/2-150p} {period})
rclock clock_source clk_in 100
cline line_clk 0 64f

* TOGGLING BITS
* A flip-flop on the buffered clock stands in for the delay line's, with the kit
* flip-flop's least clock-to-q at the corner.
.param clock_to_q = {vdd < 1.75 ? 0.44n : (vdd > 1.85 ? 0.18n : 0.28n)}
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p
.model toggle_flop d_dff clk_delay={clock_to_q} rise_delay=1p fall_delay=1p ic=1
aclock [line_clk] [line_clk_digital] to_digital
aflop flop_b line_clk_digital null null flop_q flop_b toggle_flop
abits [flop_q flop_b] [bit_a bit_b] to_analog

* HELD BITS
vhold_a hold_a 0 {vdd}
vhold_b hold_b 0 0

* TAP INPUTS
* Each tap input has a toggling path and a holding path, and the run sets one of
* them to 1 kOhm and the other to 1 TOhm.
rtoggle0 bit_a d0 {toggle_ohm}
rtoggle1 bit_a d1 {toggle_ohm}
rtoggle2 bit_a d2 {toggle_ohm}
rtoggle3 bit_a d3 {toggle_ohm}
rtoggle4 bit_a d4 {toggle_ohm}
rtoggle5 bit_a d5 {toggle_ohm}
rtoggle6 bit_a d6 {toggle_ohm}
rtoggle7 bit_a d7 {toggle_ohm}
rtoggle8 bit_a d8 {toggle_ohm}
rtoggle9 bit_a d9 {toggle_ohm}
rtoggle22 bit_b d22 {toggle_ohm}
rtoggle23 bit_b d23 {toggle_ohm}
rtoggle24 bit_b d24 {toggle_ohm}
rtoggle25 bit_b d25 {toggle_ohm}
rtoggle26 bit_b d26 {toggle_ohm}
rtoggle27 bit_b d27 {toggle_ohm}
rtoggle28 bit_b d28 {toggle_ohm}
rtoggle29 bit_b d29 {toggle_ohm}
rtoggle30 bit_b d30 {toggle_ohm}
rtoggle31 bit_b d31 {toggle_ohm}
rhold0 hold_a d0 {hold_ohm}
rhold1 hold_a d1 {hold_ohm}
rhold2 hold_a d2 {hold_ohm}
rhold3 hold_a d3 {hold_ohm}
rhold4 hold_a d4 {hold_ohm}
rhold5 hold_a d5 {hold_ohm}
rhold6 hold_a d6 {hold_ohm}
rhold7 hold_a d7 {hold_ohm}
rhold8 hold_a d8 {hold_ohm}
rhold9 hold_a d9 {hold_ohm}
rhold22 hold_b d22 {hold_ohm}
rhold23 hold_b d23 {hold_ohm}
rhold24 hold_b d24 {hold_ohm}
rhold25 hold_b d25 {hold_ohm}
rhold26 hold_b d26 {hold_ohm}
rhold27 hold_b d27 {hold_ohm}
rhold28 hold_b d28 {hold_ohm}
rhold29 hold_b d29 {hold_ohm}
rhold30 hold_b d30 {hold_ohm}
rhold31 hold_b d31 {hold_ohm}
rd10 trim_high d10 1k
rd11 trim_high d11 1k
rd12 trim_high d12 1k
rd13 trim_high d13 1k
rd14 trim_high d14 1k
rd15 trim_high d15 1k
rd16 trim_high d16 1k
rd17 trim_high d17 1k
rd18 trim_high d18 1k
rd19 trim_high d19 1k
rd20 trim_high d20 1k
rd21 trim_high d21 1k

* MACRO
xdut vdd 0 vref clk_in line_clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 trim0 trim1 trim2 trim3 outp outn ourson_taps
cnextp outp 0 2p
cnextn outn 0 2p

* The difference is microvolts within one transient, so the default tolerance
* moves it by several microvolts. KLU as in the stream bench.
.options reltol=1e-5
* The flip-flop and bridges are XSPICE devices, which cut trtol to 1 (design notes,
* "XSPICE devices cut trtol to 1"). xtrtol sets it. The time step follows trtol times
* reltol, so at this reltol xtrtol 140 still keeps the sample differences within 0.2 uV
* of a run at reltol 1e-6 (tt and ss_cold), with half the time points of xtrtol 14.
* The vlow and vcasc peaks, which no row reads, come out about 2% below that run.
.options klu chgtol=1e-14 xtrtol=140 xmu=0.4
.save v(vdd) v(outp) v(outn) v(d0) v(d31) v(xdut.vlow) v(xdut.vcasc)

.control
set num_threads = 1
let clocks = 6
let sample_lead = 0.5e-9
let period = 1/12.288e6
let stop = clocks*period
let late = (clocks - 1)*period - sample_lead
let last = clocks*period - sample_lead
let window = (clocks - 1)*period
set problems = 0

* TOGGLING
* A measure that finds nothing keeps the value set before it, so every one starts at -1.
tran 10n $&stop
let level = v(outp) - v(outn)
let level_late = -1
let level_last = -1
let bit_late = -1
let bit_last = -1
let vlow_high = -1
let vlow_low = -1
let vcasc_high = -1
let vcasc_low = -1
meas tran level_late find level at=$&late
meas tran level_last find level at=$&last
meas tran bit_late find v(d0) at=$&late
meas tran bit_last find v(d0) at=$&last
meas tran vlow_high max v(xdut.vlow) from=$&window to=$&stop
meas tran vlow_low min v(xdut.vlow) from=$&window to=$&stop
meas tran vcasc_high max v(xdut.vcasc) from=$&window to=$&stop
meas tran vcasc_low min v(xdut.vcasc) from=$&window to=$&stop
if level_late < 0 | level_last < 0 | bit_late < -0.5 | bit_last < -0.5 | vlow_low < 0 | vcasc_low < -0.5
  echo "toggle: a measure of the toggling run found no point"
  set problems = 1
end
let swing = abs(bit_late - bit_last)/v(vdd)[0]
if swing < 0.9
  echo "toggle: d0 did not toggle between the last two samples"
  set problems = 1
end
set toggle_late = "$&level_late"
set toggle_last = "$&level_last"
let vlow_peak_mv = 1000*(vlow_high - vlow_low)
let vcasc_peak_mv = 1000*(vcasc_high - vcasc_low)
set vlow_peak = "$&vlow_peak_mv"
set vcasc_peak = "$&vcasc_peak_mv"

* HELD
foreach index 0 1 2 3 4 5 6 7 8 9 22 23 24 25 26 27 28 29 30 31
  alter rtoggle$index = 1e12
  alter rhold$index = 1k
end
tran 10n $&stop
let level = v(outp) - v(outn)
let level_late = -1
let level_last = -1
let bit_low = -1
let bit_high = -1
meas tran level_late find level at=$&late
meas tran level_last find level at=$&last
meas tran bit_low min v(d0) from=$&window to=$&stop
meas tran bit_high max v(d31) from=$&window to=$&stop
if level_late < 0 | level_last < 0 | bit_low < -0.5 | bit_high < -0.5
  echo "toggle: a measure of the held run found no point"
  set problems = 1
end
if bit_low < 0.9*v(vdd)[0] | bit_high > 0.1*v(vdd)[0]
  echo "toggle: the held run does not hold d0 high and d31 low"
  set problems = 1
end
let held_drift_uv = 1e6*(level_last - level_late)
echo "held_drift_uv = $&held_drift_uv"

* OPERATING POINT
* The held output is 272 units, 0.6 V * 272/490 at any corner. An output off by more than
* 3% is added to the figure, so a wrong bias fails the row instead of voiding the run.
let level_ideal = 0.6*272/490
let level_off = abs(level_last/level_ideal - 1)
let level_excess = level_ideal*((level_off - 0.03) + abs(level_off - 0.03))/2
if level_excess > 0
  echo "toggle: held output $&level_last V, more than 3% from $&level_ideal V"
end

* FIGURES
let difference_late = $toggle_late - level_late
let difference_last = $toggle_last - level_last
echo "toggling minus held at the last two samples: $&difference_late V, $&difference_last V"
* The change between the last two samples is added, so a run that has not settled
* reports more, not less.
let unsettled = abs(difference_last - difference_late)
let difference_uv = 1e6*(abs(difference_late) + unsettled + level_excess)
if abs(difference_last) > abs(difference_late)
  let difference_uv = 1e6*(abs(difference_last) + unsettled + level_excess)
end
if $problems = 1
  let difference_uv = 1e6
end
echo "vlow_peak_mv = $vlow_peak"
echo "vcasc_peak_mv = $vcasc_peak"
echo "difference_uv = $&difference_uv"
.endc
.end
