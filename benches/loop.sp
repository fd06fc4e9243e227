Ourson-Taps loop: V-to-I loop gain, chain current and bias headroom
* The loop gain is taken at the chain top of a second bias and unit array, with
* Middlebrook's voltage and current injections. Every path from the op-amp back
* to the chain (gate line, and vcas through the cascode) passes that node, so
* the two runs give the whole return ratio with every real load in place. A third
* copy has its gate-line filters shorted, as the bypass holds them during start-up,
* so the op-amp also drives the tap units' gates.
* Inside the unit array only node voltages are probed, because the extracted
* array renumbers its devices. A unit's Vdsat comes from the bias's own unit
* copies (xreps, xrepc) at the same gate voltages and current.

.include $ROOT/spice/ourson_taps.spice
.include $ROOT/spice/bias.spice

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 0.6
rreference vref_source vref 1k

* TRIM CODE 7
vtrim0 trim0_source 0 {vdd}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {vdd}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {vdd}
rtrim2 trim2_source trim2 1k
vtrim3 trim3_source 0 0
rtrim3 trim3_source trim3 1k

* CLOCK HELD LOW
vclock clk_in 0 0

* TAP 10 ON OUTP
vd0 d0_source 0 0
rd0 d0_source d0 1k
vd1 d1_source 0 0
rd1 d1_source d1 1k
vd2 d2_source 0 0
rd2 d2_source d2 1k
vd3 d3_source 0 0
rd3 d3_source d3 1k
vd4 d4_source 0 0
rd4 d4_source d4 1k
vd5 d5_source 0 0
rd5 d5_source d5 1k
vd6 d6_source 0 0
rd6 d6_source d6 1k
vd7 d7_source 0 0
rd7 d7_source d7 1k
vd8 d8_source 0 0
rd8 d8_source d8 1k
vd9 d9_source 0 0
rd9 d9_source d9 1k
vd10 d10_source 0 {vdd}
rd10 d10_source d10 1k
vd11 d11_source 0 0
rd11 d11_source d11 1k
vd12 d12_source 0 0
rd12 d12_source d12 1k
vd13 d13_source 0 0
rd13 d13_source d13 1k
vd14 d14_source 0 0
rd14 d14_source d14 1k
vd15 d15_source 0 0
rd15 d15_source d15 1k
vd16 d16_source 0 0
rd16 d16_source d16 1k
vd17 d17_source 0 0
rd17 d17_source d17 1k
vd18 d18_source 0 0
rd18 d18_source d18 1k
vd19 d19_source 0 0
rd19 d19_source d19 1k
vd20 d20_source 0 0
rd20 d20_source d20 1k
vd21 d21_source 0 0
rd21 d21_source d21 1k
vd22 d22_source 0 0
rd22 d22_source d22 1k
vd23 d23_source 0 0
rd23 d23_source d23 1k
vd24 d24_source 0 0
rd24 d24_source d24 1k
vd25 d25_source 0 0
rd25 d25_source d25 1k
vd26 d26_source 0 0
rd26 d26_source d26 1k
vd27 d27_source 0 0
rd27 d27_source d27 1k
vd28 d28_source 0 0
rd28 d28_source d28 1k
vd29 d29_source 0 0
rd29 d29_source d29 1k
vd30 d30_source 0 0
rd30 d30_source d30 1k
vd31 d31_source 0 0
rd31 d31_source d31 1k

* MACRO
xdut vdd 0 vref clk_in clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 trim0 trim1 trim2 trim3 outp outn ourson_taps
cline clk 0 64f
cnextp outp 0 2p
cnextn outn 0 2p

