# Design failures

Each failure met while designing AMBIT, with its cause and the fix. The newest
come last.

## Sequencer

**Code read at the falling edge of eoc.** A testbench read the code as eoc fell
and saw 59 for the last conversion before disable. Once en is low, the code
register clears at the same clock edge at which eoc falls. The fix is in the
user guide: sample code while eoc is high. The benches read it at the falling
clock edge inside eoc.

**Constant selects in combinational logic.** Icarus warned about constant bit
selects inside `always_comb`. The frame decodes were moved to continuous
assignments.

**No output delay on the bridges.** ngspice's `dac_bridge` has no delay
parameter, so the flops' clock-to-output delay (`seq_delay`) is set on the
d_cosim instance instead.

**vlnggen output name.** `ngspice vlnggen` names its shared object after a
`.v` file only. `rtl/Makefile` runs the same Verilator steps itself.

**Boosted sampler gates floated while idle.** The sequencer held trk high while
en was low, so the kick capacitors' charge leaked away: at ff_hot gp rose from
-0.25 V to 1.95 V within 20 us and the first conversion after an idle time
sampled through the NMOS alone. trk is now low while idle, with both gates
driven, and the first frame sets the boost up afresh.

**One decision read by several flip-flops.** dp reached the D inputs of the
code bits and of both DAC groups' controls, and md those of the timeout flag,
the LSB and the comparator clock gate, all at one falling edge. A decision
caught between levels could then switch the DAC one way and enter the code the
other, which puts the code out by that comparison's weight. The DAC-control
flip-flops of group k now sample dp and dn themselves in comparison k, two
flip-flops of their own sample comparison 7, and md has one flip-flop. The code
is assembled from those registers at the next rising edge. seq_samplers counts
the flip-flops that sample each pin in Yosys's synthesised gates. On the RTL
of commit ad08bca it counted 14 for each pin, and on commit 1c9d17b it counts 1.

## Sampler and DAC

**Plain gate misses the Ron spread at tt.** With half-size dummies, a low-Vt
PMOS at its 0.35 um minimum length and the unit sized to cover the dummy's gate
capacitance, the Ron spread times the side's capacitance stayed near 650 ps or
more at any width (1082 ps measured at tt, against 400 ps). The gates are now
driven about 0.3 V beyond each rail by kick capacitors.

**Half-size dummies under-cancel.** Behind the 1 kohm source, 74 % of the
channel charge went to the top plate, which left 6.9 mV of differential
pedestal. A 400 fF MIM capacitor on each input inside the sampler makes the
split even, as half-size dummies assume.

**Boosted floating gates follow the channel.** With both legs stepped together
the boost collapsed and Ron at 1.5 V rose to 544 ohm. Ron(v) is therefore
measured at 0.9 V common mode, and the cell notes the hazard.

**Boosted PMOS charge is not cancelled.** A 12 um boosted PMOS left 2.7 mV of
pedestal at tt. The PMOS was cut to 9 um.

**A DC sweep of Ron reads a floating gate.** The bench measures Ron with a
transient staircase and the top plates forced.

**Termination from the worst-case Cp.** A termination of one unit less the
worst-case Cp gave -0.50 LSB8 of gain error at ss_cold, because Cp along a real
conversion is about 5 fF lower (the PMOS dummy's capacitance collapses below
0.6 V). The termination is sized from the measured gain error.

**Oxide stress from the boost.** The first boosted gates put up to 2.06 V
between gate and channel at ff_hot, over the 1.95 V rating of the 1.8 V devices.
A smaller PMOS kick capacitor and a slow falling edge on the first driver stage
brought tt and ss_cold within the rating. At ff_hot 2.02 V remains, from glitches
of about 60 mV past the rails on the precharge devices when precharge starts.
Still open.

**A slow rise on the second driver stage breaks the precharge.** At ss_cold the
NMOS gate lost its boost, and the tracking time constant rose to 13 ns. Reverted.

**Weak pull-downs on the kick node.** Long-gate pull-downs let the kick node dip
to -0.17 V, and the stress did not fall. Reverted.

**Missed switches in a bench.** The -1.08 V case of the sampler bench left two
group controls unswitched. Fixed in the bench.

