# AMBIT

AMBIT is an 8-bit differential SAR ADC hard macro for SKY130 microcontrollers.
It converts at 10 MS/s from a 100 MHz clock, on one 1.6 to 1.95 V supply from
-40 to 85 C, against a 1.2 V reference. Its StrongARM comparator works to a
trimmed deadline. A comparison that misses the deadline is read as a third,
middle level, and that level is worth the eighth bit, so seven comparisons give
eight bits.

The design ports the time-constrained tri-level comparator of *Tri-Level
Comparators in High Speed SAR ADC* (O.-G. Berg, University of Oslo, 2022) to
1.8 V devices and a microcontroller's supply and temperature range.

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

The comparator, detector and delay line form the core, which is drawn in Magic
from the kit's device generators (`layout/core.tcl`) and extracted, and every
bench that holds the core simulates that extraction. The sequencer runs in
ngspice through d_cosim and Verilator.

![The drawn core](doc/core_layout.png)

The picture is `doc/core_layout.png`, written by `layout/plot_core.py` from
`build/layout/core.gds`. The comparator is at the bottom left, with its input
pair in two rows of a common centroid and its latch mirrored about the middle.
The detector is at the right, and the delay line with its bias resistors runs
across the top.

## Results

The figures below come from `signoff run signoff/ambit.toml`, run by `make
test` in a clean clone of commit 9444ae2 (CI, `build/signoff/ambit/spec/values.csv`).
The core (comparator, detector and delay line) is the extracted layout, and the
sampler, the DAC and the kit cells are transistor schematics with estimated
wire loads. Model rows come from the Python model, whose parameters the model
bench measures in the same run. The sequencer's rows are its RTL in Verilator
and Icarus and its routed layout from the kit's stock OpenROAD flow. The
datasheet (`doc/datasheet.md`) gives the same figures for an integrator.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| SNDR, 32 coherent conversions at 4.69 MHz, 1.08 V peak | at least 45 dB at tt | 48.8 dB | | | met |
| Power from supply and reference, sequencer excluded | at most 300 uW at tt | 218 uW | | | met |
| Trimmed boundary, below and above the trip point | 2.3 to 7.0 mV | 4.75, 4.07 | 5.02, 4.55 | 5.31, 4.78 | met, stretch met |
| Trim code needed | 2 to 29 | 19 | 22 | 15 | met |
| Trim yield, 40 mismatch samples | at least 38 of 40 at ss_cold | | 40 of 40 | | met |
| Comparator offset sigma, 40 mismatch samples | at most 8 mV | 5.64 mV | 5.63 mV | 5.54 mV | met |
| Largest code error of 10 DC inputs and the first conversion | at most 1 code | 1 | 1 | 1 | met |
| Conversions with a late eoc or an invalid code bit | 0 | 0 | 0 | 0 | met |
| Band centres that do not read exactly, of 10 | 0 | 2 | 1 | 3 | open |
| Middle band half-width in the converter | 2.3 to 7.0 mV | 5.00 mV | 5.00 mV | 6.25 mV | met |
| Decision hold after the sampling edge | at least 1.0 ns | 5.58 ns | 5.98 ns | 5.47 ns | met |
| Error of the conversions after 20 us with en low | at most 1 code | 1 | 0 | 1 | met |
| Boundary at 0.89 and 0.91 V common mode | 2.3 to 7.0 mV | 4.65, 4.13 | 5.03, 4.45 | 5.34, 4.73 | met |
| Largest deadline step | at most 0.4 tau | 0.31 | 0.24 | 0.37 | met |
| Decision path MTBF at code 29, DC input on a band edge | at least 10 years | 1.7e27 years | 3.9e8 years | 1.1e33 years | met |
| Sampler Ron spread times the side's capacitance | at most 400 ps | 297 ps | 454 ps | 242 ps | open |
| Tracking time constant | at most 4.5 ns | 4.15 ns | 4.87 ns | 3.38 ns | open |
| Unit less the top plate's parasitic | at least 0 fF | -1.8 fF | 3.5 fF | -7.4 fF | open |
| DAC gain error at 90 % of full scale | at most 0.5 LSB8 | 0.02 | 0.32 | 0.43 | met |
| Largest gate-to-channel voltage in the sampler | at most 1.95 V | 1.89 V | 1.86 V | 2.02 V | open |
| Core devices, extracted | at most 150 | 144 | | | met |
| SNDR, 4096 coherent conversions at 5.00 MHz, 1.08 V peak (model) | at least 45 dB, stretch 47 dB | 48.53 dB | 48.40 dB | 48.62 dB | met, stretch met |
| Model's boundary against the transistors' at their trimmed code | at most 1 mV | 0.67 mV | 0.95 mV | 0.68 mV | met |
| Largest DNL of the model's transfer, end-point | at most 0.5 LSB8 | 0.12 | 0.09 | 0.06 | met |
| Sequencer against its clock-level reference (seq_bench) | 0 failures | 0 | | | met |
| Sequencer outputs unknown after power-up with en low (seq_reset) | 0 | 0 | | | met |
| Sequencer setup slack after routing, slow and fast Liberty corners, 5 % derate (seq_flow) | at least 0 ns | 0.03 ns | | | met |
| Sequencer hold slack after routing, as above | at least 0 ns | 0.19 ns | | | met |
| Sequencer routing and antenna violations | 0 | 0 | | | met |
| Sequencer power at the typical Liberty corner | printed | 617 uW | | | measured |

