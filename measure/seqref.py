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
    for name, value in (("dp", dp), ("dn", dn), ("md", md)):
        if value not in (0, 1, True, False):
            raise ValueError(f"{name} must be 0 or 1, not {value!r}")
    if md or dp == dn:
        return TIMEOUT
    return POSITIVE if dp else NEGATIVE


def _set(state, bit, high):
    return state | (1 << bit) if high else state & ~(1 << bit)


def switch(state_p, state_n, step, decision):
    """DAC states after decision step (1 to 7) with value decision (0 or 1)."""
    if step <= 6:
        state_p = _set(state_p, 6 - step, decision)
        state_n = _set(state_n, 6 - step, not decision)
    if step <= 5:
        state_p = _set(state_p, 5 - step, False)
        state_n = _set(state_n, 5 - step, False)
    return state_p, state_n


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
