* Deadline delay line

.subckt delayline start t4 t3 t2 t1 t0 en dl vdd vss

* enable
xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, minimum size
xienn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, minimum size
xhead vb enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feeds both bias strings

* Both strings hang from vdd, so the starving current falls with the supply and
* with the NMOS threshold the way the comparator's speed does. A stage delay
* follows the string resistance, so every fine step is one unit resistor.

* fine bias, binary string shorted by t2..t0 low
xrf4 vb f2 vss sky130_fd_pr__res_high_po_0p35 l=64.66 $ four units, 61 kohm with one head
xrf2 f2 f3 vss sky130_fd_pr__res_high_po_0p35 l=31.93 $ two units, 30 kohm
xrf1 f3 f4 vss sky130_fd_pr__res_high_po_0p35 l=15.57 $ unit of 15 kohm, one fine step, so that the drawn coarse stage spans 7.5 to 8 of them
xrf0 f4 nbf vss sky130_fd_pr__res_high_po_0p35 l=42.6 $ 40 kohm base sets the delay at code 0
xsw2 vb t2 f2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-Vt, still well on at 1.6 V and -40 C
xsw1 f2 t1 f3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsw2
xsw0 f3 t0 f4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsw2
xdf nbf nbf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.68 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 8:1 into the starving devices, small so the bias settles fast
xzf nbf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the bias off while en is low

* coarse bias, same resistor and diode as the fine string
xrc vb nbc vss sky130_fd_pr__res_high_po_0p35 l=71.13 $ 67 kohm makes a coarse stage about eight fine steps
xdc nbc nbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.68 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same diode as xdf
xzc nbc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the bias off while en is low

* The switch sits above the starving device, whose drain is pulled to vss
* while the stage is reset. Every comparison then starts from the same node
* voltages, however long clkc was low, and the bias nodes see only the small
* drain-gate charge. Each stage is one starved fall and a restoring inverter.

* coarse stage 1, started by clkc
xc1p c1b start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ resets c1b well inside the low half of clkc
xc1n c1b start c1s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ switch, well above the starving current
xc1s c1s nbc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow drain keeps the charge shared with c1b small
xc1rp o1 c1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-Vt trips early in the starved fall
xc1rn o1 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, only resets the output

* coarse stage 2
xc2p c2b o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xc1p
xc2n c2b o1 c2s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xc1n
xc2s c2s nbc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xc1s
xc2rp o2 c2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xc1rp
xc2rn o2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xc1rn

* coarse stage 3
xc3p c3b o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xc1p
xc3n c3b o2 c3s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xc1n
xc3s c3s nbc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xc1s
xc3rp o3 c3b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xc1rp
xc3rn o3 c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xc1rn
xd3p vdd o3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ dummy gate, loads o3 like a next stage
xd3n vss o3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ dummy gate, loads o3 like a next stage

* Taps are taken from the sharp stage outputs through their own inverters, so
* the mux load never reaches the chain and every tap edge looks alike.

* tap drivers
xt0p a0 start vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ 1.2x the others, offsets the slower clkc edge
xt0n a0 start vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ as xt0p
xt1p a1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ drives two pass gates and the buffer
xt1n a1 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xt1p
xt2p a2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ as xt1p
xt2n a2 o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xt1p
xt3p a3 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ as xt1p
xt3n a3 o3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xt1p

* tap select
xi3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, minimum size
xi3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, minimum size
xi4p t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, minimum size
xi4n t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, minimum size
xm0n m01 t3b a0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-Vt conducts at mid-rail at ss, 1.6 V, -40 C
xm0p m01 t3 a0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ as xm0n
xm1n m01 t3 a1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm0n
xm1p m01 t3b a1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ as xm0n
xm2n m23 t3b a2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm0n
xm2p m23 t3 a2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ as xm0n
xm3n m23 t3 a3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm0n
xm3p m23 t3b a3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ as xm0n
xm4n tap t4b m01 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm0n
xm4p tap t4 m01 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ as xm0n
xm5n tap t4 m23 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm0n
xm5p tap t4b m23 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ as xm0n

* The fine stage comes last and sees the same buffered edge from every tap, so
* its steps do not depend on the tap.

* fine stage, drives dl
xgp go tap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharpens the mux edge for the fine switch
xgn go tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xgp
xfp fb go vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xc1p
xfn fb go fs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xc1n
xfs fs nbf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xc1s
xfrp dl fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xc1rp, drives the detector's deadline gate
xfrn dl fb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ resets dl well before the next comparison
.ends delayline
