"""Conversion budget from the block simulations"""

from dataclasses import dataclass

from . import ModelError

# normal measurement at gain 51, from the architecture's conversion budget: value and tolerance
BUDGET = {
    "transfers": (48, 0.0),
    "cs": (0.5e-12, 0.15),
    "cp": (112e-15, 0.15),
    "cint": (17.28e-12, 0.15),
    "idis": (153e-9, 0.10),
    "pedestal": (85e-15, 0.25),
    "gain": (51.0, 0.05),
}


@dataclass(frozen=True)
class Conversion:
    """One slot's charge and discharge: transfers, capacitors in F, Idis in A, pedestal in C per transfer."""

    transfers: int
    cs: float
    cp: float
    cint: float
    idis: float
    gain: float
    pedestal: float

    @property
    def charge_per_volt(self):
        return self.transfers * self.cs * self.gain

    @property
    def seconds_per_volt(self):
        return self.charge_per_volt / self.idis

    @property
    def slope(self):
        """Rise of VO during the discharge, V/s."""
        return self.idis / self.cint

    def discharge_time(self, volts):
        return self.transfers * (self.cs * self.gain * volts + self.pedestal) / self.idis

    def departures(self):
        """Each quantity's relative departure from the budget, and whether it is within tolerance."""
        result = {}
        for name, (budget, tolerance) in BUDGET.items():
            departure = getattr(self, name) / budget - 1
            result[name] = (departure, abs(departure) <= tolerance + 1e-12)
        return result

    def check(self):
        failed = [f"{name} {departure:+.1%}" for name, (departure, within) in self.departures().items() if not within]
        if failed:
            raise ModelError(f"the netlists depart from the conversion budget: {', '.join(failed)}")
        if self.discharge_time(-2.5e-3) <= 0:
            raise ModelError("the pedestal does not cover -2.5 mV, so a discharge time would be negative")
