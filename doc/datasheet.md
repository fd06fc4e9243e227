# Ourson-Taps datasheet

Ourson-Taps is the reconstruction filter of a 1-bit audio DAC on SKY130. A
32-stage delay line holds the last 32 bits of a delta-sigma stream at
12.288 MHz, and each bit steers its own group of PMOS cascode current units to
outp or outn. Two 2.4 kOhm res_high_po loads to vss turn the currents into a
differential voltage. The output is therefore the stream filtered by the FIR
and held for one clock, with a full scale of 0.6 V differential set by a
resistor ratio and a unit count ratio:

    FS = vref * (R_load / R_sense) * (N_taps / N_ref) = 0.6 V * (2.4 kOhm / 24 kOhm) * (490 / 49)

The macro is the analog core (`spice/ourson_taps.spice`) and the delay line
(`rtl/delay_line.sv`, 32 flip-flops on sky130_fd_sc_hd). The core contains
the bias (a two-stage op-amp that forces vref across the 24 kOhm trim chain,
the reference stack of 49 units, the gate-line filters and the switch rails),
the unit array of 490 tap units, the clock buffer with the merge pulse
generator, 32 taps and the two loads.

## Operation

- The delay line takes din on the rising edge of the buffered clock `clk`,
  which also clocks the 32 retiming latches of the taps. Each bit leaves its
  flip-flop a clock-to-q after the latches have closed, so a new bit can
  never race through a latch.
- The latches open on the falling edge and every switch moves together, half
  a period after the delay line has settled. One output sample is the voltage
  just before the next falling edge.
- For 4 ns after each falling edge every tap keeps both of its switches on
  (the merge pulse), so each tap drops the same charge into the switch rail on
  every clock whatever its data. Its current splits between the outputs
  meanwhile, so the output returns part way toward zero at the start of every
  clock, and the in-band gain is that of the clock-period mean, about 1% below
  the DC full scale.
- Each cascode's gate sits on vcasc while its side's select is high and on
  vdd otherwise, above the output, the mid node and the well, so the cascode
  of the side that is off conducts in neither direction at any code. A clamp
  holds that side's mid node at a floor about a threshold above vss.
- The tap units and the switch rails take their bias through pseudo-resistor
  filters with corners below 1 Hz, which keep the loop's own noise off the
  units. A bypass shorts the filters while the bias starts, and a timer
  opens it 9 to 24 us after the supply rises from 0 V to 1.71 V.
- While the bias starts, its start pulse holds the gate lines low and ties
  the op-amp's first stage to its mirror, so the loop takes over from a
  balanced stage whatever charge an earlier power-down left on the op-amp's
  capacitors.
- After reset every tap sits on outn, so the output starts at -0.6 V.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, -40 to 85 C. Once the bias has started, the supply must stay within this range. After a dip below 1.71 V that does not reach 0 V, the tap bias can stay wrong for much longer than the start-up time, because the gate-line filters hold their lines and the bypass does not re-arm for its full time. |
| vref | input | 0.6 V reference, high impedance (op-amp gate) |
| clk_in | input | 12.288 MHz clock |
| clk | output | buffered clock, which also clocks the delay line |
| din | input | modulator bit, a register output on clk |
| rst_n | input | active-low reset of the delay line, asserted at any time and released in step with clk (from a reset synchroniser) |
| trim3..trim0 | input | full-scale trim code, 7 is nominal |
| outp, outn | output | differential output, 0 to 0.6 V each, for a next stage of 2 pF per side |

## Trim

The trim code is a pin, chosen once at 27 C and 1.8 V and held at every
corner. FS(code) = 0.6 V * (1 + (code - 7)/70), so code 7 is nominal, code 0
gives -10% and code 15 gives +11.4%, in steps of 1.43%. The procedure is:

1. Shift a single 1 through the delay line after two zeros, and read the
   output just before each falling edge.
2. Fit the 32 tap steps to those samples by least squares, in volts, so no
   nominal load resistance enters. The fit's reference on the test bench is
   each tap's DC output step from the tap cascode currents at the two DC
   points in the same run.
3. Take full scale as half the difference between every tap on outp and every
   tap on outn, and set the code whose predicted full scale lies nearest
   0.6 V.

`ourson/trim.py` holds the arithmetic and its tests (a known-answer vector,
two swapped taps of unequal weight that must be caught, a truncated record
that must fail).

## Tap weights

