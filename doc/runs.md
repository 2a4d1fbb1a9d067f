# Recorded runs

Runs that are too long for CI or that check a bench itself are recorded here,
failures too. Each section says whether its figures come from the schematic, the
extracted core or the model.

## Half time step

A bench that times decisions must give the same figure when its largest time
step is halved. `make halfstep` repeats these runs. The figures below are from
the schematic core, before it was drawn.

| Bench | Corner | Step | Result | Half step | Result |
|---|---|---|---|---|---|
| adc_dc | tt | 50 ps | all 20 judged codes, code_error 1, band_errors 0, undecided_edges 0 | 25 ps | the same 20 codes, figures equal |
| trim | tt | 200 ps, ngspice's own step below it | code 8, boundary 3.993 and 4.164 mV (resolution 0.090 mV) | 100 ps | code 8, boundary 3.999 and 4.113 mV (resolution 0.090 mV) |
| trim | tt | 200 ps | as above | 5 ps | code 8, boundary 4.057 and 4.172 mV (resolution 0.092 mV) |
| sampler | tt, ss_cold | deck's step | every figure | half | no figure moved by more than 0.5 % |

The adc_dc and 100 ps trim pairs ran as `make halfstep`, that is `signoff sim
signoff/ambit.toml BENCH --corner tt` with and without `--at tran_step=...`. The
5 ps trim run used the trim command's `--step-ps 5`. The boundary moved by at
most 0.06 mV, within the search's resolution.

## Core alone at the three corners

The trim command on the extracted core (`signoff sim signoff/ambit.toml trim
--samples 0 --corner C`, commit ebef080), beside the schematic core of the same
delay line before its fine string was refitted (commit 3b62c79):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trim code, extracted (schematic) | 14 (14) | 19 (21) | 10 (9) |
| Boundary below and above, extracted (mV) | 3.86, 4.54 | 3.82, 4.79 | 4.31, 5.00 |
| Comparator tau, extracted (schematic) (ps) | 93 (77) | 167 (153) | 65 (52) |
| Largest deadline step, extracted (tau) | 0.35 | 0.25 | 0.35 |
| Non-monotonic steps, extracted | 0 | 0 | 0 |
| Trip point, extracted (mV) | -3.16 | -2.33 | -3.82 |
| Boundary at 0.85 and 0.95 V common mode, extracted (mV) | 6.78, 3.28 | 6.73, 3.82 | 7.23, 3.53 |
| Boundary at 0.89 and 0.91 V common mode, extracted (mV) | 4.49, 3.97 | 4.66, 4.13 | 4.89, 4.31 |
| Deadline after clkc, first and steady, extracted (ps) | 760, 762 | 1228, 1230 | 560, 561 |
| Search time on one core, extracted (s) | 76 | 79 | 76 |

The first comparison after tracking now has the steady deadline within 3 ps.
The trim at half the time step (schematic, tt, `--at tran_step=100e-12`) gave
the same code 14 and a boundary of 4.61 mV against 4.77 mV, within its
resolution of 0.27 mV.

## Crossings

`make crossings`: the trim bench on the extracted core at the eight vertices
(commit ebef080). Every code lies within 5 to 26 and every boundary inside
2.3 to 7.0 mV.

| Process | Supply (V) | Temperature (C) | Code | Boundary below and above (mV) | Largest step (tau) | Non-monotonic steps |
|---|---|---|---|---|---|---|
| ss | 1.6 | -40 | 19 | 3.82, 4.79 | 0.25 | 0 |
| ss | 1.6 | 85 | 16 | 4.00, 4.67 | 0.59 | 0 |
| ss | 1.95 | -40 | 20 | 4.55, 5.02 | 0.25 | 0 |
| ss | 1.95 | 85 | 18 | 4.64, 5.39 | 0.43 | 0 |
| ff | 1.6 | -40 | 10 | 4.35, 6.08 | 0.37 | 0 |
| ff | 1.6 | 85 | 9 | 3.71, 4.69 | 0.72 | 0 |
| ff | 1.95 | -40 | 11 | 4.83, 6.15 | 0.40 | 3 |
| ff | 1.95 | 85 | 10 | 4.31, 5.00 | 0.35 | 0 |

