* The macro held with its clock stopped and every tap in the delay line's reset state,
* for the supply-transient decks (restart and dip). vdd and supply_ramp come from the deck.
vreference vref_source 0 dc 0.6 ac 1
rreference vref_source vref 1k

* TRIM CODE 14
* A high full scale, which restarts more slowly than code 7.
rtrim0 0 trim0 1k
rtrim1 supply_ramp trim1 1k
rtrim2 supply_ramp trim2 1k
rtrim3 supply_ramp trim3 1k

* CLOCK HELD LOW
vclock clk_in 0 0

* EVERY TAP ON OUTN
rd0 0 d0 1k
rd1 0 d1 1k
rd2 0 d2 1k
rd3 0 d3 1k
rd4 0 d4 1k
rd5 0 d5 1k
rd6 0 d6 1k
rd7 0 d7 1k
rd8 0 d8 1k
rd9 0 d9 1k
rd10 0 d10 1k
rd11 0 d11 1k
rd12 0 d12 1k
rd13 0 d13 1k
rd14 0 d14 1k
rd15 0 d15 1k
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
