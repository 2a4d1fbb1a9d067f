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
xsd qd dl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ closes both capture stacks, small because the delay line's steps grow with dl's load
xdip dd qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the qd keeper and the latches' hold enable
xdin dd qd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xdip
xkdp qd dd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short, so qd is back at vdd before a decision whatever the last one, and xsd still wins
xkdn qd dd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, long so xsd and xrd win

* p side: qp is set high by the pulse and can only be pulled low before the
* deadline. From dl to the next pulse, qp regenerates against its own
* complement qpb through a clocked inverter. The loop never spans qp and qn,
* which are both still high at a timeout, so it cannot erase the middle level.
* The pull-down shares its enables with the n side, as only one side can
* regenerate low.
xrp qp clrb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lifts qp to vdd well within the pulse, though xbn1 ties it to the foot until qpb falls
xsp1 qp outp sp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate keeps the comparator load light
xsp2 sp qd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack outruns the keeper PMOS
xfp dp qp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lifts dp's wire and sequencer load as soon as qp resolves low
xfn dp qp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip point near the latch's metastable level
xkp qp dp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper holds qp high until dl, and is wide so clrb's kick above vdd has bled off by then whatever the last decision
xap qpb qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low-Vt for gain at 1.6 V and -40 C, wide so that the loop's gain outweighs the wiring on qp and qpb
xan qpb qp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ low-Vt, sets qpb's trip near mid-rail with xap
xbp1 pup qpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low-Vt, sets the latch time constant with xap and xbn1
xbp2 qp qd pup vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off until dl, so the loop never fights the stack
xbn1 qp qpb foot vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low-Vt, as xbp1, next to qp so that no enable node shares charge with qp at dl

* n side
xrn qn clrb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xrp
xsn1 qn outn sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsn2 sn qd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp2
xgp dn qn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xfp
xgn dn qn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xfn
xhp qn dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xkp
xcp qnb qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xap
xcn qnb qn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ as xan
xep1 nup qnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xbp1
xep2 qn qd nup vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xbp2
xen1 qn qnb foot vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xbn1

* Latch enables. dl drives a minimum inverter here besides xsd, because the
* delay line's fine steps grow with dl's load until a coarse step goes
* backwards. The foot is pulled low two gates after dl rather than after qd
* and dd, which are slow at ss_cold. dd, gated off in the pulse by clrb, keeps
* the foot low once dl falls in the low half of the clock.
xel1p dlb dl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the only load added to dl
xel1n dlb dl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xel1p
xel2p de dlb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ lifts xft's gate fast
xel2n de dlb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ de falls only after dl does
xft foot de vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as wide as xbn1, so the foot barely degenerates the loop
xfh foot dd hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds a captured side low after dl falls
xfc hold clrb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in the clear pulse, before dd falls
xfe foot qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the foot from the pulse to dl, so it keeps no charge from the last decision

* timeout flag, md = not qd and not dp and not dn
xmp1 m1 dp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ three in series, wide enough to drive the 10 fF bridge load
xmp2 m2 dn m1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as xmp1
xmp3 md qd m2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as xmp1
xmn1 md dp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ parallel pull-downs
xmn2 md dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xmn1
xmn3 md qd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xmn1
.ends detector
