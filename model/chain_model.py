"""Receive chain model"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 100.0

# Kit matching constants, per device: threshold in V um, resistance as a fraction um
THRESHOLD_MATCHING = {"nfet_01v8": 3.4e-3, "pfet_01v8": 5.9e-3}
RESISTOR_MATCHING = {"res_high_po": 0.021}

STAGES = ("tia", "vga1", "vga2", "buf")
CODES = 8
MAX_CODE = CODES - 1

# Specification pulse: EMF peak, width at half height, edges
PULSE_PEAK = 4e-3
PULSE_WIDTH = 2e-9
PULSE_EDGE = 750e-12


class ModelError(Exception):
    pass


# Offset

def threshold_sigma(kind, width, length):
    """Threshold sigma of one device of the given drawn area (um)."""
    if kind not in THRESHOLD_MATCHING:
        raise ModelError(f"no threshold matching for {kind}")
    return THRESHOLD_MATCHING[kind] / math.sqrt(width * length)


def resistor_sigma(kind, width, length, count=1):
    """Relative sigma of count equal resistors in parallel."""
    if kind not in RESISTOR_MATCHING:
        raise ModelError(f"no resistor matching for {kind}")
    return RESISTOR_MATCHING[kind] / math.sqrt(width * length * count)


def pair_offset(device_sigma):
    """A pair's difference has root 2 times one device's sigma."""
    return math.sqrt(2.0) * device_sigma


def stage_offset(pair_sigma, load_sigma, id_over_gm_stage, tail_sigma=0.0, id_over_gm_tail_share=0.0):
    """Input-referred offset sigma of one stage, all terms in volts.

    pair_sigma: threshold difference of the input pair.
    load_sigma: relative difference of the two loads, referred through Id/Gm of the stage.
    tail_sigma: relative current difference of split tails, referred through the share of
    Id/Gm that the degeneration carries (zero for a shared tail, which is common mode only).
    """
    load = load_sigma * id_over_gm_stage
    tail = tail_sigma * id_over_gm_tail_share
    return math.sqrt(pair_sigma ** 2 + load ** 2 + tail ** 2)


# Stages

@dataclass
class Stage:
    """Gain and two real poles for each gain code, input-referred offset and noise."""

    name: str
    gain_db: list
    poles_hz: list
    offset_mv: float = 0.0
    noise_nv: float = 0.0

    def index(self, code):
        if len(self.gain_db) == 1:
            return 0
        if not 0 <= code < len(self.gain_db):
            raise ModelError(f"{self.name}: no gain code {code}")
        return code

    def gain(self, code=MAX_CODE):
        return 10 ** (self.gain_db[self.index(code)] / 20)

    def poles(self, code=MAX_CODE):
        return self.poles_hz[self.index(code)]

    def response(self, freq, code=MAX_CODE):
        freq = np.asarray(freq, dtype=float)
        value = np.full(freq.shape, self.gain(code), dtype=complex)
        for pole in self.poles(code):
            value = value / (1 + 1j * freq / pole)
        return value


@dataclass
class Chain:
    """The source match and the stages in cascade, at one corner."""

    match: Stage
    stages: list
    kelvin: float
    corner: str = ""

    def stage(self, name):
        for stage in self.stages:
            if stage.name == name:
                return stage
        raise ModelError(f"no stage {name}")

    def codes(self, gain1, gain2):
        return {"tia": 0, "vga1": gain1, "vga2": gain2, "buf": 0}

    # Gains in dB add along the chain
    def gain_db(self, gain1=MAX_CODE, gain2=MAX_CODE):
        codes = self.codes(gain1, gain2)
        return sum(stage.gain_db[stage.index(codes[stage.name])] for stage in self.stages)

    # Transfer functions multiply, from the pins or from the antenna EMF
    def response(self, freq, gain1=MAX_CODE, gain2=MAX_CODE, from_emf=False):
        codes = self.codes(gain1, gain2)
        value = self.match.response(freq) if from_emf else np.ones(np.shape(freq), dtype=complex)
        for stage in self.stages:
            value = value * stage.response(freq, codes[stage.name])
        return value

    def bandwidth(self, gain1=MAX_CODE, gain2=MAX_CODE):
        """-3 dB frequency from the pins."""
        target = 10 ** (self.gain_db(gain1, gain2) / 20) / math.sqrt(2.0)

        def excess(log_freq):
            return abs(self.response(math.exp(log_freq), gain1, gain2)) - target

        low, high = math.log(1e3), math.log(1e13)
        if excess(high) > 0:
            raise ModelError("response never falls 3 dB")
        return math.exp(brentq(excess, low, high, xtol=1e-9))

    def transfer_function(self, gain1=MAX_CODE, gain2=MAX_CODE):
        """From the antenna EMF to the chain output, as zeros, poles and gain in rad/s."""
        codes = self.codes(gain1, gain2)
        sections = [(self.match, 0)] + [(stage, codes[stage.name]) for stage in self.stages]
        poles = []
        gain = 1.0
        for stage, code in sections:
            gain *= stage.gain(code)
            for pole in stage.poles(code):
                omega = 2 * math.pi * pole
                poles.append(-omega)
                gain *= omega
        return signal.ZerosPolesGain([], poles, gain)

    # Noise, each stage referred to the antenna EMF through the gain ahead of it
    def added_noise(self, freq, gain1=MAX_CODE, gain2=MAX_CODE):
        """Noise density squared that the chain adds at the EMF (V^2/Hz)."""
        codes = self.codes(gain1, gain2)
        ahead = abs(complex(self.match.response(freq)))
        total = 0.0
        for stage in self.stages:
            total += (stage.noise_nv * 1e-9 / ahead) ** 2
            ahead *= abs(complex(stage.response(freq, codes[stage.name])))
        return total

    def noise_figure_db(self, freq, gain1=MAX_CODE, gain2=MAX_CODE):
        """Noise figure with the 100 ohm source referred to 290 K."""
        source = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS
        return 10 * math.log10(1 + self.added_noise(freq, gain1, gain2) / source)

    # Pulse from the antenna EMF
    def pulse(self, gain1=MAX_CODE, gain2=MAX_CODE, peak=PULSE_PEAK, width=PULSE_WIDTH,
              edge=PULSE_EDGE, step=1e-12):
        time, emf = pulse_wave(peak, width, edge, step)
        _, output, _ = signal.lsim(self.transfer_function(gain1, gain2), emf, time)
        return time, emf, output

    # Offset sigma at the output of the last named stage, from the named stages only
    def tap_offset_mv(self, names, gain1=MAX_CODE, gain2=MAX_CODE):
        codes = self.codes(gain1, gain2)
        chosen = [stage for stage in self.stages if stage.name in names]
        if len(chosen) != len(names):
            raise ModelError(f"unknown stage in {names}")
        total = 0.0
        for stage in chosen:
            after = self.stages[self.stages.index(stage):self.stages.index(chosen[-1]) + 1]
            gain = math.prod(later.gain(codes[later.name]) for later in after)
            total += (stage.offset_mv * gain) ** 2
        return math.sqrt(total)


# Pulse waveforms

def pulse_wave(peak, width, edge, step, lead=1e-9, tail=4e-9):
    """Trapezoid of the given width at half height, starting after a lead."""
    flat = width - edge
    if flat < 0:
        raise ModelError("pulse narrower than its edge")
    corners = np.array([0, lead, lead + edge, lead + edge + flat, lead + 2 * edge + flat])
    end = corners[-1] + tail
    time = np.arange(0, end + step / 2, step)
    wave = np.interp(time, corners, [0, 0, peak, peak, 0])
    return time, wave


def crossing(time, wave, level):
    """First time the wave rises through level, interpolated."""
    above = np.nonzero(wave >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise ModelError("wave never rises through the level")
    k = above[0]
    share = (level - wave[k - 1]) / (wave[k] - wave[k - 1])
    return time[k - 1] + share * (time[k] - time[k - 1])


def pulse_figures(time, source, output):
    """Output peak, delay between the half-height crossings and the output's 10 to 90% rise."""
    source = np.asarray(source) - source[0]
    output = np.asarray(output) - output[0]
    peak = float(np.max(output))
    if peak <= 0:
        raise ModelError("no output pulse")
    delay = crossing(time, output, peak / 2) - crossing(time, source, np.max(source) / 2)
    rise = crossing(time, output, 0.9 * peak) - crossing(time, output, 0.1 * peak)
    return peak, delay, rise


