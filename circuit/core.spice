* AMBIT core

.include comparator.spice
.include detector.spice
.include delayline.spice

.subckt core inp inn clkc t4 t3 t2 t1 t0 en dp dn md vdd vss
xcmp inp inn clkc outp outn vdd vss comparator
xdet outp outn dl clkc dp dn md vdd vss detector
xdly clkc t4 t3 t2 t1 t0 en dl vdd vss delayline
.ends core
