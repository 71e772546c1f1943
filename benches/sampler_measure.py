#!/usr/bin/env python3
"""Sampler bench measurements"""

import sys

import numpy as np

from measure import MeasureError, emit, read_table, rising_edges, run_measure


# Delay-locked loop

TAP_COUNT = 32
LOCK_WINDOW_S = 50e-12
TAIL_CYCLES = 10
LOOP_CYCLES = 15


def reset_release(time, reset, supply):
    edges = rising_edges(time, reset, supply / 2)
    if edges.size != 1:
        raise MeasureError(f"reset rises {edges.size} times, once expected")
    return edges[0]


def paired_edges(ref_edges, tap_edges):
    """Tap edge j launched by ref edge j. A lost or extra edge shifts every later delay by a period, and
    the line never holds an edge for more than one and a half periods, so either fails the pairing."""
    count = min(tap_edges.size, ref_edges.size)
    if count < 2:
        raise MeasureError("fewer than two tap edges")
    if ref_edges.size - tap_edges.size not in (0, 1, 2):
        raise MeasureError(f"{ref_edges.size} ref edges against {tap_edges.size} tap edges")
    ref_edges = ref_edges[:count]
    tap_edges = tap_edges[:count]
    period = float(np.median(np.diff(ref_edges)))
    delays = tap_edges - ref_edges
    if np.any(delays <= 0) or np.any(delays >= 1.5 * period):
        raise MeasureError("a tap edge outside the period and a half after the ref edge that launched it")
    if np.any(np.abs(np.diff(delays)) > period / 2):
        raise MeasureError("a tap edge lost or added")
    return ref_edges, tap_edges


def loop_errors(ref_edges, last_edges):
    """Tap-31 edge j against ref edge j + 1, with the time of that ref edge."""
    _, last_edges = paired_edges(ref_edges, last_edges)
    count = min(last_edges.size, ref_edges.size - 1)
    return ref_edges[1:count + 1], last_edges[:count] - ref_edges[1:count + 1]


def lock_cycle(release, ref_times, errors, window=LOCK_WINDOW_S, tail=TAIL_CYCLES):
    """Reference cycles from the reset release until the tap-31 error stays within the window, or None
    where the last cycles of the run are not all within it."""
    after = ref_times > release
    ref_times, errors = ref_times[after], errors[after]
    if errors.size < tail:
        raise MeasureError(f"{errors.size} cycles after reset, {tail} needed")
    outside = np.nonzero(np.abs(errors) >= window)[0]
    if outside.size == 0:
        return 1
    if outside[-1] >= errors.size - tail:
        return None
    return int(outside[-1]) + 2


def tap_errors(ref_edges, taps, tail=TAIL_CYCLES):
    """Worst distance of tap k from (k + 1) T / 32 after its ref edge, over the last cycles."""
    period = np.mean(np.diff(ref_edges))
    complete = min(edges.size for edges in taps)
    if complete < tail:
        raise MeasureError(f"{complete} cycles with every tap, {tail} needed")
    delays = []
    for edges in taps:
        launched, edges = paired_edges(ref_edges, edges[:complete])
        delays.append(edges[-tail:] - launched[-tail:])
    delays = np.array(delays)
    if np.any(np.diff(delays, axis=0) <= 0):
        raise MeasureError("taps out of order along the line")
    ideal = (np.arange(len(taps)) + 1)[:, None] * period / TAP_COUNT
    return float(np.max(np.abs(delays - ideal)))


def mean_over_cycles(time, wave, edges):
    span = (time >= edges[0]) & (time <= edges[-1])
    if np.count_nonzero(span) < 2:
        raise MeasureError("no samples over the last cycles")
    return np.trapezoid(wave[span], time[span]) / (edges[-1] - edges[0])


