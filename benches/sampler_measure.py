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
RESTART_CYCLES = 10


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


def later(edges, moment):
    return edges[edges > moment]


def line_edges(table, supply, since=0.0):
    """Rising edges of refd from a moment on, and of every tap from refd's first edge on. The dll deck
    holds the line at its fast end, under half a period, through the last period of its reset, so every
    tap edge after a refd edge taken there was launched by it or a later one. Earlier, while vctrl rises
    from 0 V, the slow cells may swallow an edge."""
    time = table["time"]
    refd = later(rising_edges(time, table["refd"], supply / 2), since)
    if refd.size < 2:
        raise MeasureError("refd has fewer than two edges")
    taps = [rising_edges(time, table[f"tap{k}"], supply / 2) for k in range(TAP_COUNT)]
    return refd, [later(edges, refd[0]) for edges in taps]


def latency(pin_edges, tap_edges, tail=TAIL_CYCLES):
    """Mean delay from the ref pin to a tap over the last cycles."""
    launched, edges = paired_edges(pin_edges, tap_edges[tap_edges > pin_edges[0]])
    if edges.size < tail:
        raise MeasureError(f"{edges.size} cycles from the ref pin, {tail} needed")
    return float(np.mean(edges[-tail:] - launched[-tail:]))


def reset_width(time, hold, supply, release):
    """Time from the start, with rst_n low, until the PFD's own reset asserts."""
    edges = rising_edges(time, hold, supply / 2)
    if edges.size == 0 or edges[0] >= release:
        raise MeasureError("the PFD's reset never asserted while rst_n was low")
    return edges[0]


def dll_columns():
    return ["time", "supply", "ref", "vctrl", "refd"] + [f"tap{k}" for k in range(TAP_COUNT)]


def measure_dll(folder):
    table = read_table(folder / "dll.txt", dll_columns() + ["rst_n", "hold"])
    time = table["time"]
    supply = float(table["supply"][-1])
    release = reset_release(time, table["rst_n"], supply)
    emit("reset_width_ns", reset_width(time, table["hold"], supply, release) * 1e9)
    period = float(np.median(np.diff(rising_edges(time, table["ref"], supply / 2))))
    refd, taps = line_edges(table, supply, release - period)
    ref_times, errors = loop_errors(refd, taps[-1])
    emit("final_error_ps", abs(errors[-1]) * 1e12)
    emit("tap_error_ps", tap_errors(refd, taps) * 1e12)
    pin = later(rising_edges(time, table["ref"], supply / 2), release)
    emit("latency_ns", latency(pin, taps[0]) * 1e9)
    emit("vctrl_v", float(table["vctrl"][-1]))

    # Leave lock_cycles out of a run that never locks, which fails the lock row and still lets a
    # mismatch sample's tap error be judged.
    cycles = lock_cycle(release, ref_times, errors)
    emit("locked", int(cycles is not None))
    if cycles is None:
        print(f"dll: tap 31 still outside {LOCK_WINDOW_S * 1e12:.0f} ps in the last {TAIL_CYCLES} cycles", file=sys.stderr)
        return
    emit("lock_cycles", cycles)


def measure_dll_loop(folder):
    table = read_table(folder / "dll_loop.txt", ["time", "supply", "ref", "rst_n", "vctrl", "refd", "tap31"])
    time = table["time"]
    supply = float(table["supply"][-1])
    releases = rising_edges(time, table["rst_n"], supply / 2)
    if releases.size != 2:
        raise MeasureError(f"reset rises {releases.size} times, twice expected (start and restart)")
    release, restart = releases
    refd = rising_edges(time, table["refd"], supply / 2)
    ref_times, errors = loop_errors(refd, rising_edges(time, table["tap31"], supply / 2))
    start = errors[(ref_times > release) & (ref_times < restart)]
    if start.size < LOOP_CYCLES:
        raise MeasureError(f"{start.size} cycles between reset and restart, {LOOP_CYCLES} needed")
    emit("first_error_ns", start[0] * 1e9)
    emit("last_error_ns", start[LOOP_CYCLES - 1] * 1e9)
    emit("error_ratio", abs(start[LOOP_CYCLES - 1]) / abs(start[0]))
    after = errors[ref_times > restart]
    if after.size < RESTART_CYCLES:
        raise MeasureError(f"{after.size} cycles after the restart, {RESTART_CYCLES} needed")
    peak = float(np.max(np.abs(after[:RESTART_CYCLES])))
    emit("restart_peak_ps", peak * 1e12)
    emit("restart_last_ps", after[RESTART_CYCLES - 1] * 1e12)
    emit("restart_ratio", abs(after[RESTART_CYCLES - 1]) / peak)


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
    columns = ["time", "supply", "ref", "out", "vctrl", "current", "word_clk"]
    columns += [f"word{k}" for k in range(TAP_COUNT)] + [f"clk{k}" for k in range(TAP_COUNT)]
    table = read_table(folder / "receiver.txt", columns)
    supply = float(table["supply"][-1])
    last = rising_edges(table["time"], table["ref"], supply / 2)[-(TAIL_CYCLES + 1):]
    current = mean_over_cycles(table["time"], table["current"], last)
    if current <= 0:
        raise MeasureError("no current drawn from vdds")
    emit("vdds_power_mw", current * supply * 1e3)
    errors, judged, words = judge_words(table, supply)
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
