* AMBIT whole converter, trim change and disable during a conversion

.include ../circuit/ambit.spice
.include seq_params.inc

* supplies and reference
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvdds vdds_src 0 {vdd}
rvdds vdds_src vdds 1
vvref vref_src 0 1.2
rvref vref_src vref 10

* One input a frame, changed when each frame's last decision has been taken
vinp_src inp 0 pwl(0 1.05 156.7n 1.05 157.7n 0.90515 256.7n 0.90515 257.7n 0.65 356.7n 0.65 357.7n 1.25)
vinn_src inn 0 pwl(0 0.75 156.7n 0.75 157.7n 0.89485 256.7n 0.89485 257.7n 1.15 356.7n 1.15 357.7n 0.55)
rinp inp vinp 1k
rinn inn vinn 1k

* clock, and enable dropped while the third frame compares
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 40n 0 40.1n {vdd} 320n {vdd} 320.1n 0)
ren en_src en 1k

* Trim steps from 15 to 16 while the second frame compares, the low bits
* falling 3 ns before the top bit rises
vt4 t4_src 0 pwl(0 0 223n 0 223.1n {vdd})
vt3 t3_src 0 pwl(0 {vdd} 220n {vdd} 220.1n 0)
vt2 t2_src 0 pwl(0 {vdd} 220n {vdd} 220.1n 0)
vt1 t1_src 0 pwl(0 {vdd} 220n {vdd} 220.1n 0)
vt0 t0_src 0 pwl(0 {vdd} 220n {vdd} 220.1n 0)
rt4 t4_src t4 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k

xadc vinp vinn vref clk en t4 t3 t2 t1 t0
+ code7 code6 code5 code4 code3 code2 code1 code0 eoc vdd 0 vdds ambit

* Use KLU, which solves the whole converter faster than Sparse. It would
* break .noise, which this deck does not run.
.option interp klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(clk) v(xadc.clkc) v(xadc.trk) v(eoc) v(en) v(xadc.dp) v(xadc.dn) v(xadc.md) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 50p 800n
wrdata adc_mode.txt v(inp) v(inn) v(clk) v(xadc.clkc) v(xadc.trk) v(eoc) v(en) v(xadc.dp) v(xadc.dn) v(xadc.md) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
