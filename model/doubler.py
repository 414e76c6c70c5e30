import math
from dataclasses import dataclass, field

from model.mems import check_positive

BOLTZMANN_OVER_CHARGE = 8.617333e-5  # V/K

# Above this exponent the diode law goes on as its tangent, so a solver's trial step far into
# forward bias stays finite and its Jacobian stays usable.
EXPONENT_LIMIT = 40.0


@dataclass(frozen=True)
class Diode:
    """Diode-connected hv PMOS in weak inversion, I = Is (exp(V / (n Vt)) - 1)."""
    forward_voltage: float = 0.325  # V at reference_current
    reference_current: float = 200e-9  # A
    slope: float = 1.04  # n
    temperature: float = 27.0  # C

    def __post_init__(self):
        check_positive(self, ("forward_voltage", "reference_current", "slope"))
        if not math.isfinite(self.temperature) or self.temperature <= -273.15:
            raise ValueError(f"Diode.temperature must be above absolute zero, not {self.temperature!r}")

    @property
    def thermal_voltage(self):
        return BOLTZMANN_OVER_CHARGE * (self.temperature + 273.15)

    @property
    def saturation_current(self):
        return self.reference_current / math.expm1(self.forward_voltage / (self.slope * self.thermal_voltage))

    def current(self, voltage):
        scale = self.slope * self.thermal_voltage
        exponent = voltage / scale
        if exponent <= EXPONENT_LIMIT:
            return self.saturation_current * math.expm1(exponent)
        edge = math.exp(EXPONENT_LIMIT)
        return self.saturation_current * (edge - 1 + edge * (exponent - EXPONENT_LIMIT))


@dataclass(frozen=True)
class Doubler:
    """Bennet doubler: D1 from VSS to P2, D2 from P1 to VSS, D3 from P2 to VMEMS."""
    reservoir: float = 1e-9  # F, C1 from VMEMS to VSS
    transfer: float = 1e-9  # F, C2 from P2 to P1
    p1_pin: float = 2e-12  # F, P1 to VSS
    p2_pin: float = 2e-12  # F, P2 to VSS
    diode: Diode = field(default_factory=Diode)

    def __post_init__(self):
        check_positive(self, ("reservoir", "transfer", "p1_pin", "p2_pin"))
