Design review
=============

The plan was broken by reviewers who saw only the requirements and the plan.
Each finding below came with a failing case worked by hand, and the plan was
fixed before any circuit was drawn. A second reading of the plan later added
R11. R12 to R15 came from a review of the first cut, its netlists, waveforms
and sign-off run, with two short runs at tt worked by the reviewer. R16 came
from the behavioural model's first runs and R17 from the corner crossings,
both while the specification was being completed. The last column names the
bench, test or row that covers the finding, or says that it is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - An NMOS follower from the reference stack's diode node into the chain
       top had its drain below its source (0.36 V against 0.60 to 0.73 V at
       ss_cold), so the loop rails and full scale collapses.
     - serious
     - The op-amp drives the gate line and the cascoded reference stack is the
       pass device into the chain. The sense tap goes to the non-inverting
       input because the pass stage inverts.
     - ``loop`` bench (chain current against vref / R_sense, smallest
       Vds - Vdsat of the bias devices at codes 0 and 15 at every corner,
       project row ``headroom`` of at least 50 mV); ``fullscale`` row over
       mismatch (trim bench).
   * - R2
     - A pfet_01v8 input pair at 0.6 V common mode needs its tail above the
       supply at ss_cold, and a pfet_01v8 switch leaves the unit stack 0.08 to
       0.19 V short.
     - serious
     - pfet_01v8_lvt for the op-amp pair, the switches and their cascodes.
       The units stay pfet_01v8 for matching.
     - ``loop`` bench at every corner: trim code 7, every tap on outp and
       vref at 0.62 V, so outp sits at 0.62 V, with every device of the
       largest tap's stack checked (project row ``headroom``).
   * - R3
     - With one saturated switch per side, the tail charge taken at each
       transition gives R_load * C_eff / T of 1e-3 to 2.7e-3, so 72 to 80 dB
       SNDR against 88 dB.
     - serious
     - A common-gate lvt cascode above each switch, for an output-to-tail
       isolation of at least 300.
     - Tap block runs (tail excursion at a transition). The ``model``
       bench fits a charge per unit steered each way from its steering run
       (-6.94 and +6.94 fC at tt in the sign-off run of dd35e0b, a delay
       that adds no distortion) into the ``sndr`` row at every corner.
   * - R4
     - With no trim code at nominal, the first samples after reset carry the
       whole gain error, 0.67% plus 0.8% drift against the 1% stream limit.
     - serious
     - FS(code) = 0.6 V * (1 + (code - 7)/70), so code 7 is nominal. The
       stream bench holds code 7.
     - ``test_trim.py`` trim table; ``stream`` bench prints first_error_pct;
       ``test_stream.py`` and ``test_fir.py`` feed a 1.47% gain error that
       must fail the 1% bar.
   * - R5
     - The fit divided volts by the nominal 2.4 kOhm, so the fitted currents
       were 10 to 14% off at the resistor corners against a 0.5% limit.
     - serious
     - The fit and its reference are both in volts. The reference is each
       tap's share of the current moved between the every-tap-low and
       every-tap-high DC points of the same run, times the swing measured
       there.
     - ``test_trim.py`` known answer with loads of 2.70 and 2.08 kOhm;
       ``fit`` row at every corner.
   * - R6
     - The gate line rides up with the supply ramp and was to be pulled down
       by 25 uA, 1.6 to 4.1 us at ss_cold against the 2 us start-up limit.
     - serious
     - The op-amp's NMOS output stage drives the gate line, a start-up
       pull-down holds vbp and vcas low until a replica unit conducts, and the
       gate line is bounded to 45 pF.
     - ``startup`` bench at every corner from zero initial conditions, with
       the time at which vbp settles.
   * - R7
     - A bias that never starts "settles" at once against its own final value,
       and its noise (the loads alone) passes even the stretch row.
     - serious
     - The startup bench compares with 0.6 V and fails when no crossing is
       found. The noise bench checks its own operating point and takes dB
       against the full scale it measures.
     - Planted faults: the start-up device opened (fails ``startup``), the
       gate line left undriven (fails ``noise`` through its operating-point
       check).
   * - R8
     - The SNDR shares summed to -92.6 dBFS, not -95, and 2 ps of edge
       asymmetry gives 93 dB, not 98.
     - minor
     - Shares of -105, -97, -100 and -100 dBFS, total -93.7 dBFS, so 90.7 dB,
       with 1.5 ps of edge asymmetry.
     - ``test_model.py``: each term alone against a known answer (the
       modulator's own SQNR, a noise density's in-band rms, the toggle
       term's third harmonic, rise and fall charges told apart).
   * - R9
     - At ss_cold the 10 us ramp reaches 1.71 V at its last point, so a
       crossing measure may find nothing and keep an old value.
     - minor
     - t0 = 10 us * 1.71 / vdd is computed in the deck, and every measure
       must find its point.
     - ``startup`` bench prints t0 (10.000 us at ss_cold).
   * - R10
     - Zero end coefficients hide a record cut short and a swap of zero taps.
     - minor
     - Every tap owns at least one unit, the record length is checked and
       the swapped-tap case uses taps of unequal weight.
     - ``test_coefficients.py``; ``test_trim.py`` swapped taps, truncated
       record.
   * - R11
     - At the rising edge the delay line launches new bits while the clock
       buffer, on a parallel path from clk_in, closes the 32 latches. With a
       0.35 ns clock-to-q and latches closing at 0.6 ns a new bit passes, and
       its tap switches half a period early. The stream bench cannot show it
       when the co-simulation delay is an arbitrary default. It held for the
       plan: the clock buffer's delay from clk_in to clk came to 0.31 to
       0.45 ns in its block runs, against the kit flip-flop's least
       clock-to-q of 0.18 ns at ff_hot and 0.28 ns at tt (dfrtp_1 Liberty),
       so the plan's parallel paths had negative margin at both.
     - serious
     - The delay line is clocked from the clock buffer's own output (the
       macro's ``clk`` pin), so a bit leaves its flip-flop a clock-to-q after
       the latches close at every corner. The stream bench sets the
       co-simulation delay to the kit flip-flop's least clock-to-q at the
       corner and measures the margin from the latch clock edge to the tap
       input.
     - ``stream`` bench figure hold_margin_ns (project row
       ``latch_hold``); the flow's minimum output delay of -0.1 ns on every
       q (row ``flow_hold``, flow bench figure q_hold_slack_ns).
   * - R12
     - Every falling switch gate dumped its charge into vlow, and the tails of
       the conducting switches followed vlow, so the gain depended on how many
       units had toggled. A deck toggling 218 units in opposition at a fixed
       ideal output moved the output by 1.53 mV at tt, with vlow 58 mV high at
       the sample instant. On a -3 dBFS tone that is a third harmonic near
       -55 dBc, and the 1% stream row could not see it. The fit row's miss
       had the same cause.
     - serious
     - Every tap keeps both switches on for a 4 ns merge pulse after each
       falling clock edge, from one generator in the clock buffer, so each
       tap drops exactly one switch gate into vlow on every clock whatever
       its data. The vlow regulator is faster and carries a standing current,
       vcasc has a follower, and the mid node of the side that is off is
       clamped, so both rails and both mid nodes start every clock from the
       same state. The pulse costs about 3% of in-band gain, the same on
       every clock.
     - ``toggle`` bench (project row ``toggle``, at most 10 uV at every
       corner); ``rails`` bench (project row ``rail_stability``, the vlow
       regulator's phase margin); ``stream`` bench prints residual_pct and
       the gain of its clock-period means (mean_gain); ``fit`` row; the
       ``model`` bench takes a signal-times-toggle-count gain term, at the
       sample instant and in the clock mean, from its own steering run of the
       whole circuit, and the ``sndr`` row judges it at every corner (R16).
   * - R13
     - The loop's own noise moved every unit together. It cancelled at the
       mid-scale code of the noise row, but with every tap on outp it was
       242 uV rms in band, 65 dB below full scale.
     - serious
     - The tap units and the switch rails take vbp and vcas through
       replica-biased pseudo-resistor filters with corners of 0.3 to 0.5 Hz,
       shorted by a bypass until the bias has settled. The op-amp lost its
       split tails. On the extracted array the tails, which follow vlow,
       coupled the flicker noise of the switch rails' nbias sinks into the
       filtered gate lines, so the vlow regulator now follows its replica
       through a third such filter.
     - ``noise`` bench at the full-scale code (project row
       ``noise_fullscale``, at least 94 dB at every corner), with the load
       resistors checked against 4kT/R; leakage shift across the filter
       (project row ``filter_leakage``); the step left when the bypass opens
       (project row ``bypass_step``); ``startup`` and ``stability`` rows with
       the filters in place; the ``model`` bench takes the mid-scale and
       full-scale densities from its own .noise runs, the difference as
       noise that scales with the signal, into the ``sndr`` row.
   * - R14
     - Six draws gave an untrimmed full scale of 0.556 to 0.626 V, most of it
       op-amp offset from the degenerated split tails, and one draw already
       needed code 13 of 15.
     - serious
     - One op-amp tail with source resistors, and a larger input pair and
       mirror.
     - ``make mismatch``: thirty fixed-seed draws at tt, each within -8% and
       +9% of 0.6 V before trim, recorded in ``doc/mismatch.md`` from commit
       a49d5d3 (-4.08% to +1.83%); the ``fullscale`` row's six draws at each
       corner in every sign-off run.
   * - R15
     - A trim run took 283 to 327 s of CPU, and with the extracted array,
       the model, the logic and the flow the whole run came to about 280
       CPU-minutes, past 120 minutes on a 2-core machine.
     - serious
     - The trim bench parses its deck once and sets the corner by alter, its
       impulse record holds only the clocks that the fit needs, and the fit's
       reference comes from the tap currents at the two DC points that trim
       needs anyway, in place of a sweep of 34 points. The whole circuit
       simulates the array's own extraction with each group's parallel units
       merged, because the flat extraction took a trim run to 627 to 761 s.
       The merge pulse then doubled the time step count of every clocked
       transient. Stream and trim run at a charge tolerance of 0.1 pC and
       the toggle deck over 6 clocks. The XSPICE delay line cuts trtol to 1,
       and the trim and toggle decks now set it back (xtrtol 14 with a
       damped trapezoidal rule), which saved 41 to 47% of a trim run. The
       loop and noise decks go straight to gmin stepping and reuse their
       operating points, the toggle deck runs at xtrtol 140, and the trim
       bench takes its every-tap-low point from the transient's operating
       point. The model's steering record by Gear's method (R16) costs about
       850 s of CPU a run with the stock ngspice, and it runs in the model
       bench, in the stream bench and in the planted model fault. The whole
       ``.ci/run`` of commit 06f924a took 365 CPU-minutes, so the budget of
       180 is open.
     - The README's table of CPU time for every bench, taken from the
       sign-off run that made its figures; the pending list.
   * - R16
     - The behavioural model's steering run showed that the clock-period mean
       of a tap that changes side loses charge in proportion to the output
       level, 5.8 ppm of gain per unit toggled at tt, which is a third
       harmonic of -70.7 dBc and an SNDR of 70.6 dB on a -3 dBFS 1 kHz tone.
       The latch output reached the selects about 0.15 ns before the merge
       pulse did, so a changing tap began its merge early and joined its
       tail to the clamped mid node. The toggle and stream rows read the
       sample instants and could not see it.
     - serious
     - The selects take the latch outputs through matched starved-inverter
       delays, so they rise on the pulse alone. The toggle term that then
       remained at ss_cold (71.8 dB in the sign-off run of commit dd35e0b)
       was the solver's: the trapezoidal rule rang on the switch gates as
       the pulse ended and spanned the output's decay with 4 ns steps. The
       steering record is now solved by Gear's method at 1e-5 with steps of
       at most 0.1 ns, which a trapezoidal run at trtol 1 confirms within
       5 uV. The sign-off run of commit ff8e47e gives 94.0, 91.1 and
       96.8 dB at tt, ss_cold and ff_hot, and 79.3 to 85.1 dB with the merge
       pulse tied off (the planted fault).
     - ``model`` bench (``sndr`` row at every corner, its toggle_mean_ppm
       and charges); ``stream`` bench figures mean_agreement_pct and
       mean_agreement_untoggled_pct, which show the same term in the
       stream's own clock means; ``doc/attempts.md``; the pending list.
   * - R17
     - At ss_lowrc_hot the start-up took 2.002 us against 2 us and the
       bypass left a full-scale step of -0.59%. The bypass closed while the
       switch rails' filtered reference (quiet) was still about 0.2 V low,
       and the filter then held that error for 0.4 s. At 1.89 V the loop
       also undershot by 2.5% when the supply ramp stopped.
     - serious
     - The bypass timer holds until quiet has settled, the switch rails'
       level branch runs at a higher current, and the op-amp's ramp
       feed-forward is halved.
     - ``startup`` bench at every corner (``startup`` and ``bypass_step``
       rows) and at all six crossings (``doc/crossings.md``).
   * - R18
     - Off cascodes conducted from the outputs into the mid-node clamps at
       intermediate codes: 71.9 nA, third harmonic -84.4 dBc at ff_hot.
     - serious
     - Each off cascode's gate goes to vdd.
     - ``model`` bench's DC transfer (rows ``off_current``,
       ``transfer_hd3``); ``sndr`` row.
   * - R19
     - A power-up 10 us after a power-down took 2.17 us at ss_cold: charge
       left on the op-amp's capacitors wound up its first stage.
     - moderate
     - The bias's start pulse ties the first stage to its mirror.
     - ``restart`` row.

Not reached by the reviewers: the op-amp's phase margin with the gate line as
its load, the vcas bias, latch metastability at reset release, the extraction
share, the logic and the flow. The ``stability`` row, the stream from reset
and the later work cover them.
