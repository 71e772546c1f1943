"""Chain model against known answers"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import chain_model as model  # noqa: E402
import fit  # noqa: E402

FAR = 1e13


def flat(name, gain_db=0.0, pole=FAR, noise_nv=0.0, offset_mv=0.0):
    return model.Stage(name, [gain_db], [[pole, FAR]], offset_mv, noise_nv)


def coded(name, gains_db, pole=FAR):
    return model.Stage(name, list(gains_db), [[pole, FAR]] * len(gains_db))


def chain_of(tia=None, vga1=None, vga2=None, buf=None, match=None, kelvin=290.0):
    stages = [tia or flat("tia"), vga1 or flat("vga1"), vga2 or flat("vga2"), buf or flat("buf")]
    return model.Chain(match or flat("match"), stages, kelvin)


# Time response

def test_one_pole_rise_and_delay():
    tau = 1e-9
    chain = chain_of(tia=flat("tia", pole=1 / (2 * math.pi * tau)))
    time, emf, output = chain.pulse(peak=1.0, width=30 * tau, edge=1e-12, step=tau / 500)
    peak, delay, rise = model.pulse_figures(time, emf, output)
    print(f"rise {rise / tau:.3f} tau, delay {delay / tau:.3f} tau")
    assert peak == pytest.approx(1.0, rel=1e-3)
    assert rise == pytest.approx(math.log(9) * tau, rel=0.01)
    assert delay == pytest.approx(math.log(2) * tau, rel=0.01)


def test_pulse_gain_and_width():
    chain = chain_of(tia=flat("tia", gain_db=20.0), match=flat("match", gain_db=-6.0206))
    time, emf, output = chain.pulse()
    assert np.max(emf) == pytest.approx(model.PULSE_PEAK)
    half = emf >= model.PULSE_PEAK / 2
    assert np.count_nonzero(half) * (time[1] - time[0]) == pytest.approx(model.PULSE_WIDTH, rel=0.01)
    peak, delay, _ = model.pulse_figures(time, emf, output)
    assert peak == pytest.approx(5 * model.PULSE_PEAK, rel=1e-3)
    assert delay == pytest.approx(0.0, abs=2e-12)


def test_pulse_without_output_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(model.ModelError):
        model.pulse_figures(time, np.sin(time * 1e9), np.zeros_like(time))


# Gain and bandwidth

def test_cascade_gain_adds_in_db():
    gains1 = [0.5 + code for code in range(8)]
    gains2 = [-3.0 + 2 * code for code in range(8)]
    chain = chain_of(flat("tia", 8.0), coded("vga1", gains1), coded("vga2", gains2), flat("buf", -1.0))
    assert chain.gain_db() == pytest.approx(8.0 + 7.5 + 11.0 - 1.0)
    assert chain.gain_db(3, 5) == pytest.approx(8.0 + 3.5 + 7.0 - 1.0)
    assert chain.gain_db(5, 3) == pytest.approx(8.0 + 5.5 + 3.0 - 1.0)
    low = abs(complex(chain.response(1e3, 3, 5)))
    assert 20 * math.log10(low) == pytest.approx(chain.gain_db(3, 5), abs=1e-6)


def test_cascade_excludes_match_from_pins():
    chain = chain_of(tia=flat("tia", 8.0), match=flat("match", -6.0))
    assert 20 * math.log10(abs(complex(chain.response(1e3)))) == pytest.approx(8.0, abs=1e-6)
    assert 20 * math.log10(abs(complex(chain.response(1e3, from_emf=True)))) == pytest.approx(2.0, abs=1e-6)


def test_bandwidth_of_one_and_two_poles():
    assert chain_of(tia=flat("tia", 8.0, pole=650e6)).bandwidth() == pytest.approx(650e6, rel=1e-6)
    # Two equal poles fall 3 dB at sqrt(sqrt(2) - 1) of the pole
    twice = chain_of(tia=flat("tia", pole=1e9), vga1=flat("vga1", pole=1e9))
    assert twice.bandwidth() == pytest.approx(1e9 * math.sqrt(math.sqrt(2) - 1), rel=1e-6)


def test_unknown_code_fails():
    chain = chain_of(vga1=coded("vga1", range(8)))
    with pytest.raises(model.ModelError):
        chain.gain_db(8, 7)


# Noise

def test_noise_figure_of_source_sized_noise():
    source = math.sqrt(4 * model.BOLTZMANN * 290.0 * model.SOURCE_OHMS)
    equal = chain_of(tia=flat("tia", 10.0, noise_nv=source * 1e9))
    assert equal.noise_figure_db(100e6) == pytest.approx(10 * math.log10(2), abs=1e-9)

    # Half the EMF at the pins doubles the TIA's noise referred to the EMF
    halved = chain_of(tia=flat("tia", 10.0, noise_nv=source * 1e9), match=flat("match", -6.0206))
    assert halved.noise_figure_db(100e6) == pytest.approx(10 * math.log10(5), abs=1e-3)


def test_later_noise_divided_by_gain_ahead():
    source = math.sqrt(4 * model.BOLTZMANN * 290.0 * model.SOURCE_OHMS)
    chain = chain_of(tia=flat("tia", 20.0), vga1=flat("vga1", noise_nv=10 * source * 1e9))
    assert chain.noise_figure_db(100e6) == pytest.approx(10 * math.log10(2), abs=1e-6)


# Offset

def test_matching_known_answers():
    assert model.threshold_sigma("nfet_01v8", 4.0, 1.0) == pytest.approx(1.7e-3)
    assert model.threshold_sigma("pfet_01v8", 1.0, 1.0) == pytest.approx(5.9e-3)
    assert model.resistor_sigma("res_high_po", 1.0, 1.0, 4) == pytest.approx(0.0105)
    assert model.pair_offset(1.0) == pytest.approx(math.sqrt(2))
    assert model.stage_offset(3e-3, 0.01, 0.4) == pytest.approx(5e-3)
    assert model.stage_offset(0.0, 0.0, 1.0, 0.01, 0.3) == pytest.approx(3e-3)
    with pytest.raises(model.ModelError):
        model.threshold_sigma("res_high_po", 1.0, 1.0)


def test_tap_offset_in_either_order():
    chain = chain_of(model.Stage("tia", [6.0206], [[FAR, FAR]], 1.0),
                     model.Stage("vga1", [6.0206], [[FAR, FAR]], 3.0))
    expected = math.hypot(4.0, 6.0)
    assert chain.tap_offset_mv(["tia", "vga1"]) == pytest.approx(expected, rel=1e-4)
    assert chain.tap_offset_mv(["vga1", "tia"]) == pytest.approx(expected, rel=1e-4)


# Fit

def two_poles(freq, gain, first, second):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


@pytest.mark.parametrize("first, second", [(500e6, 3e9), (3e9, 500e6)])
def test_fit_recovers_poles_in_either_order(first, second):
    freq = np.logspace(6, 10, 81)
    gain_db, poles, worst = fit.fit_two_poles(freq, two_poles(freq, 3.0, first, second), "known", 10e9)
    assert gain_db == pytest.approx(20 * math.log10(3.0), abs=1e-4)
    assert poles == pytest.approx([500e6, 3e9], rel=1e-3)
    assert worst < 1e-3


def test_fit_of_inverting_stage_fails():
    freq = np.logspace(6, 10, 81)
    with pytest.raises(fit.FitError, match="inverting"):
        fit.fit_two_poles(freq, -two_poles(freq, 3.0, 1e9, 5e9), "inverted", 10e9)


def test_fit_of_three_pole_response_fails():
    freq = np.logspace(6, 10, 81)
    response = two_poles(freq, 3.0, 1e9, 1.1e9) / (1 + 1j * freq / 1.2e9) ** 4
    with pytest.raises(fit.FitError, match="misses"):
        fit.fit_two_poles(freq, response, "steep", 10e9)


@pytest.mark.parametrize("worse", [0, 7])
def test_worst_gain_error_in_either_place(worse):
    gains = [float(code) for code in range(8)]
    measured = list(gains)
    measured[worse] += 0.8
    measured[7 - worse] -= 0.5
    chain = chain_of(vga1=coded("vga1", gains))
    assert fit.worst_gain_error(chain, measured) == pytest.approx(0.8)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_stage_noise_referred_to_each_input(tmp_path):
    freq = np.logspace(6, 10, 81)
    gains = {"pin": 0.5, "tia": 1.0, "vga1": 3.0, "vga2": 9.0, "buf": 8.0}
    columns = {"frequency": freq}
    for port, value in gains.items():
        columns[f"{port}_re"] = np.full(freq.shape, value)
        columns[f"{port}_im"] = np.zeros(freq.shape)
    write_table(tmp_path / "ac_s1_g7.txt", columns)

    kelvin = 300.0
    source = 4 * model.BOLTZMANN * kelvin * model.SOURCE_OHMS
    own = {"tia": 1e-9, "vga1": 2e-9, "vga2": 3e-9, "buf": 4e-9}
    total = source * 0.5 ** 2 * 2.0 ** 2 + own["tia"] ** 2 * 2.0 ** 2
    outputs = {"tia": total}
    previous = "tia"
    for stage, gain in (("vga1", 3.0), ("vga2", 3.0), ("buf", 8 / 9)):
        outputs[stage] = (outputs[previous] + own[stage] ** 2) * gain ** 2
        previous = stage
    for stage, value in outputs.items():
        write_table(tmp_path / f"noise_{stage}.txt", {"frequency": 100e6, "onoise_spectrum": math.sqrt(value)})

    densities = fit.stage_noise(tmp_path, kelvin)
    for stage, value in own.items():
        assert densities[stage] == pytest.approx(value, rel=1e-6), stage


# Parameter file

def test_parameter_file_round_trip(tmp_path):
    chain = chain_of(tia=flat("tia", 8.0, 2e9, 1.5, 0.7), vga1=coded("vga1", range(8), 1e9))
    chain.corner = "tt"
    model.save(tmp_path / "model.json", chain)
    again = model.load(tmp_path / "model.json")
    assert again.gain_db(3, 7) == pytest.approx(chain.gain_db(3, 7))
    assert again.stage("tia").noise_nv == pytest.approx(1.5)
    assert again.bandwidth() == pytest.approx(chain.bandwidth())


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.load(tmp_path / "absent.json")


@pytest.mark.parametrize("damage", ["truncated", "no_stage", "short_gains", "negative_pole", "nan", "text"])
def test_garbled_parameter_file_fails(tmp_path, damage):
    chain = chain_of(vga1=coded("vga1", range(8), 1e9))
    path = tmp_path / "model.json"
    model.save(path, chain)
    text = path.read_text()
    data = json.loads(text)
    if damage == "truncated":
        text = text[: len(text) // 2]
    elif damage == "text":
        text = "gain = 28.9\n"
    else:
        if damage == "no_stage":
            del data["stages"]["vga2"]
        elif damage == "short_gains":
            data["stages"]["vga1"]["gain_db"] = data["stages"]["vga1"]["gain_db"][:7]
        elif damage == "negative_pole":
            data["stages"]["buf"]["poles_hz"][0][1] = -1e9
        elif damage == "nan":
            data["stages"]["tia"]["noise_nv"] = float("nan")
        text = json.dumps(data)
    path.write_text(text)
    print(f"damaged parameter file: {damage}")
    with pytest.raises(model.ModelError):
        model.load(path)


# Device mismatch probe

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n"


def test_mismatch_header_switches_mismatch_and_seed():
    text = fit.mismatch_header(HEADER, 17)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=17 reltol=1e-4" in text
    assert "MC_MM_SWITCH=0" not in text


@pytest.mark.parametrize("damage", [".param MC_MM_SWITCH=0\n", ".option seed=1 reltol=1e-4\n"])
def test_mismatch_header_without_switch_or_seed_fails(damage):
    with pytest.raises(fit.FitError, match="mismatch"):
        fit.mismatch_header(HEADER.replace(damage, ""), 3)


def test_probe_deck_holds_two_copies_of_each_device():
    geometry = {stage: fit.read_instances(stage) for stage in fit.DEVICES}
    text, keys = fit.probe_deck(HEADER, geometry)
    assert keys == ["tia_pair", "tia_loads", "vga1_pair", "vga1_tail", "vga1_loads",
                    "vga2_pair", "vga2_tail", "vga2_loads", "buf_pair", "buf_loads"]
    assert text.count("\nlet d") == len(keys)
    for stage, names in fit.DEVICES.items():
        for name in [names["pair"]] + names["loads"]:
            assert f"xrep{stage}{name}a " in text and f"xrep{stage}{name}b " in text