The 32 weights are symmetric and sum to 490 units of 0.510 uA. The reference
stack holds 49 units and carries vref / 24 kOhm = 25 uA.

| Taps | Weights |
|---|---|
| 0 to 15 | 1 2 4 6 9 12 15 18 20 22 23 23 23 23 22 22 |
| 16 to 31 | 22 22 23 23 23 23 22 20 18 15 12 9 6 4 2 1 |

Quantized and held, the set gives 49.2 dB from 1.536 to 6.144 MHz (numpy,
`ourson/coefficients.py`). The transition band holds a lobe of -18 dB near
0.75 MHz, below the DC gain, where the modulator's shaped noise is still
moderate.

![FIR response over the mismatch draws](fir_draws.png)

## Results

Figures from the sign-off run of commit 0a8b222 in CI's set-up (`.ci/run` on a clean clone, the stock ngspice build): the schematic blocks with
estimated wiring, the unit array as drawn and extracted (capacitance only,
each group's parallel units merged), and the behavioural model with its
parameters from the block runs that its bench makes at each corner and draw.
The third column says where each figure comes from. Worst over mismatch
where samples are listed. `signoff/pending` lists every row still open.

| Row | Limit | From | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| stream: worst sample against the ideal FIR, % of 0.6 V | at most 1 | schematic, extracted array | 0.042 | 0.064 | 0.059 |
| stream: first sample after reset, % of 0.6 V | (reported) | schematic, extracted array | 0.042 | 0.064 | 0.015 |
| stream: rms residual after gain and offset, % of 0.6 V | (reported) | schematic, extracted array | 0.0119 | 0.0219 | 0.0146 |
| stream: gain of the samples; of the clock-period means | (reported) | schematic, extracted array | 0.9999; 0.9894 | 0.9999; 0.9929 | 1.0005; 0.9867 |
| model against the transistors over the stream, rms, % of 0.6 V | at most 0.5 | model and transistors | 0.0240 | 0.0414 | 0.0282 |
| share of the stream residual that the model explains, samples; clock means, % | (reported) | model and transistors | -0.5; 99.7 | -1.0; 99.2 | -0.3; 99.3 |
| power over the stream, delay line excluded, mW | at most 1.5 at tt | schematic, extracted array | 1.111 | 0.929 | 1.363 |
| full scale after trim, 6 mismatch samples, V | 0.582 to 0.618 | schematic, extracted array | 0.5979 to 0.6036 | 0.5972 to 0.6037 | 0.5986 to 0.6038 |
| full scale before trim, 6 samples, V | (reported) | schematic, extracted array | 0.5930 to 0.6036 | 0.5930 to 0.6036 | 0.5931 to 0.6037 |
| trim code chosen at 27 C and 1.8 V, samples 1 to 6 | (reported) | schematic, extracted array | 7 7 8 8 7 7 | 7 7 8 8 7 7 | 7 7 8 8 7 7 |
| fit of the impulse against the DC tap currents, 6 samples, % of largest tap | at most 0.5 | schematic, extracted array | 0.121 | 0.266 | 0.178 |
| SNDR, -3 dBFS 1 kHz, 20 Hz to 20 kHz, dB | at least 88 | model | 90.8 | 90.0 | 90.4 |
| third harmonic in that record, dBc | (reported) | model | -91.8 | -91.1 | -91.3 |
| third harmonic of that tone through the DC transfer of 33 codes alone, dBc | at most -100 (project) | schematic, extracted array, into the model | -128.2 | -127.5 | -128.9 |
| largest summed current of the off-side cascodes over those codes, nA | at most 1 (project) | schematic, extracted array | 3.2e-19 | 3.7e-26 | 1.1e-14 |
| stopband 1.536 to 6.144 MHz, worst of 6 draws, dB | at least 45 (stretch 50) | model, extracted array | 48.5 | 48.4 | 48.6 |
| in-band noise at mid-scale, dB below full scale (.noise estimate) | at least 94 (stretch 100) | schematic, extracted array | 103.6 | 103.4 | 104.0 |
| in-band noise with every tap on outp, dB below full scale | at least 94 (project) | schematic, extracted array | 101.1 | 100.2 | 101.6 |
| full-scale shift from leakage across the gate-line filter, % | within 0.1 (project) | schematic, extracted array | 2.7e-05 | 0.00019 | 0.00018 |
| V-to-I loop phase margin, worse of codes 0 and 15, deg | at least 60 | schematic, extracted array | 73.8 | 76.6 | 70.9 |
| V-to-I loop phase margin with the filters bypassed, deg | (reported) | schematic, extracted array | 62.4 | 63.7 | 60.2 |
| vlow regulator phase margin, worse of 0 and 8 uA, deg | at least 60 (project) | schematic, extracted array | 72.8 | 76.6 | 68.5 |
| bias start-up from the supply at 1.71 V, us | at most 2 | schematic, extracted array | 1.21 | 0.93 | 1.55 |
| bias start-up after 10 us at 0 V from the running macro, us | at most 2 (project) | schematic, extracted array | 1.17 | 1.25 | 1.55 |
| step when the filter bypass opens, % of full scale | within 0.1 (project) | schematic, extracted array | 0.007 | 0.007 | 0.008 |
| headroom, smallest Vds - Vdsat, mV | at least 50 (project) | schematic, extracted array | 69.7 | 72.2 | 64.6 |
| toggle: 218 units toggling against the code held, uV | at most 10 (project) | schematic, extracted array | 2.4 | 1.5 | 1.9 |
| latch hold margin at the kit flip-flop's least clock-to-q, ns | at least 0.1 (project) | schematic, extracted array | 0.37 | 0.52 | 0.26 |

The drawn unit array (`signoff/unit_array.toml`) has its own row, the worst
tap current against its coefficient times the reference stack's current over
49, on the extracted netlist with six mismatch samples at each corner:
0.83% at worst against its limit of 1.5%. It takes 21943 um2 (151.25 by 145.08 um), with DRC,
LVS and extraction passed in the same run.

The delay line's own benches give:

| Row | Limit | Figure |
|---|---|---|
| mismatches against the testbench's reference model, 5000 clocks, 16 resets | 0 | 0 |
| unknown outputs after reset in Icarus, 88 checks | 0 | 0 |
| worst setup slack of the routed block, slow and fast Liberty, 5% derate, ns | at least 0 | 28.40 (slow), 29.84 (fast) |
| worst hold slack, ns | at least 0 | 0.201 (slow), 0.162 (fast) |
| hold margin of q against the 0.1 ns that the tap latches ask, ns | (reported) | 0.602 (fast) |
| routing violations | 0 | 0 |

![Model spectrum at tt](spectrum_tt.png)

![Stream at tt](stream_tt.png)

![Start-up at tt](startup_tt.png)

![Noise densities at tt](noise_tt.png)

![Drawn unit array](unit_array.png)

## Behavioural model

The model (`ourson/model.py`) gives two values for each clock n from the DC
level y[n] = x[n] + e(x[n]), where x[n] = offset + R * sum_k I_k s_k[n], with
s_k = +1 when tap k steers to outp and -1 when it steers to outn, and e is the
static transfer's departure from that line, interpolated between the 33 codes
of a DC transfer; and from U[n], the units that changed side:

- sample[n] = sample_gain * y[n] + sample_offset + toggle_sample * y[n] * U[n]
- mean[n] = mean_gain * y[n] + mean_offset + toggle_mean * y[n] * U[n] + R * (rise_charge * rises[n] + fall_charge * falls[n]) / T
- noise: the mid-scale density on every clock, plus the full-scale density
  less the mid-scale one, scaled by y[n] over full scale

The tap currents and the load come from the DC points, e from the DC
transfer (taps moved to outp one at a time at a relative tolerance of 1e-7,
at each code also the summed current of the off-side cascodes), the gains,
toggle terms and charges from a least-squares fit to a 20-clock steering run of the
whole circuit (solved by Gear's method at a relative tolerance of 1e-5 with
steps of at most 0.1 ns), and the densities (white, 1/f and 1/f^2) from .noise at the
two codes. No term is fitted to the 128-clock stream. The SNDR is read on
the clock means of 294912 clocks (Hann window, the tone on a bin), because
the audio band sees the mean. Its parameters at tt in the same run:

| Parameter | tt |
|---|---|
| load, Ohm | 2400.18 |
| full scale from the DC points, V | 0.600122 |
| largest departure of the DC transfer from its line, uV | 0.10 |
| gain at the sample instant | 0.999299 |
| gain of the clock mean | 0.988293 |
| toggle term at the sample instant, ppm a unit | -0.009 |
| toggle term in the clock mean, ppm a unit | -0.504 |
| memory pole of the toggle count | 0.00 |
| charge a unit steered to outp, fC | -7.0185 |
| charge a unit steered to outn, fC | 7.0177 |
| units alone: white, nV/sqrt(Hz) | 13.83 |
| units alone: flicker at 1 Hz, nV/sqrt(Hz) | 756.4 |
| reference path at full scale: white, nV/sqrt(Hz) | 4.94 |
| reference path: flicker at 1 Hz, nV/sqrt(Hz) | 798.5 |
| reference path: 1/f^2 term at 1 Hz, nV/sqrt(Hz) | 4896 |
| in-band noise at mid-scale and full scale, ngspice, uV | 2.788 and 3.723 |
| SNDR of the sample-instant values, dB | 98.7 |
| second harmonic of the clock means, dBc | -112.6 |

`doc/model.md` records a 2^20-clock record and thirty stopband draws at tt
on commit 06f924a (`make model-long`): 90.96 dB of SNDR over 1056768 clocks,
and a worst stopband of 48.12 dB with 3 of 30 draws at the 50 dB stretch.

## Supply current

Mean supply current of each block group over the stream, from the current in
each group's supply strap in the same run. The groups add up to the supply
current within 1%.

| Block group | tt, uA | ss_cold, uA | ff_hot, uA |
|---|---|---|---|
| unit array (490 tap units and the 49-unit reference stack) | 275.0 | 251.8 | 307.8 |
| bias (op-amp, trim chain, gate-line filters, switch rails) | 256.5 | 207.6 | 314.5 |
| taps (latches, selects, drivers, cascode gates) at 12.288 MHz | 46.2 | 47.5 | 52.1 |
| clock buffer and merge pulse generator | 39.6 | 36.4 | 46.8 |


## Known limits

- The in-band gain is that of the clock-period mean, because of the merge
  pulse, and it follows the pulse's length over process, supply and
  temperature: the stream's clock means give 0.987 to 0.993 of the DC level
  at the three corners, and the corner crossings gave 0.933 to 0.989 on the
  circuits of commit ff8e47e, before the off cascodes' gates were switched.
  The full-scale row reads DC points and does not see it, and trim at 27 C
  cannot correct it.
- At the crossings of the ranges with 1.71 V, the switch of the largest taps
  keeps -14.3 to 37.6 mV of headroom at full scale against the project's
  50 mV, so at ff_hot_1v71 it works in triode while its cascode keeps 70.8 mV,
  and at ss_cold_1v89 the switch rails' nmos cascode keeps 47.1 mV. The vlow
  regulator's bench refuses its own loop break at three crossings, so no
  phase margin is printed there. Every other row held at every crossing
  (`doc/crossings.md`). These figures are from the circuits of commit
  ff8e47e; the crossings were not run again after the off cascodes' gates
  were switched, except the start-up and restart rows, which on commit
  6a0c60b read 0.62 to 1.74 us and 0.32 to 1.72 us there. The model's rows
  were not run at the crossings.
- At start-up the differential output overshoots near the end of the
  supply ramp before the loop takes over: to 0.84 V at tt from the zero
  state (plot above), and to 1.35 V, more than twice full scale, at ss_cold
  after a power-down (restart bench).
- The bypass of the gate-line filters opens on a timer started by the
  bias's kick, 9 to 24 us after t0, not on a check that the loop has settled.
- The kit's MOS models here have gate tunnelling off (igcmod and igbmod are
  0), so the filtered lines' shift at 85 C counts junction leakage alone.
- Noise is an estimate from .noise at static codes with the latches
  transparent. ngspice has no periodic noise analysis.
- Thirty mismatch draws at tt (`doc/mismatch.md`, `make mismatch` on commit
  a49d5d3, before the off cascodes' gates were switched) give an untrimmed full scale of 0.5755 to 0.6110 V (sigma 1.51%),
  0.5959 to 0.6042 V after trim and a worst fit of 0.095%. The six draws a
  corner of the sign-off run are the first six seeds, so the tails of the
  distribution are seen only in that record. Since commit 6a0c60b added two
  devices to the op-amp, the same seeds give other draws in the sign-off run
  (trim codes 7 7 8 8 7 7 against 10 6 7 7 7 7 before), and the record has
  not been made again.
- The whole `.ci/run` of commit 0a8b222 took 261 CPU-minutes with the stock
  ngspice build, against the project's budget of 180 (README, CPU time), and
  the planted fault with the merge pulse tied off did not finish within
  signoff's 60 minutes at any corner. That fault is listed, so the run ended
  SIGNOFF OPEN.
