* AMBIT whole converter, DC inputs

.include ../circuit/ambit.spice
.include seq_params.inc

* supplies and reference
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvdds vdds_src 0 {vdd}
rvdds vdds_src vdds 1
vvref vref_src 0 1.2
rvref vref_src vref_pin {vref_res}
lvref vref_pin vref {vref_wire}

* Source resistance and bond wire of the reference; make vref sets 0.5 ohm
* and 2 nH
.param vref_res = 10
.param vref_wire = 0

* inputs through the source resistance
.include adc_dc_inputs.inc
rinp inp vinp 1k
rinn inn vinn 1k

* clock, enable and trim pins
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 40n 0 40.1n {vdd})
ren en_src en 1k
.include trim_pins.inc

xadc vinp vinn vref clk en t4 t3 t2 t1 t0
+ code7 code6 code5 code4 code3 code2 code1 code0 eoc vdd 0 vdds ambit

* Use KLU, which solves the whole converter faster than Sparse. It would
* break .noise, which this deck does not run.
.option interp klu

* Largest time step; the half-step run sets tran_step = 25p
.param tran_step = 50p
.csparam tran_step = {tran_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(clk) v(xadc.clkc) v(xadc.trk) v(eoc) v(xadc.dp) v(xadc.dn) v(xadc.md) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran $&tran_step 4.84u
wrdata adc_dc.txt v(inp) v(inn) v(clk) v(xadc.clkc) v(xadc.trk) v(eoc) v(xadc.dp) v(xadc.dn) v(xadc.md) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
