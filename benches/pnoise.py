#!/usr/bin/env python3
"""Furlo phase-noise estimate"""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from furlo import measure, pnoise  # noqa: E402
from furlo.post import LIVE_FLOOR_V  # noqa: E402
from furlo.measure import MeasurementError  # noqa: E402
from furlo.ngspice import command_bench, fill, say, simulate  # noqa: E402

OFFSETS = {"100k": 100e3, "1k": 1e3}
FLICKER_FLOOR = 10e6
PHASES = 16
STEP = 3e-12
SETTLE = 10e-9
SPACING = 3.5e-9
READ = 1e-9
GAIN_WINDOW = (12e-9, 22e-9)

# Small steps of the gain run: a rail or tune step in volts, a current into a net in amperes
VCORE_STEP = 10e-3
TUNE_STEP = 10e-3
LINE_CURRENT = 1e-9
BASE_CURRENT = 10e-6

# Impulse copies: node inside the oscillator and injected charge
NODES = {"tp": "tp", "tn": "tn", "tail_p": "tail_p", "tail_n": "tail_n", "vbase": "xcore.vbase"}
CHARGE = 2e-15
IMPULSES = {
    "tp": ("tp", CHARGE),
    "tp_large": ("tp", 2.5 * CHARGE),
    "tn": ("tn", CHARGE),
    "tail_p": ("tail_p", CHARGE),
    "tail_n": ("tail_n", CHARGE),
    "vbase": ("vbase", 1.5 * CHARGE),
}
FLICKER_NODES = ("tp", "tn", "tail_p", "tail_n")


def copy(name, vcore_step=0.0, tune_step=0.0):
    return fill("pnoise_copy.sp", copy=name, vcore_step=vcore_step, tune_step=tune_step)


# Netlist hierarchy

def subcircuits(paths):
    cells, current = {}, None
    for path in paths:
        lines = []
        for raw in Path(path).read_text().lower().splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = cells[words[1]] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                current[1].append(words)
    return cells


def instances(cells, cell, path, nets):
    """Every instance under cell as (path, subcircuit, nets by their flattened names)."""
    ports, children = cells[cell]
    mapping = dict(zip(ports, nets))
    for words in children:
        body = [word for word in words[1:] if "=" not in word]
        nodes, child = body[:-1], body[-1]
        resolved = ["0" if node in ("0", "gnd") else mapping.get(node, f"{path}.{node}") for node in nodes]
        here = f"{path}.{words[0]}"
        yield here, child, resolved
        if child in cells:
            yield from instances(cells, child, here, resolved)


def oscillator_parts(netlist, suffix):
    """HBT thermal nodes and varactor gate nets of one copy of furlo_rf."""
    cells = subcircuits([netlist, ROOT / "spice" / "furlo.spice"])
    if "furlo_rf" not in cells:
        raise MeasurementError("furlo_rf is not in the netlists")
    ports = cells["furlo_rf"][0]
    line = next(line for line in copy(suffix).lower().splitlines() if line.startswith(f"xdut_{suffix} "))
    nets = line.split()[1:-1]
    tune = nets[ports.index("vtune")]
    thermal, gates = [], []
    for path, child, nodes in instances(cells, "furlo_rf", f"xdut_{suffix}", nets):
        if child.startswith("npn13g2"):
            thermal.append(f"{path}.t")
        elif "mos" in child and len(nodes) == 4 and nodes[0] == nodes[2] == tune:
            gates.append(nodes[1])
    if not thermal or not gates:
        raise MeasurementError("found no HBT or no varactor in furlo_rf")
    return thermal, sorted(set(gates))


# Gain run

