* AMBIT capacitor DAC, one side

.subckt cdac top s5 s4 s3 s2 s1 s0 vref vdd vss

* 32-unit group
xp5 b5 s5 vref vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; settles 3.5 ns at ss_cold, lvt for 1.2 V drive
xn5 b5 s5 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; scaled with the group
xu5_0 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_1 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_2 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_3 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_4 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_5 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_6 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_7 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_8 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_9 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_10 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_11 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_12 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_13 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_14 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_15 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_16 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_17 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_18 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_19 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_20 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_21 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_22 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_23 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_24 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_25 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_26 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_27 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_28 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_29 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_30 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu5_31 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
cb5 b5 vss 33f ; wire estimate, bottom plate to substrate and routing

* 16-unit group
xp4 b4 s4 vref vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; settles 3.5 ns at ss_cold, lvt for 1.2 V drive
xn4 b4 s4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; scaled with the group
xu4_0 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu4_1 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu4_2 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu4_3 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu4_4 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu4_5 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu4_6 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu4_7 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu4_8 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu4_9 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu4_10 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu4_11 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu4_12 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu4_13 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu4_14 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu4_15 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
cb4 b4 vss 17f ; wire estimate, bottom plate to substrate and routing

* 8-unit group
xp3 b3 s3 vref vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; settles 3.5 ns at ss_cold, lvt for 1.2 V drive
xn3 b3 s3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; scaled with the group
xu3_0 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu3_1 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu3_2 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu3_3 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu3_4 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu3_5 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu3_6 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu3_7 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
cb3 b3 vss 9f ; wire estimate, bottom plate to substrate and routing

* 4-unit group
xp2 b2 s2 vref vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; settles 3.5 ns at ss_cold, lvt for 1.2 V drive
xn2 b2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; scaled with the group
xu2_0 top b2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu2_1 top b2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu2_2 top b2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu2_3 top b2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
cb2 b2 vss 5f ; wire estimate, bottom plate to substrate and routing

* 2-unit group
xp1 b1 s1 vref vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; lvt minimum L, scaled with the group
xn1 b1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width
xu1_0 top b1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
xu1_1 top b1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
cb1 b1 vss 3f ; wire estimate, bottom plate to substrate and routing

* 1-unit group
xp0 b0 s0 vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; lvt minimum W and L
xn0 b0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width
xu0_0 top b0 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; unit
cb0 b0 vss 2f ; wire estimate, bottom plate to substrate and routing

* No termination capacitor: the top plate's own parasitic with the drawn
* core on it is already about one unit (40 fF at tt against a 38 fF unit).

* reference decoupling
xdec0 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 2 pF with the others, holds vref through a 32-unit step
xdec1 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 2 pF with the others, holds vref through a 32-unit step
xdec2 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 2 pF with the others, holds vref through a 32-unit step
xdec3 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 2 pF with the others, holds vref through a 32-unit step
xdec4 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 2 pF with the others, holds vref through a 32-unit step
xdec5 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 2 pF with the others, holds vref through a 32-unit step
xdec6 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 2 pF with the others, holds vref through a 32-unit step
xdec7 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 2 pF with the others, holds vref through a 32-unit step
xdec8 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 2 pF with the others, holds vref through a 32-unit step
xdec9 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 2 pF with the others, holds vref through a 32-unit step
cref vref vss 5f ; wire estimate

.ends cdac