**Sampler bench drove and loaded the sampler unlike the top.** Its kit buffers
ran from a fixed 1.8 V and a 5 fF capacitor stood in for the comparator. With
buf_4 cells on the converter's supply, the top's wire estimates and the core as
the load, the top-plate parasitic rose by 4.4 fF (37.3 fF at ss_cold), the unit
margin fell to -4.0 fF at ff_hot and the gain error there rose to 0.54 LSB8.

**Termination centred between the cap corners.** The MIM units follow the cap
corner (32 fF at ff_hot, 44 fF at ss_cold) while the parasitic does not, so the
gain error spreads by about 0.65 LSB8. Without a termination the sampler bench
read 0.28, 0.58 and 0.08 LSB8 at tt, ss_cold and ff_hot. Two 8.8 fF MIMs in
series (4.4 fF, below the smallest single MIM) gave 0.05, 0.33 and 0.31 LSB8,
but the whole converter then read inputs near 600 mV and 1.08 V one code high
at tt and ff_hot, and two band centres missed at ff_hot. Without the
termination adc_dc reads every band centre exactly at every corner, so the
termination was removed, and the sampler bench's gain error at ss_cold (0.58
LSB8) is left open. The two benches disagree by about 0.3 LSB8. The sampler
bench holds the comparator in reset while the DAC switches and the converter
does not, but no run has yet shown that this is the cause.

## Core

**Fine stage barely moved with its current.** Its output shared charge with the
starving device's drain, and the stage saw the mux's slow edge, so the fine range
was 19 ps instead of about 80 ps. The starving device now sits above its switch,
and the fine stage gets a sharp input edge.

**Bias kickback.** The switched node's fall coupled into the bias line and
pulled it 0.16 V down, which slowed the stages about fivefold. A long bias diode
with a 24:1 mirror and 250 fF of MOS decoupling on each bias node fixed it.

**Restoring inverters lost most of the swing.** Standard-Vt PMOS devices
tripped near 0.6 V. Low-Vt PMOS devices trip near 1.1 V.

**Coarse steps depended on the select code** (83, 106 and 66 ps). The mux load
on each tap changed with the selection. Every stage now has its own tap
inverter.

**Tap 0 from the fine stage.** Taking tap 0 from the fine stage's node made the
fine step depend on the tap, and the step from code 7 to 8 went negative. An
unstarved copy of a coarse stage now stands ahead of tap 0.

**Latch near subthreshold at ss_cold.** Near metastability the standard-Vt
latch's local time constant reached about 190 ps. The latch uses low-Vt devices.

**Decision-time fit stuck at its first guess.** The fit worked in seconds and
volts, where its residuals were already below tolerance, and it returned the
starting tau of 100.1 ps. A known-answer test caught it. The fit now works in mV
and ps.

**Trim bench input never settled.** Through 1 kohm into the 2.6 pF array the
input leg has a 2.6 ns time constant, and the staircase input was still 15 %
short and moving at the next comparison. Each step of the bench's input source
now overshoots briefly, so the input arrives within 0.5 %.

**Longer deadline on the first clock.** The first comparison after a settled
start has a deadline 25 ps longer than in steady clocking at tt, because the
starving devices' source nodes only partly recharge in the 4.9 ns reset. It gave
contradictory verdicts at code 8 (-5.09 mV decided, -5.31 mV timed out). Every
band staircase now starts with two warm-up cycles that are not judged. In the
converter the same effect makes comparison 1's band narrower, which is still
open.

**Wrong tau from timing points about a rough trip point.** Timing points placed
about an early estimate of the trip point gave 45 to 61 ps instead of 70 ps. The
timing staircase now runs after the full bisection.

**Code predicted from the fit alone was two codes off.** The measured band is 2
to 2.5 times the fit's, because the detector's capture adds to the comparator's
decision time. The prediction is corrected by a factor of 2 and rescaled after
each measured band.

**Common-mode sensitivity of the input pair.** With a standard-Vt input pair the
boundary at the trimmed code went from 1 mV at 0.95 V to 57 mV at 0.85 V common
mode at ss_cold, and at ss_cold the whole converter read inputs 6.25 mV below a
threshold as middle bands in comparison 7, where the last DAC step lowers the
common mode by 9.4 mV. A low-Vt input pair and a larger latch load (about 38 fF
a side) cut the spread to 3.0 to 7.3 mV at tt over the same range.

**A larger latch load did not fix the deadline step at ff_hot.** Going from 23
to 38 fF raised tau by 22 % at tt and 33 % at ss_cold but 15 % at ff_hot, so the
largest step fell only from 0.60 to 0.50 tau there. Still open.

