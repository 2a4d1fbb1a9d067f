Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported the faults that they could
show. A second reading of the plan and the specification added cases 14 to 16,
a review of the first whole-circuit design, its netlists, benches and CI
waveforms, added cases 17 to 23, and a review of the decision path from the
comparator through the detector and the sequencer to the DAC controls added
cases 24 to 26.
The table gives each failing case, its severity, the fix or the reason for
none, and the test or run that covers it. Items marked open are listed in
``signoff/pending`` with the run that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Alternating monotonic switching moves the comparator common mode from
       0.9 to 1.2 V between comparisons, so one deadline leaves 1.5 mV or
       45 mV of boundary.
     - blocker
     - Conventional switching with complementary sides keeps the common mode
       within 9.4 mV of the sampled one.
     - trim at 0.9 V common mode (rows boundary and trim_code); adc_dc
       inputs 1.2 mV from the transitions beside the thresholds of
       comparison 1 (0 V) and comparison 2 (+-0.6 V) (row dc_inputs).
   * - 2
     - A 9.2 fF unit against up to 215 fF of top-plate parasitic shrinks the
       steps by 592/802, and 1.08 V reads 254 instead of 242.
     - blocker
     - The unit covers the worst top-plate parasitic Cp, and the termination
       is one unit less Cp.
     - adc_dc at every corner with +-1.08 V inputs (row dc_inputs); sampler
       bench, goals on the unit's margin over Cp and on the gain error.
   * - 3
     - The sampling gates' charge depends on the input, up to 338 mV at
       +1.2 V, and the error is convex.
     - blocker
     - Half-size dummies on the top-plate side, and an input capacitor on each
       leg that splits the channel charge evenly between the two sides.
     - sampler bench, goals on the differential and common-mode pedestal at
       +-1.08 V; adc_dc.
   * - 4
     - At ss_cold the low-Vt gate's Ron x Coff is about 13 ps where 5 ps is
       needed, so tracking distortion limits SNDR near 39 dB.
     - blocker
     - Sampling budgets per corner, and gate drive boosted beyond each rail.
     - sampler bench at every corner (goals on Ron spread and tracking time
       constant, which still miss at ss_cold and stay open). The model carries
       the sampler's measured Ron(v) and pedestal, and its SNDR over 4096
       conversions is held to 45 dB at every corner (row sndr). adc_sine at
       ss_cold gave 46.6 dB on transistors (``make sine_corners``,
       ``doc/runs.md``).
   * - 5
     - With 1.5 ns to resolve, the decision latch can leave dp mid-rail at the
       sequencer's sampling edge while md has fallen.
     - serious
     - The deadline rises at most 2 ns after clk at ss_cold, and the
       sequencer reads dp equal to dn as a timeout.
     - adc_dc counts the comparisons in which dp, dn or md sat between logic
       levels when the sequencer's flip-flops take them (goal of zero).
       seq_bench sets dp equal to dn, both low and both high, at each of the
       seven comparisons and checks the code and the DAC controls against the
       reference model (row logic_bench). Case 24 gives the hold latch its
       regeneration and its MTBF row.
   * - 6
     - A trim step from 15 to 16 whose low bits fall before the top bit rises
       passes through code 0, and every later comparison times out.
     - serious
     - The sequencer registers the trim pins at the start of a frame.
     - adc_mode steps the trim pins from 15 to 16, low bits first, during a
       conversion (goal: that conversion within 1 code). seq_bench changes
       t at each clock of a frame, steps it from 15 to 16 through 0, and
       checks tq after every clock edge (row logic_bench).
   * - 7
     - The kit clock gate and buffer would bring the core to 165 devices
       against 150.
     - serious
     - The clock gate and buffer are kit cells in the top, and clkc enters
       the core as a port.
     - core_count counts the core's devices from its netlist (goal of at most
       150).
   * - 8
     - en falling just after a deadline stops the delay-line bias at once, and
       the code loads with eoc asserted up to 2 codes wrong.
     - minor
     - The sequencer drives the delay line's enable from its synchronised
       enable at a frame boundary.
     - adc_dc starts with en low and checks the first conversion after enable
       (goal of at most 1 code); adc_mode drops en during a conversion (goals:
       that conversion within 1 code, and no eoc after it). seq_bench drops
       en at each clock of a frame and raises it again after 1 to 12 clocks
       (row logic_bench).
   * - 9
     - A falling-edge flop and a clkbuf_4 at ss_cold move the DAC controls to
       about 6.1 ns, so the DAC settles at 9.6 to 9.8 ns.
     - minor
     - The DAC controls move by a time after the falling clock edge that the
       timing budget sets from the DAC's settling (case 26), as an output
       delay of the flow and as the bridges' delay.
     - The whole-converter benches move the controls at budget_control after
       the edge, and seq_flow holds the routed sequencer to it (row
       logic_setup_slack). The sampler bench holds the DAC's settling to its
       allotment (row dac_settle_budget).
   * - 10
     - Read literally, the timeout rule codes the band at +h above the region
       that reads 110.
     - serious
     - The monotonic rule of the output code, so that odd codes are the middle
       bands.
     - Known-answer tests of the ideal transfer and of the sequencer's
       reference model (``tests/test_transfer.py``, ``tests/test_seqref.py``).
       seq_bench compares every output of ``rtl/ambit_seq.sv`` with the
       model's clock-level form after each clock edge (row logic_bench), and
       fails on the literal rule, which
       ``tests/faults/timeout_bits_cleared.patch`` plants.
   * - 11
     - A constant-current delay line barely moves across corners, while the
       comparator slows threefold, so one corner falls outside codes 2 to 29.
     - serious
     - A resistor-set bias taken from vdd, whose current falls with the supply
       and the threshold as the comparator slows.
     - trim_code at every corner. Open: the crossings (ss at 85 C, ff at
       -40 C at 1.6 V).
   * - 12
     - Copies made with m share one mismatch draw, a failed operating point
       leaves latches metastable, and a 50 ps step moved decision timing by
       13 %.
     - serious
     - Every unit and device is its own instance, idle current comes from a
       transient, and decision timing is rerun at half the step.
     - offset_sigma and trim_yield over 40 fixed-seed samples; the half-step
       runs recorded in ``doc/runs.md``.
   * - 13
     - About 140 core-minutes of CI take 70 minutes on two cores.
     - minor
     - One trim search within 90 s of one core, and the CI log gives the time
       of each bench.
     - The CI log's bench times. The clean-clone CI run of commit 9dac7fe
       took 31 minutes on 8 cores and about 193 core-minutes, with the model,
       the sequencer's flow and a third planted fault added. Open: one trim
       search of the extracted core takes 76 s alone but up to 118 s beside
       other runs, and no run on two cores is recorded.
   * - 14
     - The comparator's speed changes about 20 % per 50 mV of common mode, so
       a 50 mV common-mode pedestal moves the boundary out of its window while
       the trim is taken at 0.9 V only.
     - serious
     - The sampler's common-mode pedestal spread over the input range is held
       to 10 mV, a low-Vt input pair cuts the comparator's common-mode
       sensitivity about fivefold, and the trim bench measures the boundary
       with the common mode moved.
     - Row pedestal_cm_spread (at most 10 mV); row boundary_cm10, the boundary
       at 0.89 and 0.91 V inside 2.3 to 7.0 mV at every corner. Open: at
       0.85 V the boundary is 7.3 to 8.6 mV. The model fits the decision time
       at 0.89, 0.90 and 0.91 V and takes each comparison at its own common
       mode.
   * - 15
     - A converter whose middle level never appears reads every odd band one
       code off and still meets the 1-code limit of dc_inputs, so a 7-bit
       converter passes at ss_cold and ff_hot.
     - serious
     - adc_dc converts the centres of odd bands decided at steps 1 to 7 and of
       three even bands at every corner.
     - Row band_centres, exact codes after the offset is removed.
   * - 16
     - dp, dn and md may be valid only 4.5 ns after clk and clear at 5.3 ns,
       which a generic 2 ns input delay in the flow does not constrain.
     - serious
     - The flow constrains dp, dn and md to arrive by the time the
       sequencer's flip-flops need them (budget_need, case 26) and to hold for
       the decision hold that adc_dc holds as a row (case 19), with the clock
       tree propagated.
     - seq_flow (rows logic_setup_slack and logic_hold_slack).
   * - 17
     - The sequencer held trk high while en was low, so the boosted sampler
       gates floated. At ff_hot gp rose from -0.25 V to 0.97 V in 1 us and to
       1.95 V in 20 us, and the first conversion after an idle time sampled
       through the NMOS alone.
     - blocker
     - The sequencer holds trk low while idle, so the switches idle open with
       their gates driven, and the boost is set up afresh when the first
       frame tracks (30 ns, as in every frame).
     - adc_idle: en low for 20 us, then 1.08 V at 0.95 V common mode, -1.0 V
       and +1.0 V, within 1 code after the offset is removed (row
       idle_conversions, every corner). seq_bench checks trk after every
       clock edge while en is low (row logic_bench), and seq_reset that no
       output is unknown after power-up with en held low (row logic_reset).
   * - 18
     - Every bench fed vref from an ideal 1.2 V through 10 ohm, while
       comparison 1 draws about 1 pC from vref.
     - minor
     - None needed in the circuit; the pin's requirement is stated in the
       README's pin table.
     - ``make vref``: adc_dc and adc_sine with 0.5 ohm and 2 nH at every
       corner, recorded in ``doc/runs.md``.
   * - 19
     - The detector cleared dp, dn and md when clkc fell, 0.40 ns after the
       sequencer's sampling edge at ff_hot, inside the hold time that a
       synthesised clock tree needs.
     - serious
     - The decision latches and a new deadline flag clear in a short pulse
       after clkc rises, so the decision holds until the next comparison
       starts.
     - Row decision_hold in adc_dc, at least 1.0 ns at every corner.
       seq_bench holds each decision from 4.5 ns after the rising edge to
       0.5 ns after the next and drives random levels in between, so the RTL
       passes only if it reads dp, dn and md inside that window.
   * - 20
     - The sampler bench drove trk and the DAC controls from kit buffers on a
       fixed 1.8 V and loaded each top plate with 5 fF.
     - serious
     - The bench drives them from buf_4 cells on the converter's supply with
       the top's wire estimates, and loads the top plates with the core.
     - Sampler bench rows and goals, rerecorded in ``signoff/pending``.
   * - 21
     - The converter benches' trim codes were typed in by supply, and nothing
       compared them with the trim bench's code on the same netlist.
     - serious
     - adc_dc prints the middle band's half-width from its offset scan, and
       ``benches/trim_pins.inc`` carries the trim bench's codes for the
       netlist that CI simulates.
     - Row middle_band, 2.3 to 7.0 mV at every corner.
   * - 22
     - adc_dc had nine DC inputs besides the first conversion.
     - minor
     - Ten DC inputs, four within 1.5 mV of a transition.
     - Row dc_inputs.
   * - 23
     - The trim needed codes 2 to 14 over the crossings, and code 2 at ff,
       1.6 V, 85 C sat on the specification's lower limit.
     - serious
     - The delay line's range was moved so that every vertex needs a code
       within 5 to 26.
     - ``make crossings`` (the eight vertices) and ``make drift`` (the
       boundary at a fixed code over supply and temperature), recorded in
       ``doc/runs.md``.
   * - 24
     - Once dl cut the capture stack, only the detector's 0.42/1 um keepers
       moved qp and qn, and at 1.6 V and -40 C its forward inverter has almost
       no gain about mid-rail. The hold latch settled with a time constant of
       1.65 ns at ss_cold. In CI's adc_dc at ss_cold the comparison whose clock
       rose at 690.1 ns left dn crawling from 0.24 V to 0.90 V between 2.0 and
       4.0 ns after the edge, and it settled only 4.6 ns after it.
     - blocker
     - Each side regenerates against a complement of its own (qp against qpb,
       qn against qnb) through a clocked low-Vt inverter that is on from dl to
       the next clear pulse. A pair across qp and qn would be balanced at
       every timeout, since both are still high at dl, and would erase the
       middle level, so there is none. The MTBF is taken for the worst input
       that you can hold: a DC input on a band edge at trim code 29, where dl
       comes latest and the comparator's own noise sets how densely the
       decisions fall about the deadline.
     - The latch bench at every corner: md high with dp and dn low at the trip
       point (row latch_hold), the wrong side never above a tenth of vdd at
       and about the band edges (row latch_wrong_side), and qp and qn back at
       vdd within the clear pulse (row latch_clear). The mtbf bench at every
       corner on the extracted core (row latch_mtbf, at least 10 years, with
       the full-scale sine beside it in row latch_mtbf_sine).
   * - 25
     - dp reached the D inputs of bits, sp and sn, and md those of timed_out,
       lsb and cmp_en, all at one falling edge. A dp between levels at that
       edge could be read as 1 by one flip-flop and 0 by another, so the DAC
       switched one way while the code recorded the other, and the code was
       wrong by that comparison's weight. The bench's bridge has one
       threshold, so no bench could show it.
     - serious
     - The DAC-control flip-flops sample the decisions: sp[6-k] takes dp and
       sn[6-k] takes dn in comparison k only, so a timeout (both low) leaves
       both groups on vref. Two flip-flops take dp and dn in comparison 7, and
       one takes md. The code is assembled from those registers at the next
       rising edge, and sp and sn drive the DAC straight from their
       flip-flops.
     - seq_bench applies each of the eight combinations of dp, dn and md at
       each comparison and checks that the code is that of a clean outcome
       and that the DAC controls agree with a recorded decision (row
       logic_bench). seq_samplers counts, on the netlist that Yosys
       synthesises, the flip-flops that sample each decision at one edge (row
       decision_samplers, exactly one), and
       ``tests/faults/decision_sampled_twice.patch`` plants a second one.
   * - 26
     - The flow took dp, dn and md as valid 4.5 ns after the rising edge and
       held the DAC controls to 1.2 ns after the falling edge, both plan
       figures, while dl comes 1.23 ns after clkc at ss_cold. The setup slack
       missed by 0.95 ns. adc_dc at ss_cold with the controls at 2.1 ns saw one
       undecided edge and a decision hold of 2.17 ns, which was the
       keeper-only latch still resolving 2.17 ns after the sampling edge
       (``doc/runs.md``).
     - serious
     - One timing budget, ``benches/budget.inc``, is read by the flow's
       constraints, the converter benches' bridges, the mtbf bench, adc_dc's
       post and the sampler bench. It is anchored at dl for code 29 at
       ss_cold and at the time that the routed flip-flops need a decision
       (the falling edge, plus the clock tree's latency, less setup and the
       input path), and its resolution time is the difference. The DAC
       controls move by budget_control after the falling edge, and the DAC's
       settling at ss_cold, which the budget allots, ends before the next clkc
       rise.
     - adc_dc gates the latest time at which dp, dn or md leaves 10 to 90 % of
       vdd against budget_need at every corner (row decision_settle), the
       mtbf bench gates dl at code 29 against budget_deadline (row
       deadline_budget), the sampler bench gates the DAC's settling against
       its allotment (row dac_settle_budget), and seq_flow times the routed
       sequencer against the budget (rows logic_setup_slack and
       logic_hold_slack).
   * - 27
     - The README and datasheet gave trim codes, a drift claim and a trim-pin
       rule from runs before the detector's rebuild.
     - serious
     - Figures from the CI run of commit 9444ae2, claims narrowed to it.
     - That CI run.