def gain_run(folder, header, netlist):
    copies = [copy("r"), copy("vcore", vcore_step=VCORE_STEP), copy("tune", tune_step=TUNE_STEP), copy("line"), copy("base")]
    stimuli = [f"iinject_line 0 xdut_line.xbias.line dc {LINE_CURRENT:g}",
               f"iinject_base 0 xdut_base.xcore.vbase dc {BASE_CURRENT:g}"]
    vectors = ["v(xdut_r.xbias.line)", "v(xdut_r.xcore.vbase)", "v(xdut_line.xbias.line)", "v(xdut_base.xcore.vbase)",
               "i(vvin_r)", "i(vvddl_r)", "i(vvcore_r)"]
    for name in ("r", "vcore", "tune", "line", "base"):
        vectors += [f"v(xdut_{name}.tp)", f"v(xdut_{name}.tn)"]
    deck = fill("pnoise_tran.sp", header=header, netlist=netlist, root=ROOT, copies="\n".join(copies),
                stimuli="\n".join(stimuli), vectors=" ".join(vectors), step=f"{STEP:g}",
                stop=f"{GAIN_WINDOW[1]:g}", output="gains.dat")
    simulate(folder, "gains", deck, "gain run")
    data = measure.read_wrdata(folder / "gains.dat", vectors)
    time_axis = data["time"]

    def freq(name):
        tank = data[f"v(xdut_{name}.tp)"] - data[f"v(xdut_{name}.tn)"]
        measure.live_amplitude(time_axis, tank, LIVE_FLOOR_V, *GAIN_WINDOW)
        return measure.frequency(time_axis, tank, *GAIN_WINDOW)

    def mean(vector):
        keep = (time_axis >= GAIN_WINDOW[0]) & (time_axis <= GAIN_WINDOW[1])
        return float(np.trapezoid(data[vector][keep], time_axis[keep]) / (time_axis[keep][-1] - time_axis[keep][0]))

    base = freq("r")
    tank = data["v(xdut_r.tp)"] - data["v(xdut_r.tn)"]
    amplitude = measure.fundamental(time_axis, tank, base, *GAIN_WINDOW)
    # Count the core-rail current at vin, since the LDO's pass device carries it there
    vdd, vddl = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
    power = -(vdd * (mean("i(vvcore_r)") + mean("i(vvin_r)")) + vddl * mean("i(vvddl_r)"))
    # Divide each frequency shift by the step of its own control
    gains = {
        "vcore": pnoise.frequency_gain(base, freq("vcore"), 0.0, VCORE_STEP),
        "tune": pnoise.frequency_gain(base, freq("tune"), 0.0, TUNE_STEP),
        "line": pnoise.frequency_gain(base, freq("line"), mean("v(xdut_r.xbias.line)"), mean("v(xdut_line.xbias.line)")),
        "base": pnoise.frequency_gain(base, freq("base"), mean("v(xdut_r.xcore.vbase)"), mean("v(xdut_base.xcore.vbase)")),
    }
    steps = {"line": mean("v(xdut_line.xbias.line)") - mean("v(xdut_r.xbias.line)"),
             "base": mean("v(xdut_base.xcore.vbase)") - mean("v(xdut_r.xcore.vbase)")}
    say(f"gain run: {base / 1e9:.6f} GHz, {amplitude * 1e3:.0f} mV differential peak, "
        f"line step {steps['line'] * 1e3:.3f} mV, base step {steps['base'] * 1e3:.3f} mV")
    return base, amplitude, power, gains


# Impulse run

def impulse_times(carrier):
    period = 1 / carrier
    spacing = round(SPACING / period) * period + period / PHASES
    return SETTLE + spacing * np.arange(PHASES), SETTLE + spacing * PHASES


def impulse_run(folder, header, netlist, carrier, thermal):
    times, stop = impulse_times(carrier)
    names = ["r", *IMPULSES]
    # Inject triangles of 2 ps at the same instants in every copy but the reference
    stimuli = []
    for name, (node, charge) in IMPULSES.items():
        points = ["0 0"]
        for start in times:
            points.append(f"{start:.6e} 0 {start + 1e-12:.6e} {charge / 1e-12:.6e} {start + 2e-12:.6e} 0")
        stimuli.append(f"iimpulse_{name} 0 xdut_{name}.{NODES[node]} pwl({' '.join(points)})")
    vectors = [f"v(xdut_r.{path})" for path in NODES.values()] + ["v(xdut_r.xbias.line)"]
    vectors += [f"v({node})" for node in thermal]
    for name in names[1:]:
        vectors += [f"v(xdut_{name}.tp)", f"v(xdut_{name}.tn)"]
    deck = fill("pnoise_tran.sp", header=header, netlist=netlist, root=ROOT, copies="\n".join(copy(name) for name in names),
                stimuli="\n".join(stimuli), vectors=" ".join(vectors), step=f"{STEP:g}", stop=f"{stop:.6e}",
                output="impulses.dat")
    simulate(folder, "impulses", deck, "impulse run")
    data = measure.read_wrdata(folder / "impulses.dat", vectors)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"the impulse run stopped at {data['time'][-1]:.4g} s")
    centres = times + 1e-12
    return data, centres


def sensitivities(data, centres):
    """Sensitivity of every node as Fourier coefficients (rad/C), with linearity and drift."""
    time_axis = data["time"]
    reference = data["v(xdut_r.tp)"] - data["v(xdut_r.tn)"]
    phases = pnoise.impulse_phases(time_axis, reference, centres)
    fitted, drift = {}, {}
    for name, (node, charge) in IMPULSES.items():
        tank = data[f"v(xdut_{name}.tp)"] - data[f"v(xdut_{name}.tn)"]
        steps, drift[name] = pnoise.impulse_steps(time_axis, reference, tank, centres, READ)
        fitted[name] = pnoise.isf(phases, steps, charge)
        say(f"impulses at {name}: steps from {steps.min() * 1e3:.4f} to {steps.max() * 1e3:.4f} mrad")
    linearity = pnoise.linearity_error(fitted["tp"], fitted["tp_large"])
    return {node: fitted[node] for node in NODES}, linearity, drift


