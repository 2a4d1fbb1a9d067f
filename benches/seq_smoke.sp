* AMBIT sequencer smoke test in ngspice

.include ../circuit/sequencer.spice
.param seq_vdd = {vdd}

* supplies
vvdds vdds_src 0 {vdd}
rvdds vdds_src vdds 1

* clock, enable and trim pins
* en falls inside the eighth frame, which must still end with eoc
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 43n 0 43.1n {vdd} 845n {vdd} 845.1n 0)
ren en_src en 1k
* Trim 14 steps to 17 inside the frame that starts at 470 ns
vt4 t4_src 0 pwl(0 0 520n 0 520.1n {vdd})
vt3 t3_src 0 pwl(0 {vdd} 520n {vdd} 520.1n 0)
vt2 t2_src 0 pwl(0 {vdd} 520n {vdd} 520.1n 0)
vt1 t1_src 0 pwl(0 {vdd} 520n {vdd} 520.1n 0)
vt0 t0_src 0 pwl(0 0 520n 0 520.1n {vdd})
rt4 t4_src t4 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k

* Differential input, one value a frame, changed while tracking
* Frames start at 70 ns. Expected codes: 162 191 127 78 254 0 201 128.
vdiff vdiff 0 pwl(0 0.33 172n 0.33 172.1n 0.602 272n 0.602 272.1n 0
+ 372n 0 372.1n -0.4567 472n -0.4567 472.1n 1.25 572n 1.25 572.1n -1.25
+ 672n -1.25 672.1n 0.694688 772n 0.694688 772.1n 0.0101)

* Ideal comparator with a 4.6875 mV deadline band
* The residue follows conventional switching on a 64-unit side with a
* 1.2 V reference. A decision clears only when the DAC moves, which is late
* enough because the sequencer samples on the falling edge.
.param vrefb = 1.2 band = 4.6875m
bres res 0 v = v(vdiff) + {vrefb / 64 / vdd} * (
+ 32 * (v(sn5) - v(sp5)) + 16 * (v(sn4) - v(sp4)) + 8 * (v(sn3) - v(sp3))
+ + 4 * (v(sn2) - v(sp2)) + 2 * (v(sn1) - v(sp1)) + (v(sn0) - v(sp0)))
bdp dp 0 v = {vdd} * 0.5 * (1 + tanh((v(res) - {band}) / 0.1m))
bdn dn 0 v = {vdd} * 0.5 * (1 + tanh((-v(res) - {band}) / 0.1m))
bmd md 0 v = {vdd} - v(dp) - v(dn)

xseq clk en t4 t3 t2 t1 t0 dp dn md trk cmp_en den tq4 tq3 tq2 tq1 tq0
+ sp5 sp4 sp3 sp2 sp1 sp0 sn5 sn4 sn3 sn2 sn1 sn0
+ code7 code6 code5 code4 code3 code2 code1 code0 eoc vdds 0 sequencer

* output pin loads
cload7 code7 0 10f
cload6 code6 0 10f
cload5 code5 0 10f
cload4 code4 0 10f
cload3 code3 0 10f
cload2 code2 0 10f
cload1 code1 0 10f
cload0 code0 0 10f
cloadeoc eoc 0 10f

.option noinit

.control
set num_threads=1
save v(vdds_src) v(clk) v(en) v(eoc) v(trk) v(cmp_en) v(den) v(res)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(tq4) v(tq3) v(tq2) v(tq1) v(tq0)
+ v(sp5) v(sp4) v(sp3) v(sp2) v(sp1) v(sp0) v(sn5) v(sn4) v(sn3) v(sn2) v(sn1) v(sn0)
tran 100p 1000n

* Decode the code bus and read it at the falling clock edge inside eoc
let half = mean(v(vdds_src)) / 2
let codebus = (v(code7) gt half) * 128 + (v(code6) gt half) * 64
+ + (v(code5) gt half) * 32 + (v(code4) gt half) * 16 + (v(code3) gt half) * 8
+ + (v(code2) gt half) * 4 + (v(code1) gt half) * 2
+ + (v(code0) gt half)
let trimbus = (v(tq4) gt half) * 16 + (v(tq3) gt half) * 8 + (v(tq2) gt half) * 4
+ + (v(tq1) gt half) * 2 + (v(tq0) gt half)
let strobe = (v(eoc) gt half) * (v(clk) lt half)
echo "reading codes at each end of conversion"
meas tran code_1 find codebus when strobe=0.5 rise=1
meas tran code_2 find codebus when strobe=0.5 rise=2
meas tran code_3 find codebus when strobe=0.5 rise=3
meas tran code_4 find codebus when strobe=0.5 rise=4
meas tran code_5 find codebus when strobe=0.5 rise=5
meas tran code_6 find codebus when strobe=0.5 rise=6
meas tran code_7 find codebus when strobe=0.5 rise=7
meas tran code_8 find codebus when strobe=0.5 rise=8

* Time eoc against the clock
meas tran eoc_first when v(eoc)=half rise=1
meas tran eoc_last when v(eoc)=half rise=8
meas tran eoc_drop when v(eoc)=half fall=1
let eoc_period_ns = (eoc_last - eoc_first) / 7 * 1e9
let eoc_width_ns = (eoc_drop - eoc_first) * 1e9
print eoc_period_ns eoc_width_ns

* Count every eoc, which must stop after the frame in flight when en falls
let eochigh = v(eoc) gt half
let eocrise = eochigh[1,length(eochigh)-1] - eochigh[0,length(eochigh)-2]
let eoc_count = mean(eocrise gt 0.5) * length(eocrise)
print eoc_count

* Trim code held by the sequencer, which changes only at the frame boundary
meas tran trim_before find trimbus at=565n
meas tran trim_after find trimbus at=575n

* Delay-line enable falls at the boundary after the frame in flight
meas tran den_fall when v(den)=half fall=1
let den_fall_ns = den_fall * 1e9
print den_fall_ns

* Find the sampling edge and count comparator clocks (45 expected)
* A comparator clock is a clk rise with cmp_en high.
meas tran trk_fall when v(trk)=half fall=1
let trk_fall_ns = trk_fall * 1e9
print trk_fall_ns
let clkhigh = v(clk) gt half
let clkrise = clkhigh[1,length(clkhigh)-1] - clkhigh[0,length(clkhigh)-2] gt 0.5
let cmpgate = v(cmp_en) gt half
let comparisons = mean(clkrise * cmpgate[1,length(cmpgate)-1]) * length(clkrise)
print comparisons

* Compare with the expected codes
let expected = vector(8)
let expected[0] = 162
let expected[1] = 191
let expected[2] = 127
let expected[3] = 78
let expected[4] = 254
let expected[5] = 0
let expected[6] = 201
let expected[7] = 128
let got = vector(8)
let got[0] = code_1
let got[1] = code_2
let got[2] = code_3
let got[3] = code_4
let got[4] = code_5
let got[5] = code_6
let got[6] = code_7
let got[7] = code_8
let code_errors = mean(abs(got - expected) gt 0.5) * length(got)
print code_errors
.endc
.end
