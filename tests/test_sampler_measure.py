"""Sampler bench measurements against signals with known answers"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import receiver  # noqa: E402
import sampler_measure  # noqa: E402
from test_measure import figures, write_table  # noqa: E402


# Delay-locked loop

PERIOD = 16.667e-9
TAP_STEP = PERIOD / 32
EDGE = 200e-12
SUPPLY = 1.8
START = 2e-9
TAP_NAMES = [f"tap{k}" for k in range(32)]

# ref pin to refd, one starved cell near lock
LATENCY = 0.85e-9

# tap 31 against refd with vctrl held at the fast end
FAST_ERROR = -10.5e-9

# ref edges in the dll and dll_loop bench runs
BENCH_EDGES = 31
MISMATCH_EDGES = BENCH_EDGES
LOOP_EDGES = 29

# rst_n release, and the restart pulse of the loop bench, which ends 0.35 ns after ref edge 18
RELEASE = START + 1.5 * PERIOD
RESTART = 18


def restart_time(cycle):
    return START + cycle * PERIOD + 0.35e-9


def constant(level):
    return np.array([0.0]), np.array([level])


def pulse_train(rises, width, supply=SUPPLY):
    """Corners of trapezoid pulses whose rising edges cross half supply at the given times."""
    times = np.ravel([(rise - EDGE / 2, rise + EDGE / 2, rise + width - EDGE / 2, rise + width + EDGE / 2)
                      for rise in rises])
    return times, np.tile([0.0, supply, supply, 0.0], len(rises))


def sample(corners, end):
    """Sample at every corner of every wave, which holds piecewise-linear waves exactly."""
    grid = [np.arange(0.0, end, 0.5e-9), [end]]
    grid += [times[(times > 0) & (times < end)] for times, _ in corners.values()]
    time = np.unique(np.round(np.concatenate(grid) / 1e-15)) * 1e-15
    return {"time": time, **{name: np.interp(time, times, levels) for name, (times, levels) in corners.items()}}


def reset_wave(rises, low=0.3e-9):
    """rst_n low from the start and rising at each time, with a short low pulse ahead of every later rise."""
    times, levels = [0.0], [0.0]
    for number, at in enumerate(rises):
        if number:
            times += [at - low - EDGE / 4, at - low + EDGE / 4]
            levels += [SUPPLY, 0.0]
        times += [at - EDGE / 4, at + EDGE / 4]
        levels += [0.0, SUPPLY]
    return np.array(times), np.array(levels)


def dll_table(errors, offsets=None, resets=(RELEASE,), lost=(), hold=1.4, latency=LATENCY, refd_shift=0.0,
              pin_shift=0.0):
    """DLL run with one entry of errors per refd edge j: tap 31 edge j against refd edge j + 1.

    refd follows the ref pin by latency, and the taps follow refd. refd_shift and pin_shift move only
    that wave, and hold is the PFD's reset rising that many periods after the first ref edge.
    """
    errors = np.asarray(errors, dtype=float)
    ref = START + PERIOD * np.arange(errors.size)
    refd = ref + latency
    end = ref[-1] + PERIOD / 2
    corners = {"supply": constant(SUPPLY), "ref": pulse_train(ref + pin_shift, PERIOD / 2),
               "rst_n": reset_wave(resets),
               "vctrl": (np.array([START, end]), np.array([0.2, 0.9])),
               "refd": pulse_train(refd + refd_shift, PERIOD / 2),
               "hold": constant(0.0) if hold is None else pulse_train([START + hold * PERIOD], PERIOD / 4)}

    # taps spread the loop error evenly
    for k, name in enumerate(TAP_NAMES):
        rises = refd + (k + 1) * (PERIOD + errors) / 32 + (offsets or {}).get(k, 0.0)
        rises = np.delete(rises, [cycle for tap, cycle in lost if tap == k])
        corners[name] = pulse_train(rises, PERIOD / 2)
    return sample(corners, end)


def decay(first, ratio, edges):
    """Error held through reset (the two refd edges ahead of the release), then shrinking by ratio every cycle."""
    return np.concatenate(([first, first], first * ratio ** np.arange(edges - 2)))


# errors[j] meets refd edge j + 1 and refd edge 2 is the first after the release, so errors[j] is cycle j and
# the count is one past the last j outside 50 ps (j = 13 at 59 ps, 7 at 62 ps, 2 at 200 ps)
@pytest.mark.parametrize("first, ratio, locked", [
    (-3e-9, 0.7, 14),
    (-2e-9, 0.5, 8),
    (-0.2e-9, 0.1, 3),
    (2e-9, 0.5, 8),
])
def test_dll_lock_counts_cycles_from_reset(tmp_path, capsys, first, ratio, locked):
    errors = reset_at_fast_end(decay(first, ratio, BENCH_EDGES))
    write_table(tmp_path / "dll.txt", dll_table(errors))
    sampler_measure.measure_dll(tmp_path)
    values = figures(capsys)
    assert values["lock_cycles"] == locked
    assert values["locked"] == 1
    assert values["final_error_ps"] < 1.0

    # tap 31 carries the whole loop error, worst at the first of its last ten edges
    assert values["tap_error_ps"] == pytest.approx(abs(errors[-11]) * 1e12, rel=1e-3, abs=1e-3)
    assert values["vctrl_v"] == pytest.approx(0.9)


def test_dll_locked_from_reset_is_one_cycle(tmp_path, capsys):
    write_table(tmp_path / "dll.txt", dll_table(np.full(BENCH_EDGES, -20e-12)))
    sampler_measure.measure_dll(tmp_path)
    values = figures(capsys)
    assert values["lock_cycles"] == 1
    assert values["final_error_ps"] == pytest.approx(20, rel=1e-4)
    assert values["tap_error_ps"] == pytest.approx(20, rel=1e-3)


@pytest.mark.parametrize("excursion", [60e-12, -60e-12])
def test_lock_cycle_needs_last_ten_inside(excursion):
    times = np.arange(1.0, 31.0)
    errors = np.full(30, 10e-12)
    errors[19] = excursion
    assert sampler_measure.lock_cycle(0.5, times, errors) == 21
    assert sampler_measure.lock_cycle(5.5, times, errors) == 16
    errors[20] = excursion
    assert sampler_measure.lock_cycle(0.5, times, errors) is None
    assert sampler_measure.lock_cycle(5.5, times, errors) is None
    with pytest.raises(measure.MeasureError, match="10 needed"):
        sampler_measure.lock_cycle(21.5, times, errors)


def test_dll_excursion_before_or_in_last_ten_cycles(tmp_path, capsys):
    errors = np.full(BENCH_EDGES, 10e-12)
    errors[:3] = -2e-9

    # last excursion at the 16th comparison after the release (refd edge 17)
    errors[16] = -60e-12
    write_table(tmp_path / "dll.txt", dll_table(errors))
    sampler_measure.measure_dll(tmp_path)
    assert figures(capsys)["lock_cycles"] == 17

    # another inside the last ten
    errors[22] = 60e-12
    write_table(tmp_path / "dll.txt", dll_table(errors))
    sampler_measure.measure_dll(tmp_path)
    values = figures(capsys)
    assert values["locked"] == 0
    assert "lock_cycles" not in values


STATIC_ERRORS = [-80e-12, 80e-12]


def reset_at_fast_end(errors):
    """The dll deck's line runs at its fast end, with tap 31 ahead, through the two refd edges ahead of the
    release, whatever follows. A lead of 4 ns keeps each step to the first error after the release under
    half a period, as a slewing vctrl does."""
    errors = np.array(errors, dtype=float)
    errors[:2] = np.minimum(errors[:2], -4e-9)
    return errors


@pytest.mark.parametrize("error", STATIC_ERRORS)
def test_dll_static_error_never_locks(tmp_path, capsys, error):
    write_table(tmp_path / "dll.txt", dll_table(reset_at_fast_end(np.full(62, error))))
    sampler_measure.measure_dll(tmp_path)
    values = figures(capsys)
    assert values["locked"] == 0
    assert "lock_cycles" not in values
    assert values["final_error_ps"] == pytest.approx(80, rel=1e-4)
    assert values["tap_error_ps"] == pytest.approx(80, rel=1e-3)


@pytest.mark.parametrize("error", STATIC_ERRORS)
def test_dll_static_error_leaves_lock_out_of_bench_run(tmp_path, capsys, error):
    write_table(tmp_path / "dll.txt", dll_table(reset_at_fast_end(np.full(BENCH_EDGES, error))))
    sampler_measure.measure_dll(tmp_path)
    values = figures(capsys)
    assert values["locked"] == 0
    assert "lock_cycles" not in values
    assert values["tap_error_ps"] == pytest.approx(80, rel=1e-3)


@pytest.mark.parametrize("offsets, worst", [
    ({2: 37e-12, 29: -61e-12}, 61),
    ({2: -61e-12, 29: 37e-12}, 61),
    ({0: 45e-12}, 45),
    ({30: -45e-12}, 45),
])
def test_dll_tap_error_takes_worst_tap(tmp_path, capsys, offsets, worst):
    write_table(tmp_path / "dll.txt", dll_table(np.zeros(BENCH_EDGES), offsets))
    sampler_measure.measure_dll(tmp_path)
    values = figures(capsys)
    assert values["tap_error_ps"] == pytest.approx(worst, rel=1e-3)
    assert values["lock_cycles"] == 1


@pytest.mark.parametrize("shift", [TAP_STEP, -TAP_STEP])
def test_dll_tap_off_by_one_interval_is_caught(tmp_path, capsys, shift):
    write_table(tmp_path / "dll.txt", dll_table(np.zeros(BENCH_EDGES), {12: shift}))
    with pytest.raises(measure.MeasureError, match="out of order"):
        sampler_measure.measure_dll(tmp_path)


def test_dll_tap_off_by_most_of_an_interval_is_caught(tmp_path, capsys):
    write_table(tmp_path / "dll.txt", dll_table(np.zeros(BENCH_EDGES), {12: 0.8 * TAP_STEP}))
    sampler_measure.measure_dll(tmp_path)
    assert figures(capsys)["tap_error_ps"] == pytest.approx(0.8 * TAP_STEP * 1e12, rel=1e-3)


def test_dll_tap_error_only_over_last_cycles(tmp_path, capsys):
    # the last ten tap edges are launched by refd edges 20 to 29
    errors = np.zeros(BENCH_EDGES)
    errors[:20] = -1e-9
    write_table(tmp_path / "dll.txt", dll_table(errors, {7: 25e-12}))
    sampler_measure.measure_dll(tmp_path)
    assert figures(capsys)["tap_error_ps"] == pytest.approx(25, rel=1e-3)


@pytest.mark.parametrize("hold", [0.6, 1.4])
def test_dll_reset_width_from_start_of_run(tmp_path, capsys, hold):
    write_table(tmp_path / "dll.txt", dll_table(np.zeros(BENCH_EDGES), hold=hold))
    sampler_measure.measure_dll(tmp_path)
    assert figures(capsys)["reset_width_ns"] == pytest.approx((START + hold * PERIOD) * 1e9, rel=1e-5)


@pytest.mark.parametrize("hold", [None, 1.52, 3.0])
def test_dll_pfd_reset_not_asserted_before_release_fails(tmp_path, capsys, hold):
    write_table(tmp_path / "dll.txt", dll_table(np.zeros(BENCH_EDGES), hold=hold))
    with pytest.raises(measure.MeasureError, match="never asserted"):
        sampler_measure.measure_dll(tmp_path)
    assert "reset_width_ns" not in figures(capsys)


def test_dll_latency_from_ref_pin_to_tap_zero(tmp_path, capsys):
    write_table(tmp_path / "dll.txt", dll_table(np.zeros(BENCH_EDGES)))
    sampler_measure.measure_dll(tmp_path)
    values = figures(capsys)
    assert values["latency_ns"] == pytest.approx((LATENCY + TAP_STEP) * 1e9, rel=1e-4)
    assert values["tap_error_ps"] < 1.0


def test_dll_latency_is_mean_over_last_cycles(tmp_path, capsys):
    # refd drifts 40 ps later every cycle, so refd edges 21 to 30 lie a further 0.84 to 1.2 ns behind their pin edges
    drift = 40e-12 * np.arange(BENCH_EDGES)
    write_table(tmp_path / "dll.txt", dll_table(np.zeros(BENCH_EDGES), latency=LATENCY + drift))
    sampler_measure.measure_dll(tmp_path)
    values = figures(capsys)
    expected = LATENCY + np.mean(drift[-10:]) + TAP_STEP
    assert values["latency_ns"] == pytest.approx(expected * 1e9, rel=1e-4)
    assert values["lock_cycles"] == 1


@pytest.mark.parametrize("shift", [40e-12, -40e-12])
def test_dll_taps_timed_from_refd_not_pin(tmp_path, capsys, shift):
    errors = np.zeros(BENCH_EDGES)
    errors[:3] = -2e-9
    write_table(tmp_path / "dll.txt", dll_table(errors, refd_shift=shift))
    sampler_measure.measure_dll(tmp_path)
    values = figures(capsys)
    assert values["tap_error_ps"] == pytest.approx(40, rel=1e-3)
    assert values["final_error_ps"] == pytest.approx(40, rel=1e-3)
    assert values["latency_ns"] == pytest.approx((LATENCY + TAP_STEP) * 1e9, rel=1e-4)


@pytest.mark.parametrize("shift", [0.2e-9, -0.2e-9])
def test_dll_pin_shift_moves_only_latency(tmp_path, capsys, shift):
    write_table(tmp_path / "dll.txt", dll_table(np.zeros(BENCH_EDGES), pin_shift=shift))
    sampler_measure.measure_dll(tmp_path)
    values = figures(capsys)
    assert values["latency_ns"] == pytest.approx((LATENCY + TAP_STEP - shift) * 1e9, rel=1e-4)
    assert values["tap_error_ps"] < 1.0
    assert values["final_error_ps"] < 1.0
    assert values["lock_cycles"] == 1


def test_dll_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        sampler_measure.measure_dll(tmp_path)
    table = dll_table(np.zeros(BENCH_EDGES))
    for column in ("tap17", "refd", "hold"):
        write_table(tmp_path / "dll.txt", {name: wave for name, wave in table.items() if name != column})
        with pytest.raises(measure.MeasureError, match=f"no column {column}"):
            sampler_measure.measure_dll(tmp_path)
    write_table(tmp_path / "dll.txt", table)
    lines = (tmp_path / "dll.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "dll.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match=":41:"):
        sampler_measure.measure_dll(tmp_path)


@pytest.mark.parametrize("resets", [(), (RELEASE, START + 4.5 * PERIOD)])
def test_dll_reset_not_rising_once_fails(tmp_path, resets):
    write_table(tmp_path / "dll.txt", dll_table(np.zeros(BENCH_EDGES), resets=resets))
    with pytest.raises(measure.MeasureError, match="reset rises"):
        sampler_measure.measure_dll(tmp_path)


@pytest.mark.parametrize("tap, cycle", [(4, 2), (0, 2), (4, 14), (20, 20), (31, 14)])
def test_dll_lost_tap_edge_fails(tmp_path, tap, cycle):
    write_table(tmp_path / "dll.txt", dll_table(np.zeros(BENCH_EDGES), lost=[(tap, cycle)]))
    with pytest.raises(measure.MeasureError):
        sampler_measure.measure_dll(tmp_path)


# Mismatch samples

def mismatch_table(errors, offsets=None, lost=()):
    """A mismatch sample's run, which starts from the same reset as the matched dll run."""
    table = dll_table(errors, offsets, lost=lost)
    table["vctrl"] = np.full(table["time"].size, 0.8256)
    return table


