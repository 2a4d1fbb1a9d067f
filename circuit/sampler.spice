* AMBIT top-plate sampler

.subckt sampler vinp vinn topp topn trk vdd vss

* buffer the track phase
* Only the falling edge of t1 is slowed, at the start of tracking. A fast edge
* couples through the gate pull-down drivers and takes gn below vss and gp
* above vdd, which adds to the oxide stress.
xt1p t1 trk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; light load on the kit buffer
xt1n t1 trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow fall, limits gn and gp overshoot
xt2p t2 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the 6 um gp pull-up
xt2n t2 t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the 6 um gp pull-up

* delay the precharge window
xw1p w1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L for about 0.2 ns
xw1n w1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L for about 0.2 ns
xw2p td w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L for about 0.2 ns
xw2n td w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L for about 0.2 ns

* decode the window
* pun is low and pdp high from trk rising until td falls, while gn and gp
* are precharged to the rails. kn rises and kp falls after that window.
xa1p pun t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xa2p pun td vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xa1n pun t2 a1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacked pair
xa2n a1 td vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacked pair
xpdp pdp pun vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum logic
xpdn pdp pun vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
xo1p o1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked pair
xo2p kn td o1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked pair
xo1n kn t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
xo2n kn td vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
xkpp kp kn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the 13 fF kick capacitor
xkpn kp kn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the 13 fF kick capacitor

* drive the PMOS dummies after the main PMOS is off
xg1p g1 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum logic
xg1n g1 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
xg2p gd g1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 26 fF of dummy gates
xg2n gd g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 26 fF of dummy gates
cgd gd vss 2f ; wire estimate

* boost the NMOS gates above vdd
* gn is precharged to vdd and then lifted by the kick capacitor. xnup sees
* only the boost in reverse, and the cascode xndc keeps xndn within vdd.
* Note that gn and gp float while tracking, so they follow the input common
* mode through the channels. The boost holds only near 0.9 V common mode.
xnup gn pun vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hvt leaks least when reversed
xndc gn vdd nc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode, fast sampling edge
xndn nc t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast sampling edge
xkn kn gn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; 2.6 fF on 16 fF gives 0.26 V at 1.8 V
xbn gn vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; keeps the boost within 0.3 V at 1.95 V
cgn gn vss 2f ; wire estimate

* boost the PMOS gates below vss
xpup pc t2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; fast sampling edge on 60 fF
xpuc gp vss pc vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; cascode, keeps xpup within vdd
xpdg gp pdp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long L leaks less below vss
xkp kp gp sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 ; 10 fF, keeps gp within 1.9 V of a 1.5 V channel at ss_cold
cgp gp vss 3f ; wire estimate

* positive leg
* Each row is switch finger, dummy, switch finger, so the dummy shares both
* top-plate strips with its switch.
xnp1 topp gn vinp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 ; carries 0.3 to 1.2 V
xnpd topp gp topp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 ; half the NMOS channel
xnp2 topp gn vinp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 ; carries 0.3 to 1.2 V
xpp1 topp gp vinp vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=0.6525 as=1.305 pd=4.79 ps=9.58 ; lvt minimum L, flat Ron above 0.9 V
xppd topp gd topp vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 ; half the PMOS channel
xpp2 topp gp vinp vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=0.6525 as=1.305 pd=4.79 ps=9.58 ; lvt minimum L, flat Ron above 0.9 V
xresp vinp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 400 fF so the switch charge splits evenly
ctopp topp vss 4f ; wire estimate, top plate to array and comparator

* negative leg
xnn1 topn gn vinn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 ; carries 0.3 to 1.2 V
xnnd topn gp topn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 ; half the NMOS channel
xnn2 topn gn vinn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 ; carries 0.3 to 1.2 V
xpn1 topn gp vinn vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=0.6525 as=1.305 pd=4.79 ps=9.58 ; lvt minimum L, flat Ron above 0.9 V
xpnd topn gd topn vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 ; half the PMOS channel
xpn2 topn gp vinn vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=0.6525 as=1.305 pd=4.79 ps=9.58 ; lvt minimum L, flat Ron above 0.9 V
xresn vinn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 400 fF so the switch charge splits evenly
ctopn topn vss 4f ; wire estimate, top plate to array and comparator

.ends sampler
