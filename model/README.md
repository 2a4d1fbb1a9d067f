# AMBIT behavioural model

The model converts many inputs at once with the converter's own equations. Each
side's top plate tracks its input leg for 30 ns through the source resistance
and the switch's Ron(v) into the side's whole capacitance, and takes a pedestal
at the sampling edge. The held charge then moves each top plate by
C_g dV_g / C_side as the sequencer switches the DAC's six groups, with every
unit of both sides drawn on its own. Each of the seven comparisons adds the
comparator's input-referred noise to the residue and times out when

    T(v) = -tau ln|v - voff| + td -+ skew / 2  >  deadline[code] - setup[code]

(with the upper signs above voff)

with tau, td and skew taken at the comparison's common mode. The drawn
comparator decides faster above voff than below it, by skew at the same tau,
so td - skew / 2 holds above voff and td + skew / 2 below. The setup time is how far
ahead of the deadline the detector needs the decision, and it changes with the
fine trim bits because they shape dl's edge, and between the detector's two
halves, so each side has its own. A timeout ends the frame as the
sequencer does (that bit 0, every later bit 1, LSB 1), so the middle band has
the half-widths

    b = exp((td +- skew / 2 - deadline[code] + setup[code]) / tau)

(the upper sign below voff)

below and above voff.
and an ideal trim gives b = 4.6875 mV, half an LSB8.

Every conversion starts tracking from the top-plate voltage that the previous
conversion held. The bottom plates return to the tracking state as tracking
restarts, and the charge on the floating top plate brings it back to that
voltage. A DC input is taken as converted repeatedly, and a sine record as
periodic, which a coherent record is.

## Running

    python3 -m model PARAMS.json

The command draws the array from the file's seed, trims the deadline, finds the
transfer at the trimmed code by bisection and converts a coherent near-Nyquist
sine. It prints these lines, then a few notes that are not figures.

| Line | Meaning |
|---|---|
| `sndr_db` | SNDR of `record` conversions of a `sine_amplitude_v` peak sine at the largest odd, co-prime cycle count below half the record, with noise |
| `dnl_max_lsb` | Largest magnitude of the DNL of codes 1 to 253, end-point, noiseless |
| `inl_max_lsb` | Largest magnitude of the INL of the transitions into codes 1 to 254, end-point, noiseless |
| `code` | Trim code whose flag rate is closest to 50 % |
| `boundary_mv` | Half-width b at that code, at the common mode of the held top plates at zero input |
| `flag_rate` | Share of odd codes at that code, for `trim_inputs` seeded inputs spread uniformly over plus and minus vref |
| `noise_mv` | The comparator noise that the model was given, an estimate from `.noise` |

The DNL and INL are taken against the straight line through the first and last
transitions, and the LSB is their spacing divided by 253. A bad or missing file
or parameter ends the command with exit status 1.

An ideal 255-level transfer holds a sine of at most 127.5 LSB8 peak against
128 LSB8 for 256 levels, so its full-scale SNDR is 20 log10(255/256) = 0.034 dB
below 6.02 N + 1.76 dB. At 1.08 V peak the same formula gives 49.0 dB.

## Parameters

The file is one JSON object in SI units. Unknown names are an error.

