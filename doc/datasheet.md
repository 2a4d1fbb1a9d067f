# AMBIT datasheet

AMBIT is an 8-bit differential successive-approximation ADC, delivered as a
hard macro for SKY130 microcontrollers. It converts at 10 MS/s from a 100 MHz
clock, on one supply of 1.6 to 1.95 V from -40 to 85 C, against a 1.2 V
reference. Its StrongARM comparator works to a trimmed deadline. A comparison
that misses the deadline is read as a third, middle level, which is worth the
eighth bit, so seven comparisons give eight bits. You supply the clock, the
reference and a five-bit trim code, and you read an 8-bit code once every ten
clocks, marked by eoc.

Every figure below comes from the clean-clone CI run of commit 9444ae2 (`make
test`, which runs `signoff run signoff/ambit.toml`), and says whether it comes
from the schematic, the extracted layout of the core or the Python model. The core
(comparator, detector and delay line) is drawn and extracted, while the
sampler, the DAC and the kit cells are transistor schematics with estimated
wire loads.

## Block diagram

```
            trk                         sp[5:0]            sn[5:0]
             |                             |                  |
 vinp --[ sampler ]-- topp --+----[ cdac p ]          [ cdac n ]----+-- topn --[ sampler ]-- vinn
                             |                                       |
                             +--- inp [ comparator ] inn ------------+
                                        |  outp outn
  clk --[ dlclkp ]--[ clkbuf ]-- clkc --+---------------+
           ^ cmp_en                     |               |
           |                      [ delay line ]--dl--[ detector ]-- dp dn md
           |                        t[4:0] en                          |
  en, t[4:0] --------------> [ sequencer (SystemVerilog) ] <-----------+
                                  |        |
                             code[7:0]    eoc
```

The sampler tracks the input onto the top plates of two binary capacitor
arrays of 63 units a side. Each comparison starts when the gated clock clkc
rises. The delay line raises dl a trimmed time after clkc, and the detector
holds what the comparator decided before dl on dp and dn. If nothing was
decided, md is raised instead. The sequencer reads dp, dn and md at the falling
clock edge, switches the DAC groups and assembles the code. The drawn core is
shown in `doc/core_layout.png`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | Differential input, 0.9 V common mode, 2.4 V differential full scale |
| vref | in | 1.2 V reference, see Reference input |
| clk | in | 100 MHz clock |
| en | in | Enable, asynchronous, taking effect at a frame boundary. The sampling switches are open while en is low. |
| t4 ... t0 | in | Deadline trim code (t4 t3 select the coarse tap, t2 to t0 the fine current), registered at each frame boundary |
| code7 ... code0 | out | Output code, valid while eoc is high |
| eoc | out | End of conversion, high for one clock in every ten |
| vdd, vss | supply | 1.6 to 1.95 V |
| vdds | supply | Sequencer and its output buffers. It is a separate supply in simulation, so that the power figures exclude the sequencer. |

## Transfer function

With u = vdiff / 9.375 mV the code is

    code = clamp(floor(u + 127.5), 0, 254)

The even codes are the bands decided by the comparator, and the odd codes are
the middle bands about the comparator's 127 thresholds. Code 255 never
occurs. A comparison that times out ends the conversion: its bit is 0, every
later bit and the LSB are 1. Otherwise the LSB is 0.

