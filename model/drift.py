"""Tank drift with temperature, for the edge-by-edge loop."""
import dataclasses
import math
from dataclasses import dataclass

from model.loop import LoopParameters, ModelError


@dataclass
class DriftingParameters(LoopParameters):
    """Loop parameters whose every band is moved by tank_offset (Hz)."""
    tank_offset: float = 0.0

    def frequency(self, band, vctrl):
        return super().frequency(band, vctrl) + self.tank_offset

    @classmethod
    def of(cls, params):
        values = {f.name: getattr(params, f.name) for f in dataclasses.fields(params) if f.init}
        return cls(**values)


@dataclass
class Ramp:
    """Tank offset rising linearly by total (Hz) over duration (s) from start (s)."""
    start: float
    duration: float
    total: float

    def __post_init__(self):
        if not all(math.isfinite(x) for x in (self.start, self.duration, self.total)):
            raise ModelError("the ramp needs finite start, duration and total")
        if self.duration <= 0:
            raise ModelError("the ramp's duration must be positive")

    def offset(self, time):
        return self.total * min(max((time - self.start) / self.duration, 0.0), 1.0)


@dataclass
class RoundTrip(Ramp):
    """Tank offset out by total over duration from start, and back to 0 over as long again."""

    def offset(self, time):
        return super().offset(time) - super().offset(time - self.duration)


class TankDrift:
    """Moves a loop's tank along a ramp, once a REF cycle.

    The loop's parameters are replaced by drifting ones with no offset, so the loop runs as
    before until a ramp is set.
    """

    def __init__(self, loop):
        self.loop = loop
        loop.params = DriftingParameters.of(loop.params)
        self.ramp = None

    @property
    def offset(self):
        return self.loop.params.tank_offset

    def before_edge(self):
        """Sets the tank's offset from the coming REF edge on."""
        if self.ramp is not None:
            self.loop.params.tank_offset = self.ramp.offset(self.loop.next_ref)
