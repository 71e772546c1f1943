#!/usr/bin/env python3
"""Bench measurements"""

import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 100.0


class MeasureError(Exception):
    pass


def read_table(path, columns, least_rows=2):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().split("\n")
    header = lines[0].split() if lines else []
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < least_rows:
        raise MeasureError(f"{path}: fewer than {least_rows} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    return {name: data[:, header.index(name)] for name in columns}


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name}: not finite")
    print(f"{name} = {value:.6g}")


# Frequency response

def db20(value):
    return 20.0 * np.log10(np.abs(value))


def bandwidth(freq, response):
    """-3 dB frequency referred to the lowest swept frequency, log-interpolated."""
    magnitude = np.abs(response)
    target = magnitude[0] / math.sqrt(2.0)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0:
        raise MeasureError("response never falls 3 dB within the sweep")
    k = below[0]
    if k == 0:
        raise MeasureError("response starts below its own reference")
    f0, f1 = math.log(freq[k - 1]), math.log(freq[k])
    m0, m1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = (math.log(target) - m0) / (m1 - m0)
    return math.exp(f0 + share * (f1 - f0))


def complex_column(table, real, imag):
    return table[real] + 1j * table[imag]


def measure_ac(folder):
    gains = {}
    for code in range(8):
        table = read_table(folder / f"ac_g{code}.txt", ["frequency", "gr", "gi"])
        gains[code] = (table["frequency"], complex_column(table, "gr", "gi"))
        emit(f"gain_code{code}_db", float(db20(gains[code][1][0])))

    widths = {"trim0": bandwidth(*gains[7])}
    for bank, code in (("nbank", 63), ("pbank", 31)):
        table = read_table(folder / f"ac_bank{code}.txt", ["frequency", "gr", "gi"])
        widths[bank] = bandwidth(table["frequency"], complex_column(table, "gr", "gi"))
    for name, width in widths.items():
        emit(f"bw_{name}_mhz", width / 1e6)

    peak = float(np.max(db20(gains[7][1])) - db20(gains[7][1][0]))
    gain_max = float(db20(gains[7][1][0]))
    gain_min = float(db20(gains[0][1][0]))
    emit("peaking_db", peak)
    emit("gain_max_db", gain_max)
    emit("gain_span_db", gain_max - gain_min)
    emit("bw_mhz", min(widths.values()) / 1e6)

    steps = []
    for stage in (1, 2):
        levels = []
        for code in range(8):
            table = read_table(folder / f"ac_s{stage}_g{code}.txt", ["frequency", "gr", "gi"])
            levels.append(float(db20(complex_column(table, "gr", "gi")[0])))
        stage_steps = gain_steps(levels)
        emit(f"stage{stage}_step_max_db", max(stage_steps))
        emit(f"stage{stage}_step_min_db", min(stage_steps))
        steps.extend(stage_steps)
    emit("gain_step_max_db", max(steps))
    emit("gain_step_min_db", min(steps))


def gain_steps(levels):
    """Gain rise of each code over the one below, in dB; a fall counts as a negative step."""
    if len(levels) != 8:
        raise MeasureError(f"{len(levels)} gain codes, 8 expected")
    return [levels[code] - levels[code - 1] for code in range(1, 8)]


# Input match

def reflection_db(impedance, reference=SOURCE_OHMS):
    # Floor an exact match at -180 dB so that it still prints
    reflection = np.abs((impedance - reference) / (impedance + reference))
    return db20(np.maximum(reflection, 1e-9))


def worst_in_band(freq, values, low, high):
    band = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if not np.any(band):
        raise MeasureError(f"no point between {low:g} and {high:g} Hz")
    if freq.min() > low * (1 + 1e-6) or freq.max() < high * (1 - 1e-6):
        raise MeasureError(f"sweep does not cover {low:g} to {high:g} Hz")
    return float(np.max(values[band]))