@pytest.mark.parametrize("offsets, worst", [
    ({3: 37e-12, 26: -58e-12}, 58 + 27 * 12 / 32),
    ({3: -58e-12, 26: 37e-12}, 58 + 4 * 12 / 32),
    ({0: 45e-12}, 45 - 12 / 32),
    ({}, 12),
])
def test_dll_mismatch_takes_worst_tap(tmp_path, capsys, offsets, worst):
    write_table(tmp_path / "dll.txt", mismatch_table(np.full(MISMATCH_EDGES, -12e-12), offsets))
    sampler_measure.measure_dll(tmp_path)
    values = figures(capsys)
    assert values["tap_error_ps"] == pytest.approx(worst, rel=1e-3)
    assert values["final_error_ps"] == pytest.approx(12, rel=1e-3)
    assert values["vctrl_v"] == pytest.approx(0.8256)


def test_dll_mismatch_tap_error_only_over_last_cycles(tmp_path, capsys):
    errors = np.zeros(MISMATCH_EDGES)
    errors[:MISMATCH_EDGES - 11] = -0.3e-9
    write_table(tmp_path / "dll.txt", mismatch_table(errors, {9: -30e-12}))
    sampler_measure.measure_dll(tmp_path)
    assert figures(capsys)["tap_error_ps"] == pytest.approx(30, rel=1e-3)


