"""Error model bench: the noise of one reading"""

import math
import sys

from . import ModelError, blocks, spice
from .conversion import Conversion
from .noise import noise_bandwidth, reading_weights, worst
from .reading import INPUTS, SOURCES, VREF, ReadingNoise
from .sequence import SLOTS, normal_slot


def say(text):
    print(f"model: {text}", flush=True)


def microvolts(variance):
    return math.sqrt(variance) * 1e6


def millivolts(volts):
    return f"{volts * 1e3:+.1f} mV" if volts else "0 mV"


def main():
    corner = spice.Corner.from_environment()
    say(f"{corner.name} corner, {corner.vdd:g} V, {corner.temp:g} C")

    # block simulations
    slot = normal_slot()
    say("running the front end's .noise in the source and bias halves")
    front_end = blocks.front_end(corner)
    say("running the discharge sink's .noise")
    discharge = blocks.discharge(corner)
    say("running the comparator's .noise at its trip")
    comparator = blocks.comparator(corner)
    say("reading the integrator's capacitors")
    capacitors = blocks.capacitors(corner)

    # conversion budget
    conversion = Conversion(slot.transfers, capacitors["cs"], capacitors["cp"], capacitors["cint"], discharge.idis,
                            front_end.gain, capacitors["cp"] * discharge.vcms)
    say(f"{conversion.transfers} transfers, Cs {conversion.cs * 1e12:.3f} pF, Cp {conversion.cp * 1e15:.1f} fF, "
        f"Cint {conversion.cint * 1e12:.2f} pF, Idis {conversion.idis * 1e9:.1f} nA, front-end gain {conversion.gain:.2f}, "
        f"pedestal {conversion.pedestal * 1e15:.1f} fC a transfer")
    conversion.check()
    say("these agree with the conversion budget within its tolerances")
    say(f"{conversion.seconds_per_volt * 1e3:.2f} us/mV, ramp {conversion.slope * 1e-6 * 1e3:.2f} mV/us, "
        f"comparator trip {comparator.trip_input * 1e6:+.0f} uV from VCMI, gain to the inverter stage {comparator.gain:.0f}")
    say(f"the thermopile's noise bandwidth at the front-end output is {noise_bandwidth(front_end.thermopile) * 1e-6:.2f} MHz")

    # reading noise at each input
    model = ReadingNoise(front_end, discharge, comparator, conversion, slot, corner.kelvin)
    readings = {}
    for vx in INPUTS:
        variances = model.reading(vx)
        readings[vx] = variances
        times = model.discharge_times(vx)
        say(f"reading at {millivolts(vx)}: {microvolts(sum(variances.values())):.2f} uV rms, discharge "
            + ", ".join(f"{name} {times[name] * 1e6:.1f} us" for name in SLOTS))
    totals = {vx: sum(variances.values()) for vx, variances in readings.items()}
    vx = worst(totals)

    # breakdown at the worst input
    say(f"worst input {millivolts(vx)}, each source over the whole reading:")
    for source in SOURCES:
        say(f"  {source}, {microvolts(readings[vx][source]):.2f} uV")
    say(f"each slot alone at {millivolts(vx)}, before the reading's weights:")
    independent = 0.0
    weights = reading_weights(vx, VREF)
    for name in SLOTS:
        alone = model.slot_alone(name, vx)
        independent += weights[name] ** 2 * sum(alone.values())
        for source in SOURCES:
            if alone[source]:
                say(f"  {name} slot, {source}, {microvolts(alone[source]):.2f} uV")
    say(f"with the three slots taken as independent the reading would be {microvolts(independent):.2f} uV rms")

    print(f"noise_uv = {microvolts(totals[vx]):.3f}")
    say("noise_uv is an estimate from .noise: the blocks' small-signal noise at their held operating points, "
        "sampled in the sequencer's order, since ngspice has no periodic noise analysis")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