def measure_s11(folder):
    worst_300 = []
    worst_600 = []
    for code in (7, 0):
        table = read_table(folder / f"s11_g{code}.txt", ["frequency", "zr", "zi"])
        freq = table["frequency"]
        s11 = reflection_db(complex_column(table, "zr", "zi"))
        worst_300.append(worst_in_band(freq, s11, 10e6, 300e6))
        worst_600.append(worst_in_band(freq, s11, 10e6, 600e6))
        emit(f"s11_code{code}_db", worst_300[-1])
    emit("s11_db", max(worst_300))
    emit("s11_600_db", max(worst_600))


# Noise figure

def noise_figure_db(input_noise, kelvin, source_ohms=SOURCE_OHMS):
    """Noise figure with the source referred to 290 K.

    input_noise is the input-referred noise density (V/rtHz) at the source EMF, which
    holds the source resistance at the simulation temperature.
    """
    source_at_sim = 4 * BOLTZMANN * kelvin * source_ohms
    source_at_ref = 4 * BOLTZMANN * REFERENCE_KELVIN * source_ohms
    total = input_noise ** 2 - source_at_sim + source_at_ref
    if total < source_at_ref * (1 - 1e-6):
        raise MeasureError("input noise below the source's own")
    return 10 * math.log10(total / source_at_ref)


def corner_kelvin():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    return float(text) + 273.15


def measure_noise(folder):
    table = read_table(folder / "noise.txt", ["frequency", "inoise_spectrum"], least_rows=1)
    index = int(np.argmin(np.abs(table["frequency"] - 100e6)))
    if abs(table["frequency"][index] - 100e6) > 1e6:
        raise MeasureError("no noise point at 100 MHz")
    density = float(table["inoise_spectrum"][index])
    emit("input_noise_nv", density * 1e9)
    emit("nf_db", noise_figure_db(density, corner_kelvin()))
    emit("obs_noise_mv", observed_noise(folder / "noise_obs.txt") * 1e3)


def observed_noise(path):
    """Integrated rms noise at obsp - obsn in test mode, as ngspice sums it over the sweep."""
    table = read_table(path, ["index", "rms"], least_rows=1)
    rms = float(table["rms"][-1])
    if not 0 < rms < 0.1:
        raise MeasureError(f"{path}: noise of {rms:g} V rms is not plausible")
    return rms



# Loop stability

def double_injection(voltage_ratio, current_ratio):
    """Loop gain from a voltage and a current injection at one break point.

    voltage_ratio is -v(return side)/v(forward side) with the voltage source driven,
    current_ratio is -i(return side)/i(forward side) with the current source driven.
    """
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_gain(folder, mode):
    voltage = read_table(folder / f"stb_{mode}_v.txt", ["frequency", "xr", "xi", "yr", "yi"])
    current = read_table(folder / f"stb_{mode}_i.txt", ["frequency", "ir", "ii", "jr", "ji"])
    if not np.allclose(voltage["frequency"], current["frequency"]):
        raise MeasureError("injection sweeps differ")
    forward = complex_column(voltage, "xr", "xi")
    back = complex_column(voltage, "yr", "yi")
    injected = complex_column(current, "jr", "ji")
    returned = complex_column(current, "ir", "ii")
    voltage_ratio = -back / forward
    current_ratio = -returned / (injected + returned)
    return voltage["frequency"], double_injection(voltage_ratio, current_ratio)


def phase_margin(freq, gain):
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain below 0 dB at the lowest frequency")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasureError("loop gain never crosses 0 dB")
    k = below[0]
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = math.exp(math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1])))
    angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + angle, crossing


def measure_stb(folder):
    freq, differential = loop_gain(folder, "dm")
    margin, crossing = phase_margin(freq, differential)
    _, common = loop_gain(folder, "cm")
    emit("loop_gain_db", float(db20(differential[0])))
    emit("crossover_mhz", crossing / 1e6)
    emit("cm_loop_gain_db", float(np.max(db20(common))))
    emit("phase_margin_deg", margin)


# Bias start-up

DROP_NAMES = ["tia", "vga1", "vga2", "buf"]
LIVE_DROPS = {"tia": 0.25, "vga1": 0.15, "vga2": 0.11, "buf": 0.05}