def test_dll_mismatch_missing_column_or_lost_edge_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        sampler_measure.measure_dll(tmp_path)
    table = mismatch_table(np.zeros(MISMATCH_EDGES))
    for column in ("refd", "tap30"):
        write_table(tmp_path / "dll.txt", {name: wave for name, wave in table.items() if name != column})
        with pytest.raises(measure.MeasureError, match=f"no column {column}"):
            sampler_measure.measure_dll(tmp_path)
    write_table(tmp_path / "dll.txt", mismatch_table(np.zeros(MISMATCH_EDGES), lost=[(30, 8)]))
    with pytest.raises(measure.MeasureError):
        sampler_measure.measure_dll(tmp_path)


# Loop direction and restart

# tap 31 ahead of refd after the restart pulse
KICK = -0.8e-9


def loop_table(errors, resets=(RELEASE, restart_time(RESTART)), latency=LATENCY):
    table = dll_table(errors, resets=resets, latency=latency)
    names = ("time", "supply", "ref", "rst_n", "vctrl", "refd")
    return {**{name: table[name] for name in names}, "tap31": table["tap31"]}


def loop_run(start, after=None, restart=RESTART, edges=LOOP_EDGES):
    """Tap-31 errors per refd edge: start[0] for the two edges launched ahead of the release, start from the first
    launched after it, after from the first comparison past the restart, which is at refd edge restart. Without
    after the error holds from the restart on."""
    start = np.asarray(start, dtype=float)
    if start.size != restart - 3:
        raise ValueError(f"{start.size} errors launched between release and restart, {restart - 3} expected")
    if after is None:
        after = np.full(edges - restart + 1, start[-1])
    return np.concatenate((start[:1], start[:1], start, after))[:edges]