The row and figure names are those of `signoff/ambit.limits.toml` and
`signoff/ambit.toml`. The spectrum of that tt run is in `doc/spectrum.png`.
`signoff run signoff/core.toml` judges the drawn core alone: zero DRC errors in
KLayout's and Magic's rules, an LVS match, and its device count.

A code trimmed at 1.8 V and 27 C fails the 2.3 to 7.0 mV window once the
supply rises to 1.95 V and the die cools to -40 C, so trim again whenever the
supply or the temperature has moved. The eight vertices of process, supply and
temperature have not been run on the current core (`make crossings`).

Only `SIGNOFF PASS` from `signoff run` means the design is signed off. Until
then every row, part and fault that is not met or not built is listed in
`signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | Differential input, 0.9 V common mode, 2.4 V full scale differential |
| vref | in | 1.2 V reference. Drive it with at most 0.5 ohm of source resistance and 2 nH of series inductance (a bond wire); the macro carries its own 4 pF of decoupling. |
| clk | in | 100 MHz clock |
| en | in | Enable, asynchronous; takes effect at a frame boundary. While en is low the sampling switches are open. The sequencer has no reset pin: hold en low for at least 13 clocks after power-up to bring every output to a known level. |
| t4 ... t0 | in | Deadline trim code (t4 t3 coarse tap, t2 to t0 fine current), registered at the rising clk edge at which eoc rises. Change all five pins together and clear of that edge, because a change that straddles it loads a mixed code for the next frame. |
| code7 ... code0 | out | Output code, valid while eoc is high |
| eoc | out | End of conversion, one clock in every ten |
| vdd, vss | supply | 1.6 to 1.95 V |
| vdds | supply | Sequencer and its output buffers (a separate supply in simulation, so that the power row excludes it) |

A conversion takes ten clocks. The first three track, and the input is sampled
at the falling edge of clock 3. Comparison k (1 to 7) starts at the rising edge
of clock 3 + k and its decision is taken at the following falling edge. A
comparison that times out ends the conversion: its bit is 0, every later bit and
the LSB are 1. Otherwise the LSB is 0. With u = vdiff / 9.375 mV the transfer is

    code = clamp(floor(u + 127.5), 0, 254)

so odd codes are the middle bands about the comparator's 127 thresholds and
code 255 never occurs. You must read the code while eoc is high, because it
clears one clock after the last eoc once en is low.

## Building and testing

You need these tools on the path. They are installed on the project's machines,
and `.ci/run` checks for them.

| Tool | Used for |
|---|---|
| Magic 8.3 | drawing the core |
| KLayout, Netgen | the DRC and LVS that signoff runs on the drawn core |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Verilator 5 | building the sequencer for d_cosim and its testbench |
| Icarus Verilog 13 | the sequencer's reset test |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and Yosys | the sequencer's flow (seq_flow) |
| signoff | the project's sign-off; only its last line `SIGNOFF PASS` is a sign-off |
| Python 3.11 with numpy, scipy, pytest, matplotlib | measurement scripts and tests (`requirements.txt`) |
| SKY130A PDK under `$PDK_ROOT` | device models and standard cells |

Two commands cover normal use:

- `make` builds the sequencer, runs the whole converter on transistors at tt
  with a near-Nyquist sine, and prints its SNDR and power. It writes the
  spectrum to `doc/spectrum.png`.
- `make test` runs the Python tests, then `signoff run` on every configuration
  in `signoff/`, then prints `signoff/pending`.

`signoff sim signoff/ambit.toml BENCH --corner tt` runs one bench at one corner.
`make layout` draws the core in Magic and writes `build/layout/core.gds`, which
`make test` builds before `signoff run`. Longer runs, recorded in
`doc/runs.md`, are make targets:

| Target | Runs |
|---|---|
| `make vref` | adc_dc and adc_sine at every corner with vref behind 0.5 ohm and 2 nH |
| `make sine_corners` | adc_sine at ss_cold and ff_hot |
| `make crossings` | the trim bench at the eight vertices of process, supply and temperature |
| `make drift` | the boundary at the code trimmed at tt, 1.8 V and 27 C, with supply and temperature moved |
| `make halfstep` | trim, adc_dc and the model bench at the default and at half the time step |
| `make flow` | the seq_flow bench outside signoff, into `build/flow` |
| `make mtbf` | the mtbf bench at every corner, and `doc/latch_settle.png` from its ss_cold run |
| `make plots` | the datasheet's model plots in `doc/` from the model runs of `make test` |

## Benches

| Bench | Kind | Prints |
|---|---|---|
| trim | command on the core | trim code, boundary below and above the trip point, whether both are in the 2.3 to 7.0 mV window, deadline step over tau, non-monotonic steps, boundary at 0.85 and 0.95 V common mode |
| offset | command on the core | comparator trip point with the deadline at its longest |
| core_count | command on the core | device count of the core |
| sampler | deck on the sampler and both DAC halves | Ron spread, pedestal, tracking time constant, top-plate parasitic, DAC settling against its allotment in the timing budget, and gain error |
| adc_dc | deck and post on the whole converter | code error of 10 DC inputs and the first conversion after enable, band-centre errors, eoc errors, comparisons whose decision is between levels when the flip-flops take it, the latest settling of dp, dn and md against the timing budget, the middle band's half-width, the decision hold after the sampling edge |
| adc_idle | deck and post on the whole converter | error of the conversions that follow 20 us with en low, after the offset is removed |
| adc_sine | deck and post on the whole converter | SNDR of 32 coherent near-Nyquist conversions, power |
| adc_mode | deck and post on the whole converter | error of the conversions in flight while the trim changes and en falls, eoc after disable |
| model | command on the core, the sampler and the DAC, then the Python model | the model's SNDR, DNL, INL, trim code and boundary, the transistors' trim code and boundary from the model's code, their difference, the detector's setup time and the noise estimate |
| latch | command on the core | cycles at the trip point whose md falls or whose dp or dn rises, cycles about the band edges whose wrong side rises above a tenth of vdd, and the margin by which qp and qn return to vdd inside the clear pulse |
| mtbf | command on the core | at trim code 29: the hold latch's time constant and aperture, dl after the clk pin, the time it leaves the latch to resolve before the sequencer's flip-flops need the decision, the comparator's time constant and noise estimate, and the MTBF for a DC input held on a band edge and for a full-scale sine |
| seq_bench | command on the sequencer RTL in Verilator | output samples, after every clock edge, that differ from the clock-level model in `measure/seqref.py`, and directed frames with every combination of dp, dn and md at each comparison whose code or DAC controls are not those of a clean outcome |
| seq_samplers | command on the sequencer's netlist from Yosys | the most flip-flops that sample one of dp, dn and md at one clock edge, over random frames |
| seq_reset | command on the sequencer RTL in Icarus | output pins still unknown after power-up with en held low as the pin table asks |

## Model

`model/` holds a Python model of the whole converter that reads like its
equations: the sampler's tracking through Ron(v) with its pedestal, the DAC's
charge steps with every unit drawn from the kit's MIM mismatch, and seven
tri-level decisions against T(v) = -tau ln|v - voff| + td and the deadline
less the detector's setup time. The bench `model` measures each of these at the
corner on the extracted core and the schematic sampler and DAC, runs the trim
procedure (the code whose flag rate under uniform input is closest to 50 %),
and reports DNL, INL and the SNDR of 4096 coherent conversions near Nyquist.
It then runs the transistors' trim from the model's code and compares the two
boundaries at the transistors' code. The comparator noise is an estimate from
`.noise`. `model/README.md` gives the equations and the parameters.

Five planted faults are patches in `tests/faults/`, each applied by `signoff
run` to a copy: a fine trim bit swap in the delay line's schematic and layout
(caught by delay_monotonic), crossed comparator outputs in the layout (caught
by LVS in `signoff/core.toml`), a DAC unit missing from the 32-unit group
(caught by model_dnl), the literal timeout rule in the sequencer (caught by
logic_bench), and a second flip-flop sampling dp in the sequencer (caught by
decision_samplers).

## Timing budget

`benches/budget.inc` holds the decision path's timing in one place. The flow's
constraints, the converter benches' bridges, the mtbf bench, adc_dc's post and
the sampler bench all read it, so none can drift from the others. Its anchors
are measured: dl at code 29 at ss_cold (the mtbf bench holds the circuit to it
at every corner, row deadline_budget), and the time at which the routed
sequencer's flip-flops need a decision, from seq_flow's slow corner. The
difference is the time that the detector's hold latch has to resolve, which
the MTBF uses. The DAC controls move by budget_control after the falling clock
edge, and the DAC's settling at ss_cold, which the sampler bench holds to its
allotment, must end before the next clkc rise.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | SPICE subcircuits, one block a file |
| `rtl/` | Sequencer and its d_cosim build |
| `flow/` | The sequencer's OpenROAD flow settings, constraints and timing report |
| `layout/` | Magic scripts that draw the core, and the script of its picture |
| `benches/` | ngspice decks, bench commands and posts |
| `measure/` | Measurement code (transfer, spectrum, boundary search, waveform reading) |
| `model/` | The Python model of the converter (`model/README.md`) |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review, design failures, recorded runs |
