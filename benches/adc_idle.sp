* AMBIT whole converter, conversions after an idle time

.include ../circuit/ambit.spice
.include seq_params.inc

* supplies and reference
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvdds vdds_src 0 {vdd}
rvdds vdds_src vdds 1
vvref vref_src 0 1.2
rvref vref_src vref 10

* inputs through the source resistance, and en low for the first 20 us
.include adc_idle_inputs.inc
rinp inp vinp 1k
rinn inn vinn 1k
ren en_src en 1k

* clock and trim pins
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
.include trim_pins.inc

xadc vinp vinn vref clk en t4 t3 t2 t1 t0
+ code7 code6 code5 code4 code3 code2 code1 code0 eoc vdd 0 vdds ambit

* Use KLU, which solves the whole converter faster than Sparse. It would
* break .noise, which this deck does not run.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(clk) v(xadc.clkc) v(xadc.trk) v(eoc) v(en) v(xadc.dp) v(xadc.dn) v(xadc.md) v(xadc.xsampler.gp) v(xadc.xsampler.gn) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* The step is capped at 1 ns and the output not interpolated, so that the
* idle stretches cost little
tran 50p 23.1u 0 1n
wrdata adc_idle.txt v(inp) v(inn) v(clk) v(xadc.clkc) v(xadc.trk) v(eoc) v(en) v(xadc.dp) v(xadc.dn) v(xadc.md) v(xadc.xsampler.gp) v(xadc.xsampler.gn) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
