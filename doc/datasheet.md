# Ourson-Taps datasheet

Ourson-Taps is the reconstruction filter of a 1-bit audio DAC on SKY130. A
32-stage delay line holds the last 32 bits of a delta-sigma stream at
12.288 MHz, and each bit steers its own group of PMOS cascode current units to
outp or outn. Two 2.4 kOhm res_high_po loads to vss turn the currents into a
differential voltage. The output is therefore the stream filtered by the FIR
and held for one clock, with a full scale of 0.6 V differential set by a
resistor ratio and a unit count ratio.

![FIR response](fir_response.png)

## Operation

- The delay line takes din on the rising edge of the buffered clock `clk`.
  Each bit leaves its flip-flop a clock-to-q after the 32 retiming latches
  have closed, so a new bit can never race through a latch.
- The latches open on the falling edge and every switch moves together, half
  a period after the delay line has settled. One output sample is the voltage
  just before the next falling edge.
- After reset every tap sits on outn, so the output starts at -0.6 V.
- The trim code is chosen once at 27 C and 1.8 V and held at every corner.
  FS(code) = 0.6 V * (1 + (code - 7)/70), so code 7 is nominal, code 0 gives
  -10% and code 15 gives +11.4%, in steps of 1.43%.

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
moderate. The stopband row over mismatch comes with the behavioural model.

## Results

RESULTS_TABLE

## Known limits of the first cut

- The schematic carries estimated wiring (2 fF per unit on each tail, 0.2 pF
  per output, 1 pF per gate line). The unit array is not drawn yet, so no
  figure here is from an extracted layout.
- Noise is an estimate from .noise at a static mid-scale code with the
  latches transparent. ngspice has no periodic noise analysis.
- The behavioural model (SNDR, stopband over mismatch, agreement with the
  transistors), the delay line's own bench and its OpenROAD flow are not built
  yet. `signoff/pending` lists them.
