"""Known answers for the bench figures"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(path, names, columns):
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in zip(*columns):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


def run(argv, capsys):
    code = measure.main(argv)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, captured.err


# settling

def exponential_step(tau, amplitude, step_at=4e-6, until=8e-6, points=40001):
    time = np.linspace(0, until, points)
    value = 0.6 + amplitude * np.where(time > step_at, 1 - np.exp(-(time - step_at) / tau), 0)
    return time, value


@pytest.mark.parametrize("amplitude", [0.1275, -0.1275])
def test_settle_first_order(tmp_path, capsys, amplitude):
    tau = 100e-9
    time, value = exponential_step(tau, amplitude)
    path = write(tmp_path / "step.txt", ["time", "v(out)"], [time, value])
    code, figures, _ = run(["settle", path, "--signal", "v(out)", "--at", "4e-6", "--until", "8e-6", "--band", "5e-4", "--name", "settle_ns"], capsys)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(tau * math.log(1 / 5e-4) * 1e9, rel=0.01)


def test_settle_ringing_takes_last_exit():
    time = np.linspace(0, 8e-6, 80001)
    after = np.clip(time - 4e-6, 0, None)
    decay, period = 150e-9, 400e-9
    value = np.where(time > 4e-6, 1 - np.exp(-after / decay) * np.cos(2 * np.pi * after / period), 0.0)
    seconds = measure.settle_time(time, value, 4e-6, 8e-6, 5e-4)
    envelope = decay * math.log(1 / 5e-4)
    assert envelope - period / 2 < seconds <= envelope


def test_settle_band_scales():
    time, value = exponential_step(100e-9, 0.1)
    tight = measure.settle_time(time, value, 4e-6, 8e-6, 5e-4)
    loose = measure.settle_time(time, value, 4e-6, 8e-6, 1e-2)
    assert tight - loose == pytest.approx(100e-9 * math.log(20), rel=0.01)


def test_settle_unsettled_fails():
    time, value = exponential_step(2e-6, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 4e-6, 5e-6, 5e-4)


def test_settle_window_outside_run_fails():
    time, value = exponential_step(100e-9, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 4e-6, 9e-6, 5e-4)


def test_settle_flat_fails():
    time = np.linspace(0, 8e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.full_like(time, 0.6), 4e-6, 8e-6, 5e-4)


# phase margin

def two_pole(frequency, gain, pole1, pole2):
    s = 1j * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def exact_margin(gain, pole1, pole2):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, pole1, pole2)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))


@pytest.mark.parametrize("pole2", [3e6, 10e6, 40e6])
def test_margin_two_pole(tmp_path, capsys, pole2):
    frequency = np.logspace(2, 10, 801)
    loop = two_pole(frequency, 1e3, 2e3, pole2)
    path = write(tmp_path / "loop.txt", ["frequency", "loop", "loop"], [frequency, loop.real, loop.imag])
    code, figures, _ = run(["margin", path, "--signal", "loop", "--name", "pm_deg"], capsys)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(exact_margin(1e3, 2e3, pole2), abs=0.2)


def test_margin_third_pole_goes_past_180():
    frequency = np.logspace(2, 10, 2001)
    loop = two_pole(frequency, 1e4, 1e3, 2e6) / (1 + 1j * frequency / 3e6)
    assert measure.phase_margin(frequency, loop) < 0


def test_margin_least_of_several_crossings():
    frequency = np.logspace(0, 10, 8001)
    s = 1j * frequency
    # crosses unity near 3.4 kHz (59.5 deg), 100 kHz and 2.9 MHz (56.5 deg)
    loop = 1000 * (1 + s / 1e4) ** 3 / ((1 + s / 1e2) ** 2 * (1 + s / 1e6) ** 3)
    level = np.log(np.abs(loop))
    assert np.count_nonzero(np.sign(level[:-1]) != np.sign(level[1:])) == 3
    assert measure.phase_margin(frequency, loop) == pytest.approx(56.5, abs=0.3)
    assert measure.phase_margin(frequency[:4000], loop[:4000]) == pytest.approx(59.5, abs=0.3)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_margin_worst_in_both_orders(tmp_path, capsys, order):
    frequency = np.logspace(2, 10, 801)
    loops = {"fast": two_pole(frequency, 1e3, 2e3, 40e6), "slow": two_pole(frequency, 1e3, 2e3, 3e6)}
    names = ["frequency"] + [name for name in order for _ in range(2)]
    columns = [frequency] + [part for name in order for part in (loops[name].real, loops[name].imag)]
    path = write(tmp_path / "loops.txt", names, columns)
    code, figures, _ = run(["margin", path, "--signal", order[0], "--signal", order[1], "--worst", "--name", "pm_deg"], capsys)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(exact_margin(1e3, 2e3, 3e6), abs=0.2)


def test_margin_inverted_loop_fails():
    frequency = np.logspace(2, 10, 801)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -two_pole(frequency, 1e3, 2e3, 3e6))


def test_margin_never_unity_fails():
    frequency = np.logspace(2, 5, 301)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 1e3, 2e3, 3e6))


def test_margin_real_vector_fails(tmp_path, capsys):
    frequency = np.logspace(2, 10, 11)
    path = write(tmp_path / "real.txt", ["frequency", "loop"], [frequency, np.ones_like(frequency)])
    code, _, error = run(["margin", path, "--signal", "loop", "--name", "pm_deg"], capsys)
    assert code == 1 and "real" in error


def test_margin_names_must_pair(tmp_path, capsys):
    frequency = np.logspace(2, 10, 801)
    loop = two_pole(frequency, 1e3, 2e3, 3e6)
    path = write(tmp_path / "loop.txt", ["frequency", "a", "a", "b", "b"], [frequency, loop.real, loop.imag, loop.real, loop.imag])
    code, _, _ = run(["margin", path, "--signal", "a", "--signal", "b", "--name", "pm_deg"], capsys)
    assert code == 1


# DOUT pulses and the reading

def square(time, edges, high=1.2):
    """A waveform high between each (rise, fall) pair, with 1 ns ramps."""
    value = np.zeros_like(time)
    for rise, fall in edges:
        value = np.maximum(value, np.clip((time - rise) / 1e-9, 0, 1) * np.clip((fall - time) / 1e-9 + 1, 0, 1))
    return high * np.clip(value, 0, 1)


def cycle_waveforms(cycles, slot=40e-6):
    time = np.linspace(0, len(cycles) * 3 * slot + 5e-6, 400001)
    dout, frame = [], []
    for number, widths in enumerate(cycles):
        start = number * 3 * slot + 1e-6
        frame.append((start, start + slot))
        for index, width in enumerate(widths):
            begin = start + index * slot + 20e-6
            dout.append((begin, begin + width))
    return time, square(time, dout), square(time, frame)


def test_reading_known_pulses(tmp_path, capsys):
    quiet = (10e-6, 20e-6, 15e-6)
    rippled = (10e-6, 20e-6, 15.02e-6)
    time, dout, frame = cycle_waveforms([quiet, rippled])
    path = write(tmp_path / "whole.txt", ["time", "v(dout)", "v(frame)"], [time, dout, frame])
    code, figures, _ = run(["reading", path, "--vref", "2e-3", "--vin", "1e-3", "--vdd", "1.2"], capsys)
    assert code == 0
    assert figures["error_uv"] == pytest.approx(4.0, abs=0.01)
    assert figures["shift_uv"] == pytest.approx(4.0, abs=0.01)
    assert figures["tx_us"] == pytest.approx(15.02, abs=1e-3)


@pytest.mark.parametrize("vin, vref, expected", [(1e-3, 2e-3, 4.0), (1e-3, 4e-3, 1008.0), (-1e-3, 2e-3, 2004.0)])
def test_reading_applied_sources_from_file(tmp_path, capsys, vin, vref, expected):
    time, dout, frame = cycle_waveforms([(10e-6, 20e-6, 15e-6), (10e-6, 20e-6, 15.02e-6)])
    path = write(tmp_path / "whole.txt", ["time", "v(dout)", "v(frame)", "vin_applied", "vref_applied"],
                 [time, dout, frame, np.full_like(time, vin), np.full_like(time, vref)])
    code, figures, _ = run(["reading", path, "--vref-signal", "vref_applied", "--vin-signal", "vin_applied", "--vdd", "1.2"], capsys)
    assert code == 0
    assert figures["error_uv"] == pytest.approx(expected, abs=0.01)


def test_reading_moving_source_fails(tmp_path, capsys):
    time, dout, frame = cycle_waveforms([(10e-6, 20e-6, 15e-6), (10e-6, 20e-6, 15.02e-6)])
    path = write(tmp_path / "whole.txt", ["time", "v(dout)", "v(frame)", "vin_applied", "vref_applied"],
                 [time, dout, frame, np.full_like(time, 1e-3), 2e-3 + 1e-4 * time / time[-1]])
    code, figures, error = run(["reading", path, "--vref-signal", "vref_applied", "--vin-signal", "vin_applied", "--vdd", "1.2"], capsys)
    assert code == 1 and not figures and "constant" in error


def test_supply_current_of_quiet_cycle(tmp_path, capsys):
    time, dout, frame = cycle_waveforms([(10e-6, 20e-6, 15e-6), (10e-6, 20e-6, 15e-6)])
    quiet_end = 1e-6 + 120e-6
    current = np.where(time < quiet_end, -2.0e-3, -3.0e-3) + 1e-4 * np.sin(2 * np.pi * time / 2e-6)
    path = write(tmp_path / "whole.txt", ["time", "v(dout)", "v(frame)", "i(vsupply)"], [time, dout, frame, current])
    code, figures, _ = run(["reading", path, "--vref", "2e-3", "--vin", "1e-3", "--vdd", "1.2", "--supply", "i(vsupply)"], capsys)
    assert code == 0
    assert figures["idd_ma"] == pytest.approx(2.0, abs=0.01)


def test_reading_sign_follows_input(tmp_path, capsys):
    time, dout, frame = cycle_waveforms([(10e-6, 20e-6, 15.1e-6), (10e-6, 20e-6, 14.9e-6)])
    path = write(tmp_path / "whole.txt", ["time", "v(dout)", "v(frame)"], [time, dout, frame])
    code, figures, _ = run(["reading", path, "--vref", "2e-3", "--vin", "1e-3", "--vdd", "1.2"], capsys)
    assert code == 0
    assert figures["error_uv"] == pytest.approx(-20.0, abs=0.01)
    assert figures["shift_uv"] == pytest.approx(-40.0, abs=0.01)


def test_pulse_width_is_high_time():
    time = np.linspace(0, 100e-6, 100001)
    value = square(time, [(10e-6, 13e-6), (50e-6, 57e-6)])
    widths = [width for _, width in measure.pulses(time, value, 0.6)]
    assert widths == pytest.approx([3e-6, 7e-6], abs=2e-9)


def test_reading_formula():
    assert measure.reading(10e-6, 20e-6, 12.5e-6, 2e-3) == pytest.approx(0.5e-3)
    assert measure.reading(10e-6, 20e-6, 5e-6, 2e-3) == pytest.approx(-1e-3)
    with pytest.raises(measure.MeasureError):
        measure.reading(20e-6, 10e-6, 15e-6, 2e-3)


def test_reading_missing_pulse_fails(tmp_path, capsys):
    time, dout, frame = cycle_waveforms([(10e-6, 20e-6, 15e-6), (10e-6, 20e-6, 15e-6)])
    dout[time > 200e-6] = 0
    path = write(tmp_path / "whole.txt", ["time", "v(dout)", "v(frame)"], [time, dout, frame])
    code, _, error = run(["reading", path, "--vref", "2e-3", "--vin", "1e-3", "--vdd", "1.2"], capsys)
    assert code == 1 and "pulses" in error


def test_reading_one_cycle_fails(tmp_path, capsys):
    time, dout, frame = cycle_waveforms([(10e-6, 20e-6, 15e-6)])
    path = write(tmp_path / "whole.txt", ["time", "v(dout)", "v(frame)"], [time, dout, frame])
    code, _, error = run(["reading", path, "--vref", "2e-3", "--vin", "1e-3", "--vdd", "1.2"], capsys)
    assert code == 1 and "cycles" in error


def test_reading_needs_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    time, dout, frame = cycle_waveforms([(10e-6, 20e-6, 15e-6), (10e-6, 20e-6, 15e-6)])
    path = write(tmp_path / "whole.txt", ["time", "v(dout)", "v(frame)"], [time, dout, frame])
    code, _, error = run(["reading", path, "--vref", "2e-3", "--vin", "1e-3"], capsys)
    assert code == 1 and "supply" in error


# residual offset

def offset_waveforms(step_offset, step_input, fe_offset=0.0):
    time = np.linspace(0, 40e-6, 40001)
    vo = np.full_like(time, 0.8)
    vo = vo + np.where(time > 5e-6, step_offset * np.clip((time - 5e-6) / 14e-6, 0, 1), 0)
    vo = np.where(time > 20e-6, 0.8, vo)
    vo = vo + np.where(time > 25e-6, step_input * np.clip((time - 25e-6) / 14e-6, 0, 1), 0)
    fe = 0.6 + fe_offset * 51 + np.where((time % 2e-6) < 1e-6, 0.0, 0.0)
    return time, vo, fe, np.full_like(time, 0.6)


@pytest.mark.parametrize("residual", [3e-6, -3e-6])
def test_residual_offset_known(tmp_path, capsys, residual):
    gain = -71.4
    pedestal = -0.224
    time, vo, fe, vcm = offset_waveforms(pedestal, pedestal + residual * gain, fe_offset=1.5e-3)
    path = write(tmp_path / "offset.txt", ["time", "v(vo)", "v(fe_out)", "v(vcm)"], [time, vo, fe, vcm])
    code, figures, _ = run(["offset", path, "--offset-slot", "4.9e-6", "19.9e-6", "--input-slot", "24.9e-6", "39.9e-6",
                            "--gain", str(gain), "--bias-at", "3e-6", "--fe-gain", "51"], capsys)
    assert code == 0
    assert figures["residual_uv"] == pytest.approx(residual * 1e6, abs=0.01)
    assert figures["raw_uv"] == pytest.approx(1500, abs=0.5)


def test_residual_offset_slots_not_swapped():
    time, vo, _, _ = offset_waveforms(-0.224, -0.224 - 3e-6 * 71.4)
    forward = measure.residual_offset(time, vo, (4.9e-6, 19.9e-6), (24.9e-6, 39.9e-6), -71.4)
    backward = measure.residual_offset(time, vo, (24.9e-6, 39.9e-6), (4.9e-6, 19.9e-6), -71.4)
    assert forward == pytest.approx(3e-6, abs=1e-9)
    assert backward == pytest.approx(-3e-6, abs=1e-9)


def test_residual_offset_window_outside_fails():
    time, vo, _, _ = offset_waveforms(-0.224, -0.224)
    with pytest.raises(measure.MeasureError):
        measure.residual_offset(time, vo, (4.9e-6, 19.9e-6), (24.9e-6, 49.9e-6), -71.4)


# latch start and reset

def test_latch_known_widths():
    time = np.linspace(0, 100e-6, 200001)
    start_tripped = square(time, [(27e-6, 35.5e-6)])
    start_armed = square(time, [(27e-6, 35.503e-6)])
    reset_mid = square(time, [(27e-6, 30e-6), (67e-6, 75.52e-6)])
    spread, shift, _, _ = measure.latch_shifts([(time, start_tripped), (time, start_armed)], (time, reset_mid), 32e-6, 0.6)
    assert spread == pytest.approx(3e-9, abs=5e-11)
    assert shift == pytest.approx(20e-9, abs=5e-11)


@pytest.mark.parametrize("widths", [(8.51e-6, 8.5e-6), (8.5e-6, 8.51e-6)])
def test_latch_spread_in_both_orders(widths):
    time = np.linspace(0, 100e-6, 200001)
    runs = [(time, square(time, [(27e-6, 27e-6 + width)])) for width in widths]
    spread, _, _, _ = measure.latch_shifts(runs, runs[0], 0, 0.6)
    assert spread == pytest.approx(10e-9, abs=5e-11)


def test_latch_without_pulse_after_reset_fails():
    time = np.linspace(0, 100e-6, 20001)
    dout = square(time, [(27e-6, 35.5e-6)])
    with pytest.raises(measure.MeasureError):
        measure.latch_shifts([(time, dout)], (time, dout), 40e-6, 0.6)


def test_latch_without_any_pulse_fails():
    time = np.linspace(0, 100e-6, 20001)
    with pytest.raises(measure.MeasureError):
        measure.latch_shifts([(time, np.zeros_like(time))], (time, np.zeros_like(time)), 0, 0.6)


# trip point under ripple

def trip_rows(mode, first, step_width, shifts=None, slope=26e3, extra=0, steps=12):
    """Quiet runs at the first and last step, then rippled steps whose widths carry the given shifts, s."""
    shifts = np.zeros(steps) if shifts is None else np.asarray(shifts)
    rows = [(mode, 0, 0, first, slope, 0), (mode, steps - 1, 0, first + (steps - 1) * step_width, slope, 0)]
    rows += [(mode, step, 1, first + step * step_width + shifts[step], slope * 1.1, extra) for step in range(steps)]
    return rows


def trip_file(path, rows):
    with open(path, "w") as stream:
        stream.write("mode step ripple width slope extra\n")
        stream.writelines(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows)
    return str(path)


def test_trip_known_spread(tmp_path, capsys):
    shifts = np.zeros(12)
    shifts[3], shifts[8] = 4e-9, -2e-9
    rows = trip_rows(0, 1.5e-6, 28e-9, shifts) + trip_rows(1, 1.6e-6, 28e-9, slope=8.7e3)
    code, figures, _ = run(["trip", trip_file(tmp_path / "trip.txt", rows), "--gain", "70.8"], capsys)
    assert code == 0
    assert figures["spread_uv"] == pytest.approx(6e-9 * 26e3 / 70.8 * 1e6, rel=1e-3)
    assert figures["worst_uv"] == pytest.approx(4e-9 * 26e3 / 70.8 * 1e6, rel=1e-3)
    assert figures["extra_pulses"] == 0


def test_trip_later_trip_is_higher():
    runs = np.array(trip_rows(0, 1.5e-6, 28e-9, np.full(12, 1e-9)))
    assert np.all(measure.trip_shifts(runs, 70.8, 12) > 0)


def test_trip_steps_follow_the_quiet_line():
    runs = np.array(trip_rows(0, 1.5e-6, 28e-9))
    assert np.allclose(measure.trip_shifts(runs, 70.8, 12), 0, atol=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_trip_worst_mode_in_both_orders(tmp_path, capsys, order):
    small = trip_rows(0, 1.5e-6, 28e-9, np.arange(12) * 1e-10)
    large = trip_rows(1, 1.6e-6, 28e-9, np.arange(12) * 1e-9, slope=8.7e3)
    rows = (small + large) if order == 1 else (large + small)
    code, figures, _ = run(["trip", trip_file(tmp_path / "trip.txt", rows[::order]), "--gain", "70.8"], capsys)
    assert code == 0
    assert figures["spread_uv"] == pytest.approx(11e-9 * 8.7e3 / 70.8 * 1e6, rel=1e-3)


def test_trip_extra_pulses_counted(tmp_path, capsys):
    rows = trip_rows(0, 1.5e-6, 28e-9, extra=1) + trip_rows(1, 1.6e-6, 28e-9)
    code, figures, _ = run(["trip", trip_file(tmp_path / "trip.txt", rows), "--gain", "70.8"], capsys)
    assert code == 0 and figures["extra_pulses"] == 12


def test_trip_missing_step_fails(tmp_path, capsys):
    rows = trip_rows(0, 1.5e-6, 28e-9)[:-1] + trip_rows(1, 1.6e-6, 28e-9)
    code, figures, _ = run(["trip", trip_file(tmp_path / "trip.txt", rows), "--gain", "70.8"], capsys)
    assert code == 1 and not figures


def test_trip_missing_mode_fails(tmp_path, capsys):
    rows = trip_rows(0, 1.5e-6, 28e-9)
    code, figures, _ = run(["trip", trip_file(tmp_path / "trip.txt", rows), "--gain", "70.8"], capsys)
    assert code == 1 and not figures


def test_trip_without_second_quiet_run_fails():
    runs = np.array(trip_rows(0, 1.5e-6, 28e-9)[1:])
    with pytest.raises(measure.MeasureError):
        measure.trip_shifts(runs, 70.8, 12)


def test_trip_falling_ramp_fails():
    runs = np.array(trip_rows(0, 1.5e-6, 28e-9, slope=-26e3))
    with pytest.raises(measure.MeasureError):
        measure.trip_shifts(runs, 70.8, 12)


def test_trip_run_without_pulse_fails():
    rows = trip_rows(0, 1.5e-6, 28e-9)
    rows[7] = rows[7][:3] + (0.0,) + rows[7][4:]
    with pytest.raises(measure.MeasureError):
        measure.trip_shifts(np.array(rows), 70.8, 12)


@pytest.mark.parametrize("case", ["garbled.txt", "no_header.txt", "absent.txt"])
def test_trip_broken_file_fails(capsys, case):
    code, figures, error = run(["trip", os.path.join(CASES, case), "--gain", "70.8"], capsys)
    assert code == 1 and not figures and error.startswith("Error:")


# broken inputs

@pytest.mark.parametrize("case", ["garbled.txt", "no_header.txt", "nan_loop.txt", "absent.txt"])
def test_broken_file_fails(capsys, case):
    code, figures, error = run(["settle", os.path.join(CASES, case), "--signal", "v(out)", "--at", "0", "--until", "1e-9", "--band", "5e-4", "--name", "settle_ns"], capsys)
    assert code == 1 and not figures and error.startswith("Error:")


def test_unknown_signal_fails(tmp_path, capsys):
    time, value = exponential_step(100e-9, 0.1)
    path = write(tmp_path / "step.txt", ["time", "v(out)"], [time, value])
    code, _, error = run(["settle", path, "--signal", "v(other)", "--at", "4e-6", "--until", "8e-6", "--band", "5e-4", "--name", "settle_ns"], capsys)
    assert code == 1 and "v(other)" in error