**Decisions cleared at the sampling edge.** The detector cleared dp, dn and md
while clkc was low, 0.40 ns after the sequencer's sampling edge at ff_hot. The
latches now clear in a pulse after clkc rises. The first pulse (a 1 um gate
against keepers of 0.5 um length, 173 ps wide) lifted qp and qd only to 1.2 V,
so the keepers pulled them back and every comparison timed out. A 1.5 um
pulse gate and keepers of 1 um length fixed tt. At ss_cold the deadline flag
then still failed to set, because the long keepers loaded its inverter. The
flag's keepers went back to 0.5 um, its inverter and reset device were made
larger, and the pulse (260 ps at tt) ends at least 100 ps before the deadline
at code 0 at every corner.

**Wider input pair.** The pair sets about 70 % of the offset variance. 12 um a
side (from 8 um) took sigma from 7.4 to 6.4 mV at ss_cold and added about
4 fF to each top plate in hold.

**Delay line range at one end.** With the new detector the codes ran from 0 to
9 over the corners and vertices, code 0 at ff and 1.6 V. The fine stage moved
to the end of the line, after the tap mux, and the unstarved tap-0 stage and
the output buffer went, which shortened the fixed delay by about nine codes.
The codes now run from 8 to 22.

**Bias node slower than the clock.** With 250 fF on each bias node and a long
diode at a few uA, the bias time constant was longer than the 10 ns period, so
each cycle's kickback accumulated and steady clocking ran up to 0.9 tau faster
than the first comparison. The switch now sits above the starving device, so
no node floats, and a small 0.42/1.68 um diode with no decoupling settles
within each cycle.

**Mirror bias did not track the comparator.** A diode and starving device of
equal length give a current that ignores the NMOS strength: the fine step was
0.18 tau at ss_cold against 0.59 tau at ff_hot. A long diode (1.68 um) into
short starving devices (0.5 um) fixed it.

**Slow mux edge into a starved stage.** The fine stage took 420 ps at code 0
and barely moved with the code, because the mux's slow edge gated the stage
current. An inverter now stands between the mux and the fine stage.

**Selected tap loaded by the mux.** The selected tap's driver took 145 ps
against 51 ps unselected, and tap 0 (clkc) had no driver, so the step from code
7 to 8 was about 1.4 tau too large. Every tap now comes from a stage output
through its own inverter, and the last stage has a dummy load.

**Standard-Vt pass gates at ss_cold.** The mux took 216 ps, because both
devices sit near threshold at mid-rail at 1.6 V and -40 C. The pass gates are
low-Vt.

**Tap step grows with temperature.** About 20 ps of each coarse stage's fall is
set by its input edge, which slows at 85 C, while the fine step has no such
part. At ff, 1.95 V, -40 C three tap changes step back by about 0.1 tau, and at
ff, 1.6 V, 85 C the largest step is 0.63 tau. Neither vertex has a row, and the
trimmed boundary stays inside its window at both. Still open.

**Regenerative feedback on the starved node.** A feedback NMOS on each starved
node made the stages slower and dl failed to rise at code 31 at ss_cold.
Rejected.

**Band edge moves with the comparison before it.** When a mismatch sample's
last refinement of the band no longer followed the staircases of the other
common modes, its boundary below the trip point moved by up to 0.24 mV (mean
-0.07 mV over the 40 samples at ss_cold), while the boundary above it and
every code stayed the same. At ss_cold, code 19, on the extracted core, an
input 5.1 mV below the trip point decided in 1079 ps after a like input and
in 1101 ps after a +20 mV decision, which turned it from decided to timed out.
The comparator keeps about 22 ps of memory of an opposite decision through
the 4.9 ns reset. The trip point likely moves the same way: the offset bench
at tt with five passes of three inputs in place of three passes of seven moved
the 40 samples' trip points by 0.14 mV rms and up to 0.49 mV, where the
brackets allow 0.22 mV (sample 3 read -13.81 mV as n in one order and -13.98 mV
as p in the other). A boundary or offset therefore repeats only to about 0.2
to 0.5 mV when the order of the inputs changes, beyond the bracket that the
search reports. The offset bench keeps its bisection. Still open.

## Whole-converter benches