def settle_time(time, trace, final, band=0.02):
    """Time of the last sample outside +/-band of final, or an error if the end is outside."""
    outside = np.abs(trace - final) > band * abs(final)
    if outside[-1]:
        raise MeasureError("never settles within the band")
    late = np.nonzero(outside)[0]
    return float(time[late[-1] + 1]) if late.size else float(time[0])


def ramp_end(time, supply):
    final = supply[-1]
    reached = np.nonzero(supply >= (1 - 1e-6) * final)[0]
    return float(time[reached[0]])


def measure_startup(folder):
    live = read_table(folder / "startup_op.txt", ["index"] + DROP_NAMES, least_rows=1)
    targets = {name: float(live[name][-1]) for name in DROP_NAMES}
    for name, value in targets.items():
        if value < LIVE_DROPS[name]:
            raise MeasureError(f"operating point not live: {name} drop {value:.3f} V")
    worst = 0.0
    for ramp in ("fast", "slow"):
        table = read_table(folder / f"startup_{ramp}.txt", ["time", "supply"] + DROP_NAMES)
        end = ramp_end(table["time"], table["supply"])
        settled = max(settle_time(table["time"], table[name], targets[name]) for name in DROP_NAMES)
        delay = max(0.0, settled - end)
        emit(f"settle_{ramp}_us", delay * 1e6)
        worst = max(worst, delay)
    emit("settle_us", worst * 1e6)


# Power

def mean_power(path):
    """Supply power averaged over the last 200 ns of a run."""
    table = read_table(path, ["time", "supply", "current"])
    keep = table["time"] >= table["time"][-1] - 200e-9
    if table["time"][-1] - table["time"][0] < 250e-9:
        raise MeasureError(f"{path}: run shorter than 250 ns")
    power = np.trapezoid(table["supply"][keep] * -table["current"][keep], table["time"][keep])
    span = table["time"][keep][-1] - table["time"][keep][0]
    return power / span


def measure_power(folder):
    on = mean_power(folder / "power_en1.txt")
    off = mean_power(folder / "power_en0.txt")
    if not off < on:
        raise MeasureError(f"power with the stages off ({off:g} W) is not below power with them on ({on:g} W)")
    emit("power_mw", on * 1e3)
    emit("power_off_mw", off * 1e3)


# Slicer decisions

def rising_edges(time, wave, level):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def pulse_centres(time, pattern):
    """Centres and signs of the unit pulses in a +/-1 pattern waveform."""
    centres = []
    for sign in (1.0, -1.0):
        starts = rising_edges(time, sign * pattern, 0.5)
        ends = rising_edges(time, -sign * pattern, -0.5)
        for start in starts:
            later = ends[ends > start]
            if later.size == 0:
                raise MeasureError("pulse without an end")
            centres.append(((start + later[0]) / 2, sign))
    return sorted(centres)


def count_errors(table, supply, after=0.0):
    clock_edges = rising_edges(table["time"], table["clk"], supply / 2)
    pulses = [(centre, sign) for centre, sign in pulse_centres(table["time"], table["pat"])
              if centre > after]
    if not pulses:
        raise MeasureError("no pulses")
    errors = 0
    for centre, sign in pulses:
        edges = clock_edges[clock_edges > centre]
        if edges.size == 0:
            raise MeasureError("pulse without a slicer clock")
        # Read the latch halfway into the evaluate phase
        read_at = edges[0] + 2e-9
        if read_at > table["time"][-1]:
            raise MeasureError("decision after the end of the run")
        decision = np.interp(read_at, table["time"], table["dp"] - table["dn"])
        if abs(decision) < supply / 2:
            errors += 1
        elif np.sign(decision) != sign:
            errors += 1
    return errors, len(pulses)


def measure_pulse(folder):
    total = 0
    for name in ("pulse_g7", "pulse_g0"):
        table = read_table(folder / f"{name}.txt", ["time", "pat", "clk", "dp", "dn", "supply"])
        errors, count = count_errors(table, float(table["supply"][-1]))
        emit(f"{name}_pulses", count)
        emit(f"{name}_errors", errors)
        total += errors
    emit("errors", total)


