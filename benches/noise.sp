Ourson-Taps noise: in-band output noise at the mid-scale and full-scale codes
* Taps 0 to 15 on outp and 16 to 31 on outn is balanced, because the
* coefficients are symmetric, so the bias noise that moves every unit together
* cancels there. With every tap on outp it does not cancel. The clock is held
* low, so every latch is transparent and the operating point has no
* metastable latch. ngspice has no periodic noise analysis, so the noise of
* this clocked circuit is estimated from .noise at the two static codes.

.include $ROOT/spice/ourson_taps.spice
.include $ROOT/spice/bias.spice

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref_source 0 dc 0.6 ac 1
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
vd0 d0_source 0 {vdd}
rd0 d0_source d0 1k
vd1 d1_source 0 {vdd}
rd1 d1_source d1 1k
vd2 d2_source 0 {vdd}
rd2 d2_source d2 1k
vd3 d3_source 0 {vdd}
rd3 d3_source d3 1k
vd4 d4_source 0 {vdd}
rd4 d4_source d4 1k
vd5 d5_source 0 {vdd}
rd5 d5_source d5 1k
vd6 d6_source 0 {vdd}
rd6 d6_source d6 1k
vd7 d7_source 0 {vdd}
rd7 d7_source d7 1k
vd8 d8_source 0 {vdd}
rd8 d8_source d8 1k
vd9 d9_source 0 {vdd}
rd9 d9_source d9 1k
vd10 d10_source 0 {vdd}
rd10 d10_source d10 1k
vd11 d11_source 0 {vdd}
rd11 d11_source d11 1k
vd12 d12_source 0 {vdd}
rd12 d12_source d12 1k
vd13 d13_source 0 {vdd}
rd13 d13_source d13 1k
vd14 d14_source 0 {vdd}
rd14 d14_source d14 1k
vd15 d15_source 0 {vdd}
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

* Every operating point here needs gmin stepping, so noopiter goes straight to it, and
* itl2 20 gives up a failing gmin step sooner.
.options noopiter itl2=20

.control
* Vectors made by let belong to one plot, and every analysis opens a new one,
* so results are carried between analyses in variables.
let level = @vsupply[dc]
set supply = $&level

* FULL SCALE
foreach index 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vd$index dc = $supply
end
op
let level = v(outp) - v(outn)
set all_high = $&level
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vd$index dc = 0
end
op
let level = v(outp) - v(outn)
set all_low = $&level

* MID-SCALE OPERATING POINT
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vd$index dc = $supply
end
op
let full_scale = ($all_high - $all_low) / 2
let mid_p = v(outp)
let mid_n = v(outn)
let load_p_ua = 1e6 * @r.xdut.xload.xrp.x0.rbody[i]
let load_n_ua = 1e6 * @r.xdut.xload.xrn.x0.rbody[i]
let array_ua = load_p_ua + load_n_ua
* The array current follows the resistor corner by design (vref over the
* chain), so it is held to 250 uA scaled by the loads' own resistance here.
let load_p_kohm = 1e3 * mid_p / load_p_ua
let load_n_kohm = 1e3 * mid_n / load_n_ua
let load_kohm = (load_p_kohm + load_n_kohm) / 2
let expected_ua = 250 * 2.4 / load_kohm
echo "full_scale_v = $&full_scale"
echo "outp_v = $&mid_p"
echo "outn_v = $&mid_n"
echo "array_ua = $&array_ua"
echo "load_kohm = $&load_kohm"
set full_scale = $&full_scale
set load_p_kohm = $&load_p_kohm
set load_n_kohm = $&load_n_kohm
set expected_ua = $&expected_ua
let off_p = abs(mid_p / 0.3 - 1)
let off_n = abs(mid_n / 0.3 - 1)
let off_array = abs(array_ua / expected_ua - 1)
let off_fs = abs(full_scale / 0.6 - 1)
set off_fs = $&off_fs

* OPERATING-POINT ERROR
* Whatever the operating point leaves outside its tolerance (outputs 3%, array
* current 5%, full scale 3%) is counted as error beside the noise, so a dead or
* runaway bias fails the row with a figure rather than passing on quiet loads.
let excess_p = 0.3 * ((off_p - 0.03) + abs(off_p - 0.03)) / 2
let excess_n = 0.3 * ((off_n - 0.03) + abs(off_n - 0.03)) / 2
let excess_array = 0.6 * ((off_array - 0.05) + abs(off_array - 0.05)) / 2
let excess_fs = 0.6 * ((off_fs - 0.03) + abs(off_fs - 0.03)) / 2
let excess = excess_p + excess_n + excess_array + excess_fs
set excess = $&excess
if excess > 0
  echo "noise: operating point off mid-scale by $&excess V beyond its tolerance"
end