At ff, 1.95 V, -40 C three coarse-tap changes step back, and at the hot
vertices at 1.6 V the largest step exceeds 0.4 tau. The coarse stages' fall is
partly set by their input edge, which slows when hot, while the fine step is
not. The boundary stays inside its window at every vertex, and no row covers
the vertices.

## Drift at a fixed code

`make drift`: the trim bench on the extracted core finds code 14 at tt, 1.8 V
and 27 C, then holds it while the supply and temperature move (tt process,
commit ebef080). Boundary below and above the trip point, in mV:

| Supply | -40 C | 27 C | 85 C |
|---|---|---|---|
| 1.6 V | 3.61, 4.80 | 3.14, 4.04 | 2.88, 3.52 |
| 1.8 V | 4.34, 5.36 | 3.86, 4.54 | 3.28, 4.06 |
| 1.95 V | 5.40, 6.34 | 4.56, 5.38 | 4.04, 4.63 |

A code trimmed once at 1.8 V and 27 C keeps the boundary inside 2.3 to 7.0 mV
over the whole supply and temperature range, but leaves the stretch window of
3.5 to 5.9 mV hot at 1.6 V and cold at 1.95 V.

## Waveforms looked at

One waveform of each bench was plotted from its run folder and checked against
its figures:

| Bench | What the waveform shows |
|---|---|
| trim (tt, code 8) | clkc, then dl about 0.7 ns later; an input 4.1 mV from the trip point decides at the deadline, and the decision latch settles dn by 1.5 ns after clkc, well before the 5 ns sampling edge |
| sampler (tt, +1.08 V) | gates boosted to 2.07 and -0.37 V while tracking; the held difference 1.6 mV above 1.08 V (pedestal_mv 1.57); the 242 step leaves 11 mV of residue |
| adc_dc (tt) | trk falling at 85.7 ns and every 100 ns after; dp or dn settled at every sampling edge of a frame (undecided_edges 0) |
| adc_mode (tt) | eoc at the three frames converted, none after en falls; the code bits settled within eoc |
| adc_sine (tt) | 32 codes whose spectrum is `doc/spectrum.png` |
| adc_idle (ff_hot, extracted core, CI run of commit c387a18) | the gates sit at 1.95 V (gp) and 0 V (gn) through the idle time; in the first frame after it gp is kicked to -0.3 V and droops to -0.03 V by the sampling edge, while in later frames it holds near -0.3 V; the first conversion, 1.08 V at 0.95 V common mode, reads 244 against 242, one code after the offset is removed |
| adc_idle (tt, schematic core, commit 89d216b) | trk low and the sampler gates driven at 1.80 V (gp) and 0 V (gn) through the 20 us with en low; 30 ns after en rises trk is high and the gates are boosted to -0.02 V and 2.23 V; the first conversion, 1.08 V at 0.95 V common mode, reads 242 |
| core deck (tt, scratch run of the detector with the clear pulse) | dp, dn and md hold their levels from the decision through the falling clk edge until the pulse after the next clkc rise, 5.3 ns after that edge; md stays low through the pulse after a decided comparison |

The detector used to clear dp and dn when clkc fell, 0.40 to 1.05 ns after the
sequencer's sampling edge. It now clears them in a pulse after clkc rises, and
adc_dc's decision_hold row holds the time from the sampling edge to the first
move of dp, dn or md to at least 1.0 ns.

## Reference behind a bond wire

`make vref` runs adc_dc and adc_sine at every corner with vref fed from
1.2 V through 0.5 ohm and 2 nH in place of 10 ohm (schematic, commit 89d216b).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR of the sine (dB) | 50.25 | 48.59 | 48.85 |
| Power (uW) | 151.6 | 130.9 | 183.5 |
| Largest DC code error (codes) | 1 | 1 | 1 |
| Band centres that do not read exactly | 0 | 0 | 0 |
| Middle band half-width (mV) | 5.00 | 4.38 | 4.38 |
| Decision hold after the sampling edge (ns) | 5.42 | 5.72 | 5.32 |
| eoc errors | 0 | 0 | 0 |