# Trim search

# Test-mode noise over the noise with every stage off, which leaves the pad buffer alone
TRIM_NOISE_RATIO = 3.0

TRIM_COLUMNS = ["time", "supply", "test", "done", "swapped", "out", "obs", "trace", "stage1"]


def window_mean(time, wave, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"too few samples between {start:g} and {stop:g} s")
    return float(np.mean(wave[keep]))


def code_value(table, prefix, supply, at=None):
    """Code word from its six bit waveforms, at the end of the run or at time at."""
    def level(bit):
        wave = table[f"{prefix}{bit}"]
        return wave[-1] if at is None else np.interp(at, table["time"], wave)
    return sum((1 << bit) for bit in range(6) if level(bit) > supply / 2)


def signed_code(code):
    """Sign and magnitude trim word as a signed step count; the sign bit counts negative."""
    if not 0 <= code < 64:
        raise MeasureError(f"trim code {code} out of range")
    magnitude = code & 31
    return -magnitude if code & 32 else magnitude


def trim_figures(table, supply):
    time = table["time"]
    test_edges = rising_edges(time, table["test"], supply / 2)
    if test_edges.size == 0:
        raise MeasureError("test_en never rises")
    done_edges = rising_edges(time, table["done"], supply / 2)
    if done_edges.size == 0:
        raise MeasureError("done never rises")
    settle = 40e-9
    if time[-1] - done_edges[0] < settle + 20e-9:
        raise MeasureError("run ends too soon after done")
    before = window_mean(time, table["out"], test_edges[0] - 20e-9, test_edges[0])
    start = done_edges[0] + 20e-9
    after = window_mean(time, table["out"], start, time[-1])
    pad = window_mean(time, table["obs"] - table["trace"], start, time[-1])
    return before, after, pad, done_edges[0]


def stage1_offsets(table, supply):
    """VGA1 output offset before test_en and after done."""
    time = table["time"]
    test_edges = rising_edges(time, table["test"], supply / 2)
    done_edges = rising_edges(time, table["done"], supply / 2)
    if test_edges.size == 0 or done_edges.size == 0:
        raise MeasureError("no search to read the VGA1 output around")
    before = window_mean(time, table["stage1"], test_edges[0] - 20e-9, test_edges[0])
    after = window_mean(time, table["stage1"], done_edges[0] + 20e-9, time[-1])
    return before, after


def search_codes(table, supply):
    """Straight and swapped codes of each stage, read just before swap rises and falls.

    Stage 1 is searched first, so its search owns the first swap pulse and stage 2 the second.
    """
    rises = rising_edges(table["time"], table["swapped"], supply / 2)
    falls = rising_edges(table["time"], -table["swapped"], -supply / 2)
    if rises.size != 2 or falls.size != 2 or not rises[0] < falls[0] < rises[1] < falls[1]:
        raise MeasureError("swap does not rise and fall once for each stage")
    codes = []
    for stage, (rise, fall) in enumerate(zip(rises, falls), start=1):
        straight = code_value(table, f"c{stage}_", supply, at=rise - 5e-9)
        swapped = code_value(table, f"c{stage}_", supply, at=fall - 5e-9)
        codes.append((signed_code(straight), signed_code(swapped)))
    return codes


def trim_noise(path):
    """Comparator noise from the trim deck's own noise run, which must have seen the chain in test mode.

    The deck integrates the noise twice, in test mode and with every stage off. A run whose stages
    were left off at DC gives about the second figure in both.
    """
    noise = observed_noise(path)
    floor = float(read_table(path, ["floor"], least_rows=1)["floor"][-1])
    if not floor > 0:
        raise MeasureError(f"{path}: noise floor of {floor:g} V rms is not plausible")
    if noise < TRIM_NOISE_RATIO * floor:
        raise MeasureError(f"comparator noise of {noise * 1e3:.3g} mV rms is less than {TRIM_NOISE_RATIO:g} times "
                           f"the {floor * 1e3:.3g} mV with the stages off, so the noise run did not see the chain in test mode")
    return noise, floor


