# Design notes

Each note is a failure met while building the design, with its cause and
the fix that went in, or a plain statement that none has gone in yet. Figures come from the block runs or benches named in
the note.

## Coefficients

### Rounded remez sets stopped near 46 dB
Remez designs scaled to a sum near 500 and rounded, then improved by moving
one unit between taps, never passed 46.3 dB from 1.536 to 6.144 MHz. The
cause is the rule that every tap owns at least one unit: the end taps sit on
the floor of 1, and single-unit moves cannot leave that local optimum. We now
solve the integer minimax problem directly as a mixed-integer program (scipy
`milp`) for the sums 490, 500 and 510, which gives 49.2 dB at a sum of 490.

## Bias

### Loop gain read at the op-amp output was too low
Breaking the loop at vbp read only 27 dB at DC. The op-amp also drives vcas
through its replica, a second path into the chain that stays closed when only
vbp is broken. The loop deck now breaks the loop at the chain top, which every
path passes, and reads 75 dB.

### Input error while the supply ramps
The gate line rides vdd, but the Miller capacitor returned to the
ground-referenced first-stage output, so the input stage needed 0.2 V of error
to supply the capacitor's current and the chain top overshot to 0.93 V. A
5 pF capacitor from vdd into the mirror diode cancels half of that current.
10 pF cancelled more but cost 10 degrees of phase margin. A first version fed
a separate unbiased diode, whose discharge decayed as 1/t and left a 1.7%
error 6 us after the ramp, so the capacitor now goes into the biased diode.

### Op-amp tail dead until 1.6 V at ss_cold
The beta-multiplier tail of the op-amp stayed off until the supply reached
about 1.6 V at ss_cold, so the loop started only at t0 and then had to slew
its Miller node by 0.4 V (3.94 us against 2 us). The tail gates couple pg up
with the supply ramp, and the start-up device injected from pg into ng with
only about 0.7 V of gate drive. Its source now goes to vss, so it pulls pg
down directly and the tail runs from about 1.08 V.

### Clamping the mirror while the bias is dead
Clamping the mirror diode while the bias was dead left its capacitor
uncharged, and at wake-up the chain top overshot to 1.37 V at ss_cold. The
clamp was removed and the Miller node is tied to the output instead while the
bias is dead.

### Start-up pull-downs fought the op-amp
Pull-downs of W 1 L 0.5 on vbp and vcas beat the op-amp's 19 uA pull-up and
toggled against the loop from 8.5 to 12 us of the ramp. Long devices (L 4)
hold the lines against the ramp but lose to the op-amp once it runs.

### A failed operating point passed silently
A floating node in a stand-in bench made ngspice fall back from its operating
point without an error, and the run still printed a chain error of 0.4%. The
loop and startup decks now check their operating point and exit non-zero when
it is wrong.

### Bias noise at the full-scale code
The loop's own noise (op-amp, reference stack, chain and vref) moves every unit
together. It cancels at the balanced mid-scale code of the noise row, but with
every tap on outp it gave 242 uV rms in band at tt, 65 dB below full scale. The
tap units now take vbp through a filter of their own (`gate_filter`), a
pseudo-resistor into the 36 pF of their gate line, while the reference stack
keeps the op-amp's vbp. The filter's own kT/C noise sets its corner: the tap
gate line moves the differential output by 3.1 V/V, so the corner must stay
below about 0.5 Hz at 85 C, well under the 2 Hz first planned. We measure 0.3 to
0.5 Hz over the corners.

### vcas carries the loop's noise too
With vbp filtered alone the full-scale code still gave 31.6 uV at tt. The unit
source device sits only 70 to 80 mV above Vdsat, so its gds is high and the
output moves 0.16 V/V with the cascode gate, and vcas is derived from vbp. vcas
is filtered the same way. The cascode gates bootstrap their source, so the
line shows only 1.5 pF, and 5 pF of pmos capacitance to vdd was added on
vcas_taps. 10 pF slowed start-up at tt by about 0.6 us, because vcas is driven
through 42 kOhm and the bypass holds the capacitor on it during start-up.

### The switch rails carried the op-amp's noise into the tails
With both lines filtered, 16.1 uV remained at tt, 13.1 uV of it from
switch_bias and 7.9 uV from the op-amp. The tails move the unit current through
the stack's output conductance (0.027 V/V from vlow to the output at full
scale), and switch_bias took its unit copies from the unfiltered vbp and vcas.
switch_bias now hangs on the filtered lines. 5.3 uV remains at tt, of which
switch_bias's own devices (mostly the flicker noise of its nbias diode) give
4.1 uV at tt and 7.0 uV at ff_hot and 1.71 V.

### A plain off device spans decades over temperature
An lvt pmos with its gate on its source conducts 3e-16 S at ss and -40 C and
3e-9 S at ff and 85 C. At -40 C the tap gate line would then hold its voltage
for hours and would not follow the unit's Vsg as the temperature drifts. The chain's gate is now held a weak-inversion Vgs above the
line by a replica fed with about 5 nA, so the chain conducts that current times
its size ratio over kT/q, and the corner moves by less than 2 over the corners.

### Junction leakage at 85 C
A minimal junction reversed by 0.8 V leaks 0.3 pA at 85 C in the kit's models,
which is 14 mV across a 47 GOhm filter. Every junction on a filtered line sits
in a well tied to its line: the nmos chain, replica and bypass in an isolated
p-well (deep n-well) and the pmos bypass in an n-well. The noise deck prints
the shift, 2e-5% at most. ngspice's gmin across a junction to vss would have
shown the same artefact. The zero-bias junctions of the chain's inner nodes
still conduct to the well at 85 C, and a chain of 30 devices had 2.5 times its
tt conductance at ff_hot, so the chain has 6 devices.

### The feed of the replica settled in hundreds of microseconds
A first feed was 24 long pmos in series on vbp. Its distributed RC kept the
replica's gate moving for about 200 us, so the chain drifted after the bypass
opened. A single long device with a 30:1 nmos mirror gives the 5 nA, and the
gate is pulled up while kick is high and settles onto the replica within
about 10 us.

### Bypass with no drive early in the ramp
Early in the supply ramp vbp sits near vdd, so the nmos bypass had 0.35 V of
gate drive at ss_cold and the tap gate line lagged vbp by 0.17 V. A pmos in a
well on the line, gated by kick, carries the bypass until the bias runs. A
2 kOhm nmos still let the tap line lag vbp by 7 mV after the ramp, so it is now
600 Ohm.