def approach(first, final, count=RESTART - 3):
    """first for two cycles, a straight line to final over six, then final."""
    return np.concatenate((np.full(2, first), np.linspace(first, final, 7)[1:], np.full(count - 8, final)))


@pytest.mark.parametrize("first", [FAST_ERROR, -9.5e-9])
def test_dll_loop_ratio_of_shrinking_error(tmp_path, capsys, first):
    # the comparison at refd edge 2 still holds start[0], so the 15th after the release is start[13]
    write_table(tmp_path / "dll_loop.txt", loop_table(loop_run(first * 0.8 ** np.arange(RESTART - 3))))
    sampler_measure.measure_dll_loop(tmp_path)
    values = figures(capsys)
    assert values["first_error_ns"] == pytest.approx(first * 1e9, rel=1e-4)
    assert values["last_error_ns"] == pytest.approx(first * 0.8 ** 13 * 1e9, rel=1e-3)
    assert values["error_ratio"] == pytest.approx(0.8 ** 13, rel=1e-3)


# errors from the fast end, and errors at the release within half a period either way
@pytest.mark.parametrize("first, final, ratio", [
    (-10e-9, 2.5e-9, 0.25),
    (-10e-9, -10e-9, 1.0),
    (-10e-9, -12.5e-9, 1.25),
    (-4e-9, -1e-9, 0.25),
    (4e-9, 1e-9, 0.25),
    (-2e-9, 0.5e-9, 0.25),
    (0.3e-9, 0.3e-9, 1.0),
    (-1e-9, -3e-9, 3.0),
])
def test_dll_loop_ratio_keeps_magnitudes(tmp_path, capsys, first, final, ratio):
    write_table(tmp_path / "dll_loop.txt", loop_table(loop_run(approach(first, final))))
    sampler_measure.measure_dll_loop(tmp_path)
    values = figures(capsys)
    assert values["first_error_ns"] == pytest.approx(first * 1e9, rel=1e-4)
    assert values["last_error_ns"] == pytest.approx(final * 1e9, rel=1e-4)
    assert values["error_ratio"] == pytest.approx(ratio, rel=1e-4)


