#!/usr/bin/env python3
"""Chain model fit"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import chain_model as model  # noqa: E402

LOOP = "xbench.xrx.xchain.xloop"
PORTS = {
    "pin": ("inp", "inn"),
    "tia": (f"{LOOP}.tiap", f"{LOOP}.tian"),
    "vga1": (f"{LOOP}.xcore.v1p", f"{LOOP}.xcore.v1n"),
    "vga2": (f"{LOOP}.xcore.v2p", f"{LOOP}.xcore.v2n"),
    "buf": ("outp", "outn"),
}
INPUTS = {"tia": "pin", "vga1": "tia", "vga2": "vga1", "buf": "vga2"}
# Each stage at every code with the other at 7, then both together (7 with 7 runs once)
SWEEPS = {"s1": ("$code", "7", "7 6 5 4 3 2 1 0"), "s2": ("7", "$code", "6 5 4 3 2 1 0"),
          "both": ("$code", "$code", "6 5 4 3 2 1 0")}
CODES = range(8)

# Instances whose areas set each stage's offset, as named in cells/
DEVICES = {
    "tia": {"pair": "xm1", "loads": ["xrl1a", "xrl1b"], "feedback": ["xrf1a", "xrf1b"]},
    "vga1": {"pair": "xinp", "loads": ["xrlp"], "tail": "xtailp"},
    "vga2": {"pair": "xinp", "loads": ["xrlp"], "tail": "xtailp"},
    "buf": {"pair": "xinp", "loads": ["xrlp"]},
}

KIT_PREFIX = "sky130_fd_pr__"
PULSE_START = 1e-9
NOISE_HZ = 100e6
REPLICA_VOLTS = 0.1

# Mismatch probe: fixed seeds, each pair device at its stage's current per side, loads at 100 uA
PROBE_SEEDS = range(1, 31)
PAIR_AMPS = {"tia": 2e-3, "vga1": 0.5e-3, "vga2": 0.3e-3, "buf": 0.3e-3}
PROBE_LOAD_AMPS = 100e-6

# Fit band, as a multiple of the chain's bandwidth
FIT_SPAN = 1.5
POLE_RANGE_HZ = (1e6, 1e11)

# Largest log ratio left by a fit. The lowest VGA2 codes peak by about 2 dB near 1 GHz,
# which two real poles cannot follow, so this allows about 3 dB or 20 degrees.
MAX_FIT_ERROR = 0.35


class FitError(Exception):
    pass


# Cell geometry

def read_instances(cell):
    """Parameters of each instance line in cells/CELL.spice, by instance name."""
    path = ROOT / "cells" / f"{cell}.spice"
    if not path.is_file():
        raise FitError(f"{path}: missing")
    instances = {}
    for line in path.read_text().splitlines():
        body = re.split(r"[;$]", line, maxsplit=1)[0].split()
        if not body or not body[0].lower().startswith("x"):
            continue
        params = dict(token.split("=", 1) for token in body if "=" in token)
        instances[body[0].lower()] = {"line": body, "params": params}
    return instances


def device(instances, name, cell):
    """Kit device kind and drawn size (um) of one instance."""
    if name not in instances:
        raise FitError(f"cells/{cell}.spice: no instance {name}")
    kinds = [token[len(KIT_PREFIX):] for token in instances[name]["line"] if token.startswith(KIT_PREFIX)]
    params = instances[name]["params"]
    try:
        return {"kind": kinds[0], "w": float(params["w"]), "l": float(params["l"])}
    except (IndexError, KeyError, ValueError):
        raise FitError(f"cells/{cell}.spice: {name} is no kit device with numeric w and l") from None


def replica_line(instances, name, cell, nodes, suffix=""):
    """The instance line of cells/CELL.spice with its nodes replaced."""
    if name not in instances:
        raise FitError(f"cells/{cell}.spice: no instance {name}")
    line = instances[name]["line"]
    model_index = len(nodes) + 1
    return " ".join([f"xrep{cell}{name}{suffix}"] + nodes + line[model_index:])


# Deck

def differential(port):
    plus, minus = PORTS[port]
    return f"v({plus}) - v({minus})"


def mean_level(port):
    plus, minus = PORTS[port]
    return f"(v({plus}) + v({minus})) / 2"


def replicas(geometry):
    """Half circuits of the split-tail stages at the chain's own levels, for gm/Id of pair and tail."""
    lines = []
    for stage in ("vga1", "vga2"):
        instances = geometry[stage]
        names = DEVICES[stage]
        lines += [
            f"brep{stage}g g{stage} 0 v={mean_level(INPUTS[stage])}",
            f"brep{stage}d d{stage} 0 v={mean_level(stage)}",
            f"brep{stage}b b{stage} 0 v=v({LOOP}.vbn)",
            replica_line(instances, names["pair"], stage, [f"d{stage}", f"g{stage}", f"s{stage}", "0"]),
            replica_line(instances, names["tail"], stage, [f"s{stage}", f"b{stage}", "0", "0"]),
        ]
    for role in ("loads", "feedback"):
        lines.append(f"vreptia{role} tia{role} 0 {REPLICA_VOLTS}")
        for name in DEVICES["tia"][role]:
            lines.append(replica_line(geometry["tia"], name, "tia", [f"tia{role}", "0", "0"]))
    return "\n".join(lines)


