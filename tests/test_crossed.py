"""Crossed-corner tables against known answers"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import crossed  # noqa: E402
import plots  # noqa: E402

NAMES = ["ss_cold", "ss_cold_high", "ff_hot_low"]


def write_run(folder, **figures):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def trim_figures(code1, code2, residual, before=-20.0, noise=0.8):
    return dict(code1=code1, code2=code2, residual_offset_mv=residual, offset_before_mv=before, noise_rms_mv=noise)


def write_values(spec, lines):
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


# Corner of a run folder

def test_corner_of_takes_longest_name():
    assert crossed.corner_of("ss_cold_high_balun_1_sample_1", NAMES) == "ss_cold_high"
    assert crossed.corner_of("ss_cold_sample_2", NAMES) == "ss_cold"
    assert crossed.corner_of("ff_hot_low_comparator_offset_0.001_sample_3", NAMES) == "ff_hot_low"


def test_corner_of_unknown_folder_fails():
    with pytest.raises(plots.PlotError):
        crossed.corner_of("nokit_sample_1", NAMES)


# Trim table

def test_trim_table_ranges_and_worst(tmp_path):
    spec = tmp_path / "spec"
    write_run(spec / "trim" / "ss_cold_high_sample_1", **trim_figures(27, -26, 0.4, before=-62.5))
    write_run(spec / "trim" / "ss_cold_high_sample_2", **trim_figures(-12, 23, 1.2, before=30.0))
    write_run(spec / "trim" / "ss_cold_sample_1", **trim_figures(5, 3, 2.1))
    write_run(spec / "trim" / "ss_cold_sample_2", **trim_figures(6, 4, 0.3))
    text = "\n".join(crossed.trim_table(spec, NAMES))
    print(text)
    high = text.split("* - ss_cold_high")[1]
    assert "- 2\n" in high
    assert "- 62.5\n" in high
    assert "- -12 to +27\n" in high
    assert "- -26 to +23\n" in high
    assert "- 1.20\n" in high
    cold = text.split("* - ss_cold\n")[1].split("* - ")[0]
    assert "- 2.10\n" in cold
    assert "ff_hot_low" not in text


def test_trim_table_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "trim").mkdir(parents=True)
    with pytest.raises(plots.PlotError):
        crossed.trim_table(tmp_path / "spec", NAMES)


def test_trim_run_without_figures_fails(tmp_path):
    spec = tmp_path / "spec"
    (spec / "trim" / "ss_cold_sample_1").mkdir(parents=True)
    with pytest.raises(plots.PlotError):
        crossed.trim_table(spec, NAMES)


def test_trim_figure_not_a_number_fails(tmp_path):
    spec = tmp_path / "spec"
    write_run(spec / "trim" / "ss_cold_sample_1", **trim_figures(5, 3, 0.4))
    write_run(spec / "trim" / "ss_cold_sample_2", **trim_figures(6, 4, "nan"))
    with pytest.raises(plots.PlotError, match="residual_offset_mv"):
        crossed.trim_table(spec, NAMES)


# Every row at every corner

def crossed_folder(tmp_path, startup_corners):
    for run in crossed.RUNS:
        (tmp_path / run / "spec").mkdir(parents=True)
    (tmp_path / "blocks" / "spec" / "startup").mkdir()
    write_values(tmp_path / "blocks" / "spec", [f"bias_startup,{corner},0.25,us,schematic" for corner in startup_corners])
    for run in ("wake", "trim", "samples"):
        write_values(tmp_path / run / "spec", [])
    return tmp_path


def test_complete_rows_pass(tmp_path):
    folder = crossed_folder(tmp_path, NAMES)
    values = crossed.merged_values(folder)
    crossed.check_complete(folder, values, NAMES)
    assert values["bias_startup"]["ss_cold_high"] == [0.25]


def test_row_missing_at_a_corner_fails(tmp_path):
    folder = crossed_folder(tmp_path, NAMES[:2])
    values = crossed.merged_values(folder)
    with pytest.raises(plots.PlotError, match="ff_hot_low"):
        crossed.check_complete(folder, values, NAMES)


def test_missing_values_file_fails(tmp_path):
    folder = crossed_folder(tmp_path, NAMES)
    (folder / "samples" / "spec" / "values.csv").unlink()
    with pytest.raises(plots.PlotError):
        crossed.merged_values(folder)


# Trim range against mismatch

def mismatch_runs(spec, shares):
    for index, (first, second) in enumerate(shares, start=1):
        write_run(spec / "mismatch" / f"ss_cold_high_sample_{index}", stage1_share=first, stage2_share=second,
                  stage1_offset_mv=first * 30, stage2_offset_mv=second * 20)


def test_coverage_is_one_over_share_sigma(tmp_path):
    mismatch_runs(tmp_path, [(0.2, -0.1), (-0.2, 0.1), (0.2, 0.1), (-0.2, -0.1)])
    lines = crossed.coverage_table(tmp_path, NAMES)
    row = lines[lines.index("   * - ss_cold_high"):]
    # Sample sigma of four values of +-0.2 is 0.2 * sqrt(4 / 3)
    assert row[1:6] == ["     - 4", "     - 4.33", "     - 0.20", "     - 8.66", "     - 0.10"]


def test_coverage_of_one_sample_fails(tmp_path):
    mismatch_runs(tmp_path, [(0.2, -0.1)])
    with pytest.raises(plots.PlotError, match="sigma"):
        crossed.coverage_table(tmp_path, NAMES)


def test_statistic_row_counts_at_its_corner(tmp_path):
    write_values(tmp_path, ['trim_coverage_stage1,"ss_cold_high, sigma of 30 samples",0.2,,layout',
                            "wake_settle,ss_cold_high sample 2,11.5,ns,layout"])
    values = plots.row_values(tmp_path)
    assert values["trim_coverage_stage1"] == {"ss_cold_high": [0.2]}
    assert values["wake_settle"] == {"ss_cold_high": [11.5]}
