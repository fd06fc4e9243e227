# Corner crossings

We ran each block's shortest bench once at the crossings that the
specification's ranges allow, outside CI:

    make crossings JOBS=5

which runs

    signoff sim crossings/ourson_taps.toml loop startup noise toggle rails stream \
        --corner ss_cold_1v89,ff_hot_1v71,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot \
        --samples 0 -j 5 --out build/crossings/ourson_taps
    signoff sim crossings/unit_array.toml array --corner (the same six) -j 6 \
        --out build/crossings/unit_array

The circuits were those of commit 70fada0. The stream bench then ran at a
charge tolerance of 1 pC, which commit 0f89cb6 lowered to 0.1 pC. The nbias
diode of the switch rails was then W 18, L 12, and the next full run showed
that it cost about 45 mV of headroom at tt and ff_hot and pushed the bypass
step at ff_hot to -0.11% (design notes, "A longer nbias diode moved the tail
level"). Commit f3fb168 set it back to the sinks' W 9, L 6. The headroom and
bypass-step figures below are therefore from the earlier diode, and the
crossings have not been rerun since. The whole
circuit is the schematic with the extracted unit array. Mismatch rows were left
out (`--samples 0`), so the trim bench did not run.

| Crossing | Process | Supply, V | Temperature, C | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v89 | ss | 1.89 | -40 | high |
| ff_hot_1v71 | ff | 1.71 | 85 | low |
| ss_lowrc_cold | ss | 1.71 | -40 | low |
| ss_lowrc_hot | ss | 1.71 | 85 | low |
| ff_highrc_cold | ff | 1.89 | -40 | high |
| ff_highrc_hot | ff | 1.89 | 85 | high |

## Results

| Bench | Figure | Limit | ss_cold_1v89 | ff_hot_1v71 | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|---|---|
| loop | phase_margin_deg | at least 60 | 75.1 | 68.1 | 69.0 | 67.7 | 75.6 | 74.3 |
| loop | headroom_mv | at least 50 (project) | 57.6 | -0.704 | 20.3 | -32.0 | 94.1 | 54.1 |
| loop | chain_error_pct | (reported) | 0.0123 | 0.0847 | 0.01 | 0.0558 | 0.0243 | 0.0752 |
| startup | settle_us | at most 2 | 1.84 | 0.62 | 1.08 | 1.98 | 1.76 | 1.96 |
| startup | bypass_step_pct | -0.1 to 0.1 (project) | -0.0767 | 0.0879 | -0.000921 | -0.369 | -0.145 | -0.106 |
| noise | below_fs_db | at least 94 | 103.3 | 104.1 | 104.9 | 104.5 | 103.0 | 102.6 |
| noise | fullscale_below_fs_db | at least 94 (project) | 98.8 | 96.4 | 95.6 | 91.3 | 99.3 | 100.0 |
| noise | leakage_shift_pct | -0.1 to 0.1 (project) | 0.00317 | 1.32e-05 | 0.0182 | 0.015 | 0.00567 | -1.33e-05 |
| toggle | difference_uv | at most 10 (project) | 1.20 | 4.20 | 1.50 | 1.40 | 5.00 | 14.1 |
| rails | phase_margin_deg | at least 60 | refused | 65.2 | refused | refused | refused | 64.2 |
| stream | error_pct | at most 1 | 0.0701 | 0.0772 | 0.104 | 0.333 | 0.0413 | 0.0433 |
| stream | residual_pct | (reported) | 0.0141 | 0.00821 | 0.00853 | 0.00725 | 0.00964 | 0.0116 |
| stream | mean_gain | (reported) | 0.981 | 0.965 | 0.955 | 0.933 | 0.989 | 0.975 |
| stream | power_mw | at most 1.5 at tt | 0.828 | 0.956 | 0.951 | 0.953 | 0.817 | 0.837 |
| stream | hold_margin_ns | at least 0.1 (project) | 0.258 | 0.518 | 0.518 | 0.527 | 0.265 | 0.26 |

The drawn array's own bench (extracted, six mismatch samples at each crossing)
gives a worst tap ratio error of 0.59% at ss_lowrc_hot, 0.64% at ff_hot_1v71
and ff_highrc_hot, 0.83% at ss_cold_1v89 and ss_lowrc_cold, and 0.88% at
ff_highrc_cold, against 1.5% (project row tap_ratio), in 14 CPU-minutes.

The whole-circuit runs took 257 CPU-minutes in all, five at a time (stream 15 to 26 minutes
a crossing, toggle 7 to 9, loop 5 to 14, noise 3 to 7).

## Rerun of the misses on commit b111b73

After the nbias diode went back to the sinks' size (commit f3fb168), we reran
each bench that had missed a row, at the crossings where it had missed, on
the circuits of commit b111b73:

    signoff sim crossings/ourson_taps.toml BENCH --corner (those crossings) --samples 0 -j 2 \
        --out build/crossings_rerun/BENCH

| Bench | Figure | Limit | ss_cold_1v89 | ff_hot_1v71 | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|---|---|
| loop | phase_margin_deg | at least 60 | | 68.1 | 69.0 | 67.7 | | |
| loop | headroom_mv | at least 50 (project) | | 7.8 | 37.6 | 20.7 | | |
| startup | settle_us | at most 2 | | | | 2.002 | 1.77 | 1.86 |
| startup | bypass_step_pct | -0.1 to 0.1 (project) | | | | -0.589 | -0.128 | -0.099 |
| noise | below_fs_db | at least 94 | | | | 104.4 | | |
| noise | fullscale_below_fs_db | at least 94 (project) | | | | 98.3 | | |
| toggle | difference_uv | at most 10 (project) | | | | | 4.7 | 3.7 |
| rails | phase_margin_deg | at least 60 | 75.7 | | refused | refused | refused | |

The full-scale noise and the toggle now meet their rows at these crossings.
The headroom is better by 17 to 53 mV, and its worst device is now the
switch of tap 10 (xtap10.xswitchp, 7.8 mV at ff_hot_1v71), where the unit
cascode has 50 mV. The start-up at ss_lowrc_hot now takes 2.002 us and
misses its row by 2 ns, and the bypass step there grew to -0.59%. These
runs took about 60 CPU-minutes, two at a time.

### Start-up after the bias change

Commit 3a90c22 changed the switch rails' level branch, the bypass timer and
the op-amp's ramp feed-forward (design notes, "The quiet line was left low
when its bypass opened" and "The loop rang when a 1.89 V ramp stopped"). The
startup bench then ran at all six crossings (`doc/attempts.md`, startup and
bypass_step at the crossings):

| Figure | Limit | ss_cold_1v89 | ff_hot_1v71 | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|---|
| settle_us | at most 2 | 1.74 | 0.60 | 1.73 | 1.47 | 1.64 | 1.42 |
| bypass_step_pct | -0.1 to 0.1 (project) | +0.005 | +0.007 | -0.012 | -0.007 | +0.003 | +0.009 |

The other benches have not been run at the crossings on these bias circuits
or on the tap of commit 78d3527.

### Every bench on the final circuits

`make crossings JOBS=6` ran again on commit e0bdfe8, whose circuits and
benches are those of the sign-off run of commit ff8e47e (the tap of commit
78d3527, the bias of commit 3a90c22, the loop, noise and toggle decks after
their CPU work, and the model's steering run by Gear's method). It took
about 20 minutes on the design machines' faster ngspice build.

| Bench | Figure | Limit | ss_cold_1v89 | ff_hot_1v71 | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|---|---|
| loop | phase_margin_deg | at least 60 | 77.5 | 70.2 | 70.4 | 69.6 | 78.1 | 77.2 |
| loop | startup_phase_margin_deg | (reported) | 64.8 | 59.6 | 56.6 | 58.8 | 65.6 | 67.3 |
| loop | headroom_mv | at least 50 (project) | 47.1 | -14.3 | 37.6 | 11.9 | 97.8 | 84.4 |
| startup | settle_us | at most 2 | 1.74 | 0.60 | 1.73 | 1.47 | 1.64 | 1.42 |
| startup | bypass_step_pct | -0.1 to 0.1 (project) | +0.005 | +0.007 | -0.012 | -0.007 | +0.003 | +0.009 |
| noise | below_fs_db | at least 94 | 103.3 | 104.1 | 104.9 | 104.4 | 103.0 | 102.6 |
| noise | fullscale_below_fs_db | at least 94 (project) | 100.2 | 101.2 | 100.5 | 99.7 | 99.9 | 100.9 |
| noise | leakage_shift_pct | -0.1 to 0.1 (project) | 0.0032 | 0.00002 | 0.018 | 0.015 | 0.0057 | 0.00001 |
| toggle | difference_uv | at most 10 (project) | 0.9 | 0.4 | 0.6 | 0.5 | 2.3 | 0.3 |
| rails | phase_margin_deg | at least 60 | 76.1 | 69.4 | refused | refused | refused | 68.3 |
| stream | error_pct | at most 1 | 0.054 | 0.045 | 0.061 | 0.099 | 0.032 | 0.036 |
| stream | agreement_pct | at most 0.5 | 0.024 | 0.012 | 0.038 | 0.024 | 0.009 | 0.009 |
| stream | mean_gain | (reported) | 0.984 | 0.958 | 0.956 | 0.933 | 0.989 | 0.974 |
| stream | power_mw | at most 1.5 at tt | 0.904 | 1.043 | 1.042 | 1.041 | 0.895 | 0.909 |
| stream | hold_margin_ns | at least 0.1 (project) | 0.261 | 0.518 | 0.518 | 0.519 | 0.258 | 0.260 |

The drawn array's own bench gives a worst tap ratio error of 0.88% at
ff_highrc_cold against 1.5%.

Every row is met at every crossing except two. The headroom misses at the
three crossings at 1.71 V, where the switch of tap 10 (xtap10.xswitchp)
works in triode at full scale at ff_hot_1v71 while the unit's cascode keeps
70.8 mV, and at ss_cold_1v89, where the switch rails' nmos cascode
(xbias.xswitch.xncascode) has 47.1 mV. The rails bench refuses its loop
break at three crossings, because opening the loop moved vlow by 2.5 to
6.7 mV (it allows 1 mV), and the loop phase at crossover there is -101.8
to -109 degrees. The model's sndr and stopband rows were not run at the
crossings.

### Start-up and restart with the op-amp's balance gate

Commit 6a0c60b ties the op-amp's first stage to its mirror while the bias
starts, and adds the restart bench. Both start-up benches then ran at the six
crossings on its circuits (`signoff sim crossings/ourson_taps.toml startup`
and `... restart`, `--samples 0`):

| Bench | Figure | Limit | ss_cold_1v89 | ff_hot_1v71 | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|---|---|
| startup | settle_us | at most 2 | 1.74 | 0.62 | 0.63 | 0.84 | 1.64 | 1.42 |
| startup | bypass_step_pct | -0.1 to 0.1 (project) | +0.006 | +0.007 | -0.012 | -0.007 | +0.004 | +0.009 |
| restart | settle_us | at most 2 (project) | 1.72 | 0.32 | 1.15 | 0.70 | 1.61 | 1.44 |

The other benches were not rerun at the crossings for this change.

The misses below were written for the first run and are kept as they were
found. Those still open after the rerun are listed in `signoff/pending`
with the rerun's figures.

## Misses

Every miss below is listed in `signoff/pending`. None was mended in this
revision.

- **Headroom of the array's unit cascode.** With every tap on outp and vref
  raised to 0.62 V, the cascode of tap 10's units (xarray.xc10) leaves
  saturation at 1.71 V with low resistors: -0.7 mV at ff_hot_1v71, 20 mV at
  ss_lowrc_cold and -32 mV at ss_lowrc_hot. The tail level is held a fixed
  drop below vdd by a unit current through res_high_po, and with low
  resistors the array current and the units' Vdsat both rise. The switch's
  own margin at ss_lowrc_hot is 47 mV, so there is no room to move the tail
  level down without taking it from the switch.
- **Full-scale noise at ss_lowrc_hot**, 91.3 dB below full scale against 94.
  The mid-scale noise row holds (104.5 dB).
- **The step that the bypass leaves** is -0.37% at ss_lowrc_hot, -0.15% at
  ff_highrc_cold and -0.11% at ff_highrc_hot against 0.1%. The cause was
  not analysed in this revision.
- **Toggle** gives 14.1 uV at ff_highrc_hot against 10 uV, with 5.0 uV at
  ff_highrc_cold. The pulse is a starved inverter, so it is at its shortest
  with fast devices at 1.89 V, and the attempts at ff_hot showed that a short
  pulse leaves the two sides of a tap apart.
- **Rails.** At ss_cold_1v89, ss_lowrc_cold, ss_lowrc_hot and ff_highrc_cold
  the rails bench refuses its own loop break, because opening the loop moved
  vlow by 1.1 to 11.5 mV (the bench allows 1 mV), so it prints no margin. The
  loop gain there is 31 to 32 dB with a crossover of 20 to 25 MHz, and the two
  crossings that gave a figure show 64 and 65 degrees.
- Start-up at ss_lowrc_hot takes 1.98 us against 2 us, which meets the row
  with 1% to spare.

The in-band gain (mean_gain, the clock-period mean against the ideal FIR)
spans 0.933 to 0.989 over the crossings, because the merge pulse's length
follows the process, supply and temperature. The full-scale row, which reads
DC points, does not see it.