def frozen_states(data, thermal):
    """Node voltages at evenly spread phases of the last whole cycle of the reference."""
    time_axis = data["time"]
    reference = data["v(xdut_r.tp)"] - data["v(xdut_r.tn)"]
    edges = measure.crossings(time_axis, reference, 0.0, True, time_axis[-1] - 3 * READ)
    if len(edges) < 3:
        raise MeasurementError("too few cycles at the end of the reference")
    start, period = edges[-2], edges[-1] - edges[-2]
    instants = start + period * np.arange(PHASES) / PHASES
    states = {node: np.interp(instants, time_axis, data[f"v(xdut_r.{path})"]) for node, path in NODES.items()}
    late = time_axis >= time_axis[-1] - 2 * READ
    averages = {"line": float(data["v(xdut_r.xbias.line)"][late].mean())}
    averages.update({node: float(data[f"v({node})"][late].mean()) for node in thermal})
    carrier = measure.frequency(time_axis, reference, time_axis[-1] - 5 * READ)
    return states, averages, carrier


# Noise runs

def read_spectrum(path):
    data = measure.read_wrdata(path, ["density"])
    frequency, density = data["time"], data["density"]
    if np.any(density < 0):
        raise MeasurementError(f"{path}: a negative noise density")
    return frequency, density


def at(spectrum, frequency):
    freqs, density = spectrum
    index = int(np.argmin(np.abs(np.log(freqs / frequency))))
    if abs(math.log(freqs[index] / frequency)) > 0.01:
        raise MeasurementError(f"no noise point near {frequency:g} Hz")
    return float(density[index])


def frozen_run(folder, header, netlist, coefficients, states, averages):
    grid = 2 * math.pi * np.arange(PHASES) / PHASES
    gamma = {node: pnoise.fourier_value(coefficients[node], grid) for node in NODES}
    # Low-frequency noise at the base node is its own route, so only its AC sensitivity is weighted here
    weights = dict(gamma, vbase=gamma["vbase"] - coefficients["vbase"][0])
    thermal = [f"vhold_{index} {node.replace('xdut_r.', 'xdut_f.', 1)} 0 dc {value:.6f}"
               for index, (node, value) in enumerate(averages.items()) if node != "line"]
    # Weight the ammeters in rad/pC, so the weighted outputs read in Trad/s per sqrt(Hz)
    outputs = [f"bauto_{node} auto_{node} 0 v = i(vforce_{node})" for node in NODES]
    for phase in range(PHASES):
        terms = " + ".join(f"({weights[node][phase] * 1e-12:.9e})*i(vforce_{node})" for node in NODES)
        outputs.append(f"bweight_{phase} weight_{phase} 0 v = {terms}")
    # Force each phase in turn and run every output
    runs = []
    for phase in range(PHASES):
        runs += [f"alter vforce_{node} dc = {states[node][phase]:.9f}" for node in NODES]
        for label, output in [("weight", f"weight_{phase}")] + [(f"auto_{node}", f"auto_{node}") for node in NODES]:
            runs += ["destroy all", f"noise v({output}) vnoise_in dec 3 1k 4.65g", "setplot noise1",
                     f"wrdata frozen_{label}_{phase}.dat onoise_spectrum"]
    deck = fill("pnoise_frozen.sp", header=header, netlist=netlist, root=ROOT, copy=copy("f"), line=f"{averages['line']:.6f}",
                thermal="\n".join(thermal), outputs="\n".join(outputs), runs="\n".join(runs))
    simulate(folder, "frozen", deck, "frozen noise")
    weighted = [read_spectrum(folder / f"frozen_weight_{phase}.dat") for phase in range(PHASES)]
    autos = {node: [read_spectrum(folder / f"frozen_auto_{node}_{phase}.dat") for phase in range(PHASES)] for node in NODES}
    return gamma, weighted, autos


def routes_run(folder, header, netlist, gates):
    control = f"v(vtune_s) - ({' + '.join(f'v({gate})' for gate in gates)}) / {len(gates)}"
    deck = fill("pnoise_routes.sp", header=header, netlist=netlist, root=ROOT, copy=copy("s"), tune_control=control)
    simulate(folder, "routes", deck, "route noise")
    return {name: read_spectrum(folder / f"routes_{name}.dat") for name in ("ldo", "line", "base", "tune")}


# Estimate

