"""Phase-noise estimate from impulse sensitivity and noise densities."""

import math

import numpy as np

from furlo import measure
from furlo.measure import MeasurementError


def _vector(values, name):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{name} must be a non-empty vector")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return values


def phase_offset(time, reference, perturbed, start, stop):
    """Mean phase of perturbed ahead of reference over a window, in radians.

    Each rising zero crossing of perturbed in the window is paired with the
    nearest crossing of reference anywhere in the record, so a pair never
    straddles the window's edge. A crossing that comes early is a phase lead.
    """
    edges = measure.crossings(time, reference, 0.0, True)
    moved = measure.crossings(time, perturbed, 0.0, True, start, stop)
    if len(edges) < 3 or len(moved) < 1:
        raise MeasurementError(f"too few crossings between {start:g} s and {stop:g} s")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    moved = moved[(moved > edges[0] - period / 2) & (moved < edges[-1] + period / 2)]
    if len(moved) < 1:
        raise MeasurementError(f"no crossing between {start:g} s and {stop:g} s has a reference crossing near it")
    nearest = np.clip(np.searchsorted(edges, moved), 1, len(edges) - 1)
    nearest = np.where(moved - edges[nearest - 1] < edges[nearest] - moved, nearest - 1, nearest)
    lag = moved - edges[nearest]
    if np.any(np.abs(lag) > period / 4):
        raise MeasurementError("the perturbed run is more than a quarter period from the reference")
    return float(-2 * math.pi * lag.mean() / period)


def impulse_phases(time, reference, impulses):
    """Phase of the reference oscillation at each impulse, 0 at its rising zero crossing."""
    edges = measure.crossings(time, reference, 0.0, True)
    impulses = _vector(impulses, "impulse times")
    index = np.searchsorted(edges, impulses) - 1
    if np.any(index < 0) or np.any(index + 1 >= len(edges)):
        raise MeasurementError("an impulse lies outside the cycles of the reference")
    fraction = (impulses - edges[index]) / (edges[index + 1] - edges[index])
    return 2 * math.pi * fraction


def impulse_steps(time, reference, perturbed, impulses, read):
    """Phase step of every impulse, and the worst drift still left when it is read.

    The phase is read over the last `read` seconds before the next impulse
    (or the end of the record), after the amplitude disturbance has decayed.
    The drift is the change between that window and the one before it, as a
    share of the largest step. Each window stops a twentieth of its length
    short of the impulse, so a crossing that the impulse itself moves is
    never read as the phase before it.
    """
    impulses = _vector(impulses, "impulse times")
    if np.any(np.diff(impulses) <= 2 * read):
        raise MeasurementError("impulses must be spaced by more than twice the read window")
    if time[-1] - impulses[-1] <= 2 * read:
        raise MeasurementError("the record ends before the last impulse can be read")
    guard = read / 20
    ends = np.append(impulses[1:], time[-1]) - guard
    before = phase_offset(time, reference, perturbed, impulses[0] - read - guard, impulses[0] - guard)
    late = np.array([phase_offset(time, reference, perturbed, end - read, end) for end in ends])
    early = np.array([phase_offset(time, reference, perturbed, end - 2 * read, end - read) for end in ends])
    steps = np.diff(np.concatenate(([before], late)))
    largest = np.abs(steps).max()
    if largest == 0:
        raise MeasurementError("the impulses moved no phase")
    return steps, float(np.abs(late - early).max() / largest)


