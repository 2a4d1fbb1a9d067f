# AMBIT datasheet

AMBIT is an 8-bit differential successive-approximation ADC, delivered as a
hard macro for SKY130 microcontrollers. It converts at 10 MS/s from a 100 MHz
clock, on one supply of 1.6 to 1.95 V from -40 to 85 C, against a 1.2 V
reference. Its StrongARM comparator works to a trimmed deadline. A comparison
that misses the deadline is read as a third, middle level, which is worth the
eighth bit, so seven comparisons give eight bits. You supply the clock, the
reference and a five-bit trim code, and you read an 8-bit code once every ten
clocks, marked by eoc.

Every figure below names the run that made it and says whether it comes from
the schematic, the extracted layout of the core or the Python model. The core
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

The drawn core has a systematic input offset of about -3 to -4 mV in the
converter (extracted, from adc_dc's offset scan, `doc/design_failures.md`). The benches
measure it and remove it before they judge a code, so you should calibrate it
out in your firmware in the same way.

## Frame timing

A frame is ten clocks. Clock 1 starts at a rising edge, and the rising edge
that ends clock 10 starts the next frame.

| Event | Time in the frame |
|---|---|
| Tracking | From the falling edge of clock 10 of the previous frame to the falling edge of clock 3, 30 ns |
| Input sampled | Falling edge of clock 3 |
| Comparison k, for k = 1 to 7 | Starts at the rising edge of clock 3 + k and is read at the falling edge of the same clock |
| DAC groups switch | About 1.2 ns after each of those falling edges at ss_cold |
| code and eoc | Change at the rising edge that ends clock 10. eoc stays high for one clock, 75 ns after the input was sampled. |

Read the code while eoc is high, for example at the falling clock edge inside
eoc. The benches drive clk with 4.9 ns high and 100 ps edges. The high phase
sets the time that the detector's latch has to settle before the sampling
edge, so a duty cycle below 50 % shortens it one for one (see Decision latch
MTBF).

The input legs are driven through 1 kohm each in every bench. With that
source the tracking time constant is 4.15 ns at tt and 4.87 ns at ss_cold
(schematic sampler, CI run of commit 9dac7fe), so a stiffer source leaves you
more margin in the 30 ns of tracking.

### Enable and trim rules

- en passes a two-flop synchroniser. Clock 1 of the first frame starts at the
  third rising clock edge after en rises, and that first conversion is within
  1 code (row first_conversion).
- When en falls, the frame in flight finishes with its eoc, and no further eoc
  follows (row eoc_after_disable). The code register clears one clock after
  that last eoc, so read it while eoc is high.
- The sequencer has no reset pin. After power-up, hold en low for at least 13
  clocks so that every output is at a known level.
- The trim pins are registered at each frame boundary, so a whole frame uses
  one code. You can change them at any time. A step from 15 to 16 with the low
  bits falling first, during a conversion, leaves that conversion within 1
  code (row inflight_error, adc_mode).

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
| tt (1.8 V, 27 C) | 14 | 3.86, 4.54 mV | 14 | 48.2 % |
| ss_cold (1.6 V, -40 C) | 19 | 3.82, 4.79 mV | 19 | 50.0 % |
| ff_hot (1.95 V, 85 C) | 10 | 4.31, 5.00 mV | 10 | 51.6 % |

Both are from the clean-clone CI run of commit 9dac7fe (`make test`), the
transistor columns from the trim bench and the model columns from the model
bench.

At the eight vertices of process (ss, ff), supply (1.6, 1.95 V) and
temperature (-40, 85 C) the trim bench finds codes 9 to 20, with every
boundary between 3.71 and 6.15 mV (extracted, `make crossings`, commit
ebef080, `doc/runs.md`).

A code trimmed once at tt, 1.8 V and 27 C (code 14) keeps the boundary
between 2.88 and 6.34 mV over 1.6 to 1.95 V and -40 to 85 C (extracted, `make
drift`, commit ebef080). That is inside the 2.3 to 7.0 mV window, so you must
trim again after a change of supply or temperature only if you need the
stretch window of 3.5 to 5.9 mV, which the fixed code leaves hot at 1.6 V and
cold at 1.95 V.

## Reference input

Drive vref from a 1.2 V source with at most 0.5 ohm of source resistance and
2 nH of series inductance, which covers a bond wire. The macro carries its own
4 pF of decoupling, and the first comparison of each frame draws about 1 pC
from vref. With that source (`make vref`, schematic core, commit 89d216b) the
DC codes were the same as with an ideal source, and the SNDR was 50.3, 48.6 and
48.9 dB at tt, ss_cold and ff_hot. You need no further decoupling.

## Characteristics

Figures are from the clean-clone CI run of commit 9dac7fe (`signoff run
signoff/ambit.toml` by `make test`), unless the row names another run.
Extracted marks benches that hold the drawn core, schematic marks the sampler
and DAC bench, whose blocks are schematics, and model marks the Python model
with its parameters measured in the same run.

| Figure | Limit | tt | ss_cold | ff_hot | Kind and run |
|---|---|---|---|---|---|
| SNDR, 32 coherent conversions at 4.69 MHz, 1.08 V peak | at least 45 dB at tt | 48.4 dB | 46.6 dB | 48.9 dB | extracted; ss_cold and ff_hot from `make sine_corners`, commit 83a3d92 |
| SNDR, 4096 coherent conversions at 5.00 MHz, 1.08 V peak | at least 45 dB | 48.56 dB | 48.48 dB | 48.61 dB | model |
| Largest DNL, end-point | at most 0.5 LSB8 | 0.0614 | 0.0251 | 0.0825 | model |
| Largest INL, end-point | | 0.0496 | 0.0472 | 0.0941 | model |
| Power from vdd and vref, sequencer excluded | at most 300 uW at tt | 184 uW | 159 uW | 225 uW | extracted; ss_cold and ff_hot from `make sine_corners`, commit 83a3d92 |
| Trimmed boundary below and above the trip point | 2.3 to 7.0 mV | 3.86, 4.54 | 3.82, 4.79 | 4.31, 5.00 | extracted |
| Boundary at 0.89 and 0.91 V common mode | 2.3 to 7.0 mV | 4.49, 3.97 | 4.66, 4.13 | 4.89, 4.31 | extracted |
| Model's boundary against the transistors' at their code | at most 1 mV | 0.48 mV | 0.45 mV | 0.33 mV | model and extracted |
| Trim yield, 40 mismatch samples | at least 38 of 40 at ss_cold | | 40 of 40 | | extracted |
| Comparator offset sigma, 40 mismatch samples | at most 8 mV | 4.88 mV | 4.88 mV | 4.76 mV | extracted |
| Comparator noise, input-referred | | 0.26 mV | 0.17 mV | 0.34 mV | model's estimate from `.noise` on the extracted core |
| Comparator decision time constant | | 98 ps | 178 ps | 69 ps | extracted, model bench |
| Largest code error of 10 DC inputs and the first conversion | at most 1 code | 1 | 1 | 1 | extracted |
| Band centres that do not read exactly, of 10 | 0 | 2 | 1 | 3 | extracted, not met |
| Middle band half-width in the converter | 2.3 to 7.0 mV | 5.00 mV | 5.00 mV | 6.25 mV | extracted |
| Conversions with a late eoc or an invalid code bit | 0 | 0 | 0 | 0 | extracted |
| Decision hold after the sampling edge | at least 1.0 ns | 5.55 ns | 5.96 ns | 5.42 ns | extracted |
| Error after 20 us with en low | at most 1 code | 1 | 1 | 1 | extracted |
| Largest deadline step | at most 0.4 tau | 0.35 | 0.25 | 0.35 | extracted |
| Sampler Ron spread times the side's capacitance | at most 400 ps | 297 ps | 454 ps | 242 ps | schematic, not met at ss_cold |
| Tracking time constant | at most 4.5 ns | 4.15 ns | 4.87 ns | 3.38 ns | schematic, not met at ss_cold |
| DAC gain error at 90 % of full scale | at most 0.5 LSB8 | 0.02 | 0.32 | 0.43 | schematic |
| Largest gate-to-channel voltage in the sampler | at most 1.95 V | 1.89 V | 1.86 V | 2.02 V | schematic, not met at ff_hot |
| Core devices | at most 150 | 128 | | | extracted |
| Sequencer against its clock-level reference | 0 failures | 0 | | | seq_bench, RTL in Verilator |
| Sequencer outputs unknown after power-up with en low | 0 | 0 | | | seq_reset, RTL in Icarus |
| Sequencer setup slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | -0.95 ns | | | seq_flow, routed, not met at the slow corner |
| Sequencer hold slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.20 ns | | | seq_flow, routed |
| Sequencer routing and antenna violations | 0 | 0 | | | seq_flow, routed |
| Sequencer power at the typical Liberty corner | | 593 uW | | | seq_flow, with the activity of `flow/report.tcl` |

The model's spectrum at tt is `doc/model_spectrum.png` and the transistors'
is `doc/spectrum.png`. `doc/dnl_inl.png` shows the model's DNL and INL at each
corner, and `doc/decision_time.png` the comparator's decision time, its fit,
the deadline less the detector's setup time and the band that they leave.

## Decision latch MTBF

The detector holds dp, dn and md in a latch from dl until the next
comparison, and the sequencer reads them at the falling clock edge, at least
2.5 ns after dl by the architecture's timing budget and 3.29 ns at ss_cold in
the bench. A decision that reaches the detector just as dl rises leaves that
latch undecided. The mtbf bench slides the comparator's decision past dl and
fits the latch's settling (`doc/latch_settle.png`).

| Figure | ss_cold | tt |
|---|---|---|
| Latch time constant | 1.65 ns | 0.39 ns |
| dl to the sampling edge | 3.29 ns | 3.95 ns |
| Aperture T0 | 74 ps | 209 ps |
| Span of decision times still unsettled at the sampling edge | 10 ps | 0.008 ps |
| MTBF at 100 MHz and 7 comparisons a frame | 14 us | 18 ms |

Both are transient figures of the extracted core, from `make mtbf` on commit
d4a0fae at ss_cold and the same bench at tt on that commit (`doc/runs.md`).
The MTBF is exp(t / tau) / (T0 f_clk f_data), with the decisions' arrival
taken as spread evenly over the clock period.

These MTBF figures are far too short for a product. At ss_cold about one
comparison in a thousand leaves dp, dn or md between 10 and 90 % of vdd at the
sampling edge, some 70 000 times a second while the converter runs. The
sequencer's flip-flops may then read that decision differently from one
another, and the code can be wrong by more than one code. The latch's keepers
(0.42/1 um) regenerate slowly once dl has cut the capture stack, and about
mid-rail at 1.6 V and -40 C the latch's forward inverter has almost no gain.
Stronger or gated keepers did not help (`doc/design_failures.md`). This is an
open item of the design.

## Figures not met yet

These items are not met yet, and `signoff/pending` lists each of them.

- The sampler's Ron spread is 454 ps at ss_cold against 400 ps, and its
  tracking time constant 4.87 ns against 4.5 ns, because the NMOS switch fades
  near 1.0 to 1.2 V.
- The sampler's gate-to-channel voltage reaches 2.02 V at ff_hot against
  1.95 V, from glitches when precharge starts.
- The DAC unit is smaller than the top plate's parasitic by 7.4 fF at ff_hot
  and 1.8 fF at tt.
- With the extracted core, 2 of 10 band centres read one code off at tt, 1 at
  ss_cold and 3 at ff_hot. Every centre read exactly with the schematic core.
- At ff, 1.95 V, -40 C three coarse-tap changes step back by about 0.1 tau,
  and at the hot vertices at 1.6 V the largest deadline step is 0.59 to
  0.72 tau. No row covers the vertices, where every boundary stays within
  2.3 to 7.0 mV.
- The routed sequencer misses setup by 0.95 ns at the slow Liberty corner
  (ss, 1.6 V, -40 C, 5 % derate), and its DAC controls leave 1.8 to 2.1 ns
  after the falling edge against the 1.2 ns that the converter benches
  assume. With the controls at 2.1 ns, adc_dc at ss_cold saw one undecided
  sampling edge (`doc/runs.md`).
- The decision latch's MTBF is far too short (see above). The specification
  has no row for it.
- At 0.85 V of input common mode the boundary reaches 7.23 mV at ff_hot. The
  converter keeps the comparator within 0.89 to 0.91 V, where it holds.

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
| Detector | One decision latch per comparison, transparent during the deadline pulse, then skewed inverters, two resampling flip-flops and an XNOR per bit (Sections 3.3.3, 4.2.2, 4.2.3), which add two clocks to each conversion (Section 4.2.1). Its MTBF is argued from the resampling, not estimated (Section 3.3.4). | One detector for all seven comparisons. dp, dn and md clear in a pulse after clkc rises, capture through a stack that a deadline flag closes when dl rises, and hold through weak keepers. The sequencer reads them at the falling edge of the same clock and reads dp equal to dn as a timeout. | Ten clocks a frame at 100 MHz (three to track, seven to compare) leave no clock for resampling, and the core is held to 150 devices. The cost is the latch MTBF measured above, which is open. |
| Delay line | Coarse tapped stages with nine select bits and a fine shunt-capacitor stage with a four-bit capacitor bank (Section 2.10.6), chosen over a current-starved stage for its steeper edges and lower jitter (Section 2.10.5) | Three current-starved coarse stages, tapped at clkc and after each stage, with t4 t3 selecting the tap, then a current-starved fine stage whose current a binary resistor string sets from t2 to t0. Both biases hang from vdd through resistors. | The bias falls with the supply and the NMOS threshold as the comparator slows, so every vertex trims to a code within 9 to 20 of 0 to 31. A constant delay would leave a corner outside the code range. The jitter of the starved stages is not analysed, and the model leaves clock jitter out. |
| DAC | Split-capacitor charge-redistribution DAC with top-plate sampling, a 20.01 fF unit from its mismatch and kT/C analysis, and a bootstrapped sampling switch (Sections 2.6, 2.6.3, 4.6 to 4.8) | Binary arrays of 32, 16, 8, 4, 2 and 1 MIM units a side with conventional switching of complementary sides, top-plate sampling through switches whose gates are driven about 0.3 V past each rail, half-size dummies and a 400 fF capacitor on each input leg | The comparator's speed, and so the band, moves with its common mode, which conventional switching keeps within 9.4 mV. The unit (4.2 x 4.2 um, about 38 fF at tt) is sized to the top plate's parasitic of about 40 fF, most of it from the comparator's input pair and wiring, which it does not yet cover at tt and ff_hot. |
| Trim | Timeout rate set to 50 % under uniform input, with no calibration circuit (Section 3.3.5) | The same 50 % rule, applied by you at start-up (Trimming the deadline) | The macro has no calibration logic of its own. |

## Plots and their scripts

The table gives the script that writes each plot and the run that it read.

| Plot | Script | Run |
|---|---|---|
| `doc/dnl_inl.png`, `doc/decision_time.png`, `doc/trim_codes.png`, `doc/model_spectrum.png` | `benches/plot_model.py` (`make plots` after `make test`) | model bench, `signoff sim signoff/ambit.toml model --corner tt,ss_cold,ff_hot` on commit 4ca5669, whose figures equal the CI run |
| `doc/latch_settle.png` | `benches/plot_latch.py` (`make mtbf`) | mtbf bench at ss_cold, commit d4a0fae |
| `doc/spectrum.png` | `benches/plot_spectrum.py` (`make`) | adc_sine at tt |
| `doc/core_layout.png` | `layout/plot_core.py` | `build/layout/core.gds` |
