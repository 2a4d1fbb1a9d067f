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
xcore topp topn clkc tq4 tq3 tq2 tq1 tq0 den dp dn md vdd vss core
cwire_dp dp vss 10f $ wire estimate, core to the sequencer's input bridge
cwire_dn dn vss 10f $ wire estimate, core to the sequencer's input bridge
cwire_md md vss 10f $ wire estimate, core to the sequencer's input bridge

* inputs of the routed sequencer, which the bridges do not load
* seq_flow puts a buf_16 on dp and dn and a smaller buffer on md, 15 to 16 fF
* and about 6 fF with the sequencer's own wiring.
cseq_dp dp vss 16f
cseq_dn dn vss 16f
cseq_md md vss 6f

* sequencer and its bridges, on their own supply
xseq clk en t4 t3 t2 t1 t0 dp dn md trk cmp_en den tq4 tq3 tq2 tq1 tq0
+ sp5 sp4 sp3 sp2 sp1 sp0 sn5 sn4 sn3 sn2 sn1 sn0
+ code7 code6 code5 code4 code3 code2 code1 code0 eoc vdds vss sequencer
cwire_trk trk vss 10f $ wire estimate, sequencer to sampler drivers
cwire_cmp_en cmp_en vss 5f $ wire estimate, sequencer to clock gate

* wire estimates of the sequencer's outputs
cwire_sp5 sp5 vss 8f $ wire estimate, sequencer to the group's plate driver
cwire_sp4 sp4 vss 8f $ wire estimate, sequencer to the group's plate driver
cwire_sp3 sp3 vss 8f $ wire estimate, sequencer to the group's plate driver
cwire_sp2 sp2 vss 8f $ wire estimate, sequencer to the group's plate driver
cwire_sp1 sp1 vss 8f $ wire estimate, sequencer to the group's plate driver
cwire_sp0 sp0 vss 8f $ wire estimate, sequencer to the group's plate driver
cwire_sn5 sn5 vss 8f $ wire estimate, sequencer to the group's plate driver
cwire_sn4 sn4 vss 8f $ wire estimate, sequencer to the group's plate driver
cwire_sn3 sn3 vss 8f $ wire estimate, sequencer to the group's plate driver
cwire_sn2 sn2 vss 8f $ wire estimate, sequencer to the group's plate driver
cwire_sn1 sn1 vss 8f $ wire estimate, sequencer to the group's plate driver
cwire_sn0 sn0 vss 8f $ wire estimate, sequencer to the group's plate driver
cwire_den den vss 5f $ wire estimate, sequencer to the delay-line bias
cwire_tq4 tq4 vss 5f $ wire estimate, sequencer to the delay line
cwire_tq3 tq3 vss 5f $ wire estimate, sequencer to the delay line
cwire_tq2 tq2 vss 5f $ wire estimate, sequencer to the delay line
cwire_tq1 tq1 vss 5f $ wire estimate, sequencer to the delay line
cwire_tq0 tq0 vss 5f $ wire estimate, sequencer to the delay line
cwire_code7 code7 vss 5f $ wire estimate, to the pin
cwire_code6 code6 vss 5f $ wire estimate, to the pin
cwire_code5 code5 vss 5f $ wire estimate, to the pin
cwire_code4 code4 vss 5f $ wire estimate, to the pin
cwire_code3 code3 vss 5f $ wire estimate, to the pin
cwire_code2 code2 vss 5f $ wire estimate, to the pin
cwire_code1 code1 vss 5f $ wire estimate, to the pin
cwire_code0 code0 vss 5f $ wire estimate, to the pin
cwire_eoc eoc vss 5f $ wire estimate, to the pin

.ends ambit
