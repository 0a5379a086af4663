"""Waveform measurements for the furlo benches."""

import math
import re
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A waveform that can't give the figure asked for."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: array}, with the time axis as "time".

    wrdata writes a time column before every vector, so a file of n vectors has
    2n columns. Every row must be complete and every time column the same.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 2 * len(names):
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.abs(table[:, 0::2] - time[:, None]) > 1e-18 + 1e-9 * np.abs(time[:, None])):
        raise MeasurementError(f"{path}: the vectors do not share one time axis")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    found = {"time": time}
    for index, name in enumerate(names):
        found[name] = table[:, 2 * index + 1]
    return found


def _window(time, value, start, stop):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError("time and value must be vectors of one length")
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)):
        raise MeasurementError("the waveform holds a value that is not finite")
    stop = time[-1] if stop is None else stop
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasurementError(f"no samples between {start:g} s and {stop:g} s")
    return time[keep], value[keep]


def crossings(time, value, level=0.0, rising=True, start=0.0, stop=None):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time, value = _window(time, value, start, stop)
    shifted = value - level
    if rising:
        index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    else:
        index = np.nonzero((shifted[:-1] > 0) & (shifted[1:] <= 0))[0]
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, start=0.0, stop=None, least_cycles=10):
    """Mean frequency from the rising zero crossings of a differential signal."""
    edges = crossings(time, value, 0.0, True, start, stop)
    if len(edges) < least_cycles + 1:
        raise MeasurementError(f"{len(edges)} rising crossings, fewer than {least_cycles + 1}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def fundamental(time, value, freq, start=0.0, stop=None):
    """Amplitude of the component at freq, over the whole periods in the window."""
    time, value = _window(time, value, start, stop)
    periods = math.floor((time[-1] - time[0]) * freq + 1e-6)
    if periods < 1:
        raise MeasurementError("the window holds less than one period")
    end = time[0] + periods / freq
    inside = time < end
    grid = np.append(time[inside], end)
    samples = np.append(value[inside], np.interp(end, time, value))
    phase = 2 * np.pi * freq * grid
    span = end - time[0]
    cosine = 2 / span * np.trapezoid(samples * np.cos(phase), grid)
    sine = 2 / span * np.trapezoid(samples * np.sin(phase), grid)
    return math.hypot(cosine, sine)


def live_amplitude(time, value, floor, start=0.0, stop=None):
    """Half the peak-to-peak of a differential signal over a window, which must reach floor.

    A figure that times or counts an oscillation calls this first, so that a
    dead tank whose noise still crosses zero fails instead of passing.
    """
    _, value = _window(time, value, start, stop)
    amplitude = 0.5 * float(value.max() - value.min())
    if amplitude < floor:
        raise MeasurementError(f"differential peak of {amplitude * 1e3:.2f} mV is under the {floor * 1e3:.0f} mV floor, "
                               "so the tank is not oscillating")
    return amplitude


def power_dbm(amplitude, load_ohm):
    """Power of a sine of peak amplitude into a resistive load, in dBm."""
    if load_ohm <= 0:
        raise MeasurementError("the load must be positive")
    if amplitude <= 0:
        raise MeasurementError("no signal at the fundamental")
    return 10 * math.log10(amplitude ** 2 / (2 * load_ohm) / 1e-3)


def peak_vce(pairs, start=0.0, stop=None, time=None):
    """The largest collector-emitter voltage over every transistor, and its name.

    pairs maps a transistor's name to (collector, emitter) waveforms.
    """
    if not pairs:
        raise MeasurementError("no transistors given")
    worst, name = -math.inf, ""
    for label, (collector, emitter) in pairs.items():
        collector, emitter = np.asarray(collector, float), np.asarray(emitter, float)
        if collector.shape != emitter.shape:
            raise MeasurementError(f"{label}: collector and emitter differ in length")
        vce = collector - emitter
        if time is not None:
            _, vce = _window(time, vce, start, stop)
        if not np.all(np.isfinite(vce)):
            raise MeasurementError(f"{label}: a value is not finite")
        if vce.max() > worst:
            worst, name = float(vce.max()), label
    return worst, name


def edge_time(time, value, level, rising=True, start=0.0, stop=None):
    """The first crossing of level in one direction after start."""
    found = crossings(time, value, level, rising, start, stop)
    if len(found) == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:g} s")
    return float(found[0])


def replay_pwl(time, value, level, high, ramp):
    """A logic waveform as PWL points (time, volts) that switch between 0 and high.

    Each crossing of level becomes a ramp of the given length centred on the
    crossing, so a copy of the waveform can drive another run.
    """
    time, value = _window(time, value, -np.inf, None)
    if ramp <= 0:
        raise MeasurementError("the ramp must be longer than zero")
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    edges = sorted([(float(edge), high) for edge in rises] + [(float(edge), 0.0) for edge in falls])
    state = high if value[0] > level else 0.0
    points = [(float(time[0]), state)]
    for edge, after in edges:
        if edge - ramp / 2 <= points[-1][0]:
            raise MeasurementError(f"edges closer than the {ramp:g} s ramp near {edge:g} s")
        points += [(edge - ramp / 2, state), (edge + ramp / 2, after)]
        state = after
    if time[-1] > points[-1][0]:
        points.append((float(time[-1]), state))
    return points


def envelope_time(time, value, freq, fraction, final, start=0.0):
    """The first time after start at which the cycle-by-cycle peak reaches fraction of final."""
    time, value = _window(time, value, start, None)
    period = 1 / freq
    edges = np.arange(time[0], time[-1] - period, period)
    for begin in edges:
        cycle = value[(time >= begin) & (time < begin + period)]
        if cycle.size and 0.5 * (cycle.max() - cycle.min()) >= fraction * final:
            return float(begin + period)
    raise MeasurementError(f"the amplitude never reached {fraction:g} of {final:g}")


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(word):
    """A SPICE value such as 3.2e-15, 3.2f or 12.5fF, in base units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not match:
        raise MeasurementError(f"{word!r} is not a SPICE number")
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


def wiring_capacitance(netlist, cell, net):
    """Total capacitance of the plain capacitors on one net of a subcircuit, in farads.

    Extracted wiring is written as C elements, while devices are X instances,
    so every C element that touches the net counts, to ground or to another net.
    """
    inside = False
    found = False
    total = 0.0
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            if net not in words[2:]:
                raise MeasurementError(f"{net} is not a port of {cell}")
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if inside and keyword.startswith("c"):
            if len(words) < 4:
                raise MeasurementError(f"capacitor line too short: {line!r}")
            if net in words[1:3]:
                total += spice_number(words[3])
    if not found:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    return total
