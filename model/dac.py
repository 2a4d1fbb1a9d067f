"""Capacitor DAC"""

import math
from dataclasses import dataclass

import numpy as np

from model.parameters import GROUPS

MISMATCH_STREAM = 0
P, N = 0, 1


@dataclass(frozen=True)
class Array:
    """Group capacitances of both sides (row P, row N) and each side's top-plate parasitic."""

    groups: np.ndarray
    parasitic: float

    @property
    def sides(self):
        """Whole capacitance of each side's top plate."""
        return self.groups.sum(axis=1) + self.parasitic


def draw_units(params, rng):
    """Every unit's capacitance, a list of groups per side, with relative sigma mismatch_um / sqrt(unit_area_um2)."""
    sigma = params.mismatch_um / math.sqrt(params.unit_area_um2)
    return [[params.unit_capacitance_f * (1 + sigma * rng.standard_normal(count)) for count in units]
            for units in (params.group_units_p, params.group_units_n)]


def draw_array(params, rng=None):
    """Group capacitances of the draw of params.seed, or of rng."""
    rng = rng or np.random.default_rng([params.seed, MISMATCH_STREAM])
    groups = np.array([[draws.sum() for draws in side] for side in draw_units(params, rng)])
    return Array(groups, params.parasitic_f)


def track_state(params, count):
    """Bottom plates while tracking, shape (2, count, 6): group 1 on vref, groups 2 to 6 on vss."""
    bottom = np.zeros((2, count, GROUPS))
    bottom[:, :, 0] = params.vref_v
    return bottom


def switch(bottom, step, bit, vref):
    """Bottom plates after decision b_step (1 to 6) of value bit (bool array)."""
    bottom = bottom.copy()

    # set group k by the decision, complementary on the two sides
    bottom[P, :, step - 1] = np.where(bit, 0.0, vref)
    bottom[N, :, step - 1] = np.where(bit, vref, 0.0)

    # raise the next group on both sides
    if step < GROUPS:
        bottom[:, :, step] = vref
    return bottom


def top_plate_step(array, old, new):
    """Move of each top plate, sum of C_g times its bottom plate's change over C_side, shape (2, count)."""
    charge = np.einsum("sg,scg->sc", array.groups, new - old)
    return charge / array.sides[:, None]
