"""Reference model of the sequencer"""

from dataclasses import dataclass, field

STEPS = 7
GROUP_UNITS = (32, 16, 8, 4, 2, 1)

# Bit 5 is group 1. A high bit puts the group's bottom plate on vss.
TRACK_STATE = 0b011111

POSITIVE = 1
NEGATIVE = -1
TIMEOUT = 0


@dataclass
class Frame:
    code: int
    timeout_step: int | None
    comparisons: int
    sp: list = field(default_factory=list)
    sn: list = field(default_factory=list)


def outcome_from_pins(dp, dn, md):
    """Comparator outcome as the sequencer reads dp, dn and md at its sampling edge."""
    _check_pins(dp, dn, md)
    if md or dp == dn:
        return TIMEOUT
    return POSITIVE if dp else NEGATIVE


def _set(state, bit, high):
    return state | (1 << bit) if high else state & ~(1 << bit)


def _check_pins(dp, dn, md):
    for name, value in (("dp", dp), ("dn", dn), ("md", md)):
        if value not in (0, 1, True, False):
            raise ValueError(f"{name} must be 0 or 1, not {value!r}")


def sample(state_p, state_n, step, dp, dn):
    """DAC states after comparison step (1 to 7) samples dp and dn into its group."""
    if step <= 6:
        state_p = _set(state_p, 6 - step, dp)
        state_n = _set(state_n, 6 - step, dn)
    if step <= 5:
        state_p = _set(state_p, 5 - step, False)
        state_n = _set(state_n, 5 - step, False)
    return state_p, state_n


def switch(state_p, state_n, step, decision):
    """DAC states after decision step (1 to 7) with value decision (0 or 1)."""
    return sample(state_p, state_n, step, bool(decision), not decision)


def convert(outcomes):
    """Run one frame from the comparator outcomes of comparisons 1 to 7.

    sp[0] and sn[0] hold the tracking state, and sp[k] and sn[k] the state
    after decision k. Outcomes after a timeout are never read, so the list
    may end at its first timeout.
    """
    outcomes = list(outcomes)
    for outcome in outcomes:
        if outcome not in (POSITIVE, NEGATIVE, TIMEOUT):
            raise ValueError(f"outcome must be +1, -1 or 0, not {outcome!r}")
    ended = TIMEOUT in outcomes and len(outcomes) == outcomes.index(TIMEOUT) + 1
    if len(outcomes) != STEPS and not ended:
        raise ValueError("outcomes must cover seven comparisons or end at a timeout")

    bits = [0] * STEPS
    lsb = 0
    timeout_step = None
    sp = [TRACK_STATE]
    sn = [TRACK_STATE]

    # Decide and switch, one comparison at a time
    for step in range(1, STEPS + 1):
        state_p, state_n = sp[-1], sn[-1]
        if timeout_step is None:
            outcome = outcomes[step - 1]
            if outcome == TIMEOUT:
                timeout_step = step
                bits[step - 1:] = [0] + [1] * (STEPS - step)
                lsb = 1
            else:
                decision = 1 if outcome == POSITIVE else 0
                bits[step - 1] = decision
                state_p, state_n = switch(state_p, state_n, step, decision)
        sp.append(state_p)
        sn.append(state_n)

    code = 0
    for bit in bits + [lsb]:
        code = (code << 1) | bit
    comparisons = STEPS if timeout_step is None else timeout_step
    return Frame(code, timeout_step, comparisons, sp, sn)


def dac_shift(sp, sn):
    """Residue shift of a DAC state, in units of one group-6 step, for a positive residue."""
    shift = 0
    for group, units in enumerate(GROUP_UNITS):
        bit = 5 - group
        shift += units * (((sn >> bit) & 1) - ((sp >> bit) & 1))
    return shift


def ideal_outcomes(position, band=0.5):
    """Outcomes of an ideal comparator for an input at position LSB8 from zero.

    One group-6 step is two LSB8, and residues within band LSB8 of zero time out.
    """
    outcomes = []
    sp, sn = TRACK_STATE, TRACK_STATE
    for step in range(1, STEPS + 1):
        residue = position + 2 * dac_shift(sp, sn)
        if abs(residue) < band:
            outcomes.append(TIMEOUT)
            break
        outcomes.append(POSITIVE if residue > 0 else NEGATIVE)
        sp, sn = switch(sp, sn, step, residue > 0)
    return outcomes