**DC inputs moved while a conversion was in flight.** The DC bench's input plan
assumed the first sampling edge at 95 ns, but with en rising at 40 ns the
sequencer samples at 85.7 ns, so each input moved 20 ns after sampling, in the
middle of the comparisons. A step there couples through the open switches into
the held top plates. The inputs now move 1 ns after each frame's last decision,
when tracking restarts, in adc_dc and adc_mode.

**Offset scans too narrow for the drawn core.** With the extracted core the
converter's own offset is about -3 to -4 mV, and at ff_hot its middle band ran
past the -10 mV end of adc_dc's scan, so no offset could be measured. Both scans
now reach 15 mV each way. At ss_cold the idle bench's band edge also dithered
by one 1.25 mV step (-8.75 mV read 127 and -7.50 mV read 126), and the offset
measurement now takes the middle of such a stretch, refusing anything wider.

**Idle bench slow.** With adc_dc's 50 ps step cap and interpolated output, the
idle bench's 20 us of running clock would have written about 1.2 million rows.
At a 200 ps cap, 2 us of idle took 50 s. The bench now caps its step at 1 ns and
writes no interpolated output, and still took about 8 minutes a corner in CI,
because every clock edge sets the step. With the regenerating detector and on
an 8-core machine under the full CI load it takes 28 to more than 30 minutes a
corner (clean-clone CI runs of commits 9444ae2 and 2aac435), so it reaches the
bench's 30-minute time-out, and adc_dc's longest run takes 27 to 29 minutes.
No fix is made yet, and `signoff/pending` carries it under finding 13.

**A larger step cap moved the middle band.** With its step capped at 100 ps
in place of 50 ps, adc_dc at tt ran in 363 s instead of 504 s, but the offset
scan found the middle band's half-width at 5.625 mV instead of 5.000 mV and
the offset one step away. The 50 ps cap stays. KLU in place of Sparse gave
the same conversions in adc_dc and adc_idle at every corner and in adc_sine
and adc_mode at tt, and ran 11 to 28 % faster on a shared machine, so the
whole-converter decks now use it.

## Layout

**The generator ignores the box.** `sky130::*_draw` draws at the cell origin
whatever the box, so every device landed at (0, 0). Each device kind is drawn
once in a small cell of its own and placed with getcell.

**One gate contact moves the device.** With a gate contact on one side only,
the generator centres the device on its bounding box, so the gate is off the
origin (-0.155 um for an nfet, +0.18 um for a 2 um pfet). The scripts read each
drawn cell's gate, diffusion and contacts back instead of assuming them.

**Gate pads fail metal1 area.** With viagate on, the generator's metal1 gate
pads break met1.6 (0.067 against 0.083 um2). Gates are reached on li with viagate
off.

**Input stubs shorted inp to inn.** In two columns of the comparator's pair both
rows ran their gate stubs to the far track and overlapped on metal1. The far
stubs now step 0.3 um aside, mirrored, so each input has two straight and two
stepped stubs.

**MIM clearance.** Magic's capm.11 wants 1.34 um from capm to unrelated metal3.
The latch MIMs are turned with their bottom-plate contact at the top and kept
1.4 um from the clkc riser, which also cleared met3.2 and a met4.1 sliver.

**Clock coupled to one latch node.** The clkc track lay next to the xp track
only (0.97 against 0.67 fF). It now runs between the xn and xp tracks (1.13 and
1.01 fF).

**Top-edge pins cut the vdd rail.** clkc and dl must reach the top edge on
metal2, where the vdd rail's metal2 lies. The rail's metal2 is opened 0.5 um
round each pin, and its metal1 runs whole.

**Drawn delay line stepped back at every coarse tap.** On the extracted core the
fine stage's own wiring made each fine step about 20 % longer, while the coarse
stages barely moved, so a coarse stage spanned only 6.0 to 6.4 fine steps and
three tap changes stepped back at every corner (delay_monotonic failed). The
fine string was scaled to 0.8 of its values and its base resistor cut from 86
to 40 kohm, which gives 7.4 to 7.9 fine steps a stage and moves the codes back
to 10, 14 and 19 at ff_hot, tt and ss_cold.

**Systematic offset of the drawn core.** The extracted core's trip point is
-2.3 to -3.8 mV, against under 0.1 mV on the schematic, from the unequal wiring
of the latch nodes and of the detector's two inputs. The converter's benches
remove the measured offset, and the trim is taken about the trip point. Still
open as a layout refinement.

