Ourson-Taps stream: whole circuit over the 128-clock modulator stream

.include $ROOT/spice/ourson_taps.spice
.include $ROOT/spice/bias.spice
.include $ROOT/benches/delay_line_drive.inc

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

* STREAM
.model stream_source d_source input_file="$ROOT/build/stream/din.txt"
.model line d_cosim simulation="$ROOT/build/cosim/delay_line.so" delay={clock_to_q}
astream [rst_n din] stream_source
* Each flip-flop drives its tap through about 1 kOhm.
rq0 qa0 d0 1k
rq1 qa1 d1 1k
rq2 qa2 d2 1k
rq3 qa3 d3 1k
rq4 qa4 d4 1k
rq5 qa5 d5 1k
rq6 qa6 d6 1k
rq7 qa7 d7 1k
rq8 qa8 d8 1k
rq9 qa9 d9 1k
rq10 qa10 d10 1k
rq11 qa11 d11 1k
rq12 qa12 d12 1k
rq13 qa13 d13 1k
rq14 qa14 d14 1k
rq15 qa15 d15 1k
rq16 qa16 d16 1k
rq17 qa17 d17 1k
rq18 qa18 d18 1k
rq19 qa19 d19 1k
rq20 qa20 d20 1k
rq21 qa21 d21 1k
rq22 qa22 d22 1k
rq23 qa23 d23 1k
rq24 qa24 d24 1k
rq25 qa25 d25 1k
rq26 qa26 d26 1k
rq27 qa27 d27 1k
rq28 qa28 d28 1k
rq29 qa29 d29 1k
rq30 qa30 d30 1k
rq31 qa31 d31 1k

* MACRO
xdut vdd 0 vref clk_in line_clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 trim0 trim1 trim2 trim3 outp outn ourson_taps
cnextp outp 0 2p
cnextn outn 0 2p

* KLU halves the run time here against the default solver, with the same samples
* to 1e-4 % of full scale on a 1.5 us check. A charge tolerance of 0.1 pC, ten times
* the default, takes a quarter of the iterations away, and on a 2.6 us check at tt it
* moved the samples by 1.3e-3 % of full scale. The filtered gate lines float, and they
* integrate the error that the tolerance allows, so it is not raised further.
.options klu chgtol=1e-13
.save v(outp) v(outn) v(vdd) i(vsupply) v(line_clk) v(d0)
.save @r.xdut.rfeedarray[i] @r.xdut.rfeedbias[i] @r.xdut.rfeedtaps[i] @r.xdut.rfeedclock[i]

* One thread, as signoff's own start-up file sets for its decks.
.control
set num_threads = 1
* 132 periods: reset, 128 bits and the hold of the last one
tran 10n 10.76u
wrdata outp.txt v(outp)
wrdata outn.txt v(outn)
wrdata vdd.txt v(vdd)
wrdata supply.txt i(vsupply)
wrdata clk.txt v(line_clk)
wrdata d0.txt v(d0)
wrdata feed_array.txt @r.xdut.rfeedarray[i]
wrdata feed_bias.txt @r.xdut.rfeedbias[i]
wrdata feed_taps.txt @r.xdut.rfeedtaps[i]
wrdata feed_clock.txt @r.xdut.rfeedclock[i]
.endc

.end
