* StrongARM comparator

.subckt comparator inp inn clkc outp outn vdd vss

* input pair, four fingers a side in two rows, A B B A over B A A B
xm1a fp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low-Vt keeps the pair well above threshold at 0.85 V common mode
xm2a fn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xm1a
xm2b fn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xm1a
xm1b fp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xm1a
xm2c fn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xm1a
xm1c fp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xm1a
xm1d fp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xm1a
xm2d fn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xm1a

* The pair sets about 70 % of the offset variance. 12 um a side took sigma
* from 7.4 to 6.4 mV at ss_cold for about 8 fF more on each top plate.

* pair dummies at the row ends
xmd1 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same finger as the pair, held off
xmd2 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same finger as the pair, held off
xmd3 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same finger as the pair, held off
xmd4 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same finger as the pair, held off

* clocked tail
xm7a tail clkc vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 um keeps the tail out of the pair's way at ss_cold
xm7b tail clkc vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second half of the tail

* cross-coupled NMOS
xm3 xn xp fp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ low-Vt so the latch regenerates near metastability at ss_cold
xm4 xp xn fn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ mirror of xm3

* cross-coupled PMOS
xm5 xn xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ low-Vt keeps the latch gain up at 1.6 V and -40 C, 0.35 um is the kit's shortest
xm6 xp xn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ mirror of xm5

* reset switches
xs1 fp clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ small, the pair drains only need to clear within the reset half
xs2 xn clkc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the latch outputs well inside 4 ns
xs3 xp clkc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xs2
xs4 fn clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ mirror of xs1

* skewed output inverters
xip outp xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong NMOS holds the output low until the latch is decided
xpp outp xn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak PMOS pulls the trip point down to about a third of vdd
xin outn xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xip
xpn outn xp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror of xpp

* latch load
xcln xn vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 38 fF slows tau to about 85 ps at tt, so one fine trim step is under 0.25 tau
xclp xp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ mirror of xcln
.ends comparator