**Resistor implant lost after Magic's full DRC.** Magic stops writing the
resistor implant (86/20) once `drc style drc(full)` and `drc check` have run,
so LVS read the resistors as res_generic_po. The core script writes the GDS
before it runs the DRC.

## Model

**Detector setup time from a forced dl edge.** The first setup measurement cut the
delay line from dl and drove dl, or the gate of its output stage, from a
linear ramp with the 20 to 80 % time of the real edge. It gave 64 to 70 ps at
tt, where the decided and timed-out cycles of the transistors' band runs sit
52 to 55 ps apart, so the model's band came out about 1 mV wide. The bench now
keeps the delay line's own dl edge and moves the comparator's clock instead,
on a clock buffer of its own, which gave 57 ps.

**One td for both sides.** The drawn comparator decides 19 to 62 ps faster
above its trip point than below it, and the detector's two halves need setup times
that differ by 4 to 10 ps. A symmetric fit put the model's lower band edge
0.6 to 0.8 mV above the transistors'. The fit now carries a skew of td between
the sides, and the setup time is measured on both sides, which brought
model_agreement to 0.33 to 0.48 mV.

**Setup search at ss_cold.** The search narrowed its shifts of the comparator
clock to the bracket of the last pass, but a decision's time moves by a few ps
with the cycles before it, so a whole pass fell on one side and the search
stopped. The passes now aim at margins between the last miss and the first
capture, with 3 ps of guard.

**Figure names read as errors.** The model runs the sampler bench's deck, whose
printed figure gain_error_lsb made the deck runner report an ngspice error. The
runner now skips lines of the form `name = number` when it looks for errors.

