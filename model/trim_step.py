from dataclasses import dataclass, fields

from model.droop import Divider

CODES = range(16)


class TrimError(ValueError):
    pass


@dataclass
class Trim:
    """Divider against trim code, linear between the dividers fitted at two codes."""
    dividers: dict  # code: Divider

    def __post_init__(self):
        if len(self.dividers) != 2:
            raise TrimError(f"dividers at {len(self.dividers)} code(s); exactly two are needed")
        low, high = sorted(self.dividers)
        if low not in CODES or high not in CODES:
            raise TrimError(f"a code of {low} and {high} is outside 0 to 15")
        if self.dividers[high].ratio <= self.dividers[low].ratio:
            raise TrimError("the divider ratio falls with the code; the runs are not of this array")

    def at(self, code):
        if code not in CODES:
            raise TrimError(f"code {code} is outside 0 to 15")
        low, high = sorted(self.dividers)
        share = (code - low) / (high - low)
        values = {item.name: getattr(self.dividers[low], item.name) * (1 - share)
                  + getattr(self.dividers[high], item.name) * share for item in fields(Divider)}
        return Divider(**values)

    @property
    def ratio_step(self):
        low, high = sorted(self.dividers)
        return (self.dividers[high].ratio - self.dividers[low].ratio) / (high - low)

    def step(self, threshold):
        """Move of the trip point at VMEMS for one code, for a threshold at VDIV."""
        return threshold * self.ratio_step


def residue(trip, target):
    return trip - target