def replica_vector(stage, role, quantity):
    name = DEVICES[stage][role]
    return f"@m.xrep{stage}{name}.m{KIT_PREFIX}nfet_01v8[{quantity}]"


def deck(header, netlist, geometry):
    edge = model.PULSE_EDGE
    flat = model.PULSE_WIDTH - edge
    points = [0, PULSE_START, PULSE_START + edge, PULSE_START + edge + flat, PULSE_START + 2 * edge + flat]
    levels = [0, 0, model.PULSE_PEAK, model.PULSE_PEAK, 0]
    pwl = " ".join(f"{time:.6g} {level:.6g}" for time, level in zip(points, levels))

    transfer = []
    for port in PORTS:
        transfer += [f"let {port} = {differential(port)}", f"let {port}_re = real({port})",
                     f"let {port}_im = imag({port})"]
    columns = " ".join(f"{port}_re {port}_im" for port in PORTS)

    sweeps = []
    for sweep, (first, second, codes) in SWEEPS.items():
        sweeps += [
            f"foreach code {codes}",
            f"  alterparam gain1 = {first}",
            f"  alterparam gain2 = {second}",
            "  reset",
            "  ac dec 20 1meg 10g",
            *("  " + line for line in transfer),
            f"  wrdata ac_{sweep}_g{{$code}}.txt {columns}",
            "end",
        ]

    levels_out = []
    for port in PORTS:
        levels_out.append(f"let level_{port} = {mean_level(port)}")
    replica_out = []
    for stage in ("vga1", "vga2"):
        for role in ("pair", "tail"):
            for quantity in ("gm", "id"):
                replica_out.append(f"let {stage}_{role}_{quantity} = {replica_vector(stage, role, quantity)}")
    for role in ("loads", "feedback"):
        replica_out.append(f"let tia_{role}_ohms = {REPLICA_VOLTS} / abs(i(vreptia{role}))")
    op_columns = " ".join(["supply"] + [f"level_{port}" for port in PORTS]
                          + [name.split()[1] for name in replica_out])

    noise = []
    for stage in ("tia", "vga1", "vga2", "buf"):
        plus, minus = PORTS[stage]
        noise += [f"noise v({plus}, {minus}) vin lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
                  f"wrdata noise_{stage}.txt onoise_spectrum inoise_spectrum"]

    return f"""* chain model block runs
.include {header}
.include {netlist}
.include {ROOT}/benches/fixture.spice
.include {ROOT}/cells/chain.spice
.param gain1=7 gain2=7 code1=0 code2=0

vdd vdd 0 {{vdd}}
vslicer vslicer 0 {{vdd}}
iibias vdd ibias 100u
vclk clk 0 0

* drive a unit EMF for the sweeps and one pulse for the transient
vin drive 0 dc 0 ac 1 pwl({pwl})
xantenna drive inp inn 0 antenna
xbench vdd 0 vslicer ibias inp inn outp outn obsp obsn clk dp dn statics

{replicas(geometry)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* read the levels and the replica bias at maximum gain
op
let supply = v(vdd)
{chr(10).join(levels_out)}
{chr(10).join(replica_out)}
wrdata op.txt {op_columns}

* sweep every code of each stage with the other at 7, then both together
{chr(10).join(sweeps)}

* take the noise at each stage output at maximum gain
alterparam gain1 = 7
alterparam gain2 = 7
reset
{chr(10).join(noise)}

* carry one pulse through the transistors
tran 10p 8n
let emf = v(drive)
let pin = {differential("pin")}
let out = {differential("buf")}
wrdata pulse.txt emf pin out
.endc
.end
"""