* CHAIN PROBE
* Ten load units in series are the code 7 sense resistance at this corner.
vprobe probe_top 0 1
xprobe1 probe_top probe1 0 sky130_fd_pr__res_high_po_0p69 l=3.98 mult=1 m=1
xprobe2 probe1 probe2 0 sky130_fd_pr__res_high_po_0p69 l=3.98 mult=1 m=1
xprobe3 probe2 probe3 0 sky130_fd_pr__res_high_po_0p69 l=3.98 mult=1 m=1
xprobe4 probe3 probe4 0 sky130_fd_pr__res_high_po_0p69 l=3.98 mult=1 m=1
xprobe5 probe4 probe5 0 sky130_fd_pr__res_high_po_0p69 l=3.98 mult=1 m=1
xprobe6 probe5 probe6 0 sky130_fd_pr__res_high_po_0p69 l=3.98 mult=1 m=1
xprobe7 probe6 probe7 0 sky130_fd_pr__res_high_po_0p69 l=3.98 mult=1 m=1
xprobe8 probe7 probe8 0 sky130_fd_pr__res_high_po_0p69 l=3.98 mult=1 m=1
xprobe9 probe8 probe9 0 sky130_fd_pr__res_high_po_0p69 l=3.98 mult=1 m=1
xprobe10 probe9 0 0 sky130_fd_pr__res_high_po_0p69 l=3.98 mult=1 m=1

* LOOP COPY
* The taps only hold the tails near their working level, so all tails share one load.
vloop0 loop_trim0_source 0 0
rloop0 loop_trim0_source loop_trim0 1k
vloop1 loop_trim1_source 0 0
rloop1 loop_trim1_source loop_trim1 1k
vloop2 loop_trim2_source 0 0
rloop2 loop_trim2_source loop_trim2 1k
vloop3 loop_trim3_source 0 0
rloop3 loop_trim3_source loop_trim3 1k
xloop_bias vdd 0 vref loop_trim0 loop_trim1 loop_trim2 loop_trim3 loop_chain loop_vbp loop_vbp_taps loop_vcas loop_vcas_taps loop_vlow loop_vcasc bias
vinject loop_chain loop_ref dc 0 ac 0
iinject 0 loop_chain dc 0 ac 0
xloop_array vdd loop_vbp loop_vcas loop_vbp_taps loop_vcas_taps loop_ref ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail ltail unit_array
xloop_load ltail ltail 0 load
cloop_vbp loop_vbp vdd 1p
cloop_vcas loop_vcas vdd 1p

* START-UP LOOP COPY
xshort_bias vdd 0 vref loop_trim0 loop_trim1 loop_trim2 loop_trim3 short_chain short_vbp short_vbp short_vcas short_vcas short_vlow short_vcasc bias
vshort short_chain short_ref dc 0 ac 0
ishort 0 short_chain dc 0 ac 0
xshort_array vdd short_vbp short_vcas short_vbp short_vcas short_ref stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail stail unit_array
xshort_load stail stail 0 load
cshort_vbp short_vbp vdd 1p
cshort_vcas short_vcas vdd 1p

* Every operating point here needs gmin stepping, so noopiter goes straight to it, and
* itl2 20 gives up a failing gmin step sooner. The headroom checks at codes 0 and 15
* read the operating point of an ac run.
.options noopiter itl2=20 keepopinfo

.control
set failed = 0
op
let supply = v(vdd)
set supply_value = "$&supply"

* CHAIN CURRENT AT CODE 7
* Below tap7 the chain is exactly ten load units, as is the probe.
let sense_resistance = 1/abs(i(vprobe))
let chain_current = v(xdut.xbias.tap7)/sense_resistance
let chain_error = 100*(chain_current*sense_resistance/v(vref) - 1)
let chain_ua = 1e6*chain_current
echo "chain_current_ua = $&chain_ua"
echo "chain_error_pct = $&chain_error"
if abs(chain_error) > 1
  echo "error: chain current is off, so the operating point is wrong"
  set failed = 1
end
let swing = (v(outn) - v(outp))/v(vref)
if abs(swing - 0.9061) > 0.03
  echo "error: output $&swing of vref with tap 10 on outp, expected 0.906"
  set failed = 1
end

* HEADROOM OF THE LARGEST TAP
* Every tap is steered to outp and vref is raised to 0.62 V, so outp sits at the top of
* its range at code 7. Each case below expects a different output, so a failed operating
* point, which leaves the previous case's vectors in place, fails its check.
set headroom_value = 1
set worst_device = none
set worst_case = none
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vd$index dc=$supply_value
end
alter vreference dc=0.62
op
let top = v(outp)/v(vref)
if abs(top - 1) > 0.03 | v(outn) > 0.01
  echo "error: outp $&top of vref with every tap on outp, expected 1"
  set failed = 1
