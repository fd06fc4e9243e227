* Ourson-Taps analog top level
* Tap k owns as many units as its coefficient, so its switch pair is sized by units.
* clk is the buffered clock. It also clocks the delay line, so every bit leaves
* its flip-flop a clock-to-q after the retiming latches have closed.
.subckt ourson_taps vdd vss vref clk_in clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 trim0 trim1 trim2 trim3 outp outn

* SUPPLY FEEDS
* Each block group has its own met4 strap from the vdd pin, 10 um wide and 40 um long
* (about 0.2 Ohm), so the taps' switching current does not ride on the array's supply.
rfeedbias vdd vdd_bias sky130_fd_pr__res_generic_m4 w=10 l=40
rfeedarray vdd vdd_array sky130_fd_pr__res_generic_m4 w=10 l=40
rfeedtaps vdd vdd_taps sky130_fd_pr__res_generic_m4 w=10 l=40
rfeedclock vdd vdd_clock sky130_fd_pr__res_generic_m4 w=10 l=40

* BIAS AND ARRAY
xbias vdd_bias vss vref trim0 trim1 trim2 trim3 ref vbp vbp_taps vcas vcas_taps vlow vcasc bias
xarray vdd_array vbp vcas vbp_taps vcas_taps ref tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16 tail17 tail18 tail19 tail20 tail21 tail22 tail23 tail24 tail25 tail26 tail27 tail28 tail29 tail30 tail31 unit_array

* CLOCK
xclock clk_in clk clkb hold vdd_clock vss clock_buffer

* TAPS
xtap0 d0 clk clkb hold vlow vcasc tail0 outp outn vdd_taps vss tap units=1
xtap1 d1 clk clkb hold vlow vcasc tail1 outp outn vdd_taps vss tap units=2
xtap2 d2 clk clkb hold vlow vcasc tail2 outp outn vdd_taps vss tap units=4
xtap3 d3 clk clkb hold vlow vcasc tail3 outp outn vdd_taps vss tap units=6
xtap4 d4 clk clkb hold vlow vcasc tail4 outp outn vdd_taps vss tap units=9
xtap5 d5 clk clkb hold vlow vcasc tail5 outp outn vdd_taps vss tap units=12
xtap6 d6 clk clkb hold vlow vcasc tail6 outp outn vdd_taps vss tap units=15
xtap7 d7 clk clkb hold vlow vcasc tail7 outp outn vdd_taps vss tap units=18
xtap8 d8 clk clkb hold vlow vcasc tail8 outp outn vdd_taps vss tap units=20
xtap9 d9 clk clkb hold vlow vcasc tail9 outp outn vdd_taps vss tap units=22
xtap10 d10 clk clkb hold vlow vcasc tail10 outp outn vdd_taps vss tap units=23
xtap11 d11 clk clkb hold vlow vcasc tail11 outp outn vdd_taps vss tap units=23
xtap12 d12 clk clkb hold vlow vcasc tail12 outp outn vdd_taps vss tap units=23
xtap13 d13 clk clkb hold vlow vcasc tail13 outp outn vdd_taps vss tap units=23
xtap14 d14 clk clkb hold vlow vcasc tail14 outp outn vdd_taps vss tap units=22
xtap15 d15 clk clkb hold vlow vcasc tail15 outp outn vdd_taps vss tap units=22
xtap16 d16 clk clkb hold vlow vcasc tail16 outp outn vdd_taps vss tap units=22
xtap17 d17 clk clkb hold vlow vcasc tail17 outp outn vdd_taps vss tap units=22
xtap18 d18 clk clkb hold vlow vcasc tail18 outp outn vdd_taps vss tap units=23
xtap19 d19 clk clkb hold vlow vcasc tail19 outp outn vdd_taps vss tap units=23
xtap20 d20 clk clkb hold vlow vcasc tail20 outp outn vdd_taps vss tap units=23
xtap21 d21 clk clkb hold vlow vcasc tail21 outp outn vdd_taps vss tap units=23
xtap22 d22 clk clkb hold vlow vcasc tail22 outp outn vdd_taps vss tap units=22
xtap23 d23 clk clkb hold vlow vcasc tail23 outp outn vdd_taps vss tap units=20
xtap24 d24 clk clkb hold vlow vcasc tail24 outp outn vdd_taps vss tap units=18
xtap25 d25 clk clkb hold vlow vcasc tail25 outp outn vdd_taps vss tap units=15
xtap26 d26 clk clkb hold vlow vcasc tail26 outp outn vdd_taps vss tap units=12
xtap27 d27 clk clkb hold vlow vcasc tail27 outp outn vdd_taps vss tap units=9
xtap28 d28 clk clkb hold vlow vcasc tail28 outp outn vdd_taps vss tap units=6
xtap29 d29 clk clkb hold vlow vcasc tail29 outp outn vdd_taps vss tap units=4
xtap30 d30 clk clkb hold vlow vcasc tail30 outp outn vdd_taps vss tap units=2
xtap31 d31 clk clkb hold vlow vcasc tail31 outp outn vdd_taps vss tap units=1

* LOAD
xload outp outn vss load

* ESTIMATED WIRING
* The tails and gate lines carry the extracted array's wiring. The output and clock rails
* keep their estimates: 0.2 pF on each output rail and 0.3 pF on each clock rail and on hold.
cwoutp outp vss 0.2p
cwoutn outn vss 0.2p
cwclk clk vss 0.3p
cwclkb clkb vss 0.3p
cwhold hold vss 0.3p
.ends ourson_taps