def measure_dll(folder):
    taps = [f"xs.xdll.tap{k}" for k in range(TAP_COUNT)]
    table = read_table(folder / "dll.txt", ["time", "supply", "ref", "rst_n", "vctrl", "current"] + taps)
    time = table["time"]
    supply = float(table["supply"][-1])
    ref_edges = rising_edges(time, table["ref"], supply / 2)
    release = reset_release(time, table["rst_n"], supply)
    tap_edges = [rising_edges(time, table[name], supply / 2) for name in taps]
    ref_times, errors = loop_errors(ref_edges, tap_edges[-1])
    emit("final_error_ps", abs(errors[-1]) * 1e12)
    emit("tap_error_ps", tap_errors(ref_edges, tap_edges) * 1e12)
    last = ref_edges[-(TAIL_CYCLES + 1):]
    current = mean_over_cycles(time, table["current"], last)
    if current <= 0:
        raise MeasureError("no current drawn from vdds")
    emit("vdds_power_mw", current * supply * 1e3)
    emit("vctrl_v", float(table["vctrl"][-1]))
    cycles = lock_cycle(release, ref_times, errors)
    if cycles is None:
        raise MeasureError(f"tap 31 still outside {LOCK_WINDOW_S * 1e12:.0f} ps in the last {TAIL_CYCLES} cycles")
    emit("lock_cycles", cycles)


def measure_dll_loop(folder):
    table = read_table(folder / "dll_loop.txt", ["time", "supply", "ref", "rst_n", "vctrl", "tap31"])
    time = table["time"]
    supply = float(table["supply"][-1])
    ref_edges = rising_edges(time, table["ref"], supply / 2)
    release = reset_release(time, table["rst_n"], supply)
    ref_times, errors = loop_errors(ref_edges, rising_edges(time, table["tap31"], supply / 2))
    errors = errors[ref_times > release]
    if errors.size < LOOP_CYCLES:
        raise MeasureError(f"{errors.size} cycles after reset, {LOOP_CYCLES} needed")
    emit("first_error_ns", errors[0] * 1e9)
    emit("last_error_ns", errors[-1] * 1e9)
    emit("cycles", errors.size)
    emit("error_ratio", abs(errors[-1]) / abs(errors[0]))


# Receiver words

JUDGE_LEVEL_V = 10e-3
SETTLE_CYCLES = 3


def word_periods(ref_edges, word_edges, period):
    """Ref edge that launched the taps of each word: word_clk edge m comes from tap 15 of period
    n + 1, half a period after ref edge n + 1, and holds the samples of period n."""
    launches = []
    for edge in word_edges:
        earlier = np.nonzero(ref_edges <= edge - period / 4)[0]
        if earlier.size == 0 or earlier[-1] == 0:
            launches.append(-1)
            continue
        launches.append(int(earlier[-1]) - 1)
    return launches


def judge_words(table, supply, settle=SETTLE_CYCLES, level=JUDGE_LEVEL_V):
    """Errors, judged bits and words, each bit judged at the edge of the clock that its slicer receives."""
    time = table["time"]
    ref_edges = rising_edges(time, table["ref"], supply / 2)
    period = float(np.median(np.diff(ref_edges)))
    tap_edges = [paired_edges(ref_edges, rising_edges(time, table[f"clk{k}"], supply / 2))[1]
                 for k in range(TAP_COUNT)]
    word_edges = rising_edges(time, table["word_clk"], supply / 2)
    errors = judged = words = 0
    for edge, launch in zip(word_edges, word_periods(ref_edges, word_edges, period)):
        read_at = edge + period / 2
        if launch < settle or read_at > time[-1]:
            continue
        if any(launch >= edges.size for edges in tap_edges):
            continue
        words += 1
        for k in range(TAP_COUNT):
            sample = np.interp(tap_edges[k][launch], time, table["out"])
            if abs(sample) <= level:
                continue
            bit = np.interp(read_at, time, table[f"word{k}"])
            if abs(bit - supply / 2) < supply / 4:
                raise MeasureError(f"word bit {k} undecided at {read_at * 1e9:.2f} ns")
            judged += 1
            if (bit > supply / 2) != (sample > 0):
                errors += 1
    if words == 0:
        raise MeasureError("no complete word after the settling cycles")
    return errors, judged, words


def measure_receiver(folder):
    columns = ["time", "supply", "ref", "out", "vctrl", "word_clk"]
    columns += [f"word{k}" for k in range(TAP_COUNT)] + [f"clk{k}" for k in range(TAP_COUNT)]
    table = read_table(folder / "receiver.txt", columns)
    errors, judged, words = judge_words(table, float(table["supply"][-1]))
    emit("words", words)
    emit("judged_bits", judged)
    emit("errors", errors)


MEASURES = {
    "dll": measure_dll,
    "dll_loop": measure_dll_loop,
    "receiver": measure_receiver,
}


def main(argv):
    return run_measure(argv, MEASURES)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