* LOAD NOISE
* Each load must show the thermal noise of its measured resistance at the output,
* 4kTR, or the poly resistors are silent and the figures below read low. A miss
* counts 1 V of error beside the noise in both figures.
let kelvin = @r.xdut.xload.xrp.x0.rbody[temp] + 273.15
set kelvin = $&kelvin
noise v(outp, outn) vreference lin 1 1k 1k 1
let thermal_p = 4 * 1.380649e-23 * $kelvin * 1e3 * $load_p_kohm
let thermal_n = 4 * 1.380649e-23 * $kelvin * 1e3 * $load_n_kohm
let ratio_p = (onoise_r.xdut.xload.xrp.x0.rbody^2 + onoise_r.xdut.xload.xrp.x0.rhead^2) / thermal_p
let ratio_n = (onoise_r.xdut.xload.xrn.x0.rbody^2 + onoise_r.xdut.xload.xrn.x0.rhead^2) / thermal_n
let load_noise_ratio = ratio_p
if abs(ratio_n - 1) > abs(ratio_p - 1)
  let load_noise_ratio = ratio_n
end
echo "load_noise_ratio = $&load_noise_ratio"
let silent = 0
if abs(load_noise_ratio - 1) > 0.1
  echo "noise: a load's noise is $&load_noise_ratio of 4kTR"
  let silent = 1
end
set silent = $&silent

* MID-SCALE NOISE
let density_nv = 1e9 * onoise_spectrum
echo "midscale_1khz_nv_rthz = $&density_nv"
* the integrated totals are the current plot after the analysis
noise v(outp, outn) vreference dec 50 20 20k
let total = sqrt(onoise_total^2 + $excess^2 + $silent)
let noise_uv = 1e6 * onoise_total
let below = 20 * log10((abs($full_scale) + 1e-9) / sqrt(2) / total)
echo "noise_uv = $&noise_uv"
echo "below_fs_db = $&below"
setplot previous
wrdata midscale_density.txt onoise_spectrum
* the sweep's first point is 20 Hz
let density_nv = 1e9 * onoise_spectrum[0]
echo "midscale_20hz_nv_rthz = $&density_nv"

* FULL-SCALE OPERATING POINT
foreach index 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vd$index dc = $supply
end
op
let top_p = v(outp)
let top_n = v(outn)
let top_ua = 1e6 * @r.xdut.xload.xrp.x0.rbody[i]
echo "fullscale_outp_v = $&top_p"
echo "fullscale_outn_v = $&top_n"
let off_p = abs(top_p / 0.6 - 1)
let off_n = abs(top_n) / 0.6
let off_array = abs(top_ua / $expected_ua - 1)
let excess_p = 0.6 * ((off_p - 0.03) + abs(off_p - 0.03)) / 2
let excess_n = 0.6 * ((off_n - 0.03) + abs(off_n - 0.03)) / 2
let excess_array = 0.6 * ((off_array - 0.05) + abs(off_array - 0.05)) / 2
let excess_fs = 0.6 * (($off_fs - 0.03) + abs($off_fs - 0.03)) / 2
let excess = excess_p + excess_n + excess_array + excess_fs
set excess = $&excess
if excess > 0
  echo "noise: operating point off full scale by $&excess V beyond its tolerance"
end

* FILTER LEAKAGE
* The tap units' gate line vbp_taps reaches vbp only through the filter, so any
* leakage onto it shifts full scale by the units' gm/ID times its drop. xreps
* is a unit copy on vbp at the unit current. A drop on vcas_taps counts about
* 20 times less and is left out.
let unit_gm_id = @m.xdut.xbias.xreps.msky130_fd_pr__pfet_01v8[gm] / @m.xdut.xbias.xreps.msky130_fd_pr__pfet_01v8[id]
let leakage_shift_pct = 100 * unit_gm_id * (v(xdut.vbp) - v(xdut.vbp_taps))
echo "unit_gm_id = $&unit_gm_id"
echo "leakage_shift_pct = $&leakage_shift_pct"

* FULL-SCALE NOISE
noise v(outp, outn) vreference lin 1 1k 1k
let density_nv = 1e9 * onoise_spectrum
echo "fullscale_1khz_nv_rthz = $&density_nv"
noise v(outp, outn) vreference dec 50 20 20k
let total = sqrt(onoise_total^2 + $excess^2 + $silent)
let noise_uv = 1e6 * onoise_total
let below = 20 * log10((abs($full_scale) + 1e-9) / sqrt(2) / total)
echo "fullscale_noise_uv = $&noise_uv"
echo "fullscale_below_fs_db = $&below"
setplot previous
wrdata fullscale_density.txt onoise_spectrum
let density_nv = 1e9 * onoise_spectrum[0]
echo "fullscale_20hz_nv_rthz = $&density_nv"
.endc

.end