def measure_trim(folder):
    columns = TRIM_COLUMNS + [f"c1_{bit}" for bit in range(6)] + [f"c2_{bit}" for bit in range(6)]
    table = read_table(folder / "trim.txt", columns)
    supply = float(table["supply"][-1])
    before, after, pad, done = trim_figures(table, supply)
    (code1_straight, code1_swapped), (straight, swapped) = search_codes(table, supply)
    noise, floor = trim_noise(folder / "trim_noise.txt")
    emit("noise_rms_mv", noise * 1e3)
    emit("noise_floor_mv", floor * 1e3)
    emit("code1_straight", code1_straight)
    emit("code1_swapped", code1_swapped)
    emit("code1", signed_code(code_value(table, "c1_", supply)))
    emit("code2_straight", straight)
    emit("code2_swapped", swapped)
    emit("code2", signed_code(code_value(table, "c2_", supply)))
    emit("search_us", done * 1e6)
    stage1_before, stage1_after = stage1_offsets(table, supply)
    emit("stage1_before_mv", stage1_before * 1e3)
    emit("stage1_after_mv", stage1_after * 1e3)
    emit("offset_before_mv", before * 1e3)
    emit("padbuf_offset_mv", pad * 1e3)
    emit("residual_signed_mv", after * 1e3)
    emit("residual_offset_mv", abs(after) * 1e3)
    return after


def nulling_share(levels):
    """Untrimmed offset over the full-bank swing on the side that nulls it.

    levels holds the offset at code 0, with the n-side bank full (63) and with the
    p-side bank full (31). A positive offset needs the n-side bank, which must pull
    the offset down.
    """
    untrimmed, n_full, p_full = (float(level) for level in levels)
    swing = untrimmed - n_full if untrimmed > 0 else p_full - untrimmed
    if not swing > 0:
        raise MeasureError(f"the bank on the nulling side moves the offset the wrong way ({swing:g} V)")
    return untrimmed / swing, swing


def measure_mismatch(folder):
    table = read_table(folder / "mismatch.txt", ["word", "stage1", "stage2", "searched"], least_rows=3)
    if len(table["word"]) != 3:
        raise MeasureError("expected three rows: code 0, n-side bank full, p-side bank full")
    code = int(round(table["searched"][0]))
    share1, range1 = nulling_share(table["stage1"])
    share2, range2 = nulling_share(table["stage2"])
    emit("stage1_offset_mv", table["stage1"][0] * 1e3)
    emit("stage1_range_mv", range1 * 1e3)
    emit("stage1_code", signed_code(code))
    emit("stage2_offset_mv", table["stage2"][0] * 1e3)
    emit("stage2_range_mv", range2 * 1e3)
    emit("stage1_share", share1)
    emit("stage2_share", share2)


# Offset over temperature after one trim at 27 C

DRIFT_TEMPS = {-40: "m40", 27: "27", 85: "85"}

# The residual and the 27 C offset are the same trimmed part settled at the same codes, one
# read late in the search transient and one from an operating point, so they must agree closely.
DRIFT_AGREEMENT = 0.1e-3

# A temperature that failed to reach the operating point leaves the bias diode where it was
DRIFT_BIAS_STEP = 5e-3


def drift_offsets(path, codes):
    """Offset at each temperature of DRIFT_TEMPS, with the codes that the search found."""
    table = read_table(path, ["temp", "offset", "code1", "code2", "bias"], least_rows=1)
    temps = [int(round(temp)) for temp in table["temp"]]
    missing = [temp for temp in DRIFT_TEMPS if temp not in temps]
    if missing or len(temps) != len(DRIFT_TEMPS):
        raise MeasureError(f"{path}: temperatures {temps}, {sorted(DRIFT_TEMPS)} expected")
    for stage, code in enumerate(codes, start=1):
        held = set(table[f"code{stage}"].astype(int))
        if held != {code}:
            raise MeasureError(f"{path}: code{stage} held at {sorted(held)}, the search found {code}")
    bias = dict(zip(temps, table["bias"]))
    for temp in (-40, 85):
        if abs(bias[temp] - bias[27]) < DRIFT_BIAS_STEP:
            raise MeasureError(f"{path}: bias unchanged at {temp} C, so the temperature did not take effect")
    return dict(zip(temps, (float(offset) for offset in table["offset"])))