# Parameter file

def stage_from(name, entry):
    if not isinstance(entry, dict):
        raise ModelError(f"{name}: not a table")
    try:
        gain_db = [float(value) for value in entry["gain_db"]]
        poles_hz = [[float(pole) for pole in pair] for pair in entry["poles_hz"]]
        offset_mv = float(entry.get("offset_mv", 0.0))
        noise_nv = float(entry.get("noise_nv", 0.0))
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{name}: bad or missing entry ({error})") from None
    if len(gain_db) not in (1, CODES) or len(poles_hz) != len(gain_db):
        raise ModelError(f"{name}: {len(gain_db)} gains and {len(poles_hz)} pole pairs")
    if any(len(pair) != 2 for pair in poles_hz):
        raise ModelError(f"{name}: each code needs two poles")
    values = gain_db + [pole for pair in poles_hz for pole in pair] + [offset_mv, noise_nv]
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"{name}: value not finite")
    if min(pole for pair in poles_hz for pole in pair) <= 0 or offset_mv < 0 or noise_nv < 0:
        raise ModelError(f"{name}: negative pole, offset or noise")
    return Stage(name, gain_db, poles_hz, offset_mv, noise_nv)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or "stages" not in data or "match" not in data:
        raise ModelError(f"{path}: no stages or match")
    try:
        kelvin = float(data["kelvin"])
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{path}: no temperature") from None
    stages = data["stages"]
    if not isinstance(stages, dict) or sorted(stages) != sorted(STAGES):
        raise ModelError(f"{path}: stages must be {', '.join(STAGES)}")
    chain = [stage_from(name, stages[name]) for name in STAGES]
    return Chain(stage_from("match", data["match"]), chain, kelvin, str(data.get("corner", "")))


def save(path, chain):
    """One line a stage, values to seven significant digits."""
    def rounded(value):
        if isinstance(value, list):
            return [rounded(item) for item in value]
        return float(f"{value:.7g}")

    def entry(stage):
        return json.dumps({"gain_db": rounded(stage.gain_db), "poles_hz": rounded(stage.poles_hz),
                           "offset_mv": rounded(stage.offset_mv), "noise_nv": rounded(stage.noise_nv)})

    lines = ["{", f' "corner": {json.dumps(chain.corner)},', f' "kelvin": {rounded(chain.kelvin)},',
             f' "match": {entry(chain.match)},', ' "stages": {']
    lines += [f'  "{stage.name}": {entry(stage)}' + ("," if stage is not chain.stages[-1] else "")
              for stage in chain.stages]
    lines += [" }", "}"]
    Path(path).write_text("\n".join(lines) + "\n")