adc_dc gives exactly the figures of the same circuit with 10 ohm. adc_sine was
not run with 10 ohm on this circuit; it held 45 dB with margin at every corner.
The pin therefore needs nothing beyond the 4 pF that the macro carries, and
the README's pin table states the source it was run with.

## Sine at the slow and fast corners

`make sine_corners` ran adc_sine, the whole converter with the extracted core
and the sequencer, at ss_cold and ff_hot on commit 83a3d92, each at the code of
`benches/trim_pins.inc` for its supply.

| Figure | ss_cold | ff_hot |
|---|---|---|
| SNDR of 32 coherent conversions at 4.69 MHz, 1.08 V peak (dB) | 46.57 | 48.88 |
| Power from supply and reference, sequencer excluded (uW) | 158.9 | 225.3 |
| eoc errors | 0 | 0 |

Both hold the 45 dB of main_typical, which CI judges at tt alone. The model's
SNDR over 4096 conversions is judged at every corner by the row sndr.

## Model bench

The model bench's own figures at tt with the default and half the largest time
step (`signoff sim signoff/ambit.toml model --corner tt` with and without `--at
tran_step=100e-12`, commit fe55342, before the lower side got its own setup time):

| Figure | 200 ps | 100 ps |
|---|---|---|
| sndr_db (model) | 48.60 | 48.59 |
| code (model) and transistors' code | 14, 14 | 14, 14 |
| Transistors' boundary below and above (mV) | 4.556, 3.886 | 4.532, 3.865 |
| boundary_error_mv | 0.620 | 0.616 |
| Detector setup time at code 14 (ps) | 57.21 | 56.59 |
| tau (ps) | 97.77 | 97.78 |

`make halfstep` repeats this pair.

## Sequencer flow

`signoff sim signoff/ambit.toml seq_flow` (the same bench as `make flow`) ran
the sequencer alone through the kit's stock OpenROAD flow on commit 764cd74,
on two cores. The figures are the flow's report on its own routed layout,
extracted by OpenRCX, with the 5 % derate and one Liberty corner loaded at a
time. The setup slack was -0.94 ns at the slow corner (ss, 1.6 V, -40 C),
0.08 ns at the fast corner (ff, 1.95 V, -40 C) and -0.15 ns at the typical
corner. The hold slack was 0.67 ns at the slow and 0.19 ns at the fast
corner. The router left no DRC or antenna violation, and the power at the
typical corner was 598 uW with the switching activity stated in
`flow/report.tcl`. At the slow corner dp, dn and md miss the setup of the
falling-edge registers by up to 0.94 ns, and the DAC controls leave 1.8 to
2.1 ns after the falling edge against 1.2 ns, which `signoff/pending`
records. The repair that chased these paths grew the cells from 2007 to
2967 um2, 87 % of the core. The flow took 142 s and its three timing reports
5 s more (114 s on an earlier run with the same flow settings).

## DAC controls as late as the routed sequencer

The routed sequencer's DAC controls leave 1.8 to 2.1 ns after the falling edge
at the slow Liberty corner (seq_flow). adc_dc ran at ss_cold on the extracted
core with the bridges' delay raised from 0.9 to 1.8 ns, so that the controls
move 2.1 ns after the edge (`signoff sim signoff/ambit.toml adc_dc --corner
ss_cold` on a copy of commit 6c47ad3 with that one change to
`benches/seq_params.inc`).

| Figure | Controls at 1.2 ns (CI, commit b15a454) | Controls at 2.1 ns |
|---|---|---|
| Largest DC code error (codes) | 1 | 1 |
| Band centres that do not read exactly | 1 | 0 |
| eoc errors | 0 | 0 |
| Sampling edges with dp, dn or md between logic levels | 0 | 1 |
| Decision hold after the sampling edge (ns) | 5.96 | 2.17 |

The converter still converts, but one sampling edge saw an undecided output
and the decision hold fell to 2.2 ns, so the 1.2 ns budget of the DAC controls
stood at the time and the sequencer had to meet it.

