"""Model parameters"""

import json
import math
from dataclasses import MISSING, asdict, dataclass, fields
from pathlib import Path

from model.errors import ModelError

GROUPS = 6
TRIM_CODES = 32
NOMINAL_UNITS = (32, 16, 8, 4, 2, 1)

TABLES = {
    "ron": ("ron_side_v", "ron_ohm"),
    "pedestal": ("pedestal_input_v", "pedestal_common_v", "pedestal_diff_v"),
    "comparator": ("comparator_common_v", "tau_s", "td_s"),
}


@dataclass(frozen=True)
class Parameters:
    """Converter parameters in SI units, as the JSON file names them."""

    # capacitor array, per side
    unit_capacitance_f: float
    unit_area_um2: float
    mismatch_um: float
    parasitic_f: float
    vref_v: float

    # input and sampler
    common_v: float
    source_ohm: float
    ron_side_v: tuple
    ron_ohm: tuple
    pedestal_input_v: tuple
    pedestal_common_v: tuple
    pedestal_diff_v: tuple
    tracking_s: float

    # comparator and deadline
    comparator_common_v: tuple
    tau_s: tuple
    td_s: tuple
    offset_v: float
    noise_rms_v: float
    deadline_s: tuple
    setup_s: tuple

    # optional
    skew_s: tuple = ()
    setup_below_s: tuple = ()
    group_units_p: tuple = NOMINAL_UNITS
    group_units_n: tuple = NOMINAL_UNITS
    sample_rate_hz: float = 10e6
    tracking_steps: int = 200
    seed: int = 1
    trim_inputs: int = 8192
    record: int = 4096
    sine_amplitude_v: float = 1.08
    sine_phase_rad: float = 0.0
    source: str = ""

    def setup(self, code, above=True):
        """Setup at code for decisions above voff, or below it."""
        if above or not self.setup_below_s:
            return self.setup_s[code]
        return self.setup_below_s[code]

    @classmethod
    def from_dict(cls, values):
        """Parameters from a plain dict; "group_units" sets both sides at once."""
        if not isinstance(values, dict):
            raise ModelError("parameters must be a JSON object")
        values = dict(values)
        if "group_units" in values:
            both = values.pop("group_units")
            for side in ("group_units_p", "group_units_n"):
                if side in values:
                    raise ModelError(f"give group_units or {side}, not both")
                values[side] = both
        names = {item.name for item in fields(cls)}
        unknown = sorted(set(values) - names)
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        required = [item.name for item in fields(cls) if item.default is MISSING]
        missing = [name for name in required if name not in values]
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")
        parameters = cls(**{name: _convert(name, value) for name, value in values.items()})
        parameters.check()
        return parameters

    def to_dict(self):
        return {name: list(value) if isinstance(value, tuple) else value
                for name, value in asdict(self).items()}

    def check(self):
        positive = ["unit_capacitance_f", "unit_area_um2", "vref_v", "tracking_s", "sample_rate_hz"]
        for name in positive:
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive")
        for name in ["mismatch_um", "parasitic_f", "source_ohm", "noise_rms_v", "common_v"]:
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative")

        # tables share their abscissa's length and rise along it
        for keys in TABLES.values():
            axis = getattr(self, keys[0])
            if not axis:
                raise ModelError(f"{keys[0]} is empty")
            if any(b <= a for a, b in zip(axis, axis[1:])):
                raise ModelError(f"{keys[0]} must rise strictly")
            for key in keys[1:]:
                if len(getattr(self, key)) != len(axis):
                    raise ModelError(f"{key} needs one value per point of {keys[0]}")
        if min(self.ron_ohm) < 0:
            raise ModelError("ron_ohm must not be negative")
        if min(self.tau_s) <= 0:
            raise ModelError("tau_s must be positive")

        if len(self.deadline_s) != TRIM_CODES:
            raise ModelError(f"deadline_s needs {TRIM_CODES} values, one per trim code")
        if len(self.setup_s) != TRIM_CODES:
            raise ModelError(f"setup_s needs one value or {TRIM_CODES}, one per trim code")
        if self.setup_below_s and len(self.setup_below_s) != TRIM_CODES:
            raise ModelError(f"setup_below_s needs {TRIM_CODES} values, one per trim code")
        if self.skew_s and len(self.skew_s) != len(self.comparator_common_v):
            raise ModelError("skew_s needs one value per point of comparator_common_v")
        for name in ("group_units_p", "group_units_n"):
            units = getattr(self, name)
            if len(units) != GROUPS or min(units) < 0 or sum(units) == 0:
                raise ModelError(f"{name} needs {GROUPS} unit counts, none negative")
        if self.tracking_steps < 10:
            raise ModelError("tracking_steps must be at least 10")
        if self.trim_inputs < 100:
            raise ModelError("trim_inputs must be at least 100")
        if self.record < 32:
            raise ModelError("record must be at least 32 conversions")


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{name} must be finite")
    return float(value)


def _whole(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ModelError(f"{name} must be a whole number, not {value!r}")
    return value


def _convert(name, value):
    kind = {item.name: item.type for item in fields(Parameters)}[name]
    if name == "source":
        if not isinstance(value, str):
            raise ModelError("source must be text")
        return value
    if name.startswith("group_units"):
        if not isinstance(value, list):
            raise ModelError(f"{name} must be a list of unit counts")
        return tuple(_whole(name, item) for item in value)
    if name == "setup_s" and not isinstance(value, list):
        return (_number(name, value),) * TRIM_CODES
    if kind is tuple:
        if not isinstance(value, list):
            raise ModelError(f"{name} must be a list of numbers")
        return tuple(_number(name, item) for item in value)
    if kind is int:
        return _whole(name, value)
    return _number(name, value)


def load_parameters(path):
    """Parameters from a JSON file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path.name} is not JSON: {error}") from None
    return Parameters.from_dict(values)