def simulate(folder, text):
    path = folder / "model.sp"
    path.write_text(text)
    log = folder / "model.log"
    print(f"fit: running ngspice in {folder}", file=sys.stderr, flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise FitError(f"ngspice exit {result.returncode}, see {log}")
    for pattern in (r"^\s*error", r"stepping failed", r"transient op", r"timestep too small",
                    r"singular matrix", r"no such vector", r"can't find"):
        found = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if found:
            line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
            raise FitError(f"ngspice: {line.strip()} (see {log})")


# Results

def read_sweep(folder, sweep, code):
    if sweep != "s1" and code == 7:
        sweep = "s1"
    columns = ["frequency"] + [f"{port}_{part}" for port in PORTS for part in ("re", "im")]
    try:
        table = measure.read_table(folder / f"ac_{sweep}_g{code}.txt", columns)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    ports = {port: table[f"{port}_re"] + 1j * table[f"{port}_im"] for port in PORTS}
    return table["frequency"], ports


def transfer(ports, stage):
    """A stage's own output over its own loaded input, or the match (pins over the unit EMF)."""
    if stage == "match":
        return ports["pin"]
    if stage == "chain":
        return ports["buf"] / ports["pin"]
    return ports[stage] / ports[INPUTS[stage]]


def at_frequency(freq, response, target):
    index = int(np.argmin(np.abs(np.log(freq / target))))
    if abs(math.log(freq[index] / target)) > 1e-3:
        raise FitError(f"no point at {target:g} Hz")
    return complex(response[index])


# Two-pole fit

def fit_two_poles(freq, response, label, limit_hz):
    """Gain and two real poles fitted to the complex response up to limit_hz."""
    start = complex(response[0])
    if start.real <= 0:
        raise FitError(f"{label}: inverting or dead at {freq[0]:g} Hz")
    band = freq <= limit_hz
    if np.count_nonzero(band) < 10:
        raise FitError(f"{label}: too few points to fit")
    freq, response = freq[band], response[band]

    # Fit logarithms, so that the residual is the log ratio: magnitude as real part, phase as imaginary
    def residual(x):
        model = math.exp(x[0]) / ((1 + 1j * freq / math.exp(x[1])) * (1 + 1j * freq / math.exp(x[2])))
        error = np.log(model / response)
        return np.concatenate([error.real, error.imag])

    # Start from the first point's gain, one pole at the band edge and one a decade above
    guess = [math.log(abs(start)), math.log(freq[-1]), math.log(10 * freq[-1])]
    low = [-np.inf] + [math.log(POLE_RANGE_HZ[0])] * 2
    high = [np.inf] + [math.log(POLE_RANGE_HZ[1])] * 2
    result = least_squares(residual, guess, bounds=(low, high))
    if not result.success:
        raise FitError(f"{label}: fit did not converge ({result.message})")
    worst = float(np.max(np.abs(result.fun)))
    if worst > MAX_FIT_ERROR:
        raise FitError(f"{label}: fit misses the response by {worst:.3f} (log ratio)")
    gain_db = 20 * result.x[0] / math.log(10)
    poles = sorted(math.exp(value) for value in result.x[1:])
    return gain_db, poles, worst


def fit_stages(folder):
    """Each stage fitted over the band that sets the chain's response at maximum gain."""
    freq, ports = read_sweep(folder, "s1", 7)
    limit = FIT_SPAN * measure_bandwidth(freq, transfer(ports, "chain"))
    fits = {"match": [fit_two_poles(freq, transfer(ports, "match"), "match", limit)]}
    for stage in ("tia", "buf"):
        fits[stage] = [fit_two_poles(freq, transfer(ports, stage), stage, limit)]
    for stage, sweep in (("vga1", "s1"), ("vga2", "s2")):
        fits[stage] = []
        for code in CODES:
            freq, ports = read_sweep(folder, sweep, code)
            fits[stage].append(fit_two_poles(freq, transfer(ports, stage), f"{stage} code {code}", limit))
    return fits


def measure_bandwidth(freq, response):
    try:
        return measure.bandwidth(freq, response)
    except measure.MeasureError as error:
        raise FitError(f"chain: {error}") from None


# Noise of each stage, referred to its own input

def stage_noise(folder, kelvin):
    """Density at NOISE_HZ (V/rtHz), the TIA's taken with the 100 ohm source in place."""
    freq, ports = read_sweep(folder, "s1", 7)
    gains = {stage: abs(at_frequency(freq, transfer(ports, stage), NOISE_HZ)) for stage in INPUTS}
    match = abs(at_frequency(freq, transfer(ports, "match"), NOISE_HZ))
    output = {}
    for stage in INPUTS:
        try:
            table = measure.read_table(folder / f"noise_{stage}.txt", ["frequency", "onoise_spectrum"],
                                       least_rows=1)
        except measure.MeasureError as error:
            raise FitError(str(error)) from None
        output[stage] = float(table["onoise_spectrum"][0])

    # What reaches each output from ahead of the stage is taken off before referring it back
    source = 4 * model.BOLTZMANN * kelvin * model.SOURCE_OHMS
    ahead = {"tia": source * (match * gains["tia"]) ** 2}
    densities = {}
    previous = "tia"
    for stage in INPUTS:
        if stage != "tia":
            ahead[stage] = output[previous] ** 2 * gains[stage] ** 2
            previous = stage
        own = output[stage] ** 2 - ahead[stage]
        if own <= 0:
            raise FitError(f"{stage}: output noise below what reaches it from ahead")
        densities[stage] = math.sqrt(own) / gains[stage]
    return densities


# Device mismatch from the kit's own statistical models

def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch switched on and the given seed."""
    switched, count = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header, flags=re.M)
    seeded, seeds = re.subn(r"^\.option seed=\d+", f".option seed={seed}", switched, flags=re.M)
    if count != 1 or seeds != 1:
        raise FitError("the corner header does not set MC_MM_SWITCH=0 and one seed, so mismatch can't be switched on")
    return seeded


def probe_deck(header, geometry):
    """Two copies of each device that sets a stage's offset, side by side, at the stage's current."""
    lines = [header]
    prints = []
    for stage, names in DEVICES.items():
        cell = geometry[stage]
        roles = [("pair", [names["pair"]], PAIR_AMPS[stage])]
        if "tail" in names:
            roles.append(("tail", [names["tail"]], PAIR_AMPS[stage]))
        roles.append(("loads", names["loads"], PROBE_LOAD_AMPS))
        for role, instances, amps in roles:
            for side in ("a", "b"):
                node = f"{stage}{role}{side}"
                lines.append(f"i{node} 0 {node} {amps:g}")
                for name in instances:
                    if role == "loads":
                        nodes = [node, "0", "0"]
                    else:
                        nodes = [node, node, "0", "0"]
                    lines.append(replica_line(cell, name, stage, nodes, side))
            if role == "loads":
                prints.append(f"({stage}{role}a - {stage}{role}b) / {stage}{role}a")
            else:
                prints.append(f"{stage}{role}a - {stage}{role}b")
    lets = "\n".join(f"let d{index} = {expression}" for index, expression in enumerate(prints))
    return "\n".join(lines) + f"""
.control
op
{lets}
print {" ".join(f"d{index}" for index in range(len(prints)))}
.endc
.end
""", [key for stage, names in DEVICES.items()
      for key in [f"{stage}_pair"] + ([f"{stage}_tail"] if "tail" in names else []) + [f"{stage}_loads"]]


def device_sigmas(folder, header_path, geometry):
    """Sigma of each device pair's difference over the fixed probe seeds.

    Pairs and tails give their gate-source voltage difference at equal currents (V),
    loads their relative resistance difference.
    """
    header = Path(header_path).read_text()
    samples = {}
    for seed in PROBE_SEEDS:
        text, keys = probe_deck(mismatch_header(header, seed), geometry)
        path = folder / "probe.sp"
        path.write_text("* device mismatch probe\n" + text)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
        values = re.findall(r"^d(\d+)\s*=\s*(\S+)", result.stdout, re.M)
        if result.returncode != 0 or len(values) != len(keys):
            (folder / "probe.log").write_text(result.stdout + result.stderr)
            raise FitError(f"mismatch probe, seed {seed}: {len(values)} of {len(keys)} values (see probe.log)")
        for key, (_, value) in zip(keys, values):
            samples.setdefault(key, []).append(float(value))
    sigmas = {key: float(np.std(values)) for key, values in samples.items()}
    if not all(math.isfinite(value) and value > 0 for value in sigmas.values()):
        raise FitError("mismatch probe gave a zero or undefined sigma, so mismatch was not on")
    return sigmas


# Offset of each stage

def stage_offsets(levels, geometry, gains_db, sigmas=None):
    """Input-referred offset sigma of each stage (V) at its code-7 gain.

    With sigmas from the mismatch probe the device terms are the kit's own, otherwise
    they come from the matching constants and the drawn areas.
    """
    offsets = {}
    supply = float(levels["supply"][0])
    for stage, names in DEVICES.items():
        cell = geometry[stage]
        pair = device(cell, names["pair"], stage)
        pair_sigma = model.pair_offset(model.threshold_sigma(pair["kind"], pair["w"], pair["l"]))
        loads = [device(cell, name, stage) for name in names["loads"]]
        if any(load != loads[0] for load in loads):
            raise FitError(f"{stage}: unequal load devices")
        load_sigma = model.pair_offset(
            model.resistor_sigma(loads[0]["kind"], loads[0]["w"], loads[0]["l"], len(loads)))
        if sigmas is not None:
            pair_sigma = sigmas[f"{stage}_pair"]
            load_sigma = sigmas[f"{stage}_loads"]
        gain = 10 ** (gains_db[stage] / 20)
        drop = supply - float(levels[f"level_{stage}"][0])

        # Refer the TIA's load error through RL || Rf, because Rf carries signal but no DC
        share = 1.0
        if "feedback" in names:
            load_ohms = float(levels["tia_loads_ohms"][0])
            feedback_ohms = float(levels["tia_feedback_ohms"][0])
            share = feedback_ohms / (load_ohms + feedback_ohms)
        id_over_gm = drop * share / gain

        tail_sigma = 0.0
        tail_share = 0.0
        if "tail" in names:
            tail = device(cell, names["tail"], stage)
            tail_gm_over_id = float(levels[f"{stage}_tail_gm"][0] / levels[f"{stage}_tail_id"][0])
            pair_id_over_gm = float(levels[f"{stage}_pair_id"][0] / levels[f"{stage}_pair_gm"][0])
            tail_sigma = tail_gm_over_id * model.pair_offset(
                model.threshold_sigma(tail["kind"], tail["w"], tail["l"]))
            if sigmas is not None:
                tail_sigma = tail_gm_over_id * sigmas[f"{stage}_tail"]
            tail_share = id_over_gm - pair_id_over_gm
            if tail_share < 0:
                raise FitError(f"{stage}: Id/Gm of the stage below that of its pair")
        offsets[stage] = model.stage_offset(pair_sigma, load_sigma, id_over_gm, tail_sigma, tail_share)
    return offsets


def read_levels(folder):
    columns = ["supply"] + [f"level_{port}" for port in PORTS] + [
        f"{stage}_{role}_{quantity}" for stage in ("vga1", "vga2") for role in ("pair", "tail")
        for quantity in ("gm", "id")] + ["tia_loads_ohms", "tia_feedback_ohms"]
    try:
        levels = measure.read_table(folder / "op.txt", columns, least_rows=1)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None

    # A stage with too little load drop means a dead operating point
    supply = float(levels["supply"][0])
    for stage, least in measure.LIVE_DROPS.items():
        drop = supply - float(levels[f"level_{stage}"][0])
        if drop < least:
            raise FitError(f"operating point not live: {stage} drop {drop:.3f} V")
    return levels


# Figures

def emit(name, value):
    if not math.isfinite(value):
        raise FitError(f"{name}: not finite")
    print(f"{name} = {value:.6g}", flush=True)


def transistor_figures(folder, kelvin):
    freq, ports = read_sweep(folder, "s1", 7)
    chain = transfer(ports, "chain")
    figures = {"gain_db": float(measure.db20(chain[0]))}
    try:
        figures["bw_mhz"] = measure_bandwidth(freq, chain) / 1e6
        table = measure.read_table(folder / "noise_buf.txt", ["frequency", "inoise_spectrum"], least_rows=1)
        figures["nf_db"] = measure.noise_figure_db(float(table["inoise_spectrum"][0]), kelvin)
        pulse = measure.read_table(folder / "pulse.txt", ["time", "emf", "out"])
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    peak, delay, rise = model.pulse_figures(pulse["time"], pulse["emf"], pulse["out"])
    figures.update(pulse_peak_mv=peak * 1e3, pulse_delay_ps=delay * 1e12, pulse_rise_ps=rise * 1e12)
    figures["code_gains_db"] = [float(measure.db20(transfer(read_sweep(folder, "both", code)[1], "chain")[0]))
                                for code in CODES]
    return figures


def worst_gain_error(chain, measured_db):
    """Largest gain difference, either way, with both stages at the same code."""
    return max(abs(chain.gain_db(code, code) - measured_db[code]) for code in CODES)


def build_chain(fits, noise, offsets, kelvin, corner):
    def stage(name):
        entries = fits[name]
        return model.Stage(name, [entry[0] for entry in entries], [entry[1] for entry in entries],
                           offsets.get(name, 0.0) * 1e3, noise.get(name, 0.0) * 1e9)

    return model.Chain(stage("match"), [stage(name) for name in model.STAGES], kelvin, corner)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP") if name not in os.environ]
    if missing:
        print(f"fit: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    corner = os.environ.get("SIGNOFF_CORNER", "")

    try:
        geometry = {stage: read_instances(stage) for stage in DEVICES}
        simulate(folder, deck(header, netlist, geometry))
        levels = read_levels(folder)

        print("fit: fitting gain and poles of each stage", file=sys.stderr, flush=True)
        fits = fit_stages(folder)
        noise = stage_noise(folder, kelvin)
        gains_db = {stage: fits[stage][-1][0] for stage in model.STAGES}
        print("fit: probing device mismatch over the fixed seeds", file=sys.stderr, flush=True)
        sigmas = device_sigmas(folder, header, geometry)
        offsets = stage_offsets(levels, geometry, gains_db, sigmas)
        constants = stage_offsets(levels, geometry, gains_db)
        parameters = folder / "model.json"
        model.save(parameters, build_chain(fits, noise, offsets, kelvin, corner))

        # Everything below comes from the parameter file, as a datasheet would read it
        chain = model.load(parameters)
        transistors = transistor_figures(folder, kelvin)
        time, emf, output = chain.pulse()
        peak, delay, rise = model.pulse_figures(time, emf, output)
        figures = {
            "gain_error_db": abs(chain.gain_db() - transistors["gain_db"]),
            "gain_error_codes_db": worst_gain_error(chain, transistors["code_gains_db"]),
            "model_gain_db": chain.gain_db(),
            "chain_gain_db": transistors["gain_db"],
            "model_bw_mhz": chain.bandwidth() / 1e6,
            "chain_bw_mhz": transistors["bw_mhz"],
            "model_nf_db": chain.noise_figure_db(NOISE_HZ),
            "chain_nf_db": transistors["nf_db"],
            "model_pulse_peak_mv": peak * 1e3,
            "chain_pulse_peak_mv": transistors["pulse_peak_mv"],
            "model_pulse_delay_ps": delay * 1e12,
            "chain_pulse_delay_ps": transistors["pulse_delay_ps"],
            "model_pulse_rise_ps": rise * 1e12,
            "chain_pulse_rise_ps": transistors["pulse_rise_ps"],
        }
        for stage in chain.stages:
            figures[f"{stage.name}_offset_mv"] = stage.offset_mv
            figures[f"{stage.name}_noise_nv"] = stage.noise_nv
        figures["tap1_offset_mv"] = chain.tap_offset_mv(["tia", "vga1"])
        figures["tap2_offset_mv"] = chain.tap_offset_mv(["vga2", "buf"])
        for stage in model.STAGES:
            figures[f"{stage}_offset_constants_mv"] = constants[stage] * 1e3
        for key, value in sigmas.items():
            scale = 1e2 if key.endswith("loads") else 1e3
            figures[f"{key}_sigma_{'pct' if key.endswith('loads') else 'mv'}"] = value * scale
        figures["fit_error_max"] = max(entry[2] for entries in fits.values() for entry in entries)
        for name, value in figures.items():
            emit(name, value)
    except (FitError, model.ModelError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
