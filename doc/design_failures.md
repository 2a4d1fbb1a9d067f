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

## Whole-converter benches

**DC inputs moved while a conversion was in flight.** The DC bench's input plan
assumed the first sampling edge at 95 ns, but with en rising at 40 ns the
sequencer samples at 85.7 ns, so each input moved 20 ns after sampling, in the
middle of the comparisons. A step there couples through the open switches into
the held top plates. The inputs now move 1 ns after each frame's last decision,
when tracking restarts, in adc_dc and adc_mode.