### The bypass closed on an unsettled line
With hold falling at 116 mV/us, the bypass turned off at tt while the tap line
still stood 0.8 mV above vbp, and the filter held a step of -0.43% of full scale
for seconds. hold then fell at 40 to 80 mV/us, the bypasses opened 11 to 30 us
after t0, and the step was 0.004% at every corner. The start-up bench prints it.
The reference filter on the switch rails later brought the step back (see "The
quiet line was left low when its bypass opened").

### Op-amp offset and slew rate
Without the split-tail degeneration, a common-tail pair of gm/ID 12 left the
loop slew-limited on the supply ramp (0.04 V/us at ss_cold) and start-up took
6.7 us at ss_cold. Source resistors of 40 kOhm on the common tail keep the tail's
mismatch and noise common mode while gm stays near 15 uS at 6 uA. The mirror's
offset still counts 2.8 times at the input, so it is W 16 L 16. The hand
estimate is 1.3 mV sigma at the input, 0.2% of full scale. With the output
stage at 45 uA the output pole sits near 2 MHz with the tap gates on vbp, and
an 8 pF Miller capacitor puts the crossover at 0.6 to 0.8 MHz.

### Tails reached the filtered gate lines
The first full run on the extracted array gave 88.4 to 89.9 dB for the
full-scale noise row, where the schematic array had given 97 to 98 dB. An AC
probe at nbias showed the path. vlow carries the flicker noise of the nbias
sinks, the tails follow vlow, and the tails couple into vbp_taps through the
units' overlap and the extracted wiring (about 270 fF in all against 34 pF).
Above the filter's corner the gate line floats, so it takes that share of the
tail noise, and every unit moves with it. The extraction added tail and
internal-node wiring beside vbp_taps, which tripled the coupling. We first
made the nbias sinks larger (W 9, L 6, and W 18, L 12 for the diode), which
gave 95.9 dB at tt and 92.8 dB at ff_hot. The vlow regulator now follows its
replica through a copy of the gate-line filter onto 20 pF, so the sinks'
noise stays below about 1 Hz. The noise bench gives 98.2 dB at tt and 98.1 dB
at ff_hot.

### A longer nbias diode moved the tail level
With the diode at L 12 and the sinks at L 6, the sinks' weak-inversion
currents no longer followed the diode's in the ratio of their widths, and
the level that stands for the tail moved. In the first full run after that
change the headroom row gave 26.7 mV at tt and 13.5 mV at ff_hot, both at the
cascode of tap 10's units, and the bypass left a step of -0.111% at ff_hot.
The diode is now W 9, L 6, as every sink. With the replica filter in place its
noise no longer reaches the band, and at ff_hot the headroom is 64.6 mV, the
bypass step -0.090% and the full-scale noise 101.0 dB.

### The quiet line was left low when its bypass opened
The bypass step at the crossings (-0.59% at ss_lowrc_hot, -0.13% at
ff_highrc_cold) and the 2.0 us start-up at ss_lowrc_hot had one cause. A
startup run with every node saved showed quiet 0.22 V below replica at tt and
0.26 V below at ss_lowrc_hot at the end of the run, and vlow with it, while the
operating point has the two equal.
- start holds replica near vss until the bias runs, and quiet follows it
  through the bypass. Once released, replica charged the 20 pF of quiet
  through the 276 kOhm level resistor and the single switch replica, about
  450 kOhm in all, so it rose by about 60 mV/us.
- hold began to fall as soon as kick fell. The nmos bypass of quiet, whose
  line sits highest (0.42 to 1.0 V), shut when hold passed about 1.1 V, 3 to
  6 us after replica was released.
- quiet then held its error for the filter's 0.4 s. With vlow 0.25 V low,
  full scale stood 0.59% low at ss_lowrc_hot (0.05% at tt), and the output
  crept up with quiet and crossed into its 1% band only at 2.0 us.

The level branch now runs at 16 times the unit scale (17.3 kOhm, 64 unit
currents, 16 switch replicas) on sinks with their own diode, so replica
settles with about 0.65 us. hold is now the buffered output of a timer, so it
stays at vdd while replica and quiet settle and then falls in 1.3 to 2.7 us,
which opens every bypass at once 9 to 24 us after t0. start is released from
the new diode, which rises before nbias. The step is within 0.013% at every
corner and crossing. The full-scale noise row gives 100.2 to 101.6 dB at the
three corners, against 100.0 to 101.0 dB before.

### The loop rang when a 1.89 V ramp stopped
At 1.89 V the supply still ramps for 0.95 us after t0, and the loop lags the
ramp by about 13% of full scale. When the ramp stopped, the reference stack
(and the output with it) undershot by 2.5% at ff_highrc_hot and came back into
its 1% band 1.92 us after t0. The mirror pole of the op-amp is slowed by xcd,
the ramp feed-forward, while the bypass holds the tap gates on vbp. xcd at
5, 4, 3 and 2 pF gave 1.99, 1.92, 1.85 and 1.42 us there, and xcd is now
2 pF. The earlier 1.86 us at that crossing was helped by vlow, which then stayed
near vss until 11 us and held the output up.

xcd also pulls n1 down while the supply ramps, so less of it lets the first
stage wind up at slow corners and 1.71 V. At ss_lowrc_cold n1 now reaches
1.13 V against 0.71 V settled, the output peaks at 1.30 V and then undershoots
to 0.557 V, and start-up takes 1.73 us, where the first crossing run gave
1.08 us. Every corner and crossing stays at or below 1.74 us with 2 pF.

## Tap and switch rails

### Switch gates crossed high
The driver's pull-down to vlow starts only once q passes vlow plus a
threshold, while the pull-up starts as soon as qb leaves vdd, so the rising
gate led and both switches were off for a moment near 1.3 V. Each pull-up is
now in series with a PMOS gated by the other switch gate, so a gate rises only
after the other has fallen and the gates cross at vlow.

### Switch cascode out of saturation
The first switch cascode (lvt W 0.5 L 2, well on vdd) needed 1.05 V of
source-gate voltage at ss_cold and had a Vdsat of 0.28 to 0.36 V against
0.26 V of room with a 0.62 V output. The wells of the switches and cascodes
now sit on the tail, the cascode is W 0.85 L 1, and its source target was
raised to 0.92 V.

### Switch out of saturation at ff_hot
The vlow shunt regulator was unbalanced with no charge to absorb, which left
vlow 0.1 V under its replica and the switch with 0.15 V across it (-42 mV of
margin at ff_hot). The regulator now runs at a mirror ratio of 4 with an
8-unit pull-up, balanced at zero load.

### Tail level tied to ground
The tap tail level was a unit current times a resistor to vss, so it stayed
near 1.2 V while the supply fell to 1.71 V at ss_cold, and the unit cascode of
the largest tap was left with -65 mV of margin. The level now hangs from vdd
(vdd - 0.59 V) through a resistor carrying four unit currents, while the
switch cascode target stays tied to vss because it must follow the output.

### vlow regulator pair at ff_hot
Raising the tail level raised vlow and the common node of the regulator's
lvt pair, which left its tail cascode 43 mV of margin at ff_hot. A wider pair
(W 14, gm/ID 16) lowers its source-gate voltage and gives the room back.

### vcasc settled slowly on the supply ramp
vcasc is tied to the cascode target through its replica diode, so it settled
with the 282 kOhm target resistance times its 3 pF decoupling, about 3 us, and
on the ramp it rode up to 1.5 V through the cascodes' gate-to-well
capacitance. The decoupling was removed, and a pull-down holds vcasc and vlow
at vss until the bias runs. vcasc now settles in 1.7 us at ss_cold and the
output in 0.63 us.

### Gain depended on the toggle count
Every falling switch gate put about 1 fC per unit into vlow, and the shunt
regulator could sink only 3.9 uA above its standing current. vlow therefore
rose with the number of units that toggled, the tails of all conducting
switches rose with it, and their charge went to the outputs (Design review,
R12). With 218 units toggling on every clock the toggle bench moved the output
by 1.53 mV at tt against the same code held. We now hold both switches of every
tap on for about 10 ns after each falling clock edge (the merge pulse), and
the gate of the side that is off rises only when the pulse ends. Every tap
then drops exactly one switch gate into vlow on every clock, whatever its bit
does, and the tail and both cascode sources start from the same state. The
plan's dummy gate per tap would do the first part only, and it would have to
match the switch gate's charge within 1%, while the merge uses the switch
itself. With the select described below, the difference is 1.4 to 2.3 uV
over the corners.

### vlow took the whole clock to recover
With every tap dumping on every clock, about 0.5 pC reaches vlow at each
falling edge (6 uA on average at tt), more than the first-cut regulator could
sink. vlow rose by 160 mV and the output by 2%. The regulator now runs 50 uA
of standing shunt current at a mirror ratio of 8 on 3.4 pF, so vlow is back
within a millivolt about 30 ns after the edge. Its phase margin is 70 to 77
degrees over the corners with and without an 8 uA load (rails bench).

### The regulator pair kicked its own reference
A faster regulator still left vlow 20 mV low 40 ns after the edge, and vlow
then rose slowly up to the sample instant, which left the output 0.25% low.
The pair's common source jumps by 0.1 V at each dump, and the gate-source
capacitance of the reference side carried that jump into replica, a
200 kOhm node that took the rest of the clock to recover. vlow followed it.
1.7 pF on replica and a narrower pair (W 24, gm/ID 14) keep replica within a
few millivolts.

### vcasc followed vlow
The cascodes' wells sit on the tails, so vcasc, a 282 kOhm node, moved with
vlow and swung by 250 mV in each clock. The mid nodes followed vcasc and
their charge reached the outputs late in the clock. An nmos follower now
drives vcasc with 1.7 pF beside it. Its gate sits one diode above cascref,
and the diode's unit is one of the eight that fed target, so the current in
target's resistor is unchanged. The cascode replica carries what the two nmos
sinks take beyond that unit, which puts vcasc 4 mV above the first cut's level
at tt, 11 mV above at ss_cold and 1 mV below at ff_hot. A sink that returned
the diode's unit from cascref was tried first, but at the 0.1 V of cascref at
ss_cold its current fell 10% short of its pmos source, and a cascode to hold
its drain ran out of room at ff_hot.

### Toggling taps turned their drivers over
After the array was extracted the toggle bench gave 8.6 uV at ss_cold. In the
toggling run vlow rose 1 mV more at each falling edge. The bit change turned
one q-driven pull-down off and the other on in every toggling tap, and their
channel charge went into vlow. vcasc carried the difference for 30 ns, and the
floating cascode sources on the off side kept it until the sample instant,
because their leakage into the off output depends on where they sit. Each
switch gate now has a single pull-down driven by a select (q or the pulse),
so a tap whose bit changes turns over the same driver gates as one whose bit
holds. The select's pulse input falls one gate after clkb, ahead of the latch
output, so neither select glitches. ss_cold came down to 3.2 uV.

### Merge pulse length
Before the select of the previous note, the toggle bench gave 5.4 uV at tt
and 6.7 uV at ss_cold with a 2.5 ns pulse, 3.2 and 6.1 uV with 5 ns, and 2.4
and 5.1 uV with 10 ns. A longer pulse leaves the cascode sources of both
sides nearer the same level when it ends. The pulse is a starved inverter
into a small capacitor, and its length holds within about 10% over the
corners because the starving device has its full gate drive.

### The merge pulse cost in-band gain
While both switches of a tap are on, its current splits evenly between the
outputs, so the clock-period mean of the output, which is what the audio band
sees, is short by the pulse's share of the period. With a 10 ns pulse the
trim bench's impulse record showed period means 11% below the held samples,
and the in-band full scale would have been 0.53 V against 0.6 V at DC. The
full-scale row, which reads DC points, could not see it. The stream bench now
prints the gain of its samples and of its clock-period means (sample_gain and
mean_gain) beside each other. The pulse is 4 ns long, which the toggle row
still meets (2.8 uV at tt and 0.4 uV at ss_cold), and the stream bench gives a
mean gain of 0.969 at tt. The loss is linear, because every tap merges on
every clock whatever its bit, so it is a gain and no distortion. It is listed
in the datasheet.

### One merge pulse for all taps
Each tap first had its own pulse generator. The 32 generators drew about
3 uA each, their mismatch spread the pulse lengths and so the tap weights,
and on a mismatch draw the taps released at scattered instants, which took
the trim bench's impulse transient from about 140 s to 390 s of CPU at tt.
One generator in the clock buffer now drives hold to every tap through a
driver sized like the clkb driver. hold falls one gate after clkb rises,
which turned out to be later than the latch output (see "A changing bit
started its merge early").

### The off side's mid node bled into its output
With the merge pulse the trim bench refused its impulse record, because the
held output at the sample instant stood 0.64 mV (0.11%) short of the DC level
of the same code. A 6-clock run with saved internal nodes showed the cause.
During the pulse both mid nodes charge to about 0.85 V. After it the mid node
of the side that is off floats, and its cascode carries that charge into the
off output for the whole clock (from 0.84 V down to 0.59 V at tap 10), while
at DC the same node rests at 0.45 V. A minimum lvt pmos per side, gated by the
side's select, now pulls the mid node of the off side down to about vcasc. The
held output at the sample instant is 0.06% short of DC, and the clock-period
mean rose from 0.973 to 0.982 of DC on the same deck.

### Off cascodes conducted into the mid-node clamp
The mid-node clamp held the off side's mid node about a threshold above vss,
below vcasc, so an off cascode with its gate on vcasc had the output as its
higher terminal and conducted from the output into the clamp. The current was
zero at both full-scale codes, where the DC points are read, and grew with the
output level and with the units on the other side. The model bench's DC
transfer (33 codes, taps moved to outp one at a time) found up to 71.9 nA in
all at ff_hot, a bow of 154.9 uV against the line through the two full-scale
codes, a third harmonic of -84.4 dBc through the transfer alone and 82.9 dB
of SNDR in the model (`signoff sim ... model --corner ff_hot --samples 0` on
commit 7bbcc2e's circuit with the transfer in the model). Each cascode gate
now has its own pass device to vcasc and pull-up to vdd, both driven by its
side's select, so the off cascode's gate sits above its output, its mid node
and its well. The clamp stays as a floor for the mid node. The off-side
current is below 1e-13 nA and the transfer's third harmonic -128.0 to
-128.4 dBc at the three corners, the level of the test tone's own harmonics.

### Cascode gates on the tail took their charge from the units
The review's plan took the off cascode's gate to its tail. The gate then
charged from the tail after every merge pulse, and the clock-period mean fell
to 0.912 of the DC level at tt and ss_cold (0.968 and 0.965 before, toggle
deck with saved nodes, 272 units on outp), a loss of about 2.3 fC a unit in
each clock against the 41 fC that a unit gives. Tied to vdd, the gate charges from
the supply, and the gate-to-well capacitance of the gate that rises after the
pulse pushes charge through the tail into the side that is on, which offsets
part of the merge pulse's loss: the clock mean is 0.988 of the DC level at
tt and 0.992 at ss_cold. Between 1.71 and 1.8 V at tt it moves by 2.0%/V,
against 4.4%/V with the gate on the tail and 8.3%/V before.

### vcasc could not sink the cascode gates' charge
With the cascode gates switched, every tap's off gate falls from its high
level to vcasc at the start of each merge pulse, about 1.3 pC in all. The
vcasc follower could push but sank only its 20 uA bias, so vcasc rose by
0.39 V at each pulse and was still 7 mV high at the sample instant at
ss_cold, and the toggle bench printed 22.8 uV there (the held run drifted by
16 uV over its last clock). The follower's sink is now 200 units (about
100 uA) with the follower scaled to keep its density, and vcasc has 5 pF of
decoupling. The kick is about 0.2 V, vcasc is back within 0.4 mV by the
sample instant, and the toggle bench prints 1.6 to 2.2 uV.

### A changing bit started its merge early
The clock mean's toggle term of the model (see "The clock mean follows the
output level times the toggle count") came from the select race. A scratch
copy of the model's steering run with the internal nodes of taps 9, 12 and 22
saved showed it at tt. The latches open on clkb, and q crossed half supply
0.59 ns after the falling edge, while hold crossed at 0.74 ns. In a tap whose
bit changed, the new side's select therefore rose on q before hold, and the
old side's select dipped for 0.2 ns because qb and hold were both high on its
pull-down. The new side's switch gate fell at 0.83 ns against 1.15 ns in a
held tap, so the switch joined the tail to the clamped mid node before the
equalizer turned on. The tail of tap 9 fell 42 mV further, vlow took a
28 mV larger kick, and both outputs of the toggling clocks sagged by about
3 mV for the first 10 ns. The charge that the outputs lost depended on their
levels, which gave 5.8 ppm per unit toggled.

The selects now take q and qb through a delay, so they rise on hold alone and
the latch output moves while both switches are already on. It must settle
before hold rises at the end of the pulse. Each of q and qb has its own
starved inverter into about 9 fF. The toggle term fell to -0.7 ppm at tt and
+0.3 ppm at ff_hot, where the sndr row now gives 88.0 and 93.7 dB. At ss_cold
the delayed q brings a toggle term of its own (-2.4 ppm, 77.4 dB), where the
first cut had none, and the row stays open there (attempts, sndr).

With a delay of 2.5 to 2.8 ns at ss_cold (35 fF), qd was still settling when
hold rose at 5.76 ns. The off-side select of a toggling tap then fell 30 ps
after those of the held taps, and the outputs differed by about 1 mV for
10 ns after the pulse.

### Long-channel delay inverters kicked the selects
Plain inverters of L 3 gave the delay at tt, but their gate-drain capacitance
threw qd to 2.67 V and qbd to -0.72 V when q switched. At ff_hot vlow sits at
1.0 to 1.1 V during the pulse, so the drivers have little gate drive and the
switch gates only cross 1.2 V about 3 ns after the edge. The kicks arrived
inside that slow fall, the gates of a toggling tap fell 20 to 30 mV behind
those of a held tap, and the toggle term came back at -1.4 ppm (82.5 dB). The
starved inverter switches with minimum devices into its capacitor, so its
output stays within the rails.

A first starved version delayed only qd and took qbd from it through a fast
inverter. The two selects then saw different edges, a rise and a fall of the
same unit no longer moved opposite charges (0.013 fC a unit apart at ff_hot),
and the model turned that into a second harmonic of -87.6 dBc. Each side now
has its own equal delay.

### The steering record was solved too loosely
The ss_cold toggle term was the solver's, not the circuit's. The steering
run used the trapezoidal rule at a relative tolerance of 1e-4, and two errors
reached the clock means:
- The output decays for about 30 ns after each merge pulse, and the solver
  spanned that decay with steps of up to 4 ns. The trapezoid of those points
  put up to 0.2 mV into single clock means of a held code.
- With the step held to 0.25 ns, the switch gates, selects and tap currents
  rang from step to step as the pulse ended. The held taps' off gates of the
  toggling clocks rose about 40 ps late, and their outputs lost 0.27 mV, at
  both output levels with the sign of the level. The fit read that as -3.1 ppm
  a unit.

We compared scratch copies of the steering run at ss_cold (commit bd8ac7d).
The held clocks of one code repeat to within the first column, and the toggled
columns give the clocks into (1,1,0) and (0,1,1) against the held clocks of
the same code at +333 mV:

| Solver | Held clocks repeat, uV | Into (1,1,0), uV | Into (0,1,1), uV | CPU, s |
|---|---|---|---|---|
| trapezoidal, 1e-4, free steps | 100 to 200 | not readable | not readable | 32 |
| trapezoidal, 1e-4, 0.25 ns | 1 to 5 | -260 | -280 | 70 |
| Gear, 1e-4, 0.25 ns | 1 | +70 | +44 | 64 |
| Gear, 1e-5, 0.25 ns | 8 to 15 | +18 | -8 and -3 | 71 |
| Gear, 1e-4, 0.1 ns | 1 to 18 | +21 | 0 and +1 | 100 |
| Gear, 3e-5, 0.15 ns | 7 | +35 | +10 and +6 | 105 |
| Gear, 1e-5, 0.1 ns | 1 | +27 | +4 and -1 | 114 |
| trapezoidal with trtol 1, 1e-5, 0.1 ns | 0.2 | +23 | -2 | 712 |

The last two rows agree within 5 uV by two different methods, so the
steering run now uses Gear's method at 1e-5 with steps of at most 0.1 ns. The
Gear run at 1e-4 and 0.1 ns also moved the clocks after the two steps by 75
to 120 uV. No setting tried was both cheaper and as close. Gear's method
at 1e-5 without a step limit had not finished after twice the time of the
0.1 ns run, and was stopped. The seconds are those of the design machines'
ngspice build. The stock build that CI runs takes about ten times as long
(the model bench's block runs took 912 to 942 s in the sign-off run of
commit ff8e47e, against 89 to 97 s). The model then fits 0.33, 0.46 and 0.19 ppm at tt, ss_cold and ff_hot. The
trapezoidal records had given 0.79 ppm at tt and 4.97 ppm at ss_cold (-3.1 ppm
with the step held to 0.25 ns). A scratch run with the
vlow rail replaced by an ideal source had taken the trapezoidal term away as
well, because the ringing reached the held taps through the switch gates that
sit on vlow.

The same record shows what is left. The clocks into (1,1,0) stay 20 to 30 uV
larger in magnitude than the held ones, and so do those into (0,0,1) at
-333 mV, while the other direction moves by less than 8 uV. The model takes
this as its toggle term. Codes of one DC level also differ in their clock
means (by 0.1 mV between (1,1,0) and (0,1,1) at ss_cold), because the low and
high groups sit at different places in the drawn array. That is linear, and
it is most of the fit's residual.

The stream deck keeps its own settings (trapezoidal, chgtol 0.1 pC). Its
clock-mean gain at tt is 0.96882, which its reference runs with a 50 ps step
repeat, and the steering record's is 0.96774. The two runs drive the taps
differently (the delay line against one source a group) as well as being
solved differently, and we have not traced which gives the 0.1%. The stream's
mean_agreement_pct (0.018% at tt) mostly shows it. No row reads the
clock-mean gain.

## Benches

### Array current at the resistor corners
The noise deck first held the array current to 250 uA within 5%, which failed
at ss_cold (229 uA) and ff_hot (280 uA) on a working circuit. The array current
is vref over the sense resistance, scaled by the unit ratio, so it follows the
res_high_po corner by design while full scale does not. The deck now holds the
array current to 250 uA scaled by the load resistance it measures, and keeps
the checks of both outputs at 0.30 V and of full scale at 0.6 V within 3%.

### Stream run time at ss_cold
The whole-circuit stream took 14 minutes at tt, 17 at ff_hot and passed the
bench's 20-minute limit at ss_cold. KLU instead of the default sparse solver,
and a 10 ns print step instead of 1 ns (the time step still follows the
edges), halved the run time. On a 1.5 us check at ff_hot the output samples
moved by less than 1e-4 % of full scale.

### A loose charge tolerance drifted the floating gate lines
The merge pulse doubled the run time of the stream and trim benches, and a
larger charge tolerance was tried to win it back. On a 2.6 us stream check at
tt, 1 pC (a hundred times the default) halved the iterations and moved the
samples by only 4e-3 % of full scale. In the trim bench at ss_cold the same
setting made the fitted taps fall steadily along the record, and the fit
error of one draw rose from 0.15% to 0.48% of the largest tap. The filtered
gate lines and the regulator's filtered reference float in the audio band,
so they integrate whatever charge error the tolerance lets through. Both
benches now run at 0.1 pC, which gives 0.19% and 0.26% on the same two draws
at ss_cold for a quarter less CPU than the default (407 and 412 s against
506 and 514 s).

### d_cosim vector order
The first delay-line wrapper took its clock from bit 0 of the input vector,
and the outputs came out reversed. d_cosim maps the first node of a vector to
its most significant bit, so the wrapper now reads {clk, rst_n, din} from bits
2 to 0 and the deck lists q31 first.

### Planted faults voided the run instead of failing it
With the start-up device opened or the gate line undriven, the startup and
noise decks stopped with an error, which voids the run, so the sign-off could
not count the fault as caught. The startup deck now prints an unsettled
output's settle time as the run's length after t0, a lower bound that fails
the row. The noise deck counts whatever the operating point leaves outside its
tolerance as error beside the noise, so a wrong bias gives a failing figure
(-9.4 dB with the gate line undriven at tt).

### Trim bench CPU time
The trim run is the largest part of CI's CPU time, 18 runs for the fullscale
and fit rows. Its fit needs a reference step for every tap, and the bench took
it from a DC sweep of 34 points (every tap low, each tap alone, every tap
high). Each point flipped a latch and needed gmin stepping.

The reference now comes from the two DC points that the trim needs anyway:
- ngspice records the drain current of both cascodes of every tap
  (`xtapK.xcascodep` and `xcascoden`) with every tap low and every tap high;
- each side's swing between the two points is shared over the taps in
  proportion to the current that each tap moved onto or off that side, so
  the steps add up to the measured full-scale swing and no load resistance
  enters;
- the current moved onto outp must equal the current moved off outn within
  0.05%, because both points carry the whole array current, and the swing
  over that current must look like a load (1.6 to 3.6 kOhm). The corner's
  two points are held to the same current check.

ngspice reports `[id]` of an instance with m > 1 as the current of all m
devices together. A small deck showed this at m = 1, 4 and 23, against a
voltage source in series. On the 34-point sweep of tt sample 1 the steps
from the two points differ from the swept steps by at most 0.0003% of the
largest tap. The impulse record now ends at the falling edge after its last
sample, one clock earlier.

| Run at tt, s of CPU | 34-point sweep (before) | two points (now) |
|---|---|---|
| whole run, sample 1 | 637, 627 | 501 |
| whole run, sample 2 | 631, 670 | 505 |
| DC points only, with parse and set-up, sample 2 | 151 | 30 |

These are the CPU seconds that the bench prints (the last row from
ngspice alone on the same decks without the transient), all taken on the
shared 8-core machine with five to seven simulations running, so they vary
by several percent from run to run. The DC points now cost about 25 s in
place of about 145 s. The rest is almost all the impulse transient, about
6700 time points over its 37 clocks.

### XSPICE devices cut trtol to 1
ngspice `rusage` after each analysis of a trim run at tt sample 1 (392 s
on a busy machine) put 8 s in the parse, 349 s in the impulse transient with
its operating point, and 13 to 14 s in each pair of DC points. The
log says "Reducing trtol to 1 for xspice 'A' devices". Because the deck holds
the delay line's d_cosim and its bridges, the whole transient ran at a seventh
of the default truncation tolerance, with about 120 time points a clock and
4.2 Newton iterations each. Device loading is three quarters of the transient,
so its cost follows the iteration count.

The option xtrtol sets trtol in such a deck. The step of a small device
charge follows trtol times chgtol, so the two were moved together, and each
setting was compared over 11 clocks with a run at trtol 1 and 0.01 pC (see
the attempts, "Trim run CPU time"):
- xtrtol 7 at 0.1 pC brought the drift back. The samples of tt sample 1 lay
  57 to 118 uV low, falling along the record, and the fit rose from 0.067%
  to 0.141%.
- With trtol times chgtol held at 0.1 pC, xtrtol 7 moved the record by a
  nearly constant 37 uV, but from 10 up the samples wandered by 25 to 230 uV.
- xmu below 0.5 damps the trapezoidal rule. At 0.4 the record stayed within
  3.6 uV of a constant offset at xtrtol 14 to 20 with 0.14 to 0.2 pC.
- At xtrtol 20 and 0.2 pC, ss_cold sample 2 fell by 47 uV along the record
  and its fit went from 0.132% to 0.178%. At xtrtol 14 and 0.14 pC the same
  draw gave 0.136%, with its samples 27 to 48 uV below the run before, and
  the bench uses that.
- bypass moved the samples by up to 2 mV, and a maximum step of 25 ns put a
  sample 124 uV off, because the samples are interpolated between time
  points. gear at trtol 1 took 17% more time than the trapezoidal rule and
  doubled the fit at tt.

A trim run now takes 41 to 47% less CPU than before, and 43% fewer
iterations at tt, which falls short of half (attempts, "Trim run CPU
time"). Source stepping in place of gmin stepping took five times the
iterations at tt and failed at the ss_cold corner points.

The transient's operating point went to gmin stepping after plain Newton
failed in every run, so noopiter now holds for it too. In the DC sweeps itl2
bounds both the attempt from the point before and each gmin step. At 15 in
place of 50 a pair of points at tt took 718 iterations in place of 1089, to
the same levels within 0.2 uV, where 8 took 2108 and 25 took 772. itl2 15 now
also holds for the transient's operating point, which took 440 iterations in
place of 544 at tt sample 1 and moved the impulse samples by at most 1.0 uV.

The transient's operating point is itself the every-tap-low point at trim
conditions. Each tap input sits at 0 V behind 1 kOhm in both, through the
d_cosim bridge in the transient and through its own source in the sweep, and
the clock is low. The bench now reads that point and the 64 cascode currents
from the first row of the impulse records, and the trim sweep solves every tap
high alone. This saves one gmin-stepped point, 417 iterations in place of 958
for the sweep, and left full scale, the untrimmed level and the code
unchanged to 1 nV on two draws at each corner. The lead samples are
now checked against the transient's own operating point, which still refuses
a clocked level that has left the DC level. Every tap high remains a separate
analysis of the same parsed deck, as before.

With both changes a run at tt sample 1 takes 15027 ngspice iterations in
place of 15672, 4% fewer. The impulse transient is 13212 of them and 82% of
the CPU, and we found no solver setting that cuts its iterations without
moving the fit at ss_cold (attempts, "Trim run CPU time").

### The trim bench's solver settings moved the stream's clock means
The stream deck holds the same d_cosim delay line, so it also runs at trtol 1.
With the trim bench's settings (xtrtol 14, xmu 0.4, 0.01 pC) the stream at tt
(`signoff sim signoff/ourson_taps.toml stream --corner tt -j 1` on commit
c5afd3a with the settings applied) kept its samples (error 0.062% against
0.061%, residual 0.0021% against 0.0069%) but its clock-period mean gain went
from 0.9693 to 0.9827, and the means then differed from the model by 0.72%
rms in place of 0.019%. The model's own steering run, with no XSPICE device,
gives 0.968 for the held clocks, so the longer steps misdraw the 4 ns merge
pulse. The stream keeps its settings. The trim fit and the toggle bench read
only the sample instants, where the settings moved the toggle figure from 1.9
to 2.1 uV at tt and from 1.5 to 2.0 uV at ff_hot, so the toggle deck takes
them.

Two tighter reference runs at tt show which settings are right (attempts,
"Stream run CPU time"). At trtol 1 with reltol 1e-4 and 0.01 pC the whole
record gives a mean gain of 0.96882, the same as the deck's settings to 1e-5,
where the trim bench's settings give 0.98386. At xtrtol 7 a single step of
1.8 ns covers the rise of hold at the end of the merge pulse, and the
output's dip under the pulse comes out up to 43 mV shallower. At the sample
instants the trim bench's settings are the closer ones, within 19 uV of the
reference where the deck's own are within 78 uV. The stream's agreement_pct
of 0.0106% is therefore mostly its own numerical error, and the reference
gives 0.0039%. At ss_cold the reference gives a mean gain of 0.96619
against the deck's 0.96662, and agreement_pct 0.0050% against 0.0138%.
### Operating points were most of the loop and noise decks' time
Every `op`, ac run and noise run solves its own operating point from the
start. In the loop and noise decks plain Newton fails on every one, so each
goes through dynamic gmin stepping, about 400 to 900 iterations, which was
about three quarters of the loop deck's CPU. Both decks now go straight to gmin stepping
(noopiter) with itl2 20, which took 609 iterations on the loop deck's first
point against 876 before. The loop deck reads the headroom at codes 0 and 15
from the operating point of the first ac run at each code (keepopinfo). The
noise deck takes the supply from its source and the 20 Hz densities from
the in-band sweep, whose first point is 20 Hz. After a noise run a resistor's
current reads from the small-signal solution (0.144 uA for a 125 uA load),
so the noise deck keeps its own `op` before each code's noise runs.

### Shared injection in the loop deck
The loop and short copies share vref and the trim pins, each driven through
1 kOhm. With both copies injected in the same ac run, each copy's signal
reaches the other through those nodes, and every phase margin read 0.07 to
0.17 deg lower than with separate runs at tt, ss_cold and ff_hot. The
shared runs would halve the ac runs, but the deck keeps separate ones so that
neither copy's margin carries the other's signal.

### Toggle deck time step
Where the truncation error sets the step, the trapezoidal rule's step goes
as the square root of trtol times reltol. At the deck's reltol of 1e-5 the
old xtrtol 14 gave steps about ten times shorter than the trim bench's
settings, and twice the time points of xtrtol 140. Against a run at reltol
1e-6, xtrtol 140 kept both sample differences within 0.18 uV at tt and
ss_cold, where xtrtol 14 was up to 0.5 uV off. The vlow and vcasc peaks
(printed, not limited) read about 2% low at xtrtol 140, because a spike is
drawn with fewer points.

### The toggle figure resolves about 1 uV
The deck carries the toggling run's levels to the held run as strings
(`set toggle_late = "$&level_late"`), which ngspice writes with six
significant digits, 1 uV at 0.33 V, and `meas` keeps seven. difference_uv
therefore moves in steps of 0.1 to 1 uV. At ss_cold xtrtol 140 took the
unrounded figure from 0.86 to 0.44 uV, while the printed one went from 0.9 to
1.4 uV. Measuring the output against a fixed level (for example 0.6 V times
272/490) in uV, and carrying the results in vectors of the first run's plot,
would resolve the figure to well under 0.01 uV. The deck does not do this
yet, because it moves the printed figure by up to 1 uV.

### A shared drive source left every tap high on a false solution
A first version drove all 32 tap inputs through their 1 kOhm resistors from
one behavioural source. Gmin stepping then failed at every DC point, and
with every tap high reached from every tap low, tt without mismatch came out
with outp at 0.774 V (every tap low gave 0.600 V), the tap gate lines 51 mV
below their bias lines, vlow at 0.62 V and vcasc at 0.60 V. Solved on its
own, the same point gave 0.600 V. Each tap input has its own source again,
as in the 34-point sweep, and both points converge by gmin stepping.

### Clocked level against the DC level
The trim bench requires the impulse's lead samples to lie within 0.6 mV of
the every-tap-low DC level, to show that both come from one mismatch draw.
Before the mid clamps every run at tt was refused:

| Run at tt, before the mid clamps | lead samples, V | every tap low at DC, V | difference, mV |
|---|---|---|---|
| sample 1 | -0.578582 | -0.579217 | 0.635 |
| sample 2 | -0.607520 | -0.608205 | 0.685 |

The transient's operating point equals the every-tap-low point to 11
digits in both runs. In a run without mismatch the held level moved by
0.673 mV at the second falling clock edge and then stayed within 1 uV, so the
difference was the clocked circuit's own level, about 0.11% below DC, and not
another draw. Its cause was the off side's mid node (see "The off side's mid
node bled into its output"). With the clamps and the equalizer the same
check passes with 0.34 to 0.46 mV (`signoff sim signoff/ourson_taps.toml trim
--corner C --samples 2`, tt and ff_hot). The rest of the difference is the
slow end of the output's recovery from each merge pulse, and it leaves about
a quarter of the check's margin.

### The DC transfer renumbered the noise plots
The model bench read each .noise spectrum by the plot name noise1 or noise3,
which ngspice numbers from the analyses before it. With the DC transfer's
second sweep in front, the first model run stopped on "no such plot named
noise1". Each spectrum is now read with setplot previous, from the integrated
plot that .noise leaves current.

### Model runs past their time-out
With the DC transfer a nominal model run took 1344 to 1694 s of CPU in CI's
set-up, and two scratch runs beside six others passed the bench's 20
minutes; the time-out is now 35 minutes. In the CI run of commit 06f924a the
planted fault with the merge pulse tied off took 1521 s at ss_cold but ran
past 35 minutes at tt and ff_hot, against about 800 s before the cascode
gates were switched, and the fault stopped at signoff's 60 minutes. Its
model log shows the DC points, the transfer and the noise done within seven
minutes at tt, so the steering transient of the faulted circuit is the slow
part. Its cause was not found, and signoff/pending lists the fault.

## Delay line

The delay line is checked on its own RTL by two testbenches, and goes through
the stock OpenROAD flow alone. The logic bench (`make logic`) runs both
testbenches. The flow bench (`make flow`) runs `flow/run.sh` in its own folder
and reads the routed block's reports.

| Testbench | Simulator | Checks |
|---|---|---|
| `verif/delay_line_tb.sv` | Verilator | 5000 clocks of a fixed-seed stream with 16 resets asserted and released between clock edges. All 32 outputs are compared with a queue of the last 32 bits at every falling edge and 1 ns after each reset is asserted. |
| `verif/delay_line_reset_tb.sv` | Icarus (`-g2012`) | Every q bit is checked for x or z after reset with the clock stopped, on 3 clocks in reset and on 40 clocks after release (88 checks). All 32 outputs must be unknown before reset, or the test could not see a missing one. |

The bench fails when a simulator is missing, a compile or a simulation fails,
or a summary line is missing or shows other counts of clocks and checks.

The flow runs at two Liberty corners, slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V), with a 5% derate early and late in the SDC and a hold repair
margin of 0.1 ns, on a die of 60 by 60 um. The SDC holds:
- clk at 81.380 ns;
- din and rst_n as outputs of registers on the same clock, 0.1 to 10 ns after
  the edge;
- every q with a minimum output delay of -0.1 ns, so q must change at least
  0.1 ns after the rising edge at the block's clk port, where the tap latches
  close (design review R11);
- every q with a maximum output delay that leaves it settled 10 ns before the
  falling edge, where the latches open.

Because rst_n is timed as a register output on clk, the chip must release it
in step with clk (from a reset synchroniser), although it may assert it at
any time.

The bench takes the worst setup and hold slack of each corner from
report_checks in the flow's final session, after extraction. It fails unless
check_setup finds nothing unconstrained, the routed SDC still carries both
derates, and the DRC markers left by detailed routing agree with the router's
own count, to which antenna violations are added.

| Routed block, OpenRCX parasitics | slow | fast |
|---|---|---|
| worst setup slack, ns | 28.40 | 29.84 |
| worst hold slack, ns | 0.201 | 0.162 |
| hold slack of q against its 0.1 ns, ns | 1.811 | 0.602 |

The tightest hold path is the removal check of rst_n at the fast corner,
after the flow's hold repair put a delay cell on rst_n. Detailed routing ends
with no violation. We keep the stock timing repair after clock tree
synthesis. The q constraint counts from the edge at the clock port, where
the latches are clocked, and not from the mean arrival at the registers, so
the SDC needs no second reading once the tree is built.

The planted fault `tests/faults/unreset_oldest_stage.patch` narrows the reset
to q[30:0] and leaves q[31] without one. On a patched copy the reset test
counts 8 unknown outputs and the testbench 28 mismatches, against 0 and 0 on
the RTL as it is. The fault has no build step and runs the logic_reset row
alone, so the d_cosim library under build/ keeps the unpatched delay line and
no analog bench runs under it.

### Reset held low from time zero
A reset test whose rst_n is declared low at time zero reads all 32 outputs as
unknown in Icarus on the correct RTL, because the always_ff never sees a
falling edge of rst_n. The reset test starts rst_n high and pulls it low at
10 ns with the clock stopped.

### Flow script quoting
The first run of the flow bench stopped at once. An apostrophe inside the
`${FLOW_HOME:?...}` message of `flow/run.sh` left a quote open, and bash
exited with a syntax error, which signoff reported as a bench that gave no
value. The message has no apostrophe now.

## Model

### The clock mean follows the output level times the toggle count
The model's steering run at tt swaps the low and high tap groups (218 units)
on three clocks at an output of +333 mV and on three at -333 mV, with the
centre taps held. At the sample instants the toggling clocks differ from the
held ones by about 2 uV, as the toggle row says. Their clock-period means
differ by +413 to +451 uV at +333 mV and by the same amount, negative, at
-333 mV. The extra output sits between about 6 and 25 ns after the falling
edge, just after the merge pulse, and nearly all of it is on the side at the
lower voltage (outn at +333 mV). Its cause is traced in "A changing bit
started its merge early". It acts as a charge per change of side that depends on the voltage of the side
that a tap moves onto, so the error is the output level times the number of
units that changed side.

The model fits it as a relative gain of 5.8 ppm per unit toggled, with no
memory beyond the clock. The held clocks give a mean gain of 0.9678, and with
the average toggle count of the tone record (240 units) the fit predicts a
mean gain of 0.9692, where the stream bench measured 0.9693 from its own
128 clocks. Over a -3 dBFS 1 kHz tone the toggle count swings between about
135 and 409 units with the square of the signal, so the term gives a third
harmonic at -70.7 dBc and an SNDR of 70.6 dB at tt. At ss_cold the same run
shows no toggle term above its numerical noise. The toggle row and the stream
row both read the sample instants, where the output has recovered, so neither
can see this. These are the figures of the circuit before the latch delay.

### The stream's own clock means carry the toggle term
The stream bench compares its 128 clocks with the model, whose parameters
come from the DC points and the steering run that the bench makes at the same
corner. At tt (`signoff sim signoff/ourson_taps.toml stream --corner tt -j 1`
on commit 5f27bae) the sample instants agree to 0.013% of full scale rms,
and the model explains only 0.9% of the transistors' residual of 0.0069%.
That residual is near the transient's own numerical noise, and the model's
toggle term at the sample instant is 0.009 ppm a unit, so there is little for
it to explain. The clock means tell more (read from the same run's records
by the bench's comparison once it compared means too). They agree to 0.019% with the
model's toggle terms and to 0.044% without them, and the model explains 99.7%
of their residual after gain and offset (0.25%, mostly the linear delay of
the transition charges). The stream therefore shows the same toggle error
in its clock means as the steering run, from a record that the model was not
fitted to.

### Full-scale noise falls faster than flicker
A fit of white plus flicker noise missed the full-scale density at 20 Hz by
43% in power. The gate-line filters' own noise falls as 1/f^2 above their
corners below 1 Hz and shows at the low end of the band at the full-scale
code only. The fit now has a third term in 1/f^2, and its in-band integral
agrees with ngspice's own to 0.05% at both codes at tt.

### A save list silenced .noise
The DC points save only the outputs, the supply, the trim pins and the tap
currents, and the save list also held for the .noise that followed, which
then kept no onoise_total. The deck clears the list with `delete all` after
the DC points.

### The steering fit chose a long memory at random
The steering record's clock means carry about 30 uV rms of numerical noise at
a relative tolerance of 1e-4. At ss_cold, where the toggle term is below
that, the fit of the memory pole chose 0.95 because it lowered the residual by
3%, and a toggle gain of -2.4 ppm with that memory gave 78 dB. A longer memory
now replaces a shorter one only when it lowers the residual by more than 10%.

## Layout

The unit array is drawn by `layout/unit_array.py` with gdstk (`make gds`,
written to `build/gds/unit_array.gds`) from the placement table
`layout/placement.txt`. `signoff/unit_array.toml` checks it alone: DRC in
KLayout and Magic, LVS by netgen against `spice/unit_array.spice`, and a
capacitance-only extraction, which the whole circuit then simulates.

![Unit array](unit_array.png)

### Unit and array
Each unit is one vertical diffusion: the vdd contacts at the top, the
source device (W 1, L 8), the internal node with its contacts, the cascode
(W 2, L 1) and the drain contacts at the bottom. Every unit has the same
orientation. The units sit on a grid of 2.8 by 11.06 um, and each row
shares an n-tap band and a vdd rail on met1 above its sources. The long
gates and the cascode gates of a row are two poly strips, contacted once at
the row's right end.

| Rows | Holds |
|---|---|
| 0 | the reference stack, 49 units on vbp and vcas |
| 1 to 5 and -1 to -5 | the 490 tap units on vbp_taps and vcas_taps, 49 columns each |
| 6 and -6, columns 25 and -25 | 124 dummies, with gates, internal nodes and drains on vdd |

The dummies carry exactly the unit's drawing, so every active unit sees the
same neighbours. LVS drops them as shorted devices.

### Common centroid
The reference stack fills row 0, so its centroid is the array's centre.
Every tap's units are placed so that their centroid is the centre too:
- whole image pairs, (c, r) and (-c, -r);
- for taps with an odd count, one triple (2a, r0), (-a, r1), (-a, r2) with
  r0 + r1 + r2 = 0, whose image through the centre belongs to the partner
  tap 31 - k, which has the same count;
- taps 6 and 25 hold their triples in the centre column.

Taps 0 and 31 own one unit each. A single unit has its centroid at its own
cell, and the centre cell belongs to the reference stack, so these two sit
at (0, 1) and (0, -1), images of each other and one row pitch from the
centre. `layout/unit_array.py` checks every count and centroid before it
draws.

`layout/placement.py` (`make placement`, about five minutes) finds the
table as a small MILP over the 24 column pairs: each column pair holds ten
image pairs, and the search keeps to at most three groups over any column
with the fewest groups per column overall (104 group-column pairs).

### Wiring
Each group present in a column gets two met2 wires over that column, one
for its tails and one for its internal nodes. The wires of each group meet
on a met1 track over the long gates of the row nearest to all of them, so
the internal nodes of a group are one net (s0 to s31, sref), which makes
its devices parallel for LVS. One tail wire of each tap runs on down to the
bottom edge as its pin.

| Pin | Layer | Place |
|---|---|---|
| tail0 to tail31 | met2 | bottom edge |
| ref, vcas, vbp, vcas_taps, vbp_taps | met2 | lines right of the array, inner first, labelled at the bottom |
| vdd | met2 | buses on both sides, 2 um wide, labelled on the right one |
| s0 to s31, sref | met1 or met2 | names on the internal-node tracks, not pins |

### Figures
From `signoff run signoff/unit_array.toml` on this layout:

| Figure | Value |
|---|---|
| area | 21943 um2 (151.25 by 145.08 um) |
| wiring capacitance, all nets | 6234 fF |
| of which vdd to the substrate (n-well) | 2335 fF |
| of which the tap gate lines (vbp_taps, vcas_taps) | 1476 and 235 fF |
| tails, all | 1938 fF, 9 to 100 fF per tap |
| tails to nets other than tails | 971 fF, 2.0 fF per unit |
| tap current against its coefficient, worst of 18 mismatch runs | 0.83% of the largest tap (limit 1.5%) |

The DC error between a tap and the reference stack without mismatch is
0.01 to 0.03% of the largest tap at the three corners. Over six draws at tt
the 23-unit taps scatter with 0.31% rms, which sets the row's limit near
five sigma.

### First search over single cells did not finish
A MILP that gave each of the 490 cells a tap and asked for every centroid
at the centre ran for 15 minutes without a feasible point. Working on
column pairs, with the triples as the only cells that break the image
pairs, leaves the centroids exact by construction and solves in seconds
for a feasible point.

### Tails coupled to internal nodes
The first wiring put each group's tail and internal-node wires side by side,
and its two join tracks next to each other. Extraction then gave 1639 fF
from the tails to other nets, most of it to their own internal nodes. All
tails follow vlow together, so tail-to-tail coupling carries no charge,
while tail-to-internal-node coupling does. The wires are now ordered tails
first and internal nodes second, the order turns over from one column to
the next, and the join tracks of the two kinds use separate halves of each
row. That left 971 fF from the tails to other nets.

### A lone unit's internal node under the met1 area rule
Taps 0 and 31 need no internal-node wire, and the bare met1 pad over their
contact (0.075 um2) failed m1.6 in both decks. The pad is now 0.4 um wide.

### The extracted array in the whole circuit
The whole circuit now simulates Magic's extraction of the array: 1078 unit
devices and 248 shorted dummies, each unit with a mismatch draw of its own,
in place of 66 grouped instances. One trim run at tt took 204 s of ngspice
CPU on the schematic and 627 to 761 s on the extraction (six draws), and the loop bench
at tt went from 65 s to 7 minutes. The loop bench also probes array devices
by their schematic names (xarray.xcref, xs10, xc10, xsref), which the
extraction does not keep, so its run stops with an error. A netlist of the
same extraction with the parallel units of each group merged into one
instance named as in the schematic, and the dummies dropped, ran the trim
run in 256 s and the loop bench in 91 s, with the loop's probes working.
That netlist is not used yet.

The fit between fitted and simulated tap steps, nominal at tt, was 0.297%
of the largest tap with no tail wiring at all, 0.450% with the first cut's
estimated loads, and 0.519% on the merged netlist of the extraction, whose
tails carry 1.94 pF in all. Over six draws at tt the extraction gave 0.464 to 0.608%, against
the limit of 0.5%, while full scale after trim stayed within 0.5961 to
0.6016 V. The gate lines lost part of their estimated load as well (vcas has
0.29 pF of wiring where 1 pF was estimated). Putting 0.7 pF back on vcas
and 0.3 pF on vbp in the merged netlist brought the fit to 0.488%.
