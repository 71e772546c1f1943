"""Bench measurements against signals with known answers"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def single_pole(freq, gain, pole):
    return gain / (1 + 1j * freq / pole)


# Table reader

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_table(tmp_path / "absent.txt", ["time"])


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "garbled_table.txt", ["time", "supply"])


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "t.txt", {"time": np.arange(3.0), "supply": np.ones(3)})
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.read_table(tmp_path / "t.txt", ["time", "current"])


def test_nan_fails(tmp_path):
    write_table(tmp_path / "t.txt", {"time": np.arange(3.0), "supply": np.array([1.0, np.nan, 1.0])})
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.read_table(tmp_path / "t.txt", ["time", "supply"])


# Gain and bandwidth

def test_bandwidth_of_single_pole():
    freq = np.logspace(6, 10, 81)
    width = measure.bandwidth(freq, single_pole(freq, 20.0, 650e6))
    assert width == pytest.approx(650e6, rel=0.01)


def test_bandwidth_without_rolloff_fails():
    freq = np.logspace(6, 8, 21)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(freq, single_pole(freq, 20.0, 1e12))


def ac_folder(folder, gains, banks, stage_steps=((1.5,) * 7, (1.4,) * 7)):
    freq = np.logspace(6, 10, 81)
    for code in range(8):
        response = single_pole(freq, gains[code], 700e6)
        write_table(folder / f"ac_g{code}.txt", {"frequency": freq, "gr": response.real, "gi": response.imag})
    for code, pole in banks.items():
        response = single_pole(freq, gains[7], pole)
        write_table(folder / f"ac_bank{code}.txt", {"frequency": freq, "gr": response.real, "gi": response.imag})
    for stage, steps in enumerate(stage_steps, start=1):
        levels_db = 28.0 - np.concatenate(([0.0], np.cumsum(steps[::-1])))[::-1]
        for code in range(8):
            response = single_pole(freq, 10 ** (levels_db[code] / 20), 700e6)
            write_table(folder / f"ac_s{stage}_g{code}.txt",
                        {"frequency": freq, "gr": response.real, "gi": response.imag})


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


@pytest.mark.parametrize("banks", [{63: 400e6, 31: 500e6}, {63: 500e6, 31: 400e6}])
def test_ac_takes_worst_bank_in_either_order(tmp_path, capsys, banks):
    gains = {code: 2.0 * (code + 1) for code in range(8)}
    ac_folder(tmp_path, gains, banks)
    measure.measure_ac(tmp_path)
    values = figures(capsys)
    assert values["gain_max_db"] == pytest.approx(20 * math.log10(16.0), abs=0.01)
    assert values["gain_span_db"] == pytest.approx(20 * math.log10(8.0), abs=0.01)
    assert values["bw_mhz"] == pytest.approx(400, rel=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_gain_steps_take_worst_of_both_stages(tmp_path, capsys, swap):
    first = (1.2, 1.4, 2.3, 1.5, 1.5, 1.5, 1.5)
    second = (1.6, 1.6, 1.6, 0.7, 1.6, 1.6, 1.6)
    stages = (second, first) if swap else (first, second)
    ac_folder(tmp_path, {code: 1.0 + code for code in range(8)}, {63: 400e6, 31: 500e6}, stages)
    measure.measure_ac(tmp_path)
    values = figures(capsys)
    assert values["gain_step_max_db"] == pytest.approx(2.3, abs=1e-3)
    assert values["gain_step_min_db"] == pytest.approx(0.7, abs=1e-3)


def test_falling_gain_is_a_negative_step():
    assert measure.gain_steps([0, 1.5, 3.0, 2.0, 3.5, 5.0, 6.5, 8.0])[2] == pytest.approx(-1.0)
    with pytest.raises(measure.MeasureError, match="8 expected"):
        measure.gain_steps([0, 1.5, 3.0])


def test_ac_missing_stage_sweep_fails(tmp_path):
    ac_folder(tmp_path, {code: 1.0 + code for code in range(8)}, {63: 400e6, 31: 500e6})
    (tmp_path / "ac_s2_g3.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.measure_ac(tmp_path)


def test_ac_missing_bank_fails(tmp_path):
    ac_folder(tmp_path, {code: 1.0 + code for code in range(8)}, {63: 400e6})
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.measure_ac(tmp_path)


# Input match

def test_reflection_of_known_loads():
    assert measure.reflection_db(np.array([50.0]))[0] == pytest.approx(20 * math.log10(1 / 3))
    assert measure.reflection_db(np.array([200.0]))[0] == pytest.approx(20 * math.log10(1 / 3))
    assert measure.reflection_db(np.array([300.0]))[0] == pytest.approx(20 * math.log10(0.5))


@pytest.mark.parametrize("order", [(7, 0), (0, 7)])
def test_s11_takes_worst_code(tmp_path, capsys, order):
    freq = np.logspace(7, 9, 81)
    loads = dict(zip(order, (100.0, 50.0)))
    for code, ohms in loads.items():
        write_table(tmp_path / f"s11_g{code}.txt",
                    {"frequency": freq, "zr": np.full_like(freq, ohms), "zi": np.zeros_like(freq)})
    measure.measure_s11(tmp_path)
    values = figures(capsys)
    assert values["s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-4)


def test_s11_sweep_short_of_band_fails(tmp_path):
    freq = np.logspace(7, 8, 21)
    for code in (7, 0):
        write_table(tmp_path / f"s11_g{code}.txt",
                    {"frequency": freq, "zr": np.full_like(freq, 60.0), "zi": np.zeros_like(freq)})
    with pytest.raises(measure.MeasureError, match="cover"):
        measure.measure_s11(tmp_path)


# Noise figure

def test_noiseless_amplifier_is_zero_db_at_any_temperature():
    for kelvin in (233.15, 300.15, 358.15):
        source = math.sqrt(4 * measure.BOLTZMANN * kelvin * 100)
        assert measure.noise_figure_db(source, kelvin) == pytest.approx(0.0, abs=1e-9)


def test_equal_added_noise_is_three_db():
    kelvin = 358.15
    source = 4 * measure.BOLTZMANN * kelvin * 100
    added = 4 * measure.BOLTZMANN * 290 * 100
    assert measure.noise_figure_db(math.sqrt(source + added), kelvin) == pytest.approx(
        10 * math.log10(2), abs=1e-9)


def test_observed_noise_read_and_checked(tmp_path):
    write_table(tmp_path / "noise_obs.txt", {"index": np.array([0.0]), "rms": np.array([8.1e-4])})
    assert measure.observed_noise(tmp_path / "noise_obs.txt") == pytest.approx(8.1e-4)
    write_table(tmp_path / "noise_obs.txt", {"index": np.array([0.0]), "rms": np.array([3.0])})
    with pytest.raises(measure.MeasureError, match="plausible"):
        measure.observed_noise(tmp_path / "noise_obs.txt")
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.observed_noise(tmp_path / "absent.txt")


def test_noise_below_source_fails():
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(1e-10, 300.0)


# Loop stability

def two_pole_loop(freq, dc_gain, first, second):
    return dc_gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def test_double_injection_recovers_loaded_loop():
    freq = np.logspace(6, 10, 41)
    forward_gain = two_pole_loop(freq, 8.0, 1e9, 4e9)
    forward_z = 1 / (1j * 2 * np.pi * freq * 1.1e-12) + 0 * freq
    return_z = 175.0 + 0 * freq
    voltage_ratio = forward_gain + return_z / forward_z
    current_ratio = (1 + forward_gain) * forward_z / return_z
    expected = forward_gain * forward_z / (forward_z + return_z)
    assert np.allclose(measure.double_injection(voltage_ratio, current_ratio), expected)


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(6, 11, 2001)
    gain = two_pole_loop(freq, 10.0, 100e6, 1e9)
    margin, crossing = measure.phase_margin(freq, gain)
    # closed form: |T| = 1 at the crossing
    omega = crossing
    assert abs(two_pole_loop(np.array([omega]), 10.0, 100e6, 1e9)[0]) == pytest.approx(1.0, rel=0.01)
    expected = 180 - math.degrees(math.atan(omega / 100e6) + math.atan(omega / 1e9))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 40 < margin < 60


def test_loop_without_crossing_fails():
    freq = np.logspace(6, 10, 41)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.phase_margin(freq, two_pole_loop(freq, 100.0, 1e12, 4e12))
    with pytest.raises(measure.MeasureError, match="below 0 dB"):
        measure.phase_margin(freq, two_pole_loop(freq, 0.8, 1e9, 4e9))


# Start-up

def test_settle_time_of_exponential():
    time = np.linspace(0, 10e-6, 100001)
    trace = 0.5 * (1 - np.exp(-time / 1e-6))
    settled = measure.settle_time(time, trace, 0.5)
    assert settled == pytest.approx(1e-6 * math.log(50), rel=0.01)


def test_stuck_bias_fails_against_live_target():
    time = np.linspace(0, 10e-6, 101)
    stuck = np.full_like(time, 0.001)
    with pytest.raises(measure.MeasureError, match="never settles"):
        measure.settle_time(time, stuck, 0.5)


def startup_folder(folder, live, late):
    write_table(folder / "startup_op.txt", {"index": np.array([0.0, 0.0]),
                                            **{name: np.full(2, live) for name in measure.DROP_NAMES}})
    for ramp, end in (("fast", 1e-6), ("slow", 100e-6)):
        time = np.linspace(0, end + 6e-6, 20001)
        supply = 1.8 * np.clip(time / end, 0, 1)
        settle = end + (late if ramp == "slow" else 0.2e-6)
        trace = np.where(time < settle, 0.0, live)
        write_table(folder / f"startup_{ramp}.txt",
                    {"time": time, "supply": supply, **{name: trace for name in measure.DROP_NAMES}})


def test_startup_counts_from_ramp_end(tmp_path, capsys):
    startup_folder(tmp_path, 0.4, 1.5e-6)
    measure.measure_startup(tmp_path)
    values = figures(capsys)
    assert values["settle_fast_us"] == pytest.approx(0.2, abs=0.01)
    assert values["settle_us"] == pytest.approx(1.5, abs=0.01)


def test_startup_refuses_dead_operating_point(tmp_path):
    startup_folder(tmp_path, 0.01, 0.5e-6)
    with pytest.raises(measure.MeasureError, match="not live"):
        measure.measure_startup(tmp_path)


# Power

def power_files(folder, on_amps, off_amps):
    time = np.linspace(0, 300e-9, 301)
    for name, amps in (("power_en1.txt", on_amps), ("power_en0.txt", off_amps)):
        write_table(folder / name,
                    {"time": time, "supply": np.full_like(time, 1.8), "current": np.full_like(time, -amps)})


def test_power_of_constant_draw(tmp_path, capsys):
    power_files(tmp_path, 6.4e-3, 0.3e-3)
    measure.measure_power(tmp_path)
    values = figures(capsys)
    assert values["power_mw"] == pytest.approx(11.52, rel=1e-6)
    assert values["power_off_mw"] == pytest.approx(0.54, rel=1e-6)


def test_power_with_stages_on_twice_fails(tmp_path):
    power_files(tmp_path, 0.3e-3, 6.4e-3)
    with pytest.raises(measure.MeasureError, match="not below"):
        measure.measure_power(tmp_path)


def test_power_missing_run_fails(tmp_path):
    power_files(tmp_path, 6.4e-3, 0.3e-3)
    (tmp_path / "power_en0.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.measure_power(tmp_path)


# Trim range against mismatch

@pytest.mark.parametrize("levels, share, swing", [
    ((0.005, -0.033, 0.043), 0.005 / 0.038, 0.038),
    ((-0.016, -0.051, 0.021), -0.016 / 0.037, 0.037),
])
def test_nulling_share_takes_the_side_that_nulls(levels, share, swing):
    assert measure.nulling_share(levels) == pytest.approx((share, swing))


def test_nulling_share_of_inverted_bank_fails():
    with pytest.raises(measure.MeasureError, match="wrong way"):
        measure.nulling_share((0.005, 0.030, -0.040))


def test_mismatch_needs_three_rows(tmp_path):
    write_table(tmp_path / "mismatch.txt", {"word": np.array([0.0, 1.0]), "stage1": np.array([0.005, -0.03]),
                                            "stage2": np.array([0.001, -0.02]), "searched": np.array([35.0, 35.0])})
    with pytest.raises(measure.MeasureError, match="rows"):
        measure.measure_mismatch(tmp_path)


# Slicer decisions

def pulse_table(signs, decisions, supply=1.8, offset=0.0):
    time = np.arange(0, offset + 40e-9 * len(signs) + 40e-9, 20e-12)
    pattern = np.zeros_like(time)
    clock = np.zeros_like(time)
    positive = np.zeros_like(time)
    negative = np.zeros_like(time)
    for k, (sign, decision) in enumerate(zip(signs, decisions)):
        centre = offset + 20e-9 + 40e-9 * k
        pattern[np.abs(time - centre) < 1e-9] = sign
        high = (time > centre + 0.5e-9) & (time < centre + 5.5e-9)
        clock[high] = supply
        positive[high] = supply if decision > 0 else 0.0
        negative[high] = 0.0 if decision > 0 else supply
    return {"time": time, "pat": pattern, "clk": clock, "dp": positive, "dn": negative,
            "supply": np.full_like(time, supply)}


def test_pulse_errors_counted():
    signs = [1, -1, -1, 1, -1]
    assert measure.count_errors(pulse_table(signs, signs), 1.8) == (0, 5)
    wrong = [1, 1, -1, -1, -1]
    assert measure.count_errors(pulse_table(signs, wrong), 1.8) == (2, 5)


def test_pulse_without_clock_fails():
    table = pulse_table([1, -1], [1, -1])
    table["clk"] = np.zeros_like(table["clk"])
    with pytest.raises(measure.MeasureError, match="clock"):
        measure.count_errors(table, 1.8)


# Trim search

def trim_table(before, after, pad, done_at=1.8e-6, stop=1.92e-6):
    time = np.arange(0, stop, 1e-9)
    test = np.where(time > 200e-9, 1.8, 0.0)
    done = np.where(time > done_at, 1.8, 0.0)
    out = np.where(time < 200e-9, before, after)
    trace = np.full_like(time, 0.010)
    stage1 = np.where(time < 200e-9, before / 3, after / 3)
    table = {"time": time, "supply": np.full_like(time, 1.8), "test": test, "done": done,
             "out": out, "obs": trace + pad, "trace": trace, "stage1": stage1}
    return table


def code_bits(time, changes, stage=2):
    """Six code bit waveforms that take each (time, code) of changes in turn."""
    bits = {f"c{stage}_{bit}": np.zeros_like(time) for bit in range(6)}
    for start, code in changes:
        for bit in range(6):
            bits[f"c{stage}_{bit}"][time >= start] = 1.8 if code >> bit & 1 else 0.0
    return bits


def two_searches(time, first, second):
    """Swap pulses of the stage-1 and stage-2 searches, and both codes through them."""
    swapped = ((time > 1.0e-6) & (time < 1.5e-6)) | ((time > 3e-6) & (time < 5.8e-6))
    table = {"time": time, "swapped": np.where(swapped, 1.8, 0.0)}
    table.update(code_bits(time, [(0.5e-6, first[0]), (1.0e-6, 0), (1.2e-6, first[1]), (1.5e-6, 0b000010)], 1))
    table.update(code_bits(time, [(2e-6, second[0]), (3e-6, 0), (4e-6, second[1]), (5.8e-6, 0b000001)], 2))
    return table


@pytest.mark.parametrize("straight, swapped", [(0b100101, 0b000011), (0b000011, 0b100101)])
def test_search_codes_read_before_swap_edges(straight, swapped):
    time = np.arange(0, 6e-6, 1e-9)
    table = two_searches(time, (swapped, straight), (straight, swapped))
    first, second = measure.search_codes(table, 1.8)
    assert first == (measure.signed_code(swapped), measure.signed_code(straight))
    assert second == (measure.signed_code(straight), measure.signed_code(swapped))


def test_search_without_swap_fails():
    time = np.arange(0, 6e-6, 1e-9)
    table = {"time": time, "swapped": np.zeros_like(time)}
    table.update(code_bits(time, [(1e-6, 5)], 1))
    table.update(code_bits(time, [(1e-6, 5)]))
    with pytest.raises(measure.MeasureError, match="swap"):
        measure.search_codes(table, 1.8)


def test_search_with_one_swap_pulse_fails():
    time = np.arange(0, 6e-6, 1e-9)
    table = two_searches(time, (1, 2), (3, 4))
    table["swapped"] = np.where((time > 3e-6) & (time < 5.8e-6), 1.8, 0.0)
    with pytest.raises(measure.MeasureError, match="each stage"):
        measure.search_codes(table, 1.8)


def noise_table(path, rms, floor):
    write_table(path, {"index": np.array([0.0]), "rms": np.array([rms]), "floor": np.array([floor])})


def test_trim_noise_above_three_floors_passes(tmp_path):
    noise_table(tmp_path / "trim_noise.txt", 0.2e-3, 0.05e-3)
    assert measure.trim_noise(tmp_path / "trim_noise.txt") == pytest.approx((0.2e-3, 0.05e-3))


@pytest.mark.parametrize("rms, floor", [(0.14e-3, 0.05e-3), (0.05e-3, 0.2e-3), (0.06e-3, 0.05e-3)])
def test_trim_noise_near_its_floor_fails(tmp_path, rms, floor):
    noise_table(tmp_path / "trim_noise.txt", rms, floor)
    with pytest.raises(measure.MeasureError, match="test mode"):
        measure.trim_noise(tmp_path / "trim_noise.txt")


def test_trim_noise_without_floor_fails(tmp_path):
    write_table(tmp_path / "trim_noise.txt", {"index": np.array([0.0]), "rms": np.array([0.2e-3])})
    with pytest.raises(measure.MeasureError, match="floor"):
        measure.trim_noise(tmp_path / "trim_noise.txt")
    noise_table(tmp_path / "trim_noise.txt", 0.2e-3, 0.0)
    with pytest.raises(measure.MeasureError, match="floor"):
        measure.trim_noise(tmp_path / "trim_noise.txt")


def test_signed_code_counts_sign_bit_negative():
    assert measure.signed_code(0b100101) == -5
    assert measure.signed_code(0b000101) == 5
    assert measure.signed_code(0b100000) == 0
    with pytest.raises(measure.MeasureError):
        measure.signed_code(64)


@pytest.mark.parametrize("before, after", [(0.040, -0.0012), (-0.030, 0.0025)])
def test_trim_figures_keep_sign_and_window(before, after):
    values = measure.trim_figures(trim_table(before, after, 0.0004), 1.8)
    assert values[0] == pytest.approx(before)
    assert values[1] == pytest.approx(after)
    assert values[2] == pytest.approx(0.0004)


@pytest.mark.parametrize("before, after", [(0.040, -0.0012), (-0.030, 0.0025)])
def test_stage1_offsets_read_around_the_search(before, after):
    values = measure.stage1_offsets(trim_table(before, after, 0.0), 1.8)
    assert values == pytest.approx((before / 3, after / 3))


def test_trim_without_done_fails():
    with pytest.raises(measure.MeasureError, match="done"):
        measure.trim_figures(trim_table(0.04, 0.001, 0.0, done_at=5e-6), 1.8)


def test_trim_code_read_from_bits():
    table = {f"c1_{bit}": np.array([0.0, 1.8 if bit in (0, 3, 5) else 0.0]) for bit in range(6)}
    assert measure.code_value(table, "c1_", 1.8) == 41


def test_command_line_rejects_unknown_measure():
    assert measure.main(["measure.py", "nokit"]) == 2


# Offset over temperature after one trim

DRIFT_BIAS = {-40: 0.66, 0: 0.64, 27: 0.61, 85: 0.57}


def drift_folder(folder, offsets, residual=0.4e-3, codes=(2, 1), bias=DRIFT_BIAS):
    """A trim run that ends at codes 2 and 1 with the residual, and a drift table in the order of offsets."""
    time = np.arange(0, 6.2e-6, 1e-9)
    table = trim_table(-0.02, residual, 0.0004, done_at=6.0e-6, stop=6.2e-6)
    table.update(two_searches(time, (5, 37), (3, 35)))
    write_table(folder / "trim.txt", table)
    noise_table(folder / "trim_noise.txt", 0.6e-3, 0.07e-3)
    temps = np.array(list(offsets), dtype=float)
    write_table(folder / "drift.txt", {"temp": temps, "offset": np.array(list(offsets.values())),
                                       "code1": np.full_like(temps, codes[0]), "code2": np.full_like(temps, codes[1]),
                                       "bias": np.array([bias[temp] for temp in offsets])})


def test_drift_of_known_offsets(tmp_path, capsys):
    drift_folder(tmp_path, {27: 0.45e-3, -40: -1.3e-3, 85: 2.1e-3})
    measure.measure_drift(tmp_path)
    values = figures(capsys)
    assert values["code1"] == 2
    assert values["code2"] == 1
    assert values["residual_offset_mv"] == pytest.approx(0.4)
    assert values["offset_m40_mv"] == pytest.approx(-1.3)
    assert values["offset_27_mv"] == pytest.approx(0.45)
    assert values["offset_85_mv"] == pytest.approx(2.1)
    assert values["drift_offset_mv"] == pytest.approx(2.1)


@pytest.mark.parametrize("offsets", [
    {-40: -2.5e-3, 27: 0.4e-3, 85: 1.0e-3},
    {27: 0.4e-3, 85: 1.0e-3, -40: -2.5e-3},
    {85: 2.5e-3, 27: 0.4e-3, -40: -1.0e-3},
    {-40: -1.0e-3, 27: 0.4e-3, 85: 2.5e-3},
])
def test_drift_takes_largest_magnitude_in_any_order(tmp_path, capsys, offsets):
    drift_folder(tmp_path, offsets)
    measure.measure_drift(tmp_path)
    assert figures(capsys)["drift_offset_mv"] == pytest.approx(2.5)


def test_drift_missing_temperature_fails(tmp_path):
    drift_folder(tmp_path, {27: 0.4e-3, 85: 1.0e-3})
    with pytest.raises(measure.MeasureError, match="temperatures"):
        measure.measure_drift(tmp_path)
    drift_folder(tmp_path, {27: 0.4e-3, 85: 1.0e-3, 0: 1.0e-3})
    with pytest.raises(measure.MeasureError, match="temperatures"):
        measure.measure_drift(tmp_path)


def test_drift_missing_or_garbled_table_fails(tmp_path):
    drift_folder(tmp_path, {27: 0.4e-3, -40: -1.3e-3, 85: 2.1e-3})
    lines = (tmp_path / "drift.txt").read_text().splitlines()
    lines[2] = lines[2].replace("e", "x", 1)
    (tmp_path / "drift.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match=":3:"):
        measure.measure_drift(tmp_path)
    (tmp_path / "drift.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.measure_drift(tmp_path)


def test_drift_room_offset_away_from_residual_fails(tmp_path):
    drift_folder(tmp_path, {27: 0.55e-3, -40: -1.3e-3, 85: 2.1e-3})
    with pytest.raises(measure.MeasureError, match="residual"):
        measure.measure_drift(tmp_path)


def test_drift_with_other_codes_or_one_temperature_fails(tmp_path):
    drift_folder(tmp_path, {27: 0.4e-3, -40: -1.3e-3, 85: 2.1e-3}, codes=(2, 33))
    with pytest.raises(measure.MeasureError, match="code2"):
        measure.measure_drift(tmp_path)
    drift_folder(tmp_path, {27: 0.4e-3, -40: -1.3e-3, 85: 2.1e-3}, bias={-40: 0.61, 27: 0.61, 85: 0.57})
    with pytest.raises(measure.MeasureError, match="did not take effect"):
        measure.measure_drift(tmp_path)


# Whole circuit

def system_files(folder, decisions, untrimmed_decisions, test_rises=False, opening=15e-9):
    signs = [1, -1, -1, 1]
    for name, chosen, with_search in (("system_search1", decisions, True),
                                      ("system_search0", untrimmed_decisions, test_rises)):
        table = pulse_table(signs, chosen, offset=2.0e-6)
        time = table["time"]
        table["test"] = np.where((time > 0.2e-6) & (time < 1.9e-6) & with_search, 1.8, 0.0)
        table["done"] = np.where((time > 1.8e-6) & with_search, 1.8, 0.0)
        centres = 2.0e-6 + 20e-9 + 40e-9 * np.arange(len(signs))
        windows = np.zeros_like(time, dtype=bool)
        for centre in centres:
            windows |= (time > centre - opening) & (time < centre - opening + 20e-9)
        table["enable"] = np.where(windows | (time < 1.9e-6), 1.8, 0.0)
        del table["supply"]
        write_table(folder / f"{name}.txt", {"supply": np.full_like(time, 1.8), **table})


def test_system_counts_errors_after_test_mode(tmp_path, capsys):
    system_files(tmp_path, [1, -1, -1, 1], [1, 1, 1, 1])
    measure.measure_system(tmp_path)
    values = figures(capsys)
    assert values["errors"] == 0
    assert values["untrimmed_errors"] == 2
    assert values["pulses"] == 4


def test_system_pulse_outside_en_window_fails(tmp_path):
    system_files(tmp_path, [1, -1, -1, 1], [1, 1, 1, 1], opening=30e-9)
    with pytest.raises(measure.MeasureError, match="outside the en windows"):
        measure.measure_system(tmp_path)


def test_system_refuses_search_in_untrimmed_run(tmp_path):
    system_files(tmp_path, [1, -1, -1, 1], [1, 1, 1, 1], test_rises=True)
    with pytest.raises(measure.MeasureError, match="without a search"):
        measure.measure_system(tmp_path)


# Wake from power-down

def wake_settle_table(constants, final=0.025, supply=1.8, step=20e-12):
    """en windows of 60 ns low and 40 ns high, the output settling in each with its own time constant."""
    time = np.arange(0, 100e-9 * len(constants) + 2e-9, step)
    enable = np.zeros_like(time)
    out = np.zeros_like(time)
    for k, constant in enumerate(constants):
        rise = 60e-9 + 100e-9 * k
        high = (time >= rise) & (time < rise + 40e-9)
        enable[high] = supply
        if constant is not None:
            out[high] = final * (1 - np.exp(-(time[high] - rise) / constant))
    return {"time": time, "supply": np.full_like(time, supply), "enable": enable, "out": out}


def wake_pulse_table(signs, decisions, supply=1.8):
    table = pulse_table(signs, decisions, supply)
    time = table["time"]
    table["enable"] = np.zeros_like(time)
    for k in range(len(signs)):
        centre = 20e-9 + 40e-9 * k
        table["enable"][(time > centre - 16e-9) & (time < centre + 14e-9)] = supply
    return table


def wake_files(folder, constants):
    write_table(folder / "wake_settle.txt", wake_settle_table(constants))


def wake_pulse_file(folder, signs=(1, -1, 1, -1), decisions=(1, -1, 1, -1)):
    table = wake_pulse_table(signs, decisions)
    write_table(folder / "wake_pulse.txt", table)
    return table


def test_wake_settling_of_exponential():
    table = wake_settle_table([2e-9])
    (rise, stop), = measure.enable_windows(table["time"], table["enable"], 1.8)
    delay, final = measure.wake_settling(table["time"], table["out"], rise, stop)
    assert final == pytest.approx(0.025, rel=1e-6)
    assert delay == pytest.approx(2e-9 * math.log(25), rel=0.01)


def test_wake_settling_tracks_time_constant():
    delays = []
    for constant in (2e-9, 4e-9):
        table = wake_settle_table([constant])
        (rise, stop), = measure.enable_windows(table["time"], table["enable"], 1.8)
        delays.append(measure.wake_settling(table["time"], table["out"], rise, stop)[0])
    assert delays[1] / delays[0] == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("constants", [(2e-9, 4e-9), (4e-9, 2e-9), (2e-9, 2e-9, 4e-9)])
def test_wake_takes_worst_window(tmp_path, capsys, constants):
    wake_files(tmp_path, constants)
    measure.measure_wake(tmp_path)
    values = figures(capsys)
    assert values["windows"] == len(constants)
    assert values["settle_ns"] == pytest.approx(4 * math.log(25), rel=0.01)
    assert values["final_mv"] == pytest.approx(25, rel=1e-3)
    assert "errors" not in values


def test_wake_output_that_never_leaves_band_fails(tmp_path):
    table = wake_settle_table([2e-9, 2e-9])
    table["out"] = np.full_like(table["time"], 0.025)
    write_table(tmp_path / "wake_settle.txt", table)
    with pytest.raises(measure.MeasureError, match="never leaves"):
        measure.measure_wake(tmp_path)


def test_wake_output_that_never_enters_band_fails():
    table = wake_settle_table([2e-9])
    rise, stop = measure.enable_windows(table["time"], table["enable"], 1.8)[0]
    ramp = 0.025 * (table["time"] - rise) / 40e-9
    with pytest.raises(measure.MeasureError, match="never enters"):
        measure.wake_settling(table["time"], ramp, rise, stop)


def test_wake_needs_two_windows(tmp_path):
    wake_files(tmp_path, [2e-9])
    with pytest.raises(measure.MeasureError, match="at least 2"):
        measure.measure_wake(tmp_path)


def test_wake_missing_or_garbled_table_fails(tmp_path):
    wake_pulse_file(tmp_path)
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.measure_wake(tmp_path)
    wake_files(tmp_path, [2e-9, 2e-9])
    lines = (tmp_path / "wake_settle.txt").read_text().splitlines()
    lines[5] = lines[5].split()[0]
    (tmp_path / "wake_settle.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.measure_wake(tmp_path)


def test_wake_pulse_of_matched_decisions(tmp_path, capsys, monkeypatch):
    wake_pulse_file(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "wake_pulse"]) == 0
    assert figures(capsys) == {"pulses": 4, "errors": 0}


def test_wake_pulse_errors_counted(tmp_path, capsys):
    wake_pulse_file(tmp_path, decisions=(1, 1, 1, -1))
    measure.measure_wake_pulse(tmp_path)
    values = figures(capsys)
    assert values["pulses"] == 4
    assert values["errors"] == 1


def test_wake_missing_decision_is_an_error(tmp_path, capsys):
    table = wake_pulse_table([1, -1, 1, -1], [1, -1, 1, -1])
    late = table["time"] > 95e-9
    table["dp"][late] = 0.0
    table["dn"][late] = 0.0
    write_table(tmp_path / "wake_pulse.txt", table)
    measure.measure_wake_pulse(tmp_path)
    assert figures(capsys)["errors"] == 2


def test_wake_pulse_needs_four_windows(tmp_path):
    wake_pulse_file(tmp_path, signs=(1, -1, 1), decisions=(1, -1, 1))
    with pytest.raises(measure.MeasureError, match="at least 4"):
        measure.measure_wake_pulse(tmp_path)


def test_wake_pulse_outside_window_fails(tmp_path):
    table = wake_pulse_table([1, -1, 1, -1], [1, -1, 1, -1])
    table["enable"][table["time"] > 90e-9] = 0.0
    write_table(tmp_path / "wake_pulse.txt", table)
    with pytest.raises(measure.MeasureError, match="outside the en windows"):
        measure.measure_wake_pulse(tmp_path)


def test_wake_pulse_missing_or_garbled_table_fails(tmp_path):
    wake_files(tmp_path, [2e-9, 2e-9])
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.measure_wake_pulse(tmp_path)
    table = wake_pulse_table([1, -1, 1, -1], [1, -1, 1, -1])
    del table["clk"]
    write_table(tmp_path / "wake_pulse.txt", table)
    with pytest.raises(measure.MeasureError, match="no column clk"):
        measure.measure_wake_pulse(tmp_path)
    wake_pulse_file(tmp_path)
    lines = (tmp_path / "wake_pulse.txt").read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    (tmp_path / "wake_pulse.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match=":8:"):
        measure.measure_wake_pulse(tmp_path)


# Slicer bank load

def bank_admittance(freq, farads=129e-15, siemens=2e-6):
    return siemens * (freq / 1e9) ** 2 + 1j * 2 * np.pi * freq * farads


def bank_load_files(folder, model_dm, model_cm, freq=np.logspace(6, 10, 161)):
    for mode, model in (("dm", model_dm), ("cm", model_cm)):
        bank = bank_admittance(freq, 129e-15 if mode == "dm" else 121e-15)
        loaded = model(freq, bank)
        write_table(folder / f"bank_load_{mode}.txt", {"frequency": freq, "bank_r": bank.real, "bank_i": bank.imag,
                                                       "model_r": loaded.real, "model_i": loaded.imag})


def test_bank_load_takes_worst_mode(tmp_path, capsys):
    bank_load_files(tmp_path, lambda freq, bank: bank * 1.01, lambda freq, bank: bank * (1 - 0.015j))
    measure.measure_bank_load(tmp_path)
    values = figures(capsys)
    assert values["dm_error_pct"] == pytest.approx(1.0, rel=1e-4)
    assert values["cm_error_pct"] == pytest.approx(1.5, rel=1e-4)
    assert values["admittance_error_pct"] == pytest.approx(1.5, rel=1e-4)
    assert values["dm_capacitance_ff"] == pytest.approx(129, rel=1e-3)


def wrong_above_band(freq, bank):
    return np.where(freq > 2.1e9, bank * 1.5, bank * 1.002)


def test_bank_load_ignores_error_outside_band(tmp_path, capsys):
    bank_load_files(tmp_path, wrong_above_band, wrong_above_band)
    measure.measure_bank_load(tmp_path)
    assert figures(capsys)["admittance_error_pct"] == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_bank_load_off_by_two_is_caught(tmp_path, capsys, factor):
    bank_load_files(tmp_path, lambda freq, bank: bank, lambda freq, bank: bank * factor)
    measure.measure_bank_load(tmp_path)
    assert figures(capsys)["admittance_error_pct"] == pytest.approx(abs(factor - 1) * 100, rel=1e-4)


def test_bank_load_missing_mode_or_short_sweep_fails(tmp_path):
    bank_load_files(tmp_path, lambda freq, bank: bank, lambda freq, bank: bank)
    (tmp_path / "bank_load_cm.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.measure_bank_load(tmp_path)
    bank_load_files(tmp_path, lambda freq, bank: bank, lambda freq, bank: bank, freq=np.logspace(7, 9, 41))
    with pytest.raises(measure.MeasureError, match="cover"):
        measure.measure_bank_load(tmp_path)