The run was repeated on a copy of commit 1627793 with the same change
(`signoff sim signoff/ambit.toml adc_dc --corner ss_cold`, extracted core),
and it gave the same figures (decision hold 2.169 ns, one undecided edge).
Its waveform shows that both come from one comparison, and that the late DAC
controls did not disturb a held decision. The input was the band centre at
-300 mV, which decides n and p in comparisons 1 and 2 and should time out in
comparison 3, whose clock rose at 3910 ns.

| Time after that rising clk edge | dp | md | What happens |
|---|---|---|---|
| 1.25 ns | 0.34 V | 0 V | the clear pulse pulls dp down |
| 2.0 ns | 0.10 V | 0.22 V | dl has risen, md starts to rise, and dp starts to creep up |
| 5.05 ns (sampling edge) | 0.61 V | 1.60 V | dp sits at 38 % of vdd, so the edge counts as undecided; the sequencer reads md as a timeout |
| 7.2 ns (2.17 ns after the edge) | 0.77 V | 1.60 V | dp has moved by a tenth of vdd since the edge, which the hold figure reads as the first move |
| 8.5 ns | 1.56 V | 0.00 V | the hold latch has resolved to a capture, 3.5 ns after the sampling edge |

The comparator decided p just as dl rose, so the capture stack was cut with qp
part discharged, and the keeper-only hold latch (time constant 1.65 ns at
ss_cold) then took about 6 ns to resolve. A decision at the deadline means
that the residue of this band centre sat about one band half-width (4.8 mV)
from the comparator's trip point instead of at it. The waveform holds no top
plate, so the cause of that residue is inferred, not measured: the converter's
offset of -3.1 mV and the DAC's gain error at ss_cold (0.32 LSB8, 3 mV)
together allow it, and the CI run with the controls at 1.2 ns saw no undecided
edge, so the later controls moved it by a fraction of a millivolt at most. The
2.17 ns is therefore not a hold time. It is the hold latch
still resolving after the sampling edge, and it is the case that the
regenerating hold latch and the timing budget now cover (design review cases
24 and 26).

## Decision latch MTBF

`make mtbf` ran the mtbf bench on the extracted core at ss_cold (commit
d4a0fae, 4 min 19 s on one core, 255 s of it in the bench). It bisects the
comparator clock's shift at which the held decision turns from captured to
missed, to 2 fs, sweeps 2 fs to 40 ps either side, and fits the time that
dp, dn and md take to settle after dl. The same bench at tt ran as a scratch
run on the same commit, for comparison. Both are transient figures of the
extracted core.

| Figure | ss_cold | tt |
|---|---|---|
| Trim code and detector setup time (ps) | 19, 137.7 | 14, 57.2 |
| Latch time constant tau_latch (ps) | 1649 | 390 |
| dl to the sampling edge, resolve_ns (ns) | 3.294 | 3.954 |
| Aperture T0 (ps) | 73.7 | 208.5 |
| Margins still unsettled at the sampling edge, T0 exp(-resolve / tau) (ps) | 10.0 | 0.008 |
| MTBF at 100 MHz and 70 M comparisons a second | 4.5e-13 years (14 us) | 5.6e-10 years (18 ms) |
| Points fitted, rms residual (ps) | 11, 16 | 12, 13 |

The fit takes the points that settle between half the resolve time and the
resolve time. The settle time does not follow one logarithm over the whole
sweep. Points within about 0.3 ps of the flip take up to 21 ns after the
clocks stop, and clkc's falling edge kicks a latch still undecided after it.
An earlier version of the bench (commit 84c47b6) fitted the points settling
within a factor of two of the resolve time and gave 2138 ps, 52.9 ps and
4.0e-13 years at ss_cold. tau depends on the window, while the span of
unsettled margins at the sampling edge, about 10 ps, does not. The
waveforms show why the latch is slow. Near the flip, qp stops at about
0.7 V once dl has cut the capture stack, and only the 0.42/1 um keepers
move it on. The plot is `doc/latch_settle.png`.

## Detector latch

These runs are of the extracted core at commit 760a53f, whose detector has a
clocked low-Vt latch on each side (qp against qpb, qn against qnb), closed
from dl to the next clear pulse.