def test_dll_loop_last_error_is_fifteenth_comparison(tmp_path, capsys):
    # a later restart leaves 19 comparisons ahead of it, and the one at refd edge 2 holds start[0], so the 15th
    # is start[13]
    start = approach(FAST_ERROR, -0.1e-9, 18)
    start[12:17] = [-0.2e-9, 0.4e-9, -0.3e-9, 0.15e-9, -0.25e-9]
    errors = loop_run(start, restart=21, edges=32)
    write_table(tmp_path / "dll_loop.txt", loop_table(errors, (RELEASE, restart_time(21))))
    sampler_measure.measure_dll_loop(tmp_path)
    values = figures(capsys)
    assert values["last_error_ns"] == pytest.approx(0.4, rel=1e-4)
    assert values["error_ratio"] == pytest.approx(0.4 / 10.5, rel=1e-4)


def test_dll_loop_restart_decay(tmp_path, capsys):
    after = KICK * 0.6 ** np.arange(LOOP_EDGES - RESTART + 1)
    write_table(tmp_path / "dll_loop.txt", loop_table(loop_run(FAST_ERROR * 0.7 ** np.arange(RESTART - 3), after)))
    sampler_measure.measure_dll_loop(tmp_path)
    values = figures(capsys)
    assert values["restart_peak_ps"] == pytest.approx(-KICK * 1e12, rel=1e-4)
    assert values["restart_last_ps"] == pytest.approx(KICK * 0.6 ** 9 * 1e12, rel=1e-3)
    assert values["restart_ratio"] == pytest.approx(0.6 ** 9, rel=1e-3)


