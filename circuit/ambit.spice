* AMBIT converter top

.include sampler.spice
.include cdac.spice
.include core.spice
.include sequencer.spice

.subckt ambit vinp vinn vref clk en t4 t3 t2 t1 t0
+ code7 code6 code5 code4 code3 code2 code1 code0 eoc vdd vss vdds

* sampling switches onto the top plates
xsampler vinp vinn topp topn trk vdd vss sampler

* binary arrays, p and n sides
xdacp topp sp5 sp4 sp3 sp2 sp1 sp0 vref vdd vss cdac
xdacn topn sn5 sn4 sn3 sn2 sn1 sn0 vref vdd vss cdac

* comparator clock from the kit's gate and buffer
xgate clk cmp_en vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
xclkbuf gclk vss vss vdd vdd clkc sky130_fd_sc_hd__clkbuf_4
cwire_gclk gclk vss 3f $ wire estimate, gate to buffer
cwire_clkc clkc vss 15f $ wire estimate, buffer to comparator and delay line

* comparator, detector and delay line
xcore topp topn clkc tq4 tq3 tq2 tq1 tq0 den vref dp dn md vdd vss core

* sequencer and its bridges, on their own supply
xseq clk en t4 t3 t2 t1 t0 dp dn md trk cmp_en den tq4 tq3 tq2 tq1 tq0
+ sp5 sp4 sp3 sp2 sp1 sp0 sn5 sn4 sn3 sn2 sn1 sn0
+ code7 code6 code5 code4 code3 code2 code1 code0 eoc vdds vss sequencer
cwire_trk trk vss 10f $ wire estimate, sequencer to sampler drivers
cwire_cmp_en cmp_en vss 5f $ wire estimate, sequencer to clock gate

.ends ambit
