"""Input-referred noise of one normal reading at gain 51"""

import numpy as np

from .noise import Dense, Folded, count_variance, reading_weights, sampling_charge_variance
from .sequence import CLOCK_HZ, SLOTS, slot_starts

VREF = 2e-3
INPUTS = (-2.5e-3, -2e-3, -1e-3, 0.0, 1e-3, 2e-3, 2.5e-3)
COUNT_PERIOD = 10e-9
SOURCES = ("front end", "10 kOhm source", "kT/C", "Idis", "comparator", "count")


class ReadingNoise:
    """Every noise source of a reading, each referred to the input through the conversion.

    Front-end noise is sampled at the end of each bias half (sign -) and each source half (sign +)
    over the three slots of a cycle, each slot scaled by its weight in the reading. What the two
    halves share is taken as one process seen by both samples; what only one half has is seen by
    that half's samples alone. The thermopile is seen only in the input slot's source halves.
    """

    def __init__(self, front_end, discharge, comparator, conversion, slot, kelvin):
        self.conversion, self.slot, self.kelvin = conversion, slot, kelvin
        self.starts = slot_starts(slot)
        self.gain = front_end.gain
        half, span = 0.5 / CLOCK_HZ, len(SLOTS) * slot.length
        common = front_end.source.common(front_end.bias)
        self.shared = Folded(common, half, span)
        self.source_only = Folded(front_end.source - common, half, span)
        self.bias_only = Folded(front_end.bias - common, half, span)
        self.thermopile = Folded(front_end.thermopile, half, span)
        self.sink = Dense(discharge.noise)
        self.trip = Dense(comparator.noise)

    def samples(self, weights, times):
        """Times and input-referred weights of one kind of sample over the weighted slots."""
        scale = 1 / (self.slot.transfers * self.gain)
        placed = [(self.starts[name] + times, np.full(len(times), weight * scale)) for name, weight in weights.items()]
        return np.concatenate([time for time, _ in placed]), np.concatenate([weight for _, weight in placed])

    def discharge_times(self, vx):
        volts = {"offset": 0.0, "reference": VREF, "input": vx}
        return {name: self.conversion.discharge_time(volts[name]) for name in SLOTS}

    def variances(self, weights, vx):
        """Input-referred variance of each source in V^2 for the given slot weights and input."""
        conversion, slot = self.conversion, self.slot
        source_t, source_w = self.samples(weights, slot.source_times)
        bias_t, bias_w = self.samples(weights, slot.bias_times)
        front_end = (self.shared.variance(np.concatenate([source_t, bias_t]), np.concatenate([source_w, -bias_w]))
                     + self.source_only.variance(source_t, source_w) + self.bias_only.variance(bias_t, bias_w))

        # thermopile in the input slot's source halves
        thermopile = 0.0
        if weights.get("input"):
            input_t, input_w = self.samples({"input": weights["input"]}, slot.source_times)
            thermopile = self.thermopile.variance(input_t, input_w)

        # Cs and Cp isolated twice a transfer, at the end of each half
        charge = sampling_charge_variance(self.kelvin, conversion.cs + conversion.cp, 2 * slot.transfers)
        sum_of_squares = sum(weight ** 2 for weight in weights.values())
        ktc = sum_of_squares * charge / conversion.charge_per_volt ** 2

        # Idis over each discharge, the comparator at each trip
        durations = self.discharge_times(vx)
        names = list(weights)
        starts = [self.starts[name] + slot.discharge_start for name in names]
        ends = [start + durations[name] for start, name in zip(starts, names)]
        idis = self.sink.window_variance(starts, [durations[name] for name in names],
                                         [weights[name] / conversion.charge_per_volt for name in names])
        trip = self.trip.instant_variance(ends, [weights[name] * conversion.cint / conversion.charge_per_volt
                                                 for name in names])

        # host count, both edges of every pulse
        count = sum_of_squares * count_variance(COUNT_PERIOD) / conversion.seconds_per_volt ** 2
        return dict(zip(SOURCES, (front_end, thermopile, ktc, idis, trip, count)))

    def reading(self, vx):
        return self.variances(reading_weights(vx, VREF), vx)

    def slot_alone(self, name, vx=0.0):
        return self.variances({name: 1.0}, vx)