def estimate(folder, header, netlist):
    # Run the transients, then the noise at the settled cycle
    thermal, _ = oscillator_parts(netlist, "r")
    _, gates = oscillator_parts(netlist, "s")
    carrier, amplitude, power, gains = gain_run(folder, header, netlist)
    data, centres = impulse_run(folder, header, netlist, carrier, thermal)
    coefficients, linearity, drift = sensitivities(data, centres)
    states, averages, carrier = frozen_states(data, thermal)
    gamma, weighted, autos = frozen_run(folder, header, netlist, coefficients, states, averages)
    routes = routes_run(folder, header, netlist, gates)

    # Combine white noise over the whole sensitivity and flicker through its DC value
    white_frequency = float(weighted[0][0][-1])
    white = pnoise.white_rate([1e12 * at(spectrum, white_frequency) for spectrum in weighted])
    figures, terms = {}, {}
    for label, offset in OFFSETS.items():
        excess = {node: [at(spectrum, offset) ** 2 - at(spectrum, FLICKER_FLOOR) ** 2 for spectrum in autos[node]]
                  for node in FLICKER_NODES}
        flicker = pnoise.flicker_rate({node: gamma[node] for node in FLICKER_NODES}, excess)
        if not flicker > 0:
            raise MeasurementError(f"no flicker noise above the {FLICKER_FLOOR:g} Hz floor at {label}")
        core = {"core_white": pnoise.phase_noise_dbc(white, offset), "core_flicker": pnoise.phase_noise_dbc(flicker, offset)}

        # Take each route through its measured gain
        density = {name: at(spectrum, offset) for name, spectrum in routes.items()}
        route = {"ldo": pnoise.route_dbc(gains["vcore"], density["ldo"], offset),
                 "bias_line": pnoise.route_dbc(gains["line"], density["line"], offset),
                 "tune_line": pnoise.route_dbc(gains["tune"], density["tune"], offset),
                 "base_node": pnoise.route_dbc(gains["base"], density["base"], offset)}
        core["core_tank"] = pnoise.power_sum_dbc([core["core_white"], core["core_flicker"]])
        terms[label] = {**core, **route}
        figures[label] = pnoise.power_sum_dbc([core["core_tank"], *route.values()])
        for name, value in density.items():
            terms[label][f"v_{name}"] = value
    return {"carrier": carrier, "amplitude": amplitude, "power": power, "gains": gains, "coefficients": coefficients,
            "linearity": linearity, "drift": drift, "terms": terms, "figures": figures, "autos": autos,
            "white_frequency": white_frequency}


def report(result):
    say("Phase-noise estimate: impulse-sensitivity transients with .noise densities sampled along the cycle, "
        "not a periodic noise analysis")
    say(f"f0_ghz = {result['carrier'] / 1e9:.6f}")
    say(f"amplitude_mv = {result['amplitude'] * 1e3:.1f}")
    say(f"p_dc_mw = {result['power'] * 1e3:.3f}")
    for name, gain in result["gains"].items():
        say(f"k_{name}_mhz_per_v = {gain / 1e6:.3f}")
    for node, coefficients in result["coefficients"].items():
        say(f"isf_{node}_rms_rad_per_pc = {pnoise.fourier_rms(coefficients) * 1e-12:.5f}")
        say(f"isf_{node}_dc_rad_per_pc = {coefficients[0] * 1e-12:.5f}")
    say(f"isf_linearity_pct = {result['linearity'] * 100:.2f}")
    for name, drift in result["drift"].items():
        say(f"isf_{name}_drift_pct = {drift * 100:.2f}")
    for node, spectra in result["autos"].items():
        white = np.sqrt(np.mean([at(spectrum, result["white_frequency"]) ** 2 for spectrum in spectra]))
        say(f"i_{node}_white_pa = {white * 1e12:.3f}")
    for label in OFFSETS:
        suffix = "" if label == "100k" else f"_{label}"
        terms = result["terms"][label]
        for name in ("ldo", "line", "base", "tune"):
            say(f"v_{name}{suffix or '_100k'}_nv = {terms[f'v_{name}'] * 1e9:.3f}")
        for name in ("core_white", "core_flicker", "core_tank", "ldo", "bias_line", "tune_line", "base_node"):
            say(f"term_{name}{suffix}_dbc = {terms[name]:.2f}")
    for label in OFFSETS:
        if result["figures"][label] > -30:
            say(f"At {label} the phase deviation is too large for the small-angle relation between L and S_phi, "
                "so that figure is the phase-modulation density of the model, not a spectrum")
    say(f"l100k_dbc = {result['figures']['100k']:.2f}")
    say(f"l1k_dbc = {result['figures']['1k']:.2f}")
    say(f"fom_100k_db = {pnoise.fom_db(result['figures']['100k'], result['carrier'], 100e3, result['power']):.2f}")


def run(folder, header, netlist):
    report(estimate(folder, header, netlist))


if __name__ == "__main__":
    command_bench(run, "pnoise")
