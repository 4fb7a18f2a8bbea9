# ---------------------------------------------------------------------------
# equations.py -- stage delay, ring period and trim step
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

from bfd.cells.ring import RingDesign
from bfd.kits import load_kit
from bfd.sizing.operating import (Corner, OperatingPoint, SizingError, corner_named,
                                  operating_point)


def _positive(**values: float) -> None:
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SizingError(f"{name} is {value!r}, not a positive finite number")


# ---------------------------------------------------------------------------
# Equations
# ---------------------------------------------------------------------------

def node_capacitance(point: OperatingPoint) -> float:
    """Load of one inverter-driven node at code 0, every site in its low state."""
    _positive(gate=point.gate_capacitance, drain=point.drain_capacitance,
              unit_low=point.unit_low)
    return point.gate_capacitance + point.drain_capacitance + point.sites * point.unit_low


def stage_delay(capacitance: float, vdd: float, nmos_current: float,
                pmos_current: float) -> float:
    """Mean of the falling and rising delays, C·VDD/(2·I) each."""
    _positive(capacitance=capacitance, vdd=vdd, nmos_current=nmos_current,
              pmos_current=pmos_current)
    return capacitance * vdd / 4 * (1 / nmos_current + 1 / pmos_current)


def ring_period(delay: float, stages: int, factor: float) -> float:
    _positive(delay=delay, stages=stages, factor=factor)
    return 2 * stages * delay * factor


def trim_step(unit_switched: float, ring_capacitance: float) -> float:
    """Relative period step of one unit, ΔT/T = ΔC/C_ring."""
    _positive(unit_switched=unit_switched, ring_capacitance=ring_capacitance)
    return unit_switched / ring_capacitance


# ---------------------------------------------------------------------------
# Fitted factor
# ---------------------------------------------------------------------------

def fitted_factor(kit_name: str) -> float:
    from bfd.sizing.fitted import FITS
    if kit_name not in FITS:
        raise SizingError(f"no fitted delay factor for kit '{kit_name}'; "
                          f"fitted kits: {', '.join(sorted(FITS))}")
    factor = FITS[kit_name]["factor"]
    _positive(factor=factor)
    return factor


# ---------------------------------------------------------------------------
# Prediction
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Prediction:
    point:              OperatingPoint
    stages:             int
    factor:             float
    node_capacitance:   float     # F
    ring_capacitance:   float     # F
    delay:              float     # s
    period:             float     # s
    step:               float     # relative period step of one unit

    @property
    def frequency_mhz(self) -> float:
        return 1e-6 / self.period

    @property
    def step_pct(self) -> float:
        return 100 * self.step


def predict_from(point: OperatingPoint, stages: int, factor: float) -> Prediction:
    """Period and step of a ring of equal nodes, the NAND2's counted as one."""
    node = node_capacitance(point)
    ring = stages * node
    delay = stage_delay(node, point.corner.vdd, point.nmos_current, point.pmos_current)
    switched = point.unit_high - point.unit_low
    return Prediction(point, stages, factor, node, ring, delay,
                      ring_period(delay, stages, factor), trim_step(switched, ring))


def predict(kit_name: str, corner: Corner | str, design: RingDesign | None = None,
            factor: float | None = None) -> Prediction:
    load_kit(kit_name)
    factor = fitted_factor(kit_name) if factor is None else factor
    design = design or RingDesign()
    corner = corner_named(corner) if isinstance(corner, str) else corner
    return predict_from(operating_point(kit_name, corner, design), design.stages, factor)