The latch bench (`signoff sim signoff/ambit.toml latch --corner
tt,ss_cold,ff_hot --samples 0 -j 3`) bisects the trip point at code 31 and
then runs one staircase at the code of `benches/trim_pins.inc`, with 10 fF on
dp, dn and md. It took 17 to 18 s of one core per corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trim code | 15 | 20 | 12 |
| Trip-point cycles with md below 90 % or dp, dn above 10 % of vdd in the hold | 0 of 5 | 0 of 5 | 0 of 5 |
| Cycles at 0.9, 1.0, 1.1 times 4.6875 mV either side with the wrong output above 10 % | 0 of 6 | 0 of 6 | 0 of 6 |
| Least clear margin, qp or qn at 90 % before clrb's end (ps) | 322 | 437 | 259 |

The trim bench (`signoff sim signoff/ambit.toml trim --corner
tt,ss_cold,ff_hot --samples 0 -j 3`, 75 to 80 s per corner) gave these
figures. The boundary at 0.85 and 0.95 V common mode, a printed row, reached
8.08 mV at tt.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code | 15 | 20 | 12 |
| Boundary below and above (mV) | 5.08, 5.34 | 4.05, 4.29 | 4.76, 4.98 |
| Largest deadline step (tau) | 0.357 | 0.242 | 0.364 |
| Non-monotonic steps | 0 | 0 | 0 |

The mtbf bench (`signoff sim signoff/ambit.toml mtbf --corner C --samples 0`,
about 6 min per corner) measured the detector's setup time as 186.0 ps at
ss_cold and 105.2 ps at tt, swept the shifts, and stopped at its own fit,
which takes only the points that settle between half the resolve time and
the resolve time. With the new latch no point settles that late. The time
constant was fitted instead from its table `latch_settles.csv`, by a scratch
script outside the project, as settle = -tau ln(shift0 - shift) + c over the
captured points 0.05 to 40 ps from the threshold. The missed side gives no
slope, because a latch left at its metastable point (near 0.8 V at ss_cold)
already reads as a timeout through dp's inverter.

| Figure | tt | ss_cold |
|---|---|---|
| Latch time constant (ps) | 47 | 65 to 70 |
| Settle after dl at 1 ps from the threshold (ps) | 637 | 1070 |
| rms residual (ps) | 1.1 to 1.4 | 2.2 to 6.6 |

At ss_cold one point 19 fs past the threshold captured among missed points,
and the fitted threshold moves by that much with the window. The model bench
(`signoff sim signoff/ambit.toml model --corner tt,ss_cold,ff_hot -j 3`,
4 min 21 s) passed its setup searches at every corner, with model_agreement
0.10 to 0.33 mV.

## Decision latch MTBF, second pass

The detector of commit 0b4e1c2 closes each side's latch through a foot that
both sides share, pulled low two inverters after dl. Its latch devices are 3 um
wide, dp and dn are driven by 3/1 um inverters, and the keepers and reset
devices are 1/0.35 um and 3 um. These runs are of its extracted core.

The mtbf bench (`signoff sim signoff/ambit.toml mtbf --corner
tt,ss_cold,ff_hot --samples 0 -j 3`, 5 to 6 min per corner) gave the
following. s1 is the settle time of a decision 1 ps inside the capture
threshold, read from the bench's `latch_settles.csv`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Detector setup time (ps) | 186.6 | 269.1 | 156.4 |
| dl at code 29 after the clk pin, resolve time (ns) | 1.420, 3.330 | 2.062, 2.688 | 1.190, 3.560 |
| Latch time constant tau_latch (ps) | 31.0 | 37.6 | 32.0 |
| Aperture T0 (ps) | 2.84e5 | 9.18e7 | 3.62e4 |
| s1 (ps) | 390 | 652 | 294 |
| Comparator tau (ps), noise estimate (uV) | 91.3, 273 | 168.2, 177 | 65.0, 354 |
| MTBF, DC input on a band edge (years) | 7.8e27 | 5.6e9 | 2.1e30 |
| MTBF, full-scale sine (years) | 1.1e29 | 1.2e11 | 2.3e31 |
| Points fitted, rms residual (ps) | 28, 10.4 | 12, 20.7 | 28, 15.1 |