@pytest.mark.parametrize("last", [60e-12, -60e-12])
def test_dll_loop_restart_peak_and_tenth_comparison(tmp_path, capsys, last):
    # the peak is the second comparison, and the 11th is larger still but past the ten
    after = np.array([-0.3, -0.9, 0.6, -0.45, -0.3, -0.2, 0.12, 0.1, -0.08, 0.0, -1.5, -1.2]) * 1e-9
    after[9] = last
    write_table(tmp_path / "dll_loop.txt", loop_table(loop_run(FAST_ERROR * 0.7 ** np.arange(RESTART - 3), after)))
    sampler_measure.measure_dll_loop(tmp_path)
    values = figures(capsys)
    assert values["restart_peak_ps"] == pytest.approx(900, rel=1e-4)
    assert values["restart_last_ps"] == pytest.approx(last * 1e12, rel=1e-3)
    assert values["restart_ratio"] == pytest.approx(60 / 900, rel=1e-3)


@pytest.mark.parametrize("resets", [
    (),
    (RELEASE,),
    (RELEASE, restart_time(12), restart_time(RESTART)),
])
def test_dll_loop_reset_not_rising_twice_fails(tmp_path, resets):
    write_table(tmp_path / "dll_loop.txt", loop_table(loop_run(FAST_ERROR * 0.8 ** np.arange(RESTART - 3)), resets))
    with pytest.raises(measure.MeasureError, match="reset rises"):
        sampler_measure.measure_dll_loop(tmp_path)


# a restart at refd edge 16 leaves 14 comparisons after the release (refd edges 2 to 15), and one at 20 leaves
# 9 after it (refd edges 20 to 28)
@pytest.mark.parametrize("restart, needed", [(16, "15 needed"), (20, "10 needed")])
def test_dll_loop_too_few_cycles_around_restart_fails(tmp_path, restart, needed):
    errors = loop_run(FAST_ERROR * 0.8 ** np.arange(restart - 3), restart=restart)
    write_table(tmp_path / "dll_loop.txt", loop_table(errors, (RELEASE, restart_time(restart))))
    with pytest.raises(measure.MeasureError, match=needed):
        sampler_measure.measure_dll_loop(tmp_path)


def test_dll_loop_missing_column_or_short_run_fails(tmp_path):
    table = loop_table(loop_run(FAST_ERROR * 0.8 ** np.arange(RESTART - 3)))
    for column in ("tap31", "refd"):
        write_table(tmp_path / "dll_loop.txt", {name: wave for name, wave in table.items() if name != column})
        with pytest.raises(measure.MeasureError, match=f"no column {column}"):
            sampler_measure.measure_dll_loop(tmp_path)
    write_table(tmp_path / "dll_loop.txt", loop_table(decay(FAST_ERROR, 0.8, 8), (RELEASE, restart_time(6))))
    with pytest.raises(measure.MeasureError, match="15 needed"):
        sampler_measure.measure_dll_loop(tmp_path)


# Receiver words

BASE_V = -12e-3
# (period, first tap, last tap, level) on the input, edges midway between taps; tap 32 is tap 0 of the next period
SEGMENTS = [(1, 10, 13, 35e-3), (4, 5, 8, 35e-3), (5, 20, 23, -60e-3), (6, 29, 32, 35e-3), (8, 12, 14, 4e-3),
            (9, 2, 5, -60e-3)]

# words of periods 3 to 9, less the three taps under the 4 mV segment
JUDGED_WORDS = 7
JUDGED_BITS = JUDGED_WORDS * 32 - 3


def input_wave(ref):
    times, levels = [0.0], [BASE_V]
    for period, first, last, level in SEGMENTS:
        if period >= ref.size:
            continue
        opening = ref[period] + (first + 0.5) * TAP_STEP
        closing = ref[period] + (last + 1.5) * TAP_STEP
        times += [opening - 50e-12, opening + 50e-12, closing - 50e-12, closing + 50e-12]
        levels += [BASE_V, level, level, BASE_V]
    return np.array(times), np.array(levels)


