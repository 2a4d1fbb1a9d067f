* Decision latch and timeout detector

.subckt detector outp outn dl clkc dp dn md vdd vss

* The latches clear in a short pulse after clkc rises, not while clkc is low,
* so dp, dn and md hold the last decision through the sequencer's sampling
* edge and the whole low half of the clock.

* clear pulse at the start of a comparison
xcdp cd clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fast return while clkc is low
xcdn cd clkc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long gate sets the pulse width
xclp1 clrb clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND of clkc and its delayed inverse
xclp2 clrb cd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xclp1
xcln1 clrb clkc cl1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ fast fall starts the pulse, wide for the latch enables on clrb
xcln2 cl1 cd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as xcln1

* deadline flag: qd is set high by the pulse and pulled low once dl rises
xrd qd clrb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outruns the keeper NMOS within the pulse
xsd qd dl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ closes both capture stacks within about 30 ps of dl
xdip dd qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the qd keeper and the latch enables
xdin dd qd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xdip
xkdp qd dd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short, so qd is back at vdd before a decision whatever the last one, and xsd still wins
xkdn qd dd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, long so xsd and xrd win

* p side: qp is set high by the pulse and can only be pulled low before the
* deadline. From dl to the next pulse, qp regenerates against its own
* complement qpb through a clocked inverter. The loop never spans qp and qn,
* which are both still high at a timeout, so it cannot erase the middle level.
xrp qp clrb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts qp and the latch's drains past 90 % of vdd within the pulse
xsp1 qp outp sp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate keeps the comparator load light
xsp2 sp qd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack outruns the keeper PMOS
xfp dp qp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives dp and its 10 fF bridge load
xfn dp qp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ balanced with xfp
xkp qp dp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper holds qp high until dl, and is short so qp is back at vdd by then whatever the last decision
xap qpb qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ low-Vt for gain at 1.6 V and -40 C, wide so qpb follows qp
xan qpb qp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ low-Vt, sets qpb's trip near mid-rail with xap
xbp1 pup qpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-Vt, sets the latch time constant with xap, about 65 ps at ss_cold
xbp2 qp qd pup vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off until dl, so the loop never fights the stack
xbn1 qp qpb pdn1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-Vt, as xbp1, next to qp so that no enable node shares charge with qp at dl
xbn2 pdn1 dd pdn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off until dl
xbn3 pdn2 clrb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in the clear pulse, before dd falls
xbn4 pdn1 qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties pdn1 from the pulse to dl, so it keeps no charge from the last decision

* n side
xrn qn clrb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xrp
xsn1 qn outn sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsn2 sn qd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp2
xgp dn qn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xfp
xgn dn qn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xfn
xhp qn dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xkp
xcp qnb qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as xap
xcn qnb qn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ as xan
xep1 nup qnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbp1
xep2 qn qd nup vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbp2
xen1 qn qnb ndn1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbn1
xen2 ndn1 dd ndn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbn2
xen3 ndn2 clrb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbn3
xen4 ndn1 qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xbn4

* timeout flag, md = not qd and not dp and not dn
xmp1 m1 dp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ three in series, wide enough to drive the 10 fF bridge load
xmp2 m2 dn m1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as xmp1
xmp3 md qd m2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as xmp1
xmn1 md dp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ parallel pull-downs
xmn2 md dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xmn1
xmn3 md qd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xmn1
.ends detector
