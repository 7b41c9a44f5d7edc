"""Known answers for the error model"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import ModelError, blocks, spice  # noqa: E402
from model.conversion import BUDGET, Conversion  # noqa: E402
from model.noise import (BOLTZMANN, Dense, Folded, Spectrum, count_variance, noise_bandwidth,  # noqa: E402
                         reading_weights, sampled_variance, sampling_charge_variance, worst)
from model.reading import ReadingNoise, VREF  # noqa: E402
from model.sequence import normal_slot, sequencer_constants, slot_starts, source_halves  # noqa: E402

HALF = 1e-6


def near(expected, rel=1e-6):
    """pytest.approx without its absolute tolerance, which would swallow every figure here."""
    return pytest.approx(expected, rel=rel, abs=0)
FREQUENCY = np.logspace(-1, 9, 2001)


def one_pole(white, pole):
    return Spectrum(FREQUENCY, white / (1 + (FREQUENCY / pole) ** 2))


def pole_variance(white, pole):
    """Variance of one-sided white noise through one pole: S0 * pi / 2 * fp."""
    return white * math.pi / 2 * pole


def pole_covariance(times, weights, white, pole):
    """The same sum in the time domain, from the autocorrelation sigma^2 exp(-2 pi fp |tau|)."""
    times, weights = np.asarray(times), np.asarray(weights)
    lag = np.abs(times[:, None] - times[None, :])
    return float(weights @ (pole_variance(white, pole) * np.exp(-2 * math.pi * pole * lag)) @ weights)


def slot_pattern(slot):
    times = np.concatenate([slot.bias_times, slot.source_times])
    weights = np.concatenate([-np.ones(slot.transfers), np.ones(slot.transfers)])
    return times, weights


# sequence

def test_slot_has_48_transfers_balanced_on_both_edges():
    print("checking the normal slot's transfers")
    slot = normal_slot()
    assert slot.transfers == 48
    bias_edges = np.rint(slot.bias_times / HALF).astype(int) % 2
    assert np.count_nonzero(bias_edges == 0) == 24
    assert np.count_nonzero(bias_edges == 1) == 24
    assert slot.bias_times[0] == near(4e-6)
    assert slot.source_times[0] == near(5e-6)
    assert np.all(slot.source_times > slot.bias_times)
    lengths = np.rint((slot.source_times - slot.bias_times) / HALF)
    assert np.count_nonzero(lengths == 2) == 1
    assert np.count_nonzero(lengths == 1) == 47
    assert slot.discharge_start == near(102e-6)
    assert slot.length == near(166e-6)
    assert slot_starts(slot) == {"offset": 0.0, "reference": near(166e-6), "input": near(332e-6)}


def test_sequencer_without_constant_fails(tmp_path):
    path = tmp_path / "sequencer.sv"
    path.write_text((ROOT / "rtl" / "sequencer.sv").read_text().replace("GROUP_NORMAL = 12", "GROUP_LONG = 12"))
    with pytest.raises(ModelError):
        sequencer_constants(path)
    with pytest.raises(ModelError):
        sequencer_constants(tmp_path / "absent.sv")


def test_order_matches_the_sequencer_rtl(tmp_path):
    print("running the sequencer in Icarus")
    compiled = tmp_path / "trace.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "rtl" / "sequencer.sv"),
                    str(CASES / "model_sequencer_tb.sv")], check=True)
    lines = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True).stdout.split("\n")
    halves = [(line[0], [int(word) for word in line.split()[1:]]) for line in lines if line[:2] in ("H ", "L ")]
    assert len(halves) == 1200

    # take the second offset slot, from the clock whose high half first shows FRAME
    starts = [index for index in range(2, len(halves), 2) if halves[index][1][4] and not halves[index - 2][1][4]]
    first = starts[1]
    constants = sequencer_constants()
    expected = source_halves(constants["RESET_CLOCKS"], constants["GROUP_NORMAL"])
    seen = [values[0] if half == "H" else values[1] for half, values in halves[first:first + len(expected)]]
    assert seen == expected

    # reset released at the falling edge of the last reset clock, discharge window after the last group
    reset = [values[2] for _, values in halves[first:first + 6]]
    assert reset == [1, 1, 1, 0, 0, 0]
    window = [values[3] for _, values in halves[first:first + 2 * 83]]
    assert window == [0] * len(expected) + [1] * (2 * 83 - len(expected))


# sampled noise

def test_white_noise_one_sample_gives_pole_variance():
    print("one sample of white noise through one pole")
    spectrum = one_pole(1e-16, 300e3)
    assert sampled_variance(spectrum, [5e-6], [1.0], HALF) == near(pole_variance(1e-16, 300e3), rel=2e-3)


@pytest.mark.parametrize("pole", [100e3, 300e3, 2e6])
def test_white_noise_slot_pattern_gives_its_sampled_variance(pole):
    print(f"slot pattern, white noise through a pole at {pole:g} Hz")
    times, weights = slot_pattern(normal_slot())
    expected = pole_covariance(times, weights, 1e-16, pole)
    assert sampled_variance(one_pole(1e-16, pole), times, weights, HALF) == near(expected, rel=3e-3)


def test_white_noise_far_apart_samples_add():
    spectrum = one_pole(1e-16, 2e6)
    single = pole_variance(1e-16, 2e6)
    assert sampled_variance(spectrum, [2e-6, 40e-6], [1.0, 1.0], HALF) == near(2 * single, rel=3e-3)
    assert sampled_variance(spectrum, [2e-6, 40e-6], [1.0, -1.0], HALF) == near(2 * single, rel=3e-3)
    assert sampled_variance(spectrum, [2e-6], [2.0], HALF) == near(4 * single, rel=3e-3)


def test_flicker_is_suppressed_by_the_difference_sampling():
    print("flicker noise through the +, -, -, + difference sampling")
    slot = normal_slot()
    times, weights = slot_pattern(slot)
    density = 1e-10 / FREQUENCY / (1 + (FREQUENCY / 2e6) ** 2)
    flicker = Spectrum(FREQUENCY, density)
    chopped = sampled_variance(flicker, times, weights, HALF)
    plain = sampled_variance(flicker, slot.source_times, np.ones(slot.transfers), HALF)
    assert chopped < 0.05 * plain

    # The flicker below 20 kHz nearly all goes: only the part above the sampling's reach is left.
    fast = Spectrum(FREQUENCY, density * (FREQUENCY / 20e3) ** 2 / (1 + (FREQUENCY / 20e3) ** 2))
    assert sampled_variance(fast, times, weights, HALF) == near(chopped, rel=0.02)
    assert sampled_variance(fast, slot.source_times, np.ones(slot.transfers), HALF) < 0.1 * plain

    # a sign error in the bias samples would leave the flicker in
    summed = sampled_variance(flicker, times, np.abs(weights), HALF)
    assert summed > 100 * chopped

    # the result does not hang on the lowest frequency of the spectrum
    lower = np.logspace(-3, 9, 2401)
    deeper = sampled_variance(Spectrum(lower, 1e-10 / lower / (1 + (lower / 2e6) ** 2)), times, weights, HALF)
    assert deeper == near(chopped, rel=0.01)


def test_one_pole_noise_bandwidth_is_pi_over_2_times_the_pole():
    assert noise_bandwidth(one_pole(1e-16, 1.7e6)) == near(math.pi / 2 * 1.7e6, rel=2e-3)


def test_off_grid_time_fails():
    with pytest.raises(ModelError):
        sampled_variance(one_pole(1e-16, 1e6), [1.3e-6], [1.0], HALF)


def test_folded_grid_too_short_fails():
    folded = Folded(one_pole(1e-16, 1e6), HALF, 10e-6)
    with pytest.raises(ModelError):
        folded.variance([1e-3], [1.0])


def test_window_of_white_current_gives_s_t_over_2():
    print("white current integrated over a window")
    white = Dense(Spectrum(FREQUENCY, np.full(len(FREQUENCY), 1e-26)))
    assert white.window_variance([10e-6], [40e-6], [1.0]) == near(1e-26 * 40e-6 / 2, rel=5e-3)
    assert white.window_variance([10e-6], [5e-6], [2.0]) == near(4 * 1e-26 * 5e-6 / 2, rel=5e-3)


def test_equal_windows_cancel_slow_noise():
    slow = Dense(Spectrum(FREQUENCY, 1e-22 / FREQUENCY / (1 + (FREQUENCY / 100.0) ** 2)))
    alone = slow.window_variance([0.0], [40e-6], [1.0])
    assert alone == near(1e-22 * 40e-6 ** 2 * math.log(100.0 / 0.1), rel=0.05)
    difference = slow.window_variance([0.0, 166e-6], [40e-6, 40e-6], [1.0, -1.0])
    assert difference < 0.03 * alone
    summed = slow.window_variance([0.0, 166e-6], [40e-6, 40e-6], [1.0, 1.0])
    assert summed == near(4 * alone, rel=0.01)


def test_instant_of_band_limited_noise_gives_its_variance():
    spectrum = one_pole(1e-16, 1e6)
    dense = Dense(spectrum)
    assert dense.instant_variance([3e-6], [1.0]) == near(pole_variance(1e-16, 1e6), rel=0.01)


def test_ktc_and_count():
    assert sampling_charge_variance(300.0, 1e-12, 1) == near(BOLTZMANN * 300 * 1e-12, rel=1e-12)
    assert sampling_charge_variance(300.0, 1e-12, 96) == near(96 * BOLTZMANN * 300 * 1e-12, rel=1e-12)
    assert count_variance(10e-9) == near(2 * 1e-16 / 12, rel=1e-12)


# reading

def test_weights_at_minus_and_plus_full_scale():
    assert reading_weights(-2.5e-3, 2e-3) == {"offset": near(-2.25), "reference": near(1.25),
                                              "input": 1.0}
    assert reading_weights(2.5e-3, 2e-3) == {"offset": near(0.25), "reference": near(-1.25),
                                             "input": 1.0}
    assert reading_weights(0.0, 2e-3) == {"offset": -1.0, "reference": 0.0, "input": 1.0}


@pytest.mark.parametrize("figures, expected", [
    ({-2.5e-3: 6.0, 2.5e-3: 4.0}, -2.5e-3),
    ({2.5e-3: 4.0, -2.5e-3: 6.0}, -2.5e-3),
    ({-1e-3: 3.0, 1e-3: 5.0}, 1e-3),
    ({1e-3: 5.0, -1e-3: 3.0}, 1e-3),
])
def test_worst_input_in_either_order(figures, expected):
    assert worst(figures) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        worst({})


def budget_conversion(**changes):
    values = {name: value for name, (value, _) in BUDGET.items()}
    values.update(changes)
    return Conversion(**values)


def test_conversion_matches_the_budget_table():
    conversion = budget_conversion()
    assert conversion.charge_per_volt * 1e-3 == near(1.224e-12, rel=1e-3)
    assert conversion.seconds_per_volt * 1e-3 == near(8.0e-6, rel=1e-3)
    assert conversion.discharge_time(0.0) == near(26.67e-6, rel=1e-3)
    assert conversion.discharge_time(-2.5e-3) == near(6.667e-6, rel=1e-2)
    assert conversion.discharge_time(2.5e-3) == near(46.67e-6, rel=1e-2)
    assert conversion.slope == near(8.854e3, rel=1e-3)
    conversion.check()


@pytest.mark.parametrize("name, factor", [("cs", 2.0), ("idis", 0.5), ("cint", 2.0), ("gain", 0.5)])
def test_conversion_far_from_the_budget_fails(name, factor):
    with pytest.raises(ModelError):
        budget_conversion(**{name: BUDGET[name][0] * factor}).check()


class Stub:
    def __init__(self, **values):
        self.__dict__.update(values)


def synthetic_model(pole=2e6):
    """A model of white sources with known answers: front end, thermopile, sink and comparator."""
    flat = Spectrum(FREQUENCY, np.full(len(FREQUENCY), 1e-26))
    front_end = Stub(source=one_pole(4e-13, pole), bias=one_pole(9e-13, pole), thermopile=one_pole(1e-12, pole),
                     gain=50.0)
    discharge = Stub(noise=flat)
    comparator = Stub(noise=one_pole(1e-16, 1e6))
    return ReadingNoise(front_end, discharge, comparator, budget_conversion(gain=50.0), normal_slot(), 300.0)


def test_reading_terms_have_their_textbook_size():
    print("each source of a synthetic reading against its textbook size")
    model = synthetic_model()
    conversion, slot = model.conversion, model.slot
    scale = slot.transfers * model.gain
    alone = model.slot_alone("input", 0.0)

    # the thermopile: 48 independent samples of sigma^2, averaged over the transfers and the gain
    assert alone["10 kOhm source"] == near(48 * pole_variance(1e-12, 2e6) / scale ** 2, rel=0.01)
    # front end: every transfer holds a source sample and a noisier bias sample
    front_end = 48 * (pole_variance(4e-13, 2e6) + pole_variance(9e-13, 2e6))
    assert alone["front end"] == near(front_end / scale ** 2, rel=0.01)
    # kT/C of Cs and Cp, twice a transfer
    charge = 2 * 48 * BOLTZMANN * 300 * (conversion.cs + conversion.cp)
    assert alone["kT/C"] == near(charge / conversion.charge_per_volt ** 2, rel=1e-9)
    # white sink current over the input's discharge
    time = conversion.discharge_time(0.0)
    assert alone["Idis"] == near(1e-26 * time / 2 / conversion.charge_per_volt ** 2, rel=0.01)
    # one trip, through the ramp and the conversion
    trip = pole_variance(1e-16, 1e6) * (conversion.cint / conversion.charge_per_volt) ** 2
    assert alone["comparator"] == near(trip, rel=0.01)
    # two edges of one pulse
    assert alone["count"] == near(2 * 1e-16 / 12 / conversion.seconds_per_volt ** 2, rel=1e-9)


def test_reading_applies_the_weights():
    model = synthetic_model()
    slots = {name: model.slot_alone(name, -2.5e-3) for name in ("offset", "reference", "input")}
    reading = model.reading(-2.5e-3)
    weights = reading_weights(-2.5e-3, VREF)
    for source in ("front end", "kT/C", "Idis", "comparator", "count"):
        expected = sum(weights[name] ** 2 * slots[name][source] for name in slots)
        assert reading[source] == near(expected, rel=0.01), source
    assert reading["10 kOhm source"] == near(slots["input"]["10 kOhm source"], rel=1e-9)
    assert slots["offset"]["10 kOhm source"] == 0.0


def test_reading_front_end_rejects_shared_flicker():
    flicker = Spectrum(FREQUENCY, 1e-8 / FREQUENCY / (1 + (FREQUENCY / 2e6) ** 2))
    model = synthetic_model()
    model.__init__(Stub(source=flicker, bias=flicker, thermopile=flicker, gain=50.0), Stub(noise=flicker),
                   Stub(noise=flicker), model.conversion, model.slot, 300.0)
    alone = model.slot_alone("input", 0.0)
    assert alone["front end"] < 0.1 * alone["10 kOhm source"]


# ngspice output

@pytest.mark.parametrize("case", ["model_noise_garbled.txt", "model_noise_nan.txt", "model_noise_short_row.txt",
                                  "model_noise_no_header.txt", "model_noise_empty.txt", "model_absent.txt"])
def test_bad_noise_output_fails(case):
    with pytest.raises(ModelError):
        spice.read_spectrum(CASES / case, ("onoise_spectrum", "inoise_spectrum"))


def test_noise_output_on_a_falling_grid_fails(tmp_path):
    path = tmp_path / "falling.txt"
    rows = [f"{frequency:.6e} 1e-9" for frequency in np.logspace(6, 0, 20)]
    path.write_text("frequency onoise_spectrum\n" + "\n".join(rows) + "\n")
    with pytest.raises(ModelError):
        spice.read_spectrum(path)
    path.write_text("frequency onoise_spectrum\n" + "\n".join(f"{10.0 ** k:.6e} 0" for k in range(20)) + "\n")
    with pytest.raises(ModelError):
        spice.read_spectrum(path)


def test_good_noise_output_reads(tmp_path):
    path = tmp_path / "good.txt"
    rows = [f"{frequency:.6e} {2e-9:.6e} {4e-11:.6e}" for frequency in np.logspace(0, 6, 20)]
    path.write_text(" frequency onoise_spectrum inoise_spectrum\n" + "\n".join(rows) + "\n")
    table = spice.read_spectrum(path, ("onoise_spectrum", "inoise_spectrum"))
    assert table["scale"][0] == near(1.0)
    assert np.all(table["onoise_spectrum"] / table["inoise_spectrum"] == near(50.0))


def test_capacitors_from_the_netlist():
    found = blocks.netlist_capacitors(CASES / "model_integrator.sp")
    assert found == {"xcs": "w=12.86u l=12.86u", "xcp": "w=6.5u l=6.5u", "xci1": "w=30.98u l=30.98u",
                     "xci2": "w=69.28u l=69.28u"}
    with pytest.raises(ModelError):
        blocks.netlist_capacitors(CASES / "model_integrator_no_cp.sp")
    with pytest.raises(ModelError):
        blocks.netlist_capacitors(ROOT / "ip" / "comparator.sp")


# the bench as signoff runs it, with a stand-in for ngspice

FAKES = {
    "silent": "exit 0\n",
    "crash": "echo 'Segmentation fault'; exit 139\n",
    "error": "echo 'Error: unknown subckt: frontend'; exit 0\n",
    "garbled": f"cp {CASES / 'model_noise_garbled.txt'} fe_source.txt; exit 0\n",
}


@pytest.mark.parametrize("fake", sorted(FAKES))
def test_bench_fails_without_a_figure(tmp_path, fake):
    print(f"running the bench with a {fake} ngspice")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + FAKES[fake])
    (tools / "ngspice").chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_CORNER="typical", SIGNOFF_VDD="1.2",
                       SIGNOFF_TEMP="27", SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    done = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "noise_uv" not in done.stdout
    assert "failed" in done.stderr


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "noise_uv" not in done.stdout

