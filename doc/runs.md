# Recorded runs

Runs that are too long for CI or that check a bench itself are recorded here,
failures too. Every figure is from the schematic.

## Half time step

A bench that times decisions must give the same figure when its largest time
step is halved. `make halfstep` repeats these runs.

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

The trim command, run alone on the core (`signoff sim signoff/ambit.toml trim
--samples 0 --corner C`):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trim code | 8 | 10 | 6 |
| Boundary below and above (mV) | 3.99, 4.16 | 4.30, 4.41 | 4.80, 4.84 |
| Comparator tau (ps) | 85 | 168 | 59 |
| Largest deadline step (tau) | 0.35 | 0.20 | 0.50 |
| Boundary at 0.85 and 0.95 V common mode (mV) | 7.26, 3.03 | 7.70, 3.37 | 8.56, 3.57 |
| Boundary at 0.89 and 0.91 V common mode (mV) | 4.51, 3.79 | 4.78, 4.12 | 5.31, 4.46 |
| Deadline after clkc, steady clocking (ps) | 624 | 999 | 443 |
| Search time on one core (s) | 77 | 72 | 69 |

At tt the first comparison after tracking has a deadline of 637 ps against 623 ps
in steady clocking (a scratch deck at code 8), so its band is about 15 % narrower.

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

md pulses high for about 0.5 ns after each reset of the comparator, because dp
and dn clear at clkc falling while dl falls later. The sequencer samples md at
the falling clock edge, which comes 0.5 to 0.7 ns before clkc falls, so the
pulse lies outside its window. The architecture's hold of 0.3 ns after that edge
is met.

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

## Not run yet

The crossings of the specification's ranges (ss at 85 C, ff at -40 C at 1.6 V,
passives against transistors), adc_sine at ss_cold as its own make target, and
a CI run on a two-core machine are not done yet. They are listed in
`signoff/pending`.
