import math
from dataclasses import dataclass, fields

EPSILON_0 = 8.854e-12  # F/m, as in the bench


def check_positive(owner, names):
    for name in names:
        value = getattr(owner, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{type(owner).__name__}.{name} must be a positive number, not {value!r}")


@dataclass(frozen=True)
class Drive:
    acceleration: float = 0.35  # m/s^2, amplitude of the frame
    frequency: float = 56.0  # Hz

    def __post_init__(self):
        check_positive(self, ("frequency",))
        if not isinstance(self.acceleration, (int, float)) or not math.isfinite(self.acceleration) \
                or self.acceleration < 0:
            raise ValueError(f"Drive.acceleration must be zero or positive, not {self.acceleration!r}")

    def force(self, mass, time):
        return mass * self.acceleration * math.sin(2 * math.pi * self.frequency * time)


@dataclass(frozen=True)
class Resonator:
    mass: float = 1.0e-3  # kg
    resonance: float = 56.0  # Hz
    quality: float = 20.0
    area: float = 87e-6  # m^2, S
    gap: float = 50e-6  # m, G
    stop: float = 45e-6  # m
    stop_ratio: float = 1000.0  # stop stiffness over spring stiffness
    clamp: float = 49.5e-6  # m, C(x) only

    def __post_init__(self):
        check_positive(self, [field.name for field in fields(self)])
        if not self.stop < self.clamp < self.gap:
            raise ValueError("Resonator needs stop < clamp < gap")

    @property
    def stiffness(self):
        return self.mass * (2 * math.pi * self.resonance) ** 2

    @property
    def damping(self):
        return self.mass * 2 * math.pi * self.resonance / self.quality

    def capacitance(self, position):
        x = min(max(position, -self.clamp), self.clamp)
        return 2 * EPSILON_0 * self.area * self.gap / (self.gap ** 2 - x ** 2)

    def capacitance_slope(self, position):
        x = min(max(position, -self.clamp), self.clamp)
        return 4 * EPSILON_0 * self.area * self.gap * x / (self.gap ** 2 - x ** 2) ** 2

    def stop_force(self, position):
        overlap = max(position - self.stop, 0.0) - max(-position - self.stop, 0.0)
        return -self.stop_ratio * self.stiffness * overlap

    def acceleration(self, time, position, velocity, voltage, drive):
        """Frame drive, damping, spring, stops and the electrostatic pull 0.5 V^2 dC/dx."""
        force = (drive.force(self.mass, time) - self.damping * velocity - self.stiffness * position
                 + self.stop_force(position) + 0.5 * voltage ** 2 * self.capacitance_slope(position))
        return force / self.mass