def register(changes, levels):
    times, values, held = [0.0], [0.0], 0.0
    for change, level in zip(changes, levels):
        times += [change - EDGE / 2, change + EDGE / 2]
        values += [held, level]
        held = level
    return np.array(times), np.array(values)


def receiver_table(periods=12, shift=0, late=0, flips=(), undecided=(), word_clock=True, current=None):
    """Word bit k of word n is the sign of the input at tap k + shift of period n - late."""
    ref = START + PERIOD * np.arange(periods)
    end = ref[-1] + 0.8 * PERIOD
    out = input_wave(ref)
    corners = {"supply": constant(SUPPLY), "ref": pulse_train(ref, PERIOD / 2), "out": out, "vctrl": constant(0.9),
               "current": constant(0.3e-3) if current is None else current}
    for k in range(32):
        corners[f"clk{k}"] = pulse_train(ref + (k + 1) * TAP_STEP, PERIOD / 2)

    # words clocked half a period after the next ref edge, plus logic delay
    word_edges = ref[1:] + PERIOD / 2 + 1e-9
    corners["word_clk"] = pulse_train(word_edges, PERIOD / 2) if word_clock else constant(0.0)
    for k in range(32):
        decided = np.where(np.interp(ref + (k + 1 + shift) * TAP_STEP, *out) > 0, SUPPLY, 0.0)
        levels = [decided[n - late] if n >= late else 0.0 for n in range(word_edges.size)]
        for n, bit in flips:
            if bit == k:
                levels[n] = SUPPLY - levels[n]
        for n, bit in undecided:
            if bit == k:
                levels[n] = SUPPLY / 2
        corners[f"word{k}"] = register(word_edges + 150e-12, levels)
    return sample(corners, end)


def test_receiver_words_match_input_sign(tmp_path, capsys):
    write_table(tmp_path / "receiver.txt", receiver_table())
    sampler_measure.measure_receiver(tmp_path)
    values = figures(capsys)
    assert values.pop("vdds_power_mw") == pytest.approx(0.3e-3 * SUPPLY * 1e3, rel=2e-3)
    assert values == {"words": JUDGED_WORDS, "judged_bits": JUDGED_BITS, "errors": 0}


def test_receiver_bits_one_tap_over_are_errors():
    assert sampler_measure.judge_words(receiver_table(shift=1), SUPPLY) == (5, JUDGED_BITS, JUDGED_WORDS)


def test_receiver_word_a_period_late_is_wrong():
    assert sampler_measure.judge_words(receiver_table(late=1), SUPPLY) == (19, JUDGED_BITS, JUDGED_WORDS)


def test_receiver_inverted_bits_are_all_wrong():
    flips = [(n, k) for n in range(11) for k in range(32)]
    assert sampler_measure.judge_words(receiver_table(flips=flips), SUPPLY) == (JUDGED_BITS, JUDGED_BITS, JUDGED_WORDS)


@pytest.mark.parametrize("flips, errors", [
    ([(4, 6)], 1),
    ([(5, 21), (9, 0)], 2),
    ([(3, 31), (9, 31)], 2),
    ([(8, 13)], 0),
    ([(2, 6)], 0),
])
def test_receiver_flipped_bits_counted(flips, errors):
    assert sampler_measure.judge_words(receiver_table(flips=flips), SUPPLY) == (errors, JUDGED_BITS, JUDGED_WORDS)


def test_receiver_undecided_bit_fails():
    with pytest.raises(measure.MeasureError, match="word bit 10 undecided"):
        sampler_measure.judge_words(receiver_table(undecided=[(5, 10)]), SUPPLY)

    # a bit under a small input is not judged, so it may sit anywhere
    assert sampler_measure.judge_words(receiver_table(undecided=[(8, 13)]), SUPPLY) == (0, JUDGED_BITS, JUDGED_WORDS)


@pytest.mark.parametrize("periods, word_clock", [(5, True), (12, False)])
def test_receiver_without_complete_word_fails(periods, word_clock):
    with pytest.raises(measure.MeasureError, match="no complete word"):
        sampler_measure.judge_words(receiver_table(periods=periods, word_clock=word_clock), SUPPLY)