def measure_drift(folder):
    residual = measure_trim(folder)
    bits = [f"c{stage}_{bit}" for stage in (1, 2) for bit in range(6)]
    trim = read_table(folder / "trim.txt", ["supply"] + bits)
    supply = float(trim["supply"][-1])
    codes = [code_value(trim, f"c{stage}_", supply) for stage in (1, 2)]
    offsets = drift_offsets(folder / "drift.txt", codes)

    if abs(offsets[27] - residual) > DRIFT_AGREEMENT:
        raise MeasureError(f"offset of {offsets[27] * 1e3:.3f} mV at 27 C against a residual of "
                           f"{residual * 1e3:.3f} mV after the search")
    for temp, label in DRIFT_TEMPS.items():
        emit(f"offset_{label}_mv", offsets[temp] * 1e3)
    emit("drift_offset_mv", max(abs(offset) for offset in offsets.values()) * 1e3)


# Wake from power-down

WAKE_BAND = 1e-3
FINAL_SPAN = 10e-9
FALL_GUARD = 0.5e-9
PULSE_WINDOWS = 4

# The second window and every later one wake from the same 60 ns off, so two windows
# cover both the wake from the operating point and the wake in steady duty cycling.
WAKE_WINDOWS = 2


def enable_windows(time, enable, supply, guard=FALL_GUARD):
    """Whole windows with en high, from the rising edge at half supply to guard before the falling one.

    The gate charge of the tail switches reaches the output as soon as en starts to fall,
    so the window closes before the 200 ps edge begins.
    """
    rises = rising_edges(time, enable, supply / 2)
    falls = rising_edges(time, -enable, -supply / 2)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            windows.append((float(rise), float(later[0]) - guard))
    return windows


def wake_settling(time, out, rise, stop, band=WAKE_BAND, span=FINAL_SPAN):
    """Time from rise to the last instant out lies more than band from its mean over the last span."""
    if stop - rise <= span:
        raise MeasureError(f"window at {rise * 1e9:.1f} ns is not longer than {span * 1e9:g} ns")
    final = window_mean(time, out, stop - span, stop)
    keep = (time >= rise) & (time <= stop)
    window_time = time[keep]
    excess = np.abs(out[keep] - final) - band
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        raise MeasureError(f"output never leaves the band after en rises at {rise * 1e9:.1f} ns")
    last = outside[-1]
    if last == window_time.size - 1:
        raise MeasureError(f"output never enters the band in the window at {rise * 1e9:.1f} ns")
    share = excess[last] / (excess[last] - excess[last + 1])
    crossing = window_time[last] + share * (window_time[last + 1] - window_time[last])
    return float(crossing - rise), final


def pulse_windows(table, supply, after=0.0):
    """Check that every en window that opens after a time holds exactly one pulse."""
    time = table["time"]
    rises = rising_edges(time, table["enable"], supply / 2)
    rises = rises[rises > after]
    falls = rising_edges(time, -table["enable"], -supply / 2)
    owners = []
    for centre, _ in pulse_centres(time, table["pat"]):
        if centre <= after:
            continue
        before = rises[rises < centre]
        if before.size == 0 or np.any((falls > before[-1]) & (falls < centre)):
            raise MeasureError(f"pulse at {centre * 1e9:.1f} ns lies outside the en windows")
        owners.append(before.size - 1)
    if sorted(owners) != list(range(rises.size)):
        raise MeasureError(f"{len(owners)} pulses in {rises.size} en windows, one a window expected")
    return len(owners)


