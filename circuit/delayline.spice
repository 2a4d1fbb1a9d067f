* Deadline delay line

.subckt delayline start t4 t3 t2 t1 t0 en dl vdd vss

* enable
xien_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, minimum size
xien_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, minimum size
xsw vb enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops under 20 mV at the 16 uA of both branches

* Both bias branches hang from vdd, not the reference, so their current falls with the
* supply and with the NMOS threshold the way the comparator's speed does.

* coarse bias, about 10 uA at tt
xrc0 vb rc1 vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 2 x 28 kohm sets the coarse stage near 8 fine steps
xrc1 rc1 nbc vss sky130_fd_pr__res_high_po w=0.35 l=30 $ second half of the coarse resistor
xdc nbc nbc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long diode gives the stages a 24:1 mirror at low bias current
xkc vss nbc vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 250 fF holds nbc against stage kickback and still settles in 20 ns
xpdc nbc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clamps the bias off when en is low

* fine bias, binary resistor string shorted by t2..t0 low
xru0 vb rf2_1 vss sky130_fd_pr__res_high_po w=0.35 l=36 $ unit of 34 kohm, one fine step of about 0.3 tau
xru1 rf2_1 rf2_2 vss sky130_fd_pr__res_high_po w=0.35 l=36 $ unit
xru2 rf2_2 rf2_3 vss sky130_fd_pr__res_high_po w=0.35 l=36 $ unit
xru3 rf2_3 rf1 vss sky130_fd_pr__res_high_po w=0.35 l=36 $ unit
xsw2 rf1 t2 vb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 0.5 kohm on, so bit weights stay binary within 3%
xru4 rf1 rf1_1 vss sky130_fd_pr__res_high_po w=0.35 l=36 $ unit
xru5 rf1_1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=36 $ unit
xsw1 rf2 t1 rf1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xsw2
xru6 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=36 $ unit
xsw0 rf3 t0 rf2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xsw2
xr00 rf3 r0_1 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 2 x 38 kohm base sets the fine stage delay at code 0
xr01 r0_1 nbf vss sky130_fd_pr__res_high_po w=0.35 l=40 $ second half of the base
xdf nbf nbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xdc
xkf vss nbf vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xkc
xpdf nbf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clamps the bias off when en is low

* The starving device sits above its switch, so the node between them is
* already low when the edge arrives and the bias sees little kickback.

* fine stage, started by clkc
xfp fb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ resets fb well inside the low half of clkc
xfs fb nbf fs vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 24x the diode, about 40 uA at mid code while fb falls
xfn fs start vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ switch, well above the starving current
xfrp fo fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-Vt trips near 1.1 V, so little of the swing is wasted
xfrn fo fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, only resets the output

* The stage ahead of tap 0 is a coarse stage with its starving gate on vdd.
* It gives tap 0 the same fixed edge as the other taps, so the fine step does
* not depend on the tap.

* unstarved stage, tap 0
xup ub fo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xc0p
xus ub vdd us vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same device as xc0s, fully on
xun us fo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xc0n
xurp uo ub vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xc0rp
xurn uo ub vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xc0rn
xutp a0 ub vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xc0tp
xutn a0 ub vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xc0tn

* The starving device sits above its switch, so the node between them is
* already low when the edge arrives and the bias sees little kickback.

* coarse stage 0, tap 1
xc0p c0b uo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ resets c0b well inside the low half of clkc
xc0s c0b nbc c0s vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 24x the diode, about 55 uA while c0b falls
xc0n c0s uo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ switch, well above the starving current
xc0rp c0o c0b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-Vt trips near 1.1 V, so little of the swing is wasted
xc0rn c0o c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, only resets the output
xc0tp a1 c0b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own tap driver keeps the mux load off the chain
xc0tn a1 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, only resets the tap

* coarse stage 1, tap 2
xc1p c1b c0o vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xc0p
xc1s c1b nbc c1s vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xc0s
xc1n c1s c0o vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xc0n
xc1rp c1o c1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xc0rp
xc1rn c1o c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xc0rn
xc1tp a2 c1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xc0tp
xc1tn a2 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xc0tn

* coarse stage 2, tap 3
xc2p c2b c1o vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xc0p
xc2s c2b nbc c2s vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xc0s
xc2n c2s c1o vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xc0n
xc2rp c2o c2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half-size dummy load offsets the bias droop left by the stages before
xc2rn c2o c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ part of the dummy load
xc2tp a3 c2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xc0tp
xc2tn a3 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xc0tn

* tap select
xi3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, minimum size
xi3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, minimum size
xi4p t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, minimum size
xi4n t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, minimum size
xm0n m01 t3b a0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ every tap passes two gates, so only the chain sets the steps
xm0p m01 t3 a0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xm0n
xm1n m01 t3 a1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xm0n
xm1p m01 t3b a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xm0n
xm2n m23 t3b a2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xm0n
xm2p m23 t3 a2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xm0n
xm3n m23 t3 a3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xm0n
xm3p m23 t3b a3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xm0n
xm4n tap t4b m01 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xm0n
xm4p tap t4 m01 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xm0n
xm5n tap t4 m23 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xm0n
xm5p tap t4b m23 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xm0n

* output buffer
xo1p ob tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sharpens the slow mux edge
xo1n ob tap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xo1p
xo2p dl ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the detector's deadline gate
xo2n dl ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xo2p

.ends delayline