| Name | Unit | Meaning |
|---|---|---|
| `unit_capacitance_f` | F | Mean capacitance of one DAC unit |
| `unit_area_um2` | um2 | Area of one unit |
| `mismatch_um` | um | Mismatch coefficient as a fraction (0.0047 for 0.47 % um); each unit's relative sigma is `mismatch_um / sqrt(unit_area_um2)` |
| `parasitic_f` | F | Top-plate parasitic Cp of each side, comparator input included |
| `vref_v` | V | Reference |
| `common_v` | V | Input common mode |
| `source_ohm` | ohm | Source resistance of each input leg |
| `ron_side_v`, `ron_ohm` | V, ohm | Switch Ron against the side's voltage |
| `pedestal_input_v` | V | Differential inputs of the pedestal tables |
| `pedestal_common_v`, `pedestal_diff_v` | V | Common-mode and differential pedestal at those inputs; the p side takes common + diff / 2 |
| `tracking_s` | s | Tracking time |
| `comparator_common_v`, `tau_s`, `td_s` | V, s, s | Decision-time fit at each comparator common mode |
| `skew_s` | s | td below voff less td above it, at each comparator common mode; empty for none |
| `offset_v` | V | Trip point voff, input-referred |
| `noise_rms_v` | V | Input-referred comparator noise, rms, an estimate |
| `deadline_s` | s | Deadline after the comparator clock, 32 values, one per trim code |
| `setup_s` | s | How far ahead of the deadline a decision above voff must come to be read as decided, one value for every code or 32 values |
| `setup_below_s` | s | The same for decisions below voff, 32 values; empty to take `setup_s` |
| `group_units` | count | Units in groups 1 to 6 of both sides, by default 32, 16, 8, 4, 2, 1 |
| `group_units_p`, `group_units_n` | count | Units per group of one side, in place of `group_units` |
| `sample_rate_hz` | Hz | Conversion rate, by default 10e6 |
| `tracking_steps` | count | Fixed RK4 steps over the tracking window, by default 200, raised when the RC needs it |
| `seed` | | Seed of the unit draws, the comparator noise and the trim inputs, by default 1 |
| `trim_inputs` | count | Inputs per trim code, by default 8192 |
| `record` | count | Conversions of the sine record, by default 4096 |
| `sine_amplitude_v`, `sine_phase_rad` | V, rad | Differential peak and phase of the sine, by default 1.08 and 0 |
| `source` | | Text naming the run that gave the parameters, printed with the figures |

Tables are interpolated linearly, and their end values hold beyond their ends.

## Python use

| Function | Returns |
|---|---|
| `converter.load_parameters(path)`, `Parameters.from_dict(values)`, `Parameters.to_dict()` | Parameters from a file or a dict, and back |
| `dac.draw_array(params)` | Group capacitances of both sides for the file's seed |
| `converter.convert(params, code, vdiff=... or sine=Sine(...), count=..., array=..., noise=True)` | Codes of DC inputs or of a sine record |
| `converter.held_dc`, `converter.held_sine`, `converter.decide` | The sampling and the conversion on their own |
| `trim.run_trim(params, array)` | Picked code, its half-width, its flag rate and the rate of every code |
| `metrics.transition_levels(code_of)`, `metrics.linearity(levels)`, `metrics.sndr_db(codes)` | Transitions, DNL and INL, SNDR |
| `timing.fit_decision_time`, `timing.fit_decision_time_sides`, `timing.decision_time`, `timing.side_td`, `timing.half_width`, `timing.read_decision_times` | The decision-time fits and their equations |
| `evaluate.evaluate(params)` | Trim, DNL and INL, and the coherent sine of one parameter set |

## Parameters from the transistors

The command bench `model` (`benches/model.py`) measures every parameter at the
corner before it runs the model. The DAC's group counts and unit size come from
the cdac netlist, and the mismatch coefficient from the kit's models. The
sampler bench gives the unit, Cp, Ron(v) and the pedestal tables. The drawn
core gives the trip point, the decision times at code 31 at 0.89, 0.90 and
0.91 V common mode (fitted with a skew), the steady deadline of every code
(the third cycle of each), and the noise estimate. The detector's setup time is
measured on the drawn core with the comparator's clock gates on a buffer of
their own, moved in each cycle, so the decision slides past the delay line's
own dl edge with the input at the target band edge. It is measured at code 16 and then at the
code that the model trims to and its neighbours, and each other code takes the
setup time of the nearest measured code. The setup time below the trip point is measured
at the model's code, and its difference from the setup time above is applied at
every code. The bench then runs the transistors'
trim from the model's code and compares the model's half-widths at the
transistors' code with theirs.

The noise estimate freezes the comparator at the start of integration (clock
high, latch nodes held at vdd) and takes the input pair's white noise density
from `.noise`, with KLU off, over a bandwidth of 1/(4 tau). ngspice has no
periodic noise analysis, so this is an estimate and every printout says so.

The model leaves out the 400 fF capacitor on each input leg, the DAC's settling
and its drivers' resistance, the reference's source impedance, the
comparator's kickback and clock jitter.