def measure_wake(folder):
    table = read_table(folder / "wake_settle.txt", ["time", "supply", "enable", "out"])
    supply = float(table["supply"][-1])
    windows = enable_windows(table["time"], table["enable"], supply)
    if len(windows) < WAKE_WINDOWS:
        raise MeasureError(f"{len(windows)} whole en windows, at least {WAKE_WINDOWS} expected")
    results = [wake_settling(table["time"], table["out"], rise, stop) for rise, stop in windows]

    emit("windows", len(windows))
    emit("final_mv", min(abs(final) for _, final in results) * 1e3)
    emit("settle_ns", max(delay for delay, _ in results) * 1e9)


def measure_wake_pulse(folder):
    table = read_table(folder / "wake_pulse.txt", ["time", "supply", "enable", "pat", "clk", "dp", "dn"])
    supply = float(table["supply"][-1])
    count = pulse_windows(table, supply)
    if count < PULSE_WINDOWS:
        raise MeasureError(f"{count} pulse windows, at least {PULSE_WINDOWS} expected")
    errors, _ = count_errors(table, supply)

    emit("pulses", count)
    emit("errors", errors)


def measure_system(folder):
    columns = ["time", "supply", "test", "done", "enable", "pat", "clk", "dp", "dn"]
    table = read_table(folder / "system_search1.txt", columns)
    supply = float(table["supply"][-1])
    done = rising_edges(table["time"], table["done"], supply / 2)
    exits = rising_edges(table["time"], -table["test"], -supply / 2)
    if exits.size == 0:
        raise MeasureError("test_en never falls")
    pulse_windows(table, supply, after=exits[-1])
    errors, count = count_errors(table, supply, after=exits[-1])
    # A search that never finished counts as one more error
    missed = 0 if done.size else 1

    # The same pulses with the search skipped, for comparison only
    untrimmed = read_table(folder / "system_search0.txt", columns)
    if rising_edges(untrimmed["time"], untrimmed["test"], supply / 2).size:
        raise MeasureError("test_en rises in the run without a search")
    untrimmed_errors, _ = count_errors(untrimmed, supply)

    emit("pulses", count)
    emit("search_done", 1 - missed)
    emit("untrimmed_errors", untrimmed_errors)
    emit("errors", errors + missed)


# Slicer bank load

BANK_LOAD_BAND = (10e6, 2e9)


def admittance_error(freq, reference, model, low=BANK_LOAD_BAND[0], high=BANK_LOAD_BAND[1]):
    """Worst error of model against reference over the band, in percent of |reference|.

    The error of the magnitude and the error of the complex value are both taken, and the larger wins.
    """
    scale = np.abs(reference)
    if not np.all(scale > 0):
        raise MeasureError("reference admittance of zero")
    magnitude = np.abs(np.abs(model) - scale) / scale
    complex_error = np.abs(model - reference) / scale
    return 100.0 * max(worst_in_band(freq, magnitude, low, high), worst_in_band(freq, complex_error, low, high))


def measure_bank_load(folder):
    worst = 0.0
    for mode in ("dm", "cm"):
        table = read_table(folder / f"bank_load_{mode}.txt", ["frequency", "bank_r", "bank_i", "model_r", "model_i"])
        bank = complex_column(table, "bank_r", "bank_i")
        model = complex_column(table, "model_r", "model_i")
        error = admittance_error(table["frequency"], bank, model)
        emit(f"{mode}_capacitance_ff", float(bank.imag[0] / (2 * math.pi * table["frequency"][0])) * 1e15)
        emit(f"{mode}_error_pct", error)
        worst = max(worst, error)
    emit("admittance_error_pct", worst)


MEASURES = {
    "ac": measure_ac,
    "s11": measure_s11,
    "noise": measure_noise,
    "stb": measure_stb,
    "startup": measure_startup,
    "power": measure_power,
    "pulse": measure_pulse,
    "mismatch": measure_mismatch,
    "trim": measure_trim,
    "drift": measure_drift,
    "system": measure_system,
    "wake": measure_wake,
    "wake_pulse": measure_wake_pulse,
    "bank_load": measure_bank_load,
}


def run_measure(argv, measures):
    if len(argv) != 2 or argv[1] not in measures:
        print(f"usage: {Path(argv[0]).name} {{{','.join(measures)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        measures[argv[1]](folder)
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    return run_measure(argv, MEASURES)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
