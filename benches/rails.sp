Ourson-Taps rails: loop gain of the vlow shunt regulator
* The regulator's pair reads vlow through a short poly resistor. The deck opens that
* resistor with alter and drives the pair's gate from a source held at the rail's own
* operating point, so the loop is broken at a gate and vlow keeps every real load.
* The loop gain is taken with no load current and with 8 uA drawn into vlow, about
* the drivers' average charge when every tap switches on every clock.

.include $ROOT/spice/ourson_taps.spice
.include $ROOT/spice/bias.spice

.param dump = 0 drive_ohm = 1e12 drive_dc = 0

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

* CLOCK HELD LOW
vclock clk_in 0 0

* MID-SCALE CODE
rd0 trim_high d0 1k
rd1 trim_high d1 1k
rd2 trim_high d2 1k
rd3 trim_high d3 1k
rd4 trim_high d4 1k
rd5 trim_high d5 1k
rd6 trim_high d6 1k
rd7 trim_high d7 1k
rd8 trim_high d8 1k
rd9 trim_high d9 1k
rd10 trim_high d10 1k
rd11 trim_high d11 1k
rd12 trim_high d12 1k
rd13 trim_high d13 1k
rd14 trim_high d14 1k
rd15 trim_high d15 1k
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

* LOOP BREAK
idump 0 xdut.vlow dc {dump}
rdrive xdut.xbias.xswitch.sense drive {drive_ohm}
vdrive drive 0 dc {drive_dc} ac 1

.control
set num_threads = 1
set phase_margin_value = 180
foreach load 0 8u
  alterparam dump = $load
  alterparam drive_ohm = 1e12
  alterparam drive_dc = 0
  reset
  op
  let closed = v(xdut.vlow)
  let offset_mv = 1000*(v(xdut.vlow) - v(xdut.xbias.xswitch.replica))
  set closed_value = "$&closed"
  set offset_value = "$&offset_mv"
  echo "load $load: vlow $&closed V, $&offset_mv mV from its replica"

  * OPEN LOOP
  alterparam drive_dc = $closed_value
  alterparam drive_ohm = 1e-3
  reset
  alter r.xdut.xbias.xswitch.xrsense.x0.rbody resistance = 1e12
  op
  let moved_mv = 1000*(v(xdut.vlow) - $closed_value)
  set moved_value = "$&moved_mv"
  ac dec 20 1k 1g
  let gain = -v(xdut.vlow)/v(drive)
  let gain_db = db(gain)
  let phase = 180/pi*cph(gain)
  let dc_gain_db = gain_db[0]
  let crossover = -1
  let below_gain_db = 0
  let below_phase = 0
  let below = 0
  meas ac crossover when gain_db=0 fall=1
  if crossover < 0
    echo "rails: no unity-gain crossing at load $load"
    let margin = 0
  else
    meas ac crossing_phase find phase at=crossover
    let below = crossover/100
    meas ac below_gain_db find gain_db at=below
    meas ac below_phase find phase at=below
    * cph unwraps from the sweep's first point, so both phases are brought into -180 to 180.
    while crossing_phase > 180
      let crossing_phase = crossing_phase - 360
    end
    while crossing_phase <= -180
      let crossing_phase = crossing_phase + 360
    end
    while below_phase > 180
      let below_phase = below_phase - 360
    end
    while below_phase <= -180
      let below_phase = below_phase + 360
    end
    let margin = 180 + crossing_phase
  end

  * CHECKS
  * A regulator that is off, saturated or far from its replica gives no margin.
  let offset_mv = $offset_value
  let moved_mv = $moved_value
  if abs(offset_mv) > 60 | abs(moved_mv) > 1
    echo "rails: operating point off at load $load (offset $offset_value mV, opened loop moved vlow by $moved_value mV)"
    let margin = 0
  end
  * The gate-line filters give the loop gain slow terms below about 10 kHz, so the sign is
  * read a hundredth of the crossover, where one pole may already have turned the phase.
  if below_gain_db < 20 | below_phase < -135 | below_phase > 45
    echo "rails: loop gain at load $load is not a negative feedback of 20 dB or more"
    let margin = 0
  end
  echo "load $load: loop gain $&dc_gain_db dB at 1 kHz, $&below_gain_db dB at $&below Hz with $&below_phase deg, crossover $&crossover Hz, phase margin $&margin deg"
  if margin < $phase_margin_value
    set phase_margin_value = "$&margin"
  end
end
echo "phase_margin_deg = $phase_margin_value"
.endc
.end