**Sampler deck's include lost in the copy.** The model bench copies
`benches/sampler.sp` into its run folder, where the deck's `.include
budget.inc` was not found, so the bench stopped before its first figure. The
copy now gets every relative include made absolute from `benches/`.

## Sequencer timing

**Setup at the slow Liberty corner.** The routed sequencer missed setup by
0.94 ns at ss, 1.6 V, -40 C with the 5 % derate (seq_flow). The constraints
held plan figures, decisions at 4.5 ns and DAC controls by 1.2 ns after the
falling edge, and the decode of the timeout sat between dp and the DAC
registers. Speed and area mapping, a smaller die, no enable flops, no port
buffers and a decode of the DAC registers apart from the timeout did not close
it. The constraints now read `benches/budget.inc`, and with the sampling
flip-flops below the routed design meets setup at both corners (seq_flow on
commit 1c9d17b: +0.03 ns slow, +0.21 ns fast, hold +0.19 ns).

**Sampling mux merged into one complex gate.** With the DAC-control
flip-flops sampling dp and dn, synthesis mapped each flop's input to a single
a22oi_1 or a221o_1 gate. At the slow corner their series stacks took 0.44 to
0.84 ns, and setup still missed by 0.06 to 0.61 ns in trial flow runs. The
sampling flop is now its own cell, `rtl/ambit_seq_sampler.sv`, whose two NAND
gates are kept apart, so the decision passes a nand2 and a nand2 or nand3 in
about 0.2 ns.

**Enable flops on the decision path.** Synthesis mapped the last comparison's
samplers to edfxtp and edfxbp cells, whose setup time at the slow corner is
0.68 ns. They are barred in `flow/config.mk`.

**Second buffer on dp and dn.** Timing-driven global placement split the load
of dp and dn behind a second buffer, which added about 0.27 ns. It is turned
off. The 70 um die then failed detailed placement, so the die is 80 um.

## Detector

**Decision latch MTBF.** Once dl cuts the capture stack, only the keepers of
0.42/1 um drive qp and qn, so a decision that arrives as dl rises leaves the
latch with a time constant of 1.65 ns at ss_cold and an MTBF of about 14 us
(`make mtbf`). Shorter keepers were drawn and extracted twice. With 0.15 um
on both keeper devices the p side never captured at ss_cold, because the
keeper PMOS beat the capture stack. With 0.15 um on the keeper NMOS alone the
n side's latch no longer reset within the clear pulse at ss_cold, so dp and dn
both stayed high and every comparison read as a timeout. A keeper strong
enough to regenerate must be switched off while the stack captures and the
pulse clears, so it needs a series device gated from the deadline flag. A
keeper NMOS of 0.15 um in series with an NMOS gated by dd, with the keeper
PMOS at 0.5 um, was drawn and extracted (DRC and LVS clean, trim codes
unchanged), and the latch still settled with a time constant of 1.58 ns at
ss_cold. qp was left at 0.5 to 0.9 V while dp, driven by the forward inverter
into its 10 fF bridge load, sat near 0.3 V: at 1.6 V and -40 C both of that
inverter's devices are close to threshold about mid-rail, so the loop has
almost no gain. A fix needs a low-Vt regenerative pair on qp and qn, switched
on after dl and kept apart from dp's load. The detector now has one, as the
notes below describe.

The wider detector first broke Magic's full DRC, because the vss strap right
of the detector then landed on the delay line's tap contacts. The strap was
moved 0.2 um closer to the detector for that trial only. The core now places
the strap from the detector's drawn width and opens the delay line's via1 row
under it before the delay line is drawn, so that a wider detector moves both.

**Latch enabled by dd alone.** The first regenerative latch on each side had
its pull-down gated by dd only. In a transient of the detector's schematic at
ss_cold, qn rose to only 0.7 V within the clear pulse and fell back, because
dd falls one inverter after qd rises, late in the pulse, and until then the
latch's pull-down fought the reset PMOS. An NMOS gated by clrb was added in
series, so that the pull-down is off from the start of the pulse.

**Keeper NMOS against the reset.** With the latch added, the old keeper
inverters on dp and dn still pulled qp and qn down through the pulse, since dp
and dn, with their 10 fF loads, fall only after qp and qn are well up. At
ss_cold qn stopped near 1.07 V and fell back after the pulse. The keeper NMOS
devices were removed. The keeper PMOS devices stay, to hold qp and qn high
between the pulse and dl while the latch is open.

**Slow complement node.** A complement inverter of 0.42/0.42 um (low Vt)
could not charge the latch's gates on qpb in time, so at dl qp was first
pulled low and then dragged back to mid-rail, and the settle time at a shift
of 1 ps from the capture threshold was about 1.1 ns. A regular-Vt PMOS in that
inverter gave a time constant of 112 to 123 ps at ss_cold in the same
schematic transients, against about 60 ps with the low-Vt PMOS. The inverter
is now low-Vt, with a PMOS of 1.5/0.35 um and an NMOS of 0.8/0.15 um.

**Clear pulse loaded by the latch enables.** The extracted core with the
latch enables on clrb and qd gave no capture at all at ss_cold. The clear
pulse fell more slowly, so qd reached only 0.76 V before the pulse ended,
dd stayed high and the keeper NMOS on qd pulled it back. The trim search
stopped with "the inputs do not straddle the trip point". The NAND's two
NMOS devices were widened from 1 to 1.5 um.

**Charge left on the enable nodes.** With the pull-down ordered qp, dd
enable, clrb enable, data NMOS, the node between qp and the dd enable held
the last decision's level (near 0 V after a capture, near vdd less a
threshold after a timeout) until dl and then shared it with qp. The
detector's setup search in the mtbf bench found a capture at a 0.6 ps shorter
margin than a timeout at ss_cold and stopped. Moving the data NMOS next to qp
was not enough. In schematic transients the capture threshold after a capture
still differed from that after a timeout by 1.5 ps at tt, and the model bench's
setup search stopped in the same way at tt on the extracted core. Three
causes were found and removed. The node below the data NMOS kept charge from
the clear pulse, so an NMOS gated by qd (xbn4, xen4) now empties it from the
pulse to dl. qp was still about 30 mV below vdd at dl after a capture, because
dp falls late in the pulse and couples qp down, so the keeper PMOS was
shortened from 1 to 0.35 um. qd was about 50 mV lower after a timeout than
after a capture at ss_cold, because md falls in the pulse and couples qd down
through the NOR's gates, so the qd keeper PMOS was shortened from 0.5 to
0.15 um. In schematic transients the remaining difference is 0.05 ps at tt
and 0.15 ps at ss_cold, and the model bench's setup searches pass at all
three corners on the extracted core.

**Bar across a contact.** One n-side pull-down device was listed with its
source and drain swapped, so its bar ran over the other contact and shorted
the two enable nodes. Magic's DRC passed. The extraction showed a transistor
with its drain and source on one net, and the benches failed because the
nets had lost their names. The device's ends were put in chain order.

**Latch time constant on the extracted core.** The first extracted version,
with 0.6 um devices in the clocked inverter and 1/0.6 um in the complement
inverter, settled with a time constant of about 101 ps at ss_cold, against
about 58 ps in the schematic transients. The extraction adds about 6 fF of
wiring to qp and 2.6 fF to qpb, of which 0.9 fF couples qp to qpb. The
clocked inverter was widened to 1 um, the complement inverter to 1.5/0.8 um,
and the reset PMOS devices to 2 um so that qp and qn still pass 90 % of vdd
within the pulse. Wider latches, up to 2/1.2 um, failed the clear at ss_cold
in schematic transients, with qn stalling near 1.4 V as the pulse ended.

**Latch closed late and dp driven weakly.** On the extracted core of commit
760a53f the mtbf bench fitted 65 ps at ss_cold, and dp settled 1.35 ns after
dl for a decision 1 ps inside the capture threshold, so the MTBF was
2.7e-5 years. At that threshold qd crossed mid-rail 105 ps after dl and dd
298 ps after it. The clocked inverter's pull-down, gated by dd, was off for
those 300 ps, while its pull-up alone dragged qp back towards the metastable
level. Once qp had resolved, dp's 1/0.5 um inverter took about 800 ps from 10
to 90 % of vdd into its 26 fF load. The latch itself was slowed by its
wiring. With qp held and then released, enables static, its time constant
was 38 ps in the schematic and 62 ps with the extracted wiring capacitance
added: 6.7 fF on qp and 2.8 fF on qpb, of which 0.9 fF lies between them.
The pull-down is now closed a gate delay after dl, dp's inverter is 3/1 um,
and the latch devices are wide enough to outweigh their wiring (xap 3/0.35,
xan 1.6, xbp1 3/0.35, xbp2 and xbn1 3 um).

**dp buffered from qpb.** Driving dp through two inverters from qpb, to take
the output stage off qp, fitted 61 ps against 52 ps with one inverter on qp
in schematic transients with the drawn wiring of 760a53f. The first
inverter's gate loads qpb, the lighter of the two latch nodes. The output
inverter stays on qp.

**Deadline load.** The first drawn version gave each side its own 3 um
pull-down enable on dl and widened xsd to 3 um. It fitted 45.7 ps and
2.0e5 years at ss_cold, but the trim bench found dl at code 8 2.4 ps earlier
than at code 7 (delay_monotonic 1). The delay line's fine steps grow with
dl's load, so eight of them outgrew a coarse stage. In sweeps of the
schematic core with drawn wiring the step from code 7 to 8 was +21 ps with
the old detector, +13 ps with the new dl wiring alone, and -7 ps with the new
gates as well. The two sides now share one foot, since only one side can
regenerate low. xft pulls the foot low two inverters after dl, xsd is back
at 1.5 um, and dl drives only one more minimum inverter than before. The
step is now +10.9 ps at ss_cold, +20.5 ps at tt and +19.4 ps at ff_hot.

**Reset finished late with a shared foot.** With the shared foot, the model
bench's setup search on the n side stopped at ss_cold with "a capture at a
shorter margin than a miss". After a capture, xrn had to charge qn and, through
xen1, the foot against xfe, so qn reached vdd only as the clear pulse ended.
clrb's rising edge then lifted qn less than after a timeout, and qn entered
the next decision 14 mV lower. In scratch transients of the schematic with
the drawn wiring, the capture threshold after a capture lay 1.6 ps below that
after a timeout. A 3 um reset PMOS alone left 0.9 ps and 1 um keepers alone
0.6 ps. With both the difference is 0.02 ps on the n side and 0.17 ps on the
p side at ss_cold and 0.16 ps at tt. Gating xfe by clrb instead of qd, so
that the foot floats in the pulse, left the foot at 0.39 V at the next
decision and qn 22 mV lower, and was not kept.

**A device left out of the columns.** LVS of the detector with the shared foot
found one NMOS missing. xel2n was in the device list but in no column, and
the generator drew only the columns. The plan now stops unless every listed
device is in exactly one column. In the same layout the dl pin had been put
over xrd and xsd, and its metal2 pad met xrd's drain stub, which shorted dl
to qd. The pin now sits over a column with no PMOS, whose NMOS has a rail and
a bar on its sides.
