* AMBIT sequencer wrapper

* Bridge delays and logic level. seq_params.inc sets them from the timing
* budget for the converter benches; a deck that needs other values sets them
* after including this file, because the last .param of a name wins.
.param seq_delay = 0.4n
.param seq_decision_delay = 1p
.param seq_vdd = 1.8

.subckt sequencer clk en t4 t3 t2 t1 t0 dp dn md trk cmp_en den tq4 tq3 tq2 tq1 tq0
+ sp5 sp4 sp3 sp2 sp1 sp0 sn5 sn4 sn3 sn2 sn1 sn0
+ code7 code6 code5 code4 code3 code2 code1 code0 eoc vdds vss

* inputs to logic levels, in the order of din[9:0]
abridge_in [clk en t4 t3 t2 t1 t0]
+ [d_clk d_en d_t4 d_t3 d_t2 d_t1 d_t0] seq_in
abridge_decision [dp dn md] [d_dp d_dn d_md] seq_decision

* Verilated sequencer, dout[28:0] from its top bit down
acosim [d_clk d_en d_t4 d_t3 d_t2 d_t1 d_t0 d_dp d_dn d_md]
+ [d_trk d_cmp_en d_den d_tq4 d_tq3 d_tq2 d_tq1 d_tq0
+ d_sp5 d_sp4 d_sp3 d_sp2 d_sp1 d_sp0 d_sn5 d_sn4 d_sn3 d_sn2 d_sn1 d_sn0
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_eoc] seq_logic

* logic levels back to voltages
abridge_out [d_trk d_cmp_en d_den d_tq4 d_tq3 d_tq2 d_tq1 d_tq0
+ d_sp5 d_sp4 d_sp3 d_sp2 d_sp1 d_sp0 d_sn5 d_sn4 d_sn3 d_sn2 d_sn1 d_sn0
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_eoc]
+ [a_trk a_cmp_en a_den a_tq4 a_tq3 a_tq2 a_tq1 a_tq0
+ a_sp5 a_sp4 a_sp3 a_sp2 a_sp1 a_sp0 a_sn5 a_sn4 a_sn3 a_sn2 a_sn1 a_sn0
+ a_code7 a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0 a_eoc] seq_out

* Use one threshold at mid-supply so that no input is ever unknown, because
* the Verilator shim keeps the old value of an unknown input. The flop it
* stands for resolves either way, and dp equal to dn is read as a timeout.
.model seq_in adc_bridge in_low={seq_vdd / 2} in_high={seq_vdd / 2}
+ rise_delay=1p fall_delay=1p

* Delay the decisions so that the falling clk edge takes them as they stood
* when the routed flip-flops need them, which is earlier than the edge at the
* pin by the clock tree's latency less setup and the input path.
.model seq_decision adc_bridge in_low={seq_vdd / 2} in_high={seq_vdd / 2}
+ rise_delay={seq_decision_delay} fall_delay={seq_decision_delay}
.model seq_logic d_cosim simulation="$ROOT/build/rtl/ambit_seq.so" delay={seq_delay}
.model seq_out dac_bridge out_low=0 out_high={seq_vdd} out_undef={seq_vdd / 2}
+ input_load=1f t_rise=100p t_fall=100p

* sampler drive
xbuf_trk a_trk vss vss vdds vdds trk sky130_fd_sc_hd__buf_4 $ drives both sampling gates' trk drivers

* comparator clock gate and delay line
xbuf_cmp_en a_cmp_en vss vss vdds vdds cmp_en sky130_fd_sc_hd__buf_2 $ one dlclkp input
xbuf_den a_den vss vss vdds vdds den sky130_fd_sc_hd__buf_2 $ delay-line bias enable, static in a frame
xbuf_tq4 a_tq4 vss vss vdds vdds tq4 sky130_fd_sc_hd__buf_2 $ static trim, one tap select
xbuf_tq3 a_tq3 vss vss vdds vdds tq3 sky130_fd_sc_hd__buf_2 $ static trim, one tap select
xbuf_tq2 a_tq2 vss vss vdds vdds tq2 sky130_fd_sc_hd__buf_2 $ static trim, one starving switch
xbuf_tq1 a_tq1 vss vss vdds vdds tq1 sky130_fd_sc_hd__buf_2 $ static trim, one starving switch
xbuf_tq0 a_tq0 vss vss vdds vdds tq0 sky130_fd_sc_hd__buf_2 $ static trim, one starving switch

* DAC group controls, p side
xbuf_sp5 a_sp5 vss vss vdds vdds sp5 sky130_fd_sc_hd__buf_4 $ x4 so the group inverters switch with the routed outputs' edges
xbuf_sp4 a_sp4 vss vss vdds vdds sp4 sky130_fd_sc_hd__buf_4 $ same drive as sp5 for equal timing
xbuf_sp3 a_sp3 vss vss vdds vdds sp3 sky130_fd_sc_hd__buf_4 $ same drive as sp5 for equal timing
xbuf_sp2 a_sp2 vss vss vdds vdds sp2 sky130_fd_sc_hd__buf_4 $ same drive as sp5 for equal timing
xbuf_sp1 a_sp1 vss vss vdds vdds sp1 sky130_fd_sc_hd__buf_4 $ same drive as sp5 for equal timing
xbuf_sp0 a_sp0 vss vss vdds vdds sp0 sky130_fd_sc_hd__buf_4 $ same drive as sp5 for equal timing

* DAC group controls, n side
xbuf_sn5 a_sn5 vss vss vdds vdds sn5 sky130_fd_sc_hd__buf_4 $ matches the p side
xbuf_sn4 a_sn4 vss vss vdds vdds sn4 sky130_fd_sc_hd__buf_4 $ matches the p side
xbuf_sn3 a_sn3 vss vss vdds vdds sn3 sky130_fd_sc_hd__buf_4 $ matches the p side
xbuf_sn2 a_sn2 vss vss vdds vdds sn2 sky130_fd_sc_hd__buf_4 $ matches the p side
xbuf_sn1 a_sn1 vss vss vdds vdds sn1 sky130_fd_sc_hd__buf_4 $ matches the p side
xbuf_sn0 a_sn0 vss vss vdds vdds sn0 sky130_fd_sc_hd__buf_4 $ matches the p side

* code and end of conversion
xbuf_code7 a_code7 vss vss vdds vdds code7 sky130_fd_sc_hd__buf_2 $ output pin, light bench load
xbuf_code6 a_code6 vss vss vdds vdds code6 sky130_fd_sc_hd__buf_2 $ output pin, light bench load
xbuf_code5 a_code5 vss vss vdds vdds code5 sky130_fd_sc_hd__buf_2 $ output pin, light bench load
xbuf_code4 a_code4 vss vss vdds vdds code4 sky130_fd_sc_hd__buf_2 $ output pin, light bench load
xbuf_code3 a_code3 vss vss vdds vdds code3 sky130_fd_sc_hd__buf_2 $ output pin, light bench load
xbuf_code2 a_code2 vss vss vdds vdds code2 sky130_fd_sc_hd__buf_2 $ output pin, light bench load
xbuf_code1 a_code1 vss vss vdds vdds code1 sky130_fd_sc_hd__buf_2 $ output pin, light bench load
xbuf_code0 a_code0 vss vss vdds vdds code0 sky130_fd_sc_hd__buf_2 $ output pin, light bench load
xbuf_eoc a_eoc vss vss vdds vdds eoc sky130_fd_sc_hd__buf_2 $ output pin, light bench load

.ends