The drawn core has a systematic input offset in the converter of -3.1 mV at
tt and ss_cold and -4.4 mV at ff_hot (extracted, adc_dc's offset scan). The
benches measure it and remove it before they judge a code, so you should
calibrate it out in your firmware in the same way.

## Frame timing

A frame is ten clocks. Clock 1 starts at a rising edge, and the rising edge
that ends clock 10 starts the next frame.

| Event | Time in the frame |
|---|---|
| Tracking | From the falling edge of clock 10 of the previous frame to the falling edge of clock 3, 30 ns |
| Input sampled | Falling edge of clock 3 |
| Comparison k, for k = 1 to 7 | Starts at the rising edge of clock 3 + k and is read at the falling edge of the same clock |
| DAC groups switch | 2.2 ns after each of those falling edges, as the timing budget (`benches/budget.inc`) sets and the routed sequencer meets at its slow Liberty corner |
| code and eoc | Change at the rising edge that ends clock 10. eoc stays high for one clock, 75 ns after the input was sampled. |

Read the code while eoc is high, for example at the falling clock edge inside
eoc. The benches drive clk with 4.9 ns high and 100 ps edges. The high phase
sets the time that the detector's latch has to settle before the sampling
edge, so a duty cycle below 50 % shortens it one for one (see Decision latch
MTBF).

The input legs are driven through 1 kohm each in every bench. With that
source the tracking time constant is 4.15 ns at tt and 4.87 ns at ss_cold
(schematic sampler), so a stiffer source leaves you more margin in the 30 ns
of tracking.

### Enable and trim rules

- en passes a two-flop synchroniser. Clock 1 of the first frame starts at the
  third rising clock edge after en rises, and that first conversion is within
  1 code (row first_conversion).
- When en falls, the frame in flight finishes with its eoc, and no further eoc
  follows (row eoc_after_disable). The code register clears one clock after
  that last eoc, so read it while eoc is high.
- The sequencer has no reset pin. After power-up, hold en low for at least 13
  clocks so that every output is at a known level.
- The trim pins are registered at the rising clk edge at which eoc rises, so
  the whole of the next frame uses one code. Change all five pins together and
  clear of that edge, for example from a register on clk's falling edge,
  because a change that straddles the edge loads a mixed code, and the frame
  that follows converts with it. The sequencer has no synchroniser on t4 to
  t0. A step from 15 to 16 with the low bits falling first, in the middle of a
  conversion, leaves that conversion within 1 code (row inflight_error,
  adc_mode).

## Trimming the deadline

The comparator's speed changes about threefold over process, supply and
temperature, so the deadline must be trimmed for the middle band to stay half
an LSB wide. The target is a half-width b of 4.6875 mV about the trip point,
inside a window of 2.3 to 7.0 mV. A higher code gives a longer deadline and a
narrower band.

To trim, convert inputs spread evenly over the full scale, for example a slow
triangle from -1.2 to +1.2 V, and count the share of odd codes at each trim
code. Pick the code whose share is closest to 50 %. The share falls
monotonically with the code (`doc/trim_codes.png`), so a binary search over
the 32 codes needs about five passes. The model's trim follows this procedure,
with 8192 seeded inputs a code.

| Corner | Code, transistors (extracted) | Boundary below and above the trip point, transistors (extracted) | Code, model | Share of odd codes at that code, model |
|---|---|---|---|---|
| tt (1.8 V, 27 C) | 19 | 4.75, 4.07 mV | 19 | 54.3 % |
| ss_cold (1.6 V, -40 C) | 22 | 5.02, 4.55 mV | 23 | 48.1 % |
| ff_hot (1.95 V, 85 C) | 15 | 5.31, 4.78 mV | 16 | 48.0 % |

The transistor columns come from the trim bench, which picks the code whose
band below and above the trip point is nearest 9.375 mV wide in all, and the
model columns from the model bench, which applies the 50 % rule, so the two
can differ by one code. Over the 40 mismatch samples at ss_cold the trim bench
picked codes 20 to 24, so apply the 50 % rule to each part rather than program
a code from the table.

The eight vertices of process (ss, ff), supply (1.6, 1.95 V) and temperature
(-40, 85 C) have not been run on the current core, so no code range is given
for them.

A code trimmed at 1.8 V and 27 C fails the 2.3 to 7.0 mV window once the
supply rises to 1.95 V and the die cools to -40 C, so trim again whenever the
supply or the temperature has moved.

## Reference input

Drive vref from a 1.2 V source with at most 0.5 ohm of source resistance and
2 nH of series inductance, which covers a bond wire. The macro carries its own
4 pF of decoupling. The CI benches, whose figures this datasheet gives, drive
vref from 1.2 V through 10 ohm with no inductance. `make vref` runs the
converter with the 0.5 ohm and 2 nH source, and it has not been run on the
current core.

## Characteristics

Extracted marks benches that hold the drawn core, schematic marks the sampler
and DAC bench, whose blocks are schematics, and model marks the Python model
with its parameters measured in the same run. CI runs the whole converter's sine at tt alone, so the SNDR and
power of the transistors are not given at ss_cold and ff_hot.

| Figure | Limit | tt | ss_cold | ff_hot | Kind |
|---|---|---|---|---|---|
| SNDR, 32 coherent conversions at 4.69 MHz, 1.08 V peak | at least 45 dB at tt | 48.8 dB | | | extracted |
| SNDR, 4096 coherent conversions at 5.00 MHz, 1.08 V peak | at least 45 dB | 48.53 dB | 48.40 dB | 48.62 dB | model |
| Largest DNL, end-point | at most 0.5 LSB8 | 0.125 | 0.088 | 0.063 | model |
| Largest INL, end-point | | 0.140 | 0.111 | 0.053 | model |
| Power from vdd and vref, sequencer excluded | at most 300 uW at tt | 218 uW | | | extracted |
| Trimmed boundary below and above the trip point | 2.3 to 7.0 mV | 4.75, 4.07 | 5.02, 4.55 | 5.31, 4.78 | extracted |
| Boundary at 0.89 and 0.91 V common mode | 2.3 to 7.0 mV | 4.65, 4.13 | 5.03, 4.45 | 5.34, 4.73 | extracted |
| Model's boundary against the transistors' at their code | at most 1 mV | 0.67 mV | 0.95 mV | 0.68 mV | model and extracted |
| Trim yield, 40 mismatch samples | at least 38 of 40 at ss_cold | | 40 of 40 | | extracted |
| Comparator offset sigma, 40 mismatch samples | at most 8 mV | 5.64 mV | 5.63 mV | 5.54 mV | extracted |
| Comparator noise, input-referred | | 0.27 mV | 0.17 mV | 0.35 mV | model's estimate from `.noise` on the extracted core |
| Comparator decision time constant | | 96 ps | 178 ps | 67 ps | extracted, model bench |
| Largest code error of 10 DC inputs and the first conversion | at most 1 code | 1 | 1 | 1 | extracted |
| Band centres that do not read exactly, of 10 | 0 | 2 | 1 | 3 | extracted, not met |
| Middle band half-width in the converter | 2.3 to 7.0 mV | 5.00 mV | 5.00 mV | 6.25 mV | extracted |
| Conversions with a late eoc or an invalid code bit | 0 | 0 | 0 | 0 | extracted |
| Decision hold after the sampling edge | at least 1.0 ns | 5.58 ns | 5.98 ns | 5.47 ns | extracted |
| Error after 20 us with en low | at most 1 code | 1 | 0 | 1 | extracted |
| Largest deadline step | at most 0.4 tau | 0.31 | 0.24 | 0.37 | extracted |
| Decision path MTBF at code 29, DC input on a band edge | at least 10 years | 1.7e27 years | 3.9e8 years | 1.1e33 years | extracted |
| Sampler Ron spread times the side's capacitance | at most 400 ps | 297 ps | 454 ps | 242 ps | schematic, not met at ss_cold |
| Tracking time constant | at most 4.5 ns | 4.15 ns | 4.87 ns | 3.38 ns | schematic, not met at ss_cold |
| DAC gain error at 90 % of full scale | at most 0.5 LSB8 | 0.02 | 0.32 | 0.43 | schematic |
| Largest gate-to-channel voltage in the sampler | at most 1.95 V | 1.89 V | 1.86 V | 2.02 V | schematic, not met at ff_hot |
| Core devices | at most 150 | 144 | | | extracted |
| Sequencer against its clock-level reference | 0 failures | 0 | | | seq_bench, RTL in Verilator |
| Sequencer outputs unknown after power-up with en low | 0 | 0 | | | seq_reset, RTL in Icarus |
| Sequencer setup slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.03 ns | | | seq_flow, routed |
| Sequencer hold slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.19 ns | | | seq_flow, routed |
| Sequencer routing and antenna violations | 0 | 0 | | | seq_flow, routed |
| Sequencer power at the typical Liberty corner | | 617 uW | | | seq_flow, with the activity of `flow/report.tcl` |

The model's spectrum at tt is `doc/model_spectrum.png` and the transistors'
is `doc/spectrum.png`. `doc/dnl_inl.png` shows the model's DNL and INL at each
corner, and `doc/decision_time.png` the comparator's decision time, its fit,
the deadline less the detector's setup time and the band that they leave.

## Decision latch MTBF

The detector holds dp, dn and md in a clocked latch from dl until the next
comparison, and the sequencer's flip-flops take them at the falling clock
edge. The timing budget (`benches/budget.inc`) gives the time at which those
flip-flops need the decision, 4.75 ns after the rising clk edge at the pin,
from the routed sequencer at its slow Liberty corner. A decision that reaches
the detector just as dl rises leaves the latch near its metastable point, and
it must resolve in the time from dl to that moment. The mtbf bench moves the
comparator's decision across dl at trim code 29, where dl comes latest, and
fits the latch's settling (`doc/latch_settle.png`).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dl at code 29 after the clk pin | 1.42 ns | 2.06 ns | 1.19 ns |
| Time left for the latch to resolve | 3.33 ns | 2.69 ns | 3.56 ns |
| Detector setup time | 187 ps | 269 ps | 156 ps |
| Latch time constant | 31.4 ps | 39.8 ps | 30.2 ps |
| MTBF, DC input held on a band edge | 1.7e27 years | 3.9e8 years | 1.1e33 years |
| MTBF, full-scale sine | 2.5e28 years | 8.7e9 years | 1.3e34 years |

These come from transients of the extracted core (mtbf bench). The MTBF is exp(t / tau) divided by the rate at which
decisions land within the latch's aperture of the capture threshold, where t
is the time left to resolve. For a DC input held on a band edge, one such
comparison in every conversion, the decisions spread across the deadline with
the comparator's noise, which is an estimate from `.noise`. A full-scale sine
crosses every band edge.

## Figures not met yet

These items are not met yet, and `signoff/pending` lists each of them.

- The sampler's Ron spread is 454 ps at ss_cold against 400 ps, and its
  tracking time constant 4.87 ns against 4.5 ns, because the NMOS switch fades
  near 1.0 to 1.2 V.
- The sampler's gate-to-channel voltage reaches 2.02 V at ff_hot against
  1.95 V, from glitches when precharge starts.
- The DAC unit is smaller than the top plate's parasitic by 7.4 fF at ff_hot
  and 1.8 fF at tt.
- 2 of 10 band centres read one code off at tt, 1 at ss_cold and 3 at ff_hot.
- The trim has not been run at the eight vertices of process, supply and
  temperature on the current core, and no row covers the vertices.
- At 0.85 V of input common mode the boundary reaches 7.61 mV at ss_cold and
  8.08 mV at ff_hot. The converter keeps the comparator within 0.89 to
  0.91 V, where it holds.

## Changes from the published design

AMBIT ports the time-constrained tri-level comparator of *Tri-Level
Comparators in High Speed SAR ADC* (O.-G. Berg, University of Oslo, 2022). The
table sets the thesis's choices against AMBIT's, with the reason for each
change.

| Part | Published design | AMBIT | Why |
|---|---|---|---|
| Process and supply | 60 nm devices (Section 4.3, Table 3), a 1.2 V supply in its Verilog-A stimuli (Appendix C), corners at 0.9 and 1.1 times the supply and 0 to 70 C (Section 5.1, Table 7) | SKY130 1.8 V devices, 1.6 to 1.95 V, -40 to 85 C | A microcontroller's supply and temperature range on an open 130 nm kit |
| Rate | 0.5 GHz clock, 45.45 MS/s with N + 3 clocks a conversion (Section 5.2, Table 10), 1 V full scale (Section 5.2.1) | 100 MHz clock, 10 MS/s with ten clocks a conversion, 2.4 V full scale | A microcontroller's rate. At 1.6 V and -40 C the comparator's tau is 178 ps, against 58 ps at the thesis's worst corner (Section 5.1.2, Table 8). |
| Comparator | StrongARM with skewed output inverters, its tau trimmed by a capacitor bank on the outputs (Sections 3.2, 4.3 to 4.5). The bank's parasitics left the comparator under-reset at the worst corner, with two decision-time slopes (Sections 6.5.1, 6.5.2). | StrongARM with a 12 um low-Vt input pair in common centroid, a low-Vt latch, a fixed 38 fF MIM load a side and skewed output inverters. Only the deadline is trimmed. | A fixed load keeps one fine trim step under 0.4 tau and avoids the bank's reset problem. The low-Vt pair cuts the sensitivity to common mode about fivefold, and the low-Vt latch keeps regenerating at 1.6 V and -40 C. |
| Detector | One decision latch per comparison, transparent during the deadline pulse, then skewed inverters, two resampling flip-flops and an XNOR per bit (Sections 3.3.3, 4.2.2, 4.2.3), which add two clocks to each conversion (Section 4.2.1). Its MTBF is argued from the resampling, not estimated (Section 3.3.4). | One detector for all seven comparisons. dp, dn and md clear in a pulse after clkc rises and capture through a stack that a deadline flag closes when dl rises. From dl to the next pulse each side regenerates against a complement of its own (qp against qpb, qn against qnb) through a clocked low-Vt inverter, so a timeout, with both sides still high, stays a middle level. The sequencer reads dp, dn and md at the falling edge of the same clock and reads dp equal to dn as a timeout. | Ten clocks a frame at 100 MHz (three to track, seven to compare) leave no clock for resampling, and the core is held to 150 devices. The regenerating latch must then resolve before the sequencer's flip-flops need the decision, and its MTBF is measured above. |
| Delay line | Coarse tapped stages with nine select bits and a fine shunt-capacitor stage with a four-bit capacitor bank (Section 2.10.6), chosen over a current-starved stage for its steeper edges and lower jitter (Section 2.10.5) | Three current-starved coarse stages, tapped at clkc and after each stage, with t4 t3 selecting the tap, then a current-starved fine stage whose current a binary resistor string sets from t2 to t0. Both biases hang from vdd through resistors. | The bias falls with the supply and the NMOS threshold as the comparator slows, so tt, ss_cold and ff_hot trim to codes 19, 22 and 15 of 0 to 31. A constant delay would leave a corner outside the code range. The jitter of the starved stages is not analysed, and the model leaves clock jitter out. |
| DAC | Split-capacitor charge-redistribution DAC with top-plate sampling, a 20.01 fF unit from its mismatch and kT/C analysis, and a bootstrapped sampling switch (Sections 2.6, 2.6.3, 4.6 to 4.8) | Binary arrays of 32, 16, 8, 4, 2 and 1 MIM units a side with conventional switching of complementary sides, top-plate sampling through switches whose gates are driven about 0.3 V past each rail, half-size dummies and a 400 fF capacitor on each input leg | The comparator's speed, and so the band, moves with its common mode, which conventional switching keeps within 9.4 mV. The unit (4.2 x 4.2 um, about 38 fF at tt) is sized to the top plate's parasitic of about 40 fF, most of it from the comparator's input pair and wiring, which it does not yet cover at tt and ff_hot. |
| Trim | Timeout rate set to 50 % under uniform input, with no calibration circuit (Section 3.3.5) | The same 50 % rule, applied by you at start-up (Trimming the deadline) | The macro has no calibration logic of its own. |

## Plots and their scripts

The table gives the script that writes each plot and the bench of the CI run of
commit 9444ae2 that it read.

| Plot | Script | Run |
|---|---|---|
| `doc/dnl_inl.png`, `doc/decision_time.png`, `doc/trim_codes.png`, `doc/model_spectrum.png` | `benches/plot_model.py` (`make plots` after `make test`) | model bench |
| `doc/latch_settle.png` | `benches/plot_latch.py` (`make mtbf`) | mtbf bench at ss_cold |
| `doc/spectrum.png` | `benches/plot_spectrum.py` (`make`) | adc_sine at tt |
| `doc/core_layout.png` | `layout/plot_core.py` | `build/layout/core.gds` of `make layout` |
