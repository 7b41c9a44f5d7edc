#!/usr/bin/env python3
"""Bench figures from ngspice wrdata files"""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_numbers(path):
    """The header's names and the rows of finite numbers under them, one number for each name."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if len(header) < 2:
        raise MeasureError(f"{path} has no header of names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has {data.shape} numbers under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")
    return header, data


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector appears as two columns under the same name (real, imaginary).
    """
    header, data = read_numbers(path)
    columns = {"scale": data[:, 0]}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def signal(columns, name):
    if name not in columns:
        raise MeasureError(f"no vector {name}; the file has {', '.join(k for k in columns if k != 'scale')}")
    return columns[name]


# settling

def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {stop:g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settle_time(time, value, step_at, until, band, average=50e-9):
    """Time from step_at until the signal stays within band * step of its final value.

    The final value is the mean over the last `average` seconds before `until`, and the start value
    the mean over the `average` seconds before step_at. The crossing is interpolated.
    """
    if time[0] > step_at - average or time[-1] < until:
        raise MeasureError(f"the run covers {time[0]:g} to {time[-1]:g} s, not {step_at - average:g} to {until:g} s")
    final = window_mean(time, value, until - average, until)
    start = window_mean(time, value, step_at - average, step_at)
    step = final - start
    if abs(step) < 1e-9:
        raise MeasureError("the signal does not step")
    limit = band * abs(step)
    after = (time > step_at) & (time <= until)
    t, error = time[after], np.abs(value[after] - final) - limit
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("the signal is still outside its band at the end of the window")
    t0, t1, e0, e1 = t[last], t[last + 1], error[last], error[last + 1]
    return float(t0 + (t1 - t0) * e0 / (e0 - e1) - step_at)


# loop gain

def phase_margin(frequency, loop):
    """Phase margin in degrees of a return ratio T (closed loop A/(1+T)), the least over its unity crossings."""
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies do not rise")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero somewhere")
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, so it never crosses unity from above")
    if abs(np.angle(loop[0], deg=True)) > 45:
        raise MeasureError(f"the loop gain has {np.angle(loop[0], deg=True):.0f} degrees at {frequency[0]:g} Hz; give T, positive at low frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    level = np.log(magnitude)
    margins = []
    for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[index] / (level[index] - level[index + 1])
        margins.append(180.0 + phase[index] + share * (phase[index + 1] - phase[index]))
    if not margins:
        raise MeasureError(f"the loop gain does not fall to unity below {frequency[-1]:g} Hz")
    return float(min(margins))


# DOUT timing and the calibrated reading

def crossings(time, value, level, rising):
    """Interpolated times where value crosses level in the given direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (level - v0) / (v1 - v0)


def pulses(time, value, level):
    """(start, width) of each whole high pulse."""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    found = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            found.append((float(start), float(later[0] - start)))
    return found


def cycle_times(time, dout, frame, level):
    """Discharge times (Toff, Tref, Tx) of every whole cycle, in order.

    FRAME is high during the offset slot, so the DOUT pulse that starts while FRAME is high is the
    offset one and the next two are the reference and the input.
    """
    frames = pulses(time, frame, level)
    found = []
    for index, (start, width) in enumerate(frames):
        stop = frames[index + 1][0] if index + 1 < len(frames) else time[-1]
        inside = [p for p in pulses(time, dout, level) if start <= p[0] < stop]
        if len(inside) != 3 or not start <= inside[0][0] < start + width:
            raise MeasureError(f"the cycle at {start * 1e6:.3f} us has {len(inside)} DOUT pulses, not an offset, a reference and an input one")
        found.append(tuple(width for _, width in inside))
    return found


def reading(t_offset, t_reference, t_input, vref):
    """Vx = (Tx - Toff) / (Tref - Toff) * Vref."""
    if t_reference <= t_offset:
        raise MeasureError(f"Tref ({t_reference:g} s) is not longer than Toff ({t_offset:g} s)")
    return (t_input - t_offset) / (t_reference - t_offset) * vref


# residual offset

def slot_step(time, value, start, stop, average=50e-9):
    """Change of value over a slot's integration, each end averaged over the time just before it."""
    return window_mean(time, value, stop - average, stop) - window_mean(time, value, start - average, start)


def residual_offset(time, vo, offset_slot, input_slot, gain):
    """Input-referred difference of the input slot's and the offset slot's integrations, V."""
    if gain == 0:
        raise MeasureError("the integration gain is zero")
    return (slot_step(time, vo, *input_slot) - slot_step(time, vo, *offset_slot)) / gain


# trip point under supply ripple

TRIP_COLUMNS = ["mode", "step", "ripple", "width", "slope", "extra"]
TRIP_MODES = {0: "short", 1: "normal"}


def read_trip_runs(path):
    """Rows of (mode, step, ripple, width, slope, extra) from the trip bench."""
    header, data = read_numbers(path)
    if header != TRIP_COLUMNS:
        raise MeasureError(f"{path} does not start with the header '{' '.join(TRIP_COLUMNS)}'")
    return data


def trip_shifts(runs, gain, steps):
    """Trip-point shift of each rippled step of one mode, referred to the input, V.

    Each step adds charge worth one share of a ripple period of ramp. Two quiet runs at the first
    and the last step give the width that the step would have without ripple, by a straight line.
    A longer discharge means that VO had to rise further, so the shift is the width's excess times
    the quiet ramp slope, divided by the VO change per volt of input.
    """
    quiet = runs[runs[:, 2] == 0]
    rippled = runs[runs[:, 2] != 0]
    ends = {int(step): (width, slope) for _, step, _, width, slope, _ in quiet}
    if len(quiet) != 2 or set(ends) != {0, steps - 1}:
        raise MeasureError(f"the quiet runs must be the steps 0 and {steps - 1}, not {sorted(ends)}")
    if len(rippled) != steps or sorted(rippled[:, 1].astype(int)) != list(range(steps)):
        raise MeasureError(f"the rippled runs must be the steps 0 to {steps - 1}, once each")
    (first, slope), (last, _) = ends[0], ends[steps - 1]
    if first <= 0 or last <= first or slope <= 0:
        raise MeasureError(f"the quiet widths {first:g} and {last:g} s and slope {slope:g} V/s do not describe a rising ramp")
    if np.any(rippled[:, 3] <= 0):
        raise MeasureError("a rippled run has no DOUT pulse")
    rippled = rippled[np.argsort(rippled[:, 1])]
    expected = first + (last - first) * rippled[:, 1] / (steps - 1)
    return (rippled[:, 3] - expected) * slope / gain


def command_trip(args):
    if args.gain <= 0:
        raise MeasureError("the gain must be positive")
    runs = read_trip_runs(args.file)
    if len(runs) != len(TRIP_MODES) * (args.steps + 2):
        raise MeasureError(f"the file holds {len(runs)} runs, not {len(TRIP_MODES) * (args.steps + 2)}")
    spreads, worst = [], []
    for mode, name in TRIP_MODES.items():
        shifts = trip_shifts(runs[runs[:, 0] == mode], args.gain, args.steps)
        print(f"{name}: trip shift by step, uV: " + " ".join(f"{shift * 1e6:+.2f}" for shift in shifts))
        spreads.append(shifts.max() - shifts.min())
        worst.append(np.abs(shifts).max())
        print(f"{name}: spread {spreads[-1] * 1e6:.3f} uV")
    figure("spread_uv", max(spreads) * 1e6)
    figure("worst_uv", max(worst) * 1e6)
    figure("extra_pulses", float(np.count_nonzero(runs[:, 5] != 0)))


# trip latch

def latch_shifts(starts, reset, after, level):
    """Spread of the first discharge times over runs started from each latch state, and the shift
    of the first discharge time after a reset in mid-discharge. Each run is (time, dout)."""
    first = []
    for time, dout in starts:
        found = pulses(time, dout, level)
        if not found:
            raise MeasureError("a run has no whole DOUT pulse")
        first.append(found[0][1])
    time, dout = reset
    later = [width for start, width in pulses(time, dout, level) if start > after]
    if not later:
        raise MeasureError(f"the reset run has no whole DOUT pulse after {after * 1e6:g} us")
    return max(first) - min(first), later[0] - first[0], first, later[0]


# command line

def figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def command_settle(args):
    columns = read_table(args.file)
    value = signal(columns, args.signal)
    if np.iscomplexobj(value):
        raise MeasureError(f"{args.signal} is complex, so it is not a transient")
    seconds = settle_time(columns["scale"], value, args.at, args.until, args.band)
    figure(args.name, seconds * 1e9)


def command_margin(args):
    columns = read_table(args.file)
    margins = []
    for name in args.signal:
        loop = signal(columns, name)
        if not np.iscomplexobj(loop):
            raise MeasureError(f"{name} is real, so it is not a loop gain from .ac")
        margins.append(phase_margin(columns["scale"], loop))
        print(f"{name}: phase margin {margins[-1]:.2f} degrees")
    if args.worst:
        if len(args.name) != 1:
            raise MeasureError("--worst takes one --name")
        figure(args.name[0], min(margins))
    else:
        if len(args.name) != len(args.signal):
            raise MeasureError("give one --name for each --signal")
        for name, margin in zip(args.name, margins):
            figure(name, margin)


def applied(columns, value, name):
    """A source value given on the command line, or the mean of the deck's own record of it."""
    if name is None:
        return value
    record = signal(columns, name)
    if np.ptp(record) > 1e-3 * abs(np.mean(record)) + 1e-9:
        raise MeasureError(f"{name} is not constant through the run")
    return float(np.mean(record))


def command_reading(args):
    if math.isnan(args.vdd):
        raise MeasureError("the supply is unknown: give --vdd or set SIGNOFF_VDD")
    columns = read_table(args.file)
    time = columns["scale"]
    args.vref = applied(columns, args.vref, args.vref_signal)
    args.vin = applied(columns, args.vin, args.vin_signal)
    level = args.vdd / 2
    cycles = cycle_times(time, signal(columns, args.dout), signal(columns, args.frame), level)
    if len(cycles) < 2:
        raise MeasureError(f"the run holds {len(cycles)} whole cycles, not a quiet and a rippled one")
    values = []
    for number, (t_offset, t_reference, t_input) in enumerate(cycles[-2:]):
        values.append(reading(t_offset, t_reference, t_input, args.vref))
        print(f"cycle {number + 1}: Toff {t_offset * 1e6:.4f} us, Tref {t_reference * 1e6:.4f} us, Tx {t_input * 1e6:.4f} us, reading {values[-1] * 1e6:.3f} uV")
    quiet, rippled = values
    figure("error_uv", (rippled - args.vin) * 1e6)
    figure("shift_uv", (rippled - quiet) * 1e6)
    figure("tx_us", cycles[-1][2] * 1e6)
    if args.supply:
        starts = [start for start, _ in pulses(time, signal(columns, args.frame), level)][-2:]
        current = signal(columns, args.supply)
        figure("idd_ma", -window_mean(time, current, starts[0], starts[1]) * 1e3)


def command_offset(args):
    columns = read_table(args.file)
    time = columns["scale"]
    vo = signal(columns, args.vo)
    residual = residual_offset(time, vo, args.offset_slot, args.input_slot, args.gain)
    raw = window_mean(time, signal(columns, args.fe) - signal(columns, args.vcm), args.bias_at - 50e-9, args.bias_at) / args.fe_gain
    figure("residual_uv", residual * 1e6)
    figure("raw_uv", raw * 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from ngspice wrdata files")
    commands = parser.add_subparsers(dest="command", required=True)

    settle = commands.add_parser("settle", help="settling time after a step")
    settle.add_argument("file")
    settle.add_argument("--signal", required=True)
    settle.add_argument("--at", type=float, required=True, help="time of the step, s")
    settle.add_argument("--until", type=float, required=True, help="end of the window, s")
    settle.add_argument("--band", type=float, required=True, help="error band as a share of the step")
    settle.add_argument("--name", required=True)
    settle.set_defaults(run=command_settle)

    margin = commands.add_parser("margin", help="phase margin of return ratios")
    margin.add_argument("file")
    margin.add_argument("--signal", action="append", required=True)
    margin.add_argument("--name", action="append", required=True)
    margin.add_argument("--worst", action="store_true", help="print one figure, the least margin")
    margin.set_defaults(run=command_margin)

    read = commands.add_parser("reading", help="calibrated reading of the last quiet and rippled cycles")
    read.add_argument("file")
    read.add_argument("--dout", default="v(dout)")
    read.add_argument("--frame", default="v(frame)")
    reference = read.add_mutually_exclusive_group(required=True)
    reference.add_argument("--vref", type=float, help="reference, V")
    reference.add_argument("--vref-signal", help="vector holding the applied reference, V")
    source = read.add_mutually_exclusive_group(required=True)
    source.add_argument("--vin", type=float, help="true input, V")
    source.add_argument("--vin-signal", help="vector holding the applied input, V")
    read.add_argument("--supply", help="current of the supply source (ngspice sign), averaged over the quiet cycle")
    read.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    read.set_defaults(run=command_reading)

    offset = commands.add_parser("offset", help="residual offset after offset subtraction")
    offset.add_argument("file")
    offset.add_argument("--vo", default="v(vo)")
    offset.add_argument("--fe", default="v(fe_out)")
    offset.add_argument("--vcm", default="v(vcm)")
    offset.add_argument("--offset-slot", type=float, nargs=2, required=True, metavar=("START", "END"), help="offset slot's integration, s")
    offset.add_argument("--input-slot", type=float, nargs=2, required=True, metavar=("START", "END"), help="input slot's integration, s")
    offset.add_argument("--gain", type=float, required=True, help="VO change per volt of input over one slot")
    offset.add_argument("--bias-at", type=float, required=True, help="end of a bias half, s")
    offset.add_argument("--fe-gain", type=float, required=True, help="front-end gain")
    offset.set_defaults(run=command_offset)

    trip = commands.add_parser("trip", help="trip-point spread over ripple phases")
    trip.add_argument("file")
    trip.add_argument("--gain", type=float, required=True, help="VO change per volt of input over one slot")
    trip.add_argument("--steps", type=int, default=12, help="charge steps across one ripple period")
    trip.set_defaults(run=command_trip)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