def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier series [a0, a1, b1, a2, b2, ...] of a periodic function of phase."""
    phases, values = _vector(phases, "phases"), _vector(values, "values")
    if phases.shape != values.shape:
        raise MeasurementError("phases and values differ in length")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    matrix = np.column_stack(columns)
    if phases.size < matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError(f"{phases.size} phases can't fix {harmonics} harmonics")
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, float)
    value = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * order - 1] * np.cos(order * phases) + coefficients[2 * order] * np.sin(order * phases)
    return value


def fourier_rms(coefficients):
    return float(math.sqrt(coefficients[0] ** 2 + 0.5 * np.sum(np.asarray(coefficients[1:]) ** 2)))


def isf(phases, steps, charge, harmonics=7):
    """Impulse sensitivity (rad/C) as Fourier coefficients, from phase steps of one injected charge."""
    if not charge > 0:
        raise MeasurementError("the injected charge must be positive")
    harmonics = min(harmonics, (len(steps) - 1) // 2)
    return fourier_fit(phases, np.asarray(steps, float) / charge, harmonics)


def linearity_error(small, large):
    """Largest difference of two sensitivities over the cycle, as a share of the larger's peak."""
    grid = np.linspace(0, 2 * math.pi, 256, endpoint=False)
    a, b = fourier_value(small, grid), fourier_value(large, grid)
    return float(np.abs(a - b).max() / max(np.abs(a).max(), np.abs(b).max()))


def white_rate(weighted):
    """Frequency-noise density (rad/s)^2/Hz from the density of sum(isf * noise current) at each phase.

    weighted holds, for phases spread evenly over one cycle, the .noise
    density (rad/s/sqrt(Hz)) of the noise currents into the nodes, each
    weighted by its node's sensitivity at that phase.
    """
    weighted = _vector(weighted, "weighted densities")
    if np.any(weighted < 0):
        raise MeasurementError("a noise density is negative")
    return float(np.mean(weighted ** 2))


def flicker_rate(sensitivity, excess):
    """Frequency-noise density (rad/s)^2/Hz of low-frequency noise through the DC of each node's sensitivity.

    sensitivity[node] (rad/C) and excess[node] (A^2/Hz, the density above the
    white floor) are sampled at phases spread evenly over one cycle. The noise
    of one node is taken as one source whose amplitude follows its density
    along the cycle, and nodes as independent.
    """
    if not sensitivity or set(sensitivity) != set(excess):
        raise MeasurementError("sensitivity and excess must name the same nodes")
    total = 0.0
    for node in sensitivity:
        gamma, extra = _vector(sensitivity[node], f"sensitivity of {node}"), _vector(excess[node], f"excess of {node}")
        if gamma.shape != extra.shape:
            raise MeasurementError(f"{node}: sensitivity and excess differ in length")
        total += float(np.mean(gamma * np.sqrt(np.clip(extra, 0, None)))) ** 2
    return total


def phase_noise_dbc(rate, offset):
    """L(offset) in dBc/Hz from a one-sided frequency-noise density in (rad/s)^2/Hz."""
    if not rate > 0 or not offset > 0:
        raise MeasurementError("the noise rate and the offset must be positive")
    return 10 * math.log10(rate / (2 * (2 * math.pi * offset) ** 2))


def route_dbc(gain, density, offset):
    """L(offset) in dBc/Hz of a noise density (V/sqrt(Hz)) through a frequency gain (Hz/V)."""
    if not density > 0 or gain == 0 or not math.isfinite(gain) or not offset > 0:
        raise MeasurementError("a route needs a finite gain and a positive density and offset")
    return 10 * math.log10((gain * density) ** 2 / (2 * offset ** 2))


def power_sum_dbc(terms):
    """Sum of uncorrelated terms in dBc/Hz."""
    terms = _vector(terms, "terms")
    return float(10 * math.log10(np.sum(10 ** (terms / 10))))


def fom_db(noise_dbc, carrier, offset, power):
    """Oscillator figure of merit, L - 20 log(f0/df) + 10 log(Pdc/1 mW)."""
    if not carrier > 0 or not offset > 0 or not power > 0:
        raise MeasurementError("carrier, offset and power must be positive")
    return noise_dbc - 20 * math.log10(carrier / offset) + 10 * math.log10(power / 1e-3)


def frequency_gain(base_freq, moved_freq, base_level, moved_level):
    """Frequency gain in Hz per unit of a small step, from two settled runs."""
    step = moved_level - base_level
    if not math.isfinite(step) or abs(step) < 1e-12:
        raise MeasurementError("the step moved its control by nothing")
    return (moved_freq - base_freq) / step