At ss_cold the points within about 0.03 ps of the threshold settle in 805 to
843 ps whatever their distance from it, because the simulator's tolerances
set the smallest imbalance there. They flatten the fit. Between 0.1 and 2 ps
from the threshold the settle time falls by 44 ps for each factor e, and with
that slope and s1 the MTBF at ss_cold would be about 3e6 years, a figure
worked out by hand from the same table.

The trim bench (`... trim --corner tt,ss_cold,ff_hot --samples 0 -j 3`,
103 to 121 s per corner) trimmed to codes 19, 22 and 15, now in
`benches/trim_pins.inc`. The boundaries are 4.07 and 4.75 mV at tt, 4.55 and
5.02 mV at ss_cold, and 4.78 and 5.31 mV at ff_hot. The largest deadline step
is 0.306, 0.237 and 0.371 tau, and no step goes backwards. The smallest coarse
step, from code 7 to 8 at ss_cold, is +10.9 ps. The printed boundary at 0.85
and 0.95 V common mode reached 6.88, 7.61 and 8.08 mV. The latch bench
(`... latch --corner tt,ss_cold,ff_hot --samples 0 -j 3`) found no hold
violation and no wrong-side cycle, with clear margins of 293, 389 and 234 ps.
`signoff run signoff/core.toml` passed, with 144 devices and 0 Magic DRC
errors.

The model bench (`... model --corner ss_cold --samples 0`, then `--corner
tt,ff_hot -j 2`, about 4 min per corner) found every setup time it searched
for. model_agreement is 0.67 mV at tt, 0.95 mV at ss_cold and 0.68 mV at
ff_hot, against 0.48, 0.45 and 0.33 mV in the CI run of commit 9dac7fe, with
the model's bands wider than the transistors' on both sides at tt and ff_hot and
below the trip point at ss_cold. The setup times measured at neighbouring
codes differ by up to 21 ps at ss_cold (263.7 ps at code 23, 284.4 ps at code
24). The model's SNDR is 48.5, 48.4 and 48.6 dB.

The attempts below are at ss_cold. The schematic rows ran the mtbf bench on
the schematic core flattened into one subcircuit, with the wiring capacitance
of an extraction added, by a scratch script outside the project.
`signoff sim ... mtbf --schematic` stops with "no comparator device on clkc
in the core", since the schematic keeps the comparator as a subcircuit. On
the 760a53f core this scratch netlist reproduced the setup time (187.2 ps
against 187.3 ps) and s1 (1351 ps against 1352 ps) of the extraction, but
its fits of tau scatter by up to 10 ps.

| Attempt | Netlist | tau_latch (ps) | s1 (ps) | T0 (ps) | MTBF (years) |
|---|---|---|---|---|---|
| Commit 760a53f | extracted | 65.4 | 1352 | 1.9e9 | 2.7e-5 |
| Pull-down also enabled by dl (1 um a side), xsd 3 um, dp inverter 3/1 um | schematic, 760a53f wiring | 52.5 | 728 | 2.3e6 | 354 |
| As above, dp driven from qpb through two inverters | schematic, 760a53f wiring | 61.0 | 717 | 2.6e5 | 2.6 |
| dp inverter on qp, complement inverter 3/1.6 um, clocked inverter and dl enable 2 um | schematic, 760a53f wiring | 44.2 | 620 | 2.5e6 | 3.6e6 |
| As above with the clocked inverter and dl enable at 3 um | schematic, 760a53f wiring | 40.5 | 607 | 6.9e6 | 2.3e8 |
| The same, drawn (delay_monotonic 1 at ss_cold) | extracted | 45.7 | 636 | 2.6e6 | 2.0e5 |
| Shared foot from a buffered dl, xsd 1.5 um (commit ac1a2bf) | extracted | 45.4 | 654 | 3.5e6 | 6.8e5 |
| Keepers 1/0.35 um, reset devices 3 um (commit 0b4e1c2) | extracted | 37.6 | 652 | 9.2e7 | 5.6e9 |

The model bench on ac1a2bf stopped at ss_cold with "a capture at a shorter
margin than a miss" on the n side (design failures, "Reset finished late with
a shared foot").

## Not run yet

CI has not been run on a two-core machine. The crossings of passives against
transistors are not run. They are listed in `signoff/pending`.
