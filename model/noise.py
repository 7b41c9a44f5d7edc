"""Noise of one reading"""

from dataclasses import dataclass

import numpy as np

from . import ModelError

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Spectrum:
    """One-sided power spectral density on a rising frequency grid, in unit squared per Hz."""

    frequency: np.ndarray
    density: np.ndarray

    def at(self, frequency):
        """Log-log interpolation, flat below the grid and zero above it."""
        frequency = np.asarray(frequency, dtype=float)
        inside = np.clip(frequency, self.frequency[0], self.frequency[-1])
        value = np.exp(np.interp(np.log(inside), np.log(self.frequency), np.log(np.maximum(self.density, 1e-300))))
        return np.where(frequency > self.frequency[-1], 0.0, value)

    def __sub__(self, other):
        return Spectrum(self.frequency, self.density - other.at(self.frequency))

    def common(self, other):
        """The part of two spectra that both halves share: the lower of the two at each frequency."""
        return Spectrum(self.frequency, np.minimum(self.density, other.at(self.frequency)))


def noise_bandwidth(spectrum, reference=30e3):
    """Integral of a low-pass spectrum over its value at a frequency in the flat band."""
    return float(np.trapezoid(spectrum.density, spectrum.frequency) / spectrum.at(reference))


def reading_weights(vx, vref):
    """Weights of each slot's input-referred error in Vx = (Tx - Toff) / (Tref - Toff) * Vref."""
    return {"offset": vx / vref - 1, "reference": -vx / vref, "input": 1.0}


# sampled noise

def grid_sequence(times, weights, step):
    """Weights placed on a grid of equal steps, by the index of each time."""
    times, weights = np.asarray(times, dtype=float), np.asarray(weights, dtype=float)
    index = np.rint(times / step).astype(int)
    if np.any(np.abs(index * step - times) > 1e-6 * step) or np.any(index < 0):
        raise ModelError("a sampling time is off the half-clock grid")
    sequence = np.zeros(index.max() + 1)
    np.add.at(sequence, index, weights)
    return sequence


class Folded:
    """A spectrum folded into one period of a sampling grid.

    The variance of sum(w * x(t)) is the integral of S(f) |sum w exp(j 2 pi f t)|^2 df. With every
    t on a grid of one step, the pattern repeats every 1/step in frequency, so the noise is folded
    into one period and the pattern comes from an FFT of the weights on the grid. The period is
    split into `resolution` points for every step of the longest span that it serves.
    """

    def __init__(self, spectrum, step, span, resolution=16):
        self.step = step
        self.points = 1 << int(np.ceil(np.log2(resolution * (round(span / step) + 1))))
        period = 1 / step
        frequency = (np.arange(self.points) + 0.5) * period / self.points
        self.density = np.zeros(self.points)
        for alias in range(int(np.ceil(spectrum.frequency[-1] / period)) + 1):
            self.density += spectrum.at(frequency + alias * period)

    def variance(self, times, weights):
        sequence = grid_sequence(times, weights, self.step)
        if len(sequence) > self.points:
            raise ModelError("the sampling pattern is longer than the folded grid")
        # shift by half a bin, so that the sum is a midpoint rule
        shift = np.exp(-1j * np.pi * np.arange(len(sequence)) / self.points)
        pattern = np.abs(np.fft.fft(sequence * shift, self.points)) ** 2
        return float(np.sum(self.density * pattern) / (self.step * self.points))


def sampled_variance(spectrum, times, weights, step):
    return Folded(spectrum, step, np.max(times)).variance(times, weights)


# continuous-time noise seen through windows and at instants

class Dense:
    """A spectrum on bins for patterns off any grid: logarithmic from the spectrum's lowest
    frequency to 50 Hz, then 50 Hz wide up to 5 MHz, where the slots' spacing shows, and 1 kHz
    wide from there to 100 MHz."""

    def __init__(self, spectrum, fine=(50.0, 5e6), coarse=(1e3, 100e6)):
        lowest = min(spectrum.frequency[0], fine[0] / 10)
        edges = np.concatenate([np.geomspace(lowest, fine[0], 200)[:-1], np.arange(fine[0], fine[1], fine[0]),
                                np.arange(fine[1], coarse[1] + coarse[0] / 2, coarse[0])])
        self.frequency = (edges[1:] + edges[:-1]) / 2
        self.step = np.diff(edges)
        self.density = spectrum.at(self.frequency)

    def integral(self, kernel):
        return float(np.sum(self.density * np.abs(kernel) ** 2 * self.step))

    def window_variance(self, starts, durations, weights):
        """Variance of sum(w * the integral of x over each window)."""
        omega = 2j * np.pi * self.frequency
        kernel = np.zeros(len(omega), dtype=complex)
        for start, duration, weight in zip(starts, durations, weights):
            kernel += weight * np.exp(omega * start) * np.expm1(omega * duration) / omega
        return self.integral(kernel)

    def instant_variance(self, times, weights):
        """Variance of sum(w * x(t)) at instants off any grid."""
        kernel = np.zeros(len(self.frequency), dtype=complex)
        for time, weight in zip(times, weights):
            kernel += weight * np.exp(2j * np.pi * self.frequency * time)
        return self.integral(kernel)


# sources that are fresh at every event

def sampling_charge_variance(kelvin, capacitance, samplings):
    """kT/C of a plate that is isolated the given number of times, as charge squared."""
    return BOLTZMANN * kelvin * capacitance * samplings


def count_variance(period, edges=2):
    """Uniform quantisation of each pulse edge by an asynchronous counter, in seconds squared."""
    return edges * period ** 2 / 12


def worst(figures):
    """The input with the largest figure, from a dict of input to figure."""
    if not figures:
        raise ModelError("no input was evaluated")
    return max(figures, key=lambda vx: figures[vx])