# Clock-level timing
SYNC_STAGES = 2
TRACK_CLOCKS = 3
FRAME_CLOCKS = STEPS + TRACK_CLOCKS

# Every output is known once en has been low for this many rising edges
# from power-up: the synchroniser, one frame to empty the clock ring, and the
# output registers.
RESET_CLOCKS = SYNC_STAGES + FRAME_CLOCKS + 1

OUTPUT_WIDTHS = {
    "trk": 1,
    "cmp_en": 1,
    "den": 1,
    "tq": 5,
    "sp": 6,
    "sn": 6,
    "code": 8,
    "eoc": 1,
}
OUTPUTS = tuple(OUTPUT_WIDTHS)


class Sequencer:
    """Clock-level model of the sequencer, every register 0 at power-up.

    Call rise() at each rising edge of clk with en and t as they stand at the
    edge, and fall() at the following falling edge with dp, dn and md. Each
    returns the outputs after that edge. position is the clock of the frame
    (1 to 10) after the last rising edge, or 0 while idle.

    Comparison k samples dp and dn into its DAC group's controls (comparison 7
    into two registers of its own) and md into one register at the falling
    edge, and the outcome is read from those registers at the next rising edge.
    """

    def __init__(self):
        self.synchroniser = [0] * SYNC_STAGES
        self.position = 0
        self.outcomes = []
        self.sampled = (0, 0, 0)
        self.running = self.md_held = 0
        self.trk = self.cmp_en = self.den = self.eoc = 0
        self.tq = self.sp = self.sn = self.code = 0

    @property
    def enabled(self):
        return self.synchroniser[-1]

    @property
    def timed_out(self):
        return TIMEOUT in self.outcomes

    def outputs(self):
        return {name: getattr(self, name) for name in OUTPUTS}

    def rise(self, en, trim):
        if en not in (0, 1, True, False):
            raise ValueError(f"en must be 0 or 1, not {en!r}")
        if not 0 <= trim < 32:
            raise ValueError(f"trim code must be 0 to 31, not {trim!r}")
        position = self.position
        step = position - TRACK_CLOCKS

        # Forget the last frame while tracking
        if position <= TRACK_CLOCKS:
            self.outcomes = []

        # Read the comparison sampled at the last falling edge
        if 1 <= step <= STEPS and not self.timed_out:
            self.outcomes.append(outcome_from_pins(*self.sampled))

        # Load the code at the end of clock 10, clear it while idle
        self.eoc = int(position == FRAME_CLOCKS)
        if self.eoc:
            self.code = convert(self.outcomes).code
        elif position == 0:
            self.code = 0

        # Take enable and trim at a frame boundary only
        if position in (0, FRAME_CLOCKS):
            self.den = self.enabled
            self.tq = trim
            self.position = 1 if self.enabled else 0
        else:
            self.position += 1

        self.synchroniser = [int(en)] + self.synchroniser[:-1]
        return self.outputs()

    def fall(self, dp, dn, md):
        position = self.position
        step = position - TRACK_CLOCKS
        sampling = 1 <= step <= STEPS and not self.timed_out

        # Sample the comparison into its DAC group and the md register
        if sampling:
            _check_pins(dp, dn, md)
            self.sampled = (int(dp), int(dn), int(md))
            self.sp, self.sn = sample(self.sp, self.sn, step, dp, dn)
        if position <= TRACK_CLOCKS:
            self.md_held = 0
        elif sampling:
            self.md_held = int(md)

        # Track again after b7, or stay open while idle
        if position in (0, FRAME_CLOCKS):
            self.trk = self.enabled
            self.running = 0
            self.sp = self.sn = TRACK_STATE
        # Sample the top plates at the end of clock 3
        elif position == TRACK_CLOCKS:
            self.trk = 0
            self.running = 1
        # Stop the comparator clock once a timeout has been read
        elif self.timed_out:
            self.running = 0

        # md stops the comparator clock at once
        self.cmp_en = int(self.running and not self.md_held)
        return self.outputs()