def supply_current(amps, spike, periods=12):
    """5 mA while the first period runs, then amps with a 1 ns triangle of spike amps 5 ns after every ref edge."""
    ref = START + PERIOD * np.arange(periods)
    settled = ref[1] - 2e-9
    times, levels = [0.0, settled, settled + 1e-9], [5e-3, 5e-3, amps]
    for edge in ref[1:]:
        times += [edge + 5e-9, edge + 5.5e-9, edge + 6e-9]
        levels += [amps, amps + spike, amps]
    return np.array(times), np.array(levels)


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_receiver_power_is_current_times_supply(tmp_path, capsys, scale):
    write_table(tmp_path / "receiver.txt", receiver_table(current=supply_current(scale * 0.2e-3, 0.0)))
    sampler_measure.measure_receiver(tmp_path)
    assert figures(capsys)["vdds_power_mw"] == pytest.approx(scale * 0.2e-3 * SUPPLY * 1e3, rel=2e-3)


def test_receiver_power_averages_whole_periods(tmp_path, capsys):
    write_table(tmp_path / "receiver.txt", receiver_table(current=supply_current(0.2e-3, 4e-3)))
    sampler_measure.measure_receiver(tmp_path)
    amps = 0.2e-3 + 0.5 * 4e-3 * 1e-9 / PERIOD
    assert figures(capsys)["vdds_power_mw"] == pytest.approx(amps * SUPPLY * 1e3, rel=2e-3)


@pytest.mark.parametrize("amps", [0.0, -0.3e-3])
def test_receiver_without_vdds_current_fails(tmp_path, capsys, amps):
    write_table(tmp_path / "receiver.txt", receiver_table(current=constant(amps)))
    with pytest.raises(measure.MeasureError, match="no current"):
        sampler_measure.measure_receiver(tmp_path)
    assert "vdds_power_mw" not in figures(capsys)


def test_receiver_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        sampler_measure.measure_receiver(tmp_path)
    table = receiver_table()
    for column in ("word17", "current"):
        write_table(tmp_path / "receiver.txt", {name: wave for name, wave in table.items() if name != column})
        with pytest.raises(measure.MeasureError, match=f"no column {column}"):
            sampler_measure.measure_receiver(tmp_path)
    write_table(tmp_path / "receiver.txt", table)
    lines = (tmp_path / "receiver.txt").read_text().splitlines()
    lines[25] = " ".join(lines[25].split()[:-1])
    (tmp_path / "receiver.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match=":26:"):
        sampler_measure.measure_receiver(tmp_path)


# Receiver bench set-up

LOCK_EDGES = 23


def lock_table(errors, latency=LATENCY):
    return loop_table(errors, (RELEASE,), latency)


def test_receiver_lock_gives_control_voltage(tmp_path, capsys):
    write_table(tmp_path / "receiver_lock.txt", lock_table(decay(-4e-9, 0.5, LOCK_EDGES)))
    assert receiver.locked_control(tmp_path) == pytest.approx(0.9)
    assert figures(capsys)["lock_error_ps"] < 1


@pytest.mark.parametrize("error", [300e-12, -300e-12])
def test_receiver_unlocked_dll_fails(tmp_path, error):
    write_table(tmp_path / "receiver_lock.txt", lock_table(np.full(LOCK_EDGES, error)))
    with pytest.raises(measure.MeasureError, match="not locked"):
        receiver.locked_control(tmp_path)


def test_receiver_lock_timed_from_refd(tmp_path, capsys):
    write_table(tmp_path / "receiver_lock.txt", lock_table(decay(FAST_ERROR, 0.5, LOCK_EDGES), LATENCY))
    assert receiver.locked_control(tmp_path) == pytest.approx(0.9)
    assert figures(capsys)["lock_error_ps"] < 1


def test_receiver_inline_pastes_includes_and_root(tmp_path):
    (tmp_path / "part.spice").write_text("* part\nrpart a b 1k\n.model m d_cosim simulation=\"$ROOT/x.so\"\n")
    (tmp_path / "deck.spice").write_text("* deck\n.include part.spice\n.end\n")
    text = receiver.inline(tmp_path / "deck.spice")
    assert ".include" not in text
    assert "rpart a b 1k" in text
    assert f"simulation=\"{receiver.ROOT}/x.so\"" in text


def test_receiver_inline_missing_include_fails(tmp_path):
    (tmp_path / "deck.spice").write_text("* deck\n.include absent.spice\n.end\n")
    with pytest.raises(measure.MeasureError, match="missing"):
        receiver.inline(tmp_path / "deck.spice")
