# ---------------------------------------------------------------------------
# spec.py -- typed BFD specification and its TOML loader
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from bfd.kits import KitError, known_kits, load_kit


class SpecError(ValueError):
    """A specification that cannot be used, with the field and the reason."""

    def __init__(self, source: str, field: str, reason: str):
        self.source = source
        self.field  = field
        self.reason = reason
        super().__init__(f"{source}: {field}: {reason}")


# ---------------------------------------------------------------------------
# Specification records
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Supply:
    nominal_v:     float
    tolerance_pct: float

    @property
    def low_v(self) -> float:
        return self.nominal_v * (1.0 - self.tolerance_pct / 100.0)

    @property
    def high_v(self) -> float:
        return self.nominal_v * (1.0 + self.tolerance_pct / 100.0)


@dataclass(frozen=True)
class TemperatureSpan:
    min_c: float
    max_c: float


@dataclass(frozen=True)
class CountTarget:
    lock_threshold: int
    window_min:     int
    window_max:     int


@dataclass(frozen=True)
class RingStages:
    stages:     int
    min_stages: int
    max_stages: int


@dataclass(frozen=True)
class Spec:
    kit:         str
    supply:      Supply
    temperature: TemperatureSpan
    count:       CountTarget
    ring:        RingStages


# ---------------------------------------------------------------------------
# Field readers
# ---------------------------------------------------------------------------

def _table(data: dict, key: str, source: str) -> dict:
    if key not in data:
        raise SpecError(source, key, "missing table")
    value = data[key]
    if not isinstance(value, dict):
        raise SpecError(source, key, f"expected a table, found {type(value).__name__}")
    return value


def _number(table: dict, prefix: str, key: str, source: str) -> float:
    field = f"{prefix}.{key}"
    if key not in table:
        raise SpecError(source, field, "missing field")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(source, field, f"expected a number, found {type(value).__name__}")
    if not math.isfinite(value):
        raise SpecError(source, field, f"{value} is not finite")
    return float(value)


def _integer(table: dict, prefix: str, key: str, source: str) -> int:
    field = f"{prefix}.{key}"
    if key not in table:
        raise SpecError(source, field, "missing field")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise SpecError(source, field, f"expected an integer, found {type(value).__name__}")
    return value


def _no_extra(table: dict, prefix: str, allowed: set[str], source: str) -> None:
    for key in table:
        if key not in allowed:
            name = f"{prefix}.{key}" if prefix else key
            raise SpecError(source, name, "unknown field")


# ---------------------------------------------------------------------------
# Loader
# ---------------------------------------------------------------------------

def parse_spec(text: str, source: str = "<spec>") -> Spec:
    """Read a specification from TOML text, or raise SpecError."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(source, "(file)", f"not valid TOML: {error}") from None

    _no_extra(data, "", {"kit", "supply", "temperature", "count", "ring"}, source)

    # kit
    if "kit" not in data:
        raise SpecError(source, "kit", "missing field")
    kit = data["kit"]
    if not isinstance(kit, str):
        raise SpecError(source, "kit", f"expected a string, found {type(kit).__name__}")
    try:
        load_kit(kit)
    except KitError as error:
        raise SpecError(source, "kit", str(error)) from None

    # supply
    table = _table(data, "supply", source)
    _no_extra(table, "supply", {"nominal_v", "tolerance_pct"}, source)
    supply = Supply(_number(table, "supply", "nominal_v", source),
                    _number(table, "supply", "tolerance_pct", source))
    if supply.nominal_v <= 0:
        raise SpecError(source, "supply.nominal_v", f"{supply.nominal_v} V is not positive")
    if not 0 < supply.tolerance_pct < 50:
        raise SpecError(source, "supply.tolerance_pct",
                        f"{supply.tolerance_pct}% lies outside 0 to 50%")

    # temperature
    table = _table(data, "temperature", source)
    _no_extra(table, "temperature", {"min_c", "max_c"}, source)
    temperature = TemperatureSpan(_number(table, "temperature", "min_c", source),
                                  _number(table, "temperature", "max_c", source))
    if temperature.min_c >= temperature.max_c:
        raise SpecError(source, "temperature.min_c",
                        f"{temperature.min_c} C is not below max_c {temperature.max_c} C")

    # count
    table = _table(data, "count", source)
    _no_extra(table, "count", {"lock_threshold", "window_min", "window_max"}, source)
    count = CountTarget(_integer(table, "count", "lock_threshold", source),
                        _integer(table, "count", "window_min", source),
                        _integer(table, "count", "window_max", source))
    if not 0 < count.window_min:
        raise SpecError(source, "count.window_min", f"{count.window_min} is not positive")
    if count.window_max > 1023:
        raise SpecError(source, "count.window_max",
                        f"{count.window_max} lies past 1023, the top of the 10-bit counter")
    if not count.window_min < count.window_max:
        raise SpecError(source, "count.window_min",
                        f"{count.window_min} is not below window_max {count.window_max}")
    if not count.window_min < count.lock_threshold < count.window_max:
        raise SpecError(source, "count.lock_threshold",
                        f"{count.lock_threshold} lies outside the window "
                        f"{count.window_min} to {count.window_max}")

    # ring
    table = _table(data, "ring", source)
    _no_extra(table, "ring", {"stages", "min_stages", "max_stages"}, source)
    ring = RingStages(_integer(table, "ring", "stages", source),
                      _integer(table, "ring", "min_stages", source),
                      _integer(table, "ring", "max_stages", source))
    if ring.min_stages < 3 or ring.min_stages > ring.max_stages:
        raise SpecError(source, "ring.min_stages",
                        f"limits {ring.min_stages} to {ring.max_stages} are not a range from 3 up")
    if ring.stages % 2 == 0:
        raise SpecError(source, "ring.stages",
                        f"{ring.stages} is even, and a ring needs an odd stage count")
    if not ring.min_stages <= ring.stages <= ring.max_stages:
        raise SpecError(source, "ring.stages",
                        f"{ring.stages} lies outside the limits "
                        f"{ring.min_stages} to {ring.max_stages}")

    return Spec(kit, supply, temperature, count, ring)


def load_spec(path: str | Path) -> Spec:
    """Read a specification file, or raise SpecError."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise SpecError(str(path), "(file)", f"cannot be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SpecError(str(path), "(file)", "is not UTF-8 text") from None
    return parse_spec(text, str(path))


__all__ = ["Spec", "SpecError", "Supply", "TemperatureSpan", "CountTarget",
           "RingStages", "parse_spec", "load_spec", "known_kits"]
