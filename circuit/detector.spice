* Decision latch and timeout detector

.subckt detector outp outn dl clkc dp dn md vdd vss

* deadline gate
xdlp dlb dl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closes both capture stacks within about 30 ps of dl
xdln dlb dl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast fall of dlb is the edge that matters

* p side: qp is set high in reset and can only be pulled low
xrp qp clkc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the weak keeper NMOS in reset
xsp1 qp outp sp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate keeps the comparator load light
xsp2 sp dlb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack outruns the weak keeper PMOS by about 4:1
xfp dp qp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives dp and its 10 fF bridge load
xfn dp qp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ balanced with xfp
xkp qp dp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, long so the stack and reset win
xkn qp dp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, long so the stack and reset win

* n side
xrn qn clkc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xrp
xsn1 qn outn sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsn2 sn dlb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp2
xgp dn qn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xfp
xgn dn qn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xfn
xhp qn dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xkp
xhn qn dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xkn

* timeout flag, md = dl and not dp and not dn
xmp1 m1 dp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ three in series, wide enough to drive the 10 fF bridge load
xmp2 m2 dn m1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as xmp1
xmp3 md dlb m2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as xmp1
xmn1 md dp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ parallel pull-downs
xmn2 md dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xmn1
xmn3 md dlb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xmn1

* wiring
cwdp dp vss 10f $ wire estimate, to the sequencer's input bridge
cwdn dn vss 10f $ wire estimate, to the sequencer's input bridge
cwmd md vss 10f $ wire estimate, to the sequencer's input bridge
cwqp qp vss 1f $ wire estimate
cwqn qn vss 1f $ wire estimate

.ends detector
