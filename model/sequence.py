"""Sampling times of the conversion sequence"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ModelError

CLOCK_HZ = 500e3
SEQUENCER = Path(__file__).resolve().parent.parent / "rtl" / "sequencer.sv"
SLOTS = ("offset", "reference", "input")


@dataclass(frozen=True)
class Slot:
    """One normal slot, times in seconds from the rising edge that starts it."""

    bias_times: np.ndarray
    source_times: np.ndarray
    discharge_start: float
    length: float

    @property
    def transfers(self):
        return len(self.source_times)


def sequencer_constants(path=SEQUENCER):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"can't read the sequencer: {error}") from None
    constants = {}
    for name in ("RESET_CLOCKS", "GROUP_NORMAL", "DISCHARGE_NORMAL"):
        match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not match:
            raise ModelError(f"{path} defines no localparam {name}")
        constants[name] = int(match[1])
    return constants


def source_halves(reset, group):
    """True for each half clock that holds the source, from the slot's first clock to its discharge.

    This follows is_plus and is_minus of the sequencer: a "+" clock holds the source in its high
    (first) half, a "-" clock in its low half, in groups +, -, -, + with the last group one clock
    longer, and the reset clocks run as "+" clocks.
    """
    halves = []
    for clock in range(reset + 4 * group + 1):
        plus = clock < reset + group or clock >= reset + 3 * group
        minus = reset + group <= clock < reset + 3 * group
        halves += [plus, minus]
    return halves


def transfers(halves, first):
    """Pairs of half-clock indices (bias end, source end) for each run of source halves after first.

    Cs leaves VCMS at the end of a bias half and stays on VG until the source run ends, so two
    source halves in a row make one transfer.
    """
    if halves[first]:
        raise ModelError("the integration must start in a bias half")
    pairs, start = [], None
    for index in range(first + 1, len(halves)):
        if halves[index] and not halves[index - 1]:
            start = index
        if halves[index] and (index + 1 == len(halves) or not halves[index + 1]):
            pairs.append((start, index + 1))
    return pairs


def normal_slot(path=SEQUENCER):
    constants = sequencer_constants(path)
    reset, group = constants["RESET_CLOCKS"], constants["GROUP_NORMAL"]
    half = 0.5 / CLOCK_HZ

    # release of the reset at the falling edge of the last reset clock
    halves = source_halves(reset, group)
    pairs = np.array(transfers(halves, 2 * reset - 1), dtype=float)

    clocks = reset + 4 * group + 1 + constants["DISCHARGE_NORMAL"]
    return Slot(pairs[:, 0] * half, pairs[:, 1] * half, len(halves) * half, 2 * clocks * half)


def slot_starts(slot):
    """Start of each slot within a cycle, in the order offset, reference, input."""
    return {name: index * slot.length for index, name in enumerate(SLOTS)}