end
let tail_voltage = v(xdut.tail10)
echo "code 7 tail10 at $&tail_voltage V, outp at 0.62 V"
let source_margin = v(vdd) - v(xdut.xarray.s10) - abs(@m.xdut.xbias.xreps.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_margin = v(xdut.xarray.s10) - v(xdut.tail10) - abs(@m.xdut.xbias.xrepc.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mv = 1000*source_margin
echo "code 7 margin xarray.xs10 $&margin_mv mV"
let margin_mv = 1000*cascode_margin
echo "code 7 margin xarray.xc10 $&margin_mv mV"
if source_margin < $headroom_value
  set headroom_value = "$&source_margin"
  set worst_device = xarray.xs10
  set worst_case = 7
end
if cascode_margin < $headroom_value
  set headroom_value = "$&cascode_margin"
  set worst_device = xarray.xc10
  set worst_case = 7
end
foreach device xbias.xswitch.xsfeed xbias.xswitch.xcfeed xbias.xswitch.xsref xbias.xswitch.xcref xbias.xswitch.xstail xbias.xswitch.xctail xbias.xswitch.xsup xbias.xswitch.xcup xbias.xswitch.xsgate xbias.xswitch.xcgate xbias.xswitch.xsfollow xbias.xswitch.xcfollow
  let margin = abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_mv = 1000*margin
  echo "code 7 margin $device $&margin_mv mV"
  if margin < $headroom_value
    set headroom_value = "$&margin"
    set worst_device = $device
    set worst_case = 7
  end
end
foreach device xtap10.xswitchp xtap10.xcascodep xbias.xswitch.xswitch xbias.xswitch.xcascode xbias.xswitch.xpin xbias.xswitch.xpref
  let margin = abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_mv = 1000*margin
  echo "code 7 margin $device $&margin_mv mV"
  if margin < $headroom_value
    set headroom_value = "$&margin"
    set worst_device = $device
    set worst_case = 7
  end
end
foreach device xbias.xswitch.xnref xbias.xswitch.xnswitch xbias.xswitch.xncascode xbias.xswitch.xnlevel xbias.xswitch.xnminus xbias.xswitch.xnplus xbias.xswitch.xshunt xbias.xswitch.xshift xbias.xswitch.xfollow xbias.xswitch.xndiode xbias.xswitch.xnfollow
  let margin = abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_mv = 1000*margin
  echo "code 7 margin $device $&margin_mv mV"
  if margin < $headroom_value
    set headroom_value = "$&margin"
    set worst_device = $device
    set worst_case = 7
  end
end
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  if $index = 10
    continue
  end
  alter vd$index dc=0
end
alter vreference dc=0.6

* HEADROOM OF THE BIAS AND LOOP GAIN AT CODES 0 AND 15
* The macro and the loop copies take each code together. Copy loop runs as in operation,
* copy short as during start-up with the filters bypassed.
set phase_margin_value = 180
set startup_margin_value = 180
foreach code 0 15
  if $code = 0
    alter vtrim0 dc=0
    alter vtrim1 dc=0
    alter vtrim2 dc=0
  else
    alter vtrim0 dc=$supply_value
    alter vtrim1 dc=$supply_value
    alter vtrim2 dc=$supply_value
    alter vtrim3 dc=$supply_value
    alter vloop0 dc=$supply_value
    alter vloop1 dc=$supply_value
    alter vloop2 dc=$supply_value
    alter vloop3 dc=$supply_value
  end

  foreach started 1 0
    if $started = 1
      set copy = loop
      set voltage_source = vinject
      set current_source = iinject
    else
      set copy = short
      set voltage_source = vshort
      set current_source = ishort
    end
    alter $voltage_source acmag=1
    ac dec 10 0.1 100meg
    let voltage_ratio = -{$copy}_ref/{$copy}_chain
    set voltage_plot = $curplot
    alter $voltage_source acmag=0
    if $started = 1
      * headroom at the run's operating point
      setplot previous
      let swing = (v(outn) - v(outp))/v(vref)
      let expected = 0.9061*(1 + ($code - 7)/70)
      if abs(swing - expected) > 0.03
        echo "error: output $&swing of vref with tap 10 on outp at code $code, expected $&expected"
        set failed = 1
      end
      let source_margin = v(vdd) - v(xdut.xarray.sref) - abs(@m.xdut.xbias.xreps.msky130_fd_pr__pfet_01v8[vdsat])
      let cascode_margin = v(xdut.xarray.sref) - v(xdut.ref) - abs(@m.xdut.xbias.xrepc.msky130_fd_pr__pfet_01v8[vdsat])
      let margin_mv = 1000*source_margin
      echo "code $code margin xarray.xsref $&margin_mv mV"
      let margin_mv = 1000*cascode_margin
      echo "code $code margin xarray.xcref $&margin_mv mV"
      if source_margin < $headroom_value
        set headroom_value = "$&source_margin"
        set worst_device = xarray.xsref
        set worst_case = $code
      end
      if cascode_margin < $headroom_value
        set headroom_value = "$&cascode_margin"
        set worst_device = xarray.xcref
        set worst_case = $code
      end
      foreach device xbias.xreps xbias.xrepc xbias.xshiftp xbias.xfiltervbp.xfeed xbias.xfiltervbp.xsource xbias.xfiltervcas.xfeed xbias.xfiltervcas.xsource
        let margin = abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
        let margin_mv = 1000*margin
        echo "code $code margin $device $&margin_mv mV"
        if margin < $headroom_value
          set headroom_value = "$&margin"
          set worst_device = $device
          set worst_case = $code
        end
      end
      foreach device xbias.xamp.xb1 xbias.xamp.xb2 xbias.xamp.xtail xbias.xamp.xp1 xbias.xamp.xp2 xbias.xamp.xo2
        let margin = abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
        let margin_mv = 1000*margin
        echo "code $code margin $device $&margin_mv mV"
        if margin < $headroom_value
          set headroom_value = "$&margin"
          set worst_device = $device
          set worst_case = $code
        end
      end
      foreach device xbias.xrepn xbias.xshiftn xbias.xamp.xb3 xbias.xamp.xb4 xbias.xamp.xm1 xbias.xamp.xm2 xbias.xamp.xo1 xbias.xfiltervbp.xdivide xbias.xfiltervcas.xdivide
        let margin = abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
        let margin_mv = 1000*margin
        echo "code $code margin $device $&margin_mv mV"
        if margin < $headroom_value
          set headroom_value = "$&margin"
          set worst_device = $device
          set worst_case = $code
        end
      end
    end
    alter $current_source acmag=1
    ac dec 10 0.1 100meg
    alter $current_source acmag=0
    let injected = {$voltage_source}#branch
    let current_ratio = injected/(1 - injected)
    let tv = {$voltage_plot}.voltage_ratio
    let gain = (tv*current_ratio - 1)/(tv + current_ratio + 2)
    let gain_db = db(gain)
    let phase = 180/pi*cph(gain)
    let dc_gain_db = gain_db[0]
    let dc_phase = phase[0]
    echo "$copy code $code loop gain at 0.1 Hz $&dc_gain_db dB, phase $&dc_phase deg"
    let crossover = -1
    meas ac crossover when gain_db=0 fall=1
    if crossover < 0
      echo "error: no unity-gain crossing for $copy at code $code"
      set failed = 1
      let margin = 0
    else
      meas ac crossing_phase find phase at=crossover
      let margin = 180 + crossing_phase
    end
    if dc_gain_db < 40 | abs(dc_phase) > 10
      echo "error: loop gain for $copy at code $code is not a negative feedback of 40 dB or more"
      set failed = 1
      let margin = 0
    end
    echo "$copy code $code crossover $&crossover Hz, phase margin $&margin deg"
    if $started = 1
      if margin < $phase_margin_value
        set phase_margin_value = "$&margin"
      end
    else
      if margin < $startup_margin_value
        set startup_margin_value = "$&margin"
      end
    end
  end
end
let headroom_mv = 1000*$headroom_value
echo "least margin at $worst_device, code $worst_case"
echo "headroom_mv = $&headroom_mv"
echo "phase_margin_deg = $phase_margin_value"
echo "startup_phase_margin_deg = $startup_margin_value"

if $failed = 1
  quit 1
end
.endc
.end
