"""Tests of the phase-noise estimate on signals with known answers."""

import math

import numpy as np
import pytest

from furlo import pnoise
from furlo.measure import MeasurementError

F0 = 4.596e9
BOLTZMANN = 1.380649e-23


def sines(lead=0.0, periods=40, points=100, freq=F0):
    time = np.linspace(0, periods / freq, periods * points + 1)
    return time, np.sin(2 * np.pi * freq * time), np.sin(2 * np.pi * freq * time + lead)


def lc_tank(impulses, charge, capacitance=1e-12, inductance=1e-9, amplitude=0.5, periods=200, points=200):
    """Reference and perturbed voltage of a lossless LC tank kicked by charges at given times.

    A linear negative resistance cancels the tank's loss exactly, so between
    impulses the tank rings at constant amplitude. Each charge steps the
    voltage by charge/capacitance and leaves the inductor current alone.
    """
    omega = 1 / math.sqrt(inductance * capacitance)
    time = np.linspace(0, periods * 2 * math.pi / omega, periods * points + 1)
    reference = amplitude * np.sin(omega * time)
    perturbed = np.empty_like(time)
    state = complex(0.0, amplitude)  # v + j * (dv/dt) / omega at the last event
    last = 0.0
    for start, stop in zip([0.0, *impulses], [*impulses, math.inf]):
        inside = (time >= start) & (time < stop)
        rotated = state * np.exp(-1j * omega * (time[inside] - last))
        perturbed[inside] = rotated.real
        if math.isfinite(stop):
            state = state * np.exp(-1j * omega * (stop - last)) + charge / capacitance
            last = stop
    return time, reference, perturbed, omega


def even_impulses(freq, count=16, spacing_periods=10):
    period = 1 / freq
    return 3 * period + (spacing_periods * period + period / count) * np.arange(count)


def test_phase_reading_of_known_sines():
    print("phase of a sine led and lagged by 10 mrad")
    time, reference, ahead = sines(lead=0.01)
    assert pnoise.phase_offset(time, reference, ahead, 5 / F0, 35 / F0) == pytest.approx(0.01, rel=1e-3)
    _, _, behind = sines(lead=-0.01)
    assert pnoise.phase_offset(time, reference, behind, 5 / F0, 35 / F0) == pytest.approx(-0.01, rel=1e-3)


def test_phase_reading_needs_a_close_pair():
    time, reference, far = sines(lead=2.0)
    with pytest.raises(MeasurementError):
        pnoise.phase_offset(time, reference, far, 5 / F0, 35 / F0)


def test_phase_reading_rejects_garbled_waveform():
    time, reference, ahead = sines(lead=0.01)
    ahead[300] = np.nan
    with pytest.raises(MeasurementError):
        pnoise.phase_offset(time, reference, ahead, 0, 35 / F0)


def test_impulse_phases_of_known_instants():
    print("phase of the reference at known instants")
    time, reference, _ = sines()
    instants = np.array([5.0625, 6.25, 7.5, 8.875]) / F0
    assert pnoise.impulse_phases(time, reference, instants) == pytest.approx(2 * np.pi * np.array([0.0625, 0.25, 0.5, 0.875]), abs=1e-4)
    with pytest.raises(MeasurementError):
        pnoise.impulse_phases(time, reference, [41 / F0])


def test_lc_tank_sensitivity_is_a_cosine_with_rms_one_over_root_two():
    print("impulse sensitivity of an ideal LC tank from one shared run")
    capacitance, amplitude, freq = 1e-12, 0.5, 1 / (2 * math.pi * math.sqrt(1e-9 * 1e-12))
    charge = 1e-4 * capacitance * amplitude
    impulses = even_impulses(freq)
    time, reference, perturbed, _ = lc_tank(impulses, charge)
    steps, drift = pnoise.impulse_steps(time, reference, perturbed, impulses, 3 / freq)
    phases = pnoise.impulse_phases(time, reference, impulses)
    coefficients = pnoise.isf(phases, steps, charge)
    qmax = capacitance * amplitude
    assert drift < 1e-3
    assert pnoise.fourier_rms(coefficients) * qmax == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert coefficients[0] * qmax == pytest.approx(0, abs=0.01)
    # Charge at the rising zero crossing advances the phase: a cosine, not a sine
    assert coefficients[1] * qmax == pytest.approx(1, rel=0.01)
    assert coefficients[2] * qmax == pytest.approx(0, abs=0.01)


def test_lc_tank_white_noise_meets_leeson():
    print("ISF estimate of an LC tank with 4kT/R noise against Leeson's floor")
    capacitance, inductance, amplitude, resistance, temperature = 1e-12, 1e-9, 0.5, 500.0, 300.0
    freq = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    charge = 1e-4 * capacitance * amplitude
    impulses = even_impulses(freq)
    time, reference, perturbed, omega = lc_tank(impulses, charge, capacitance, inductance, amplitude)
    steps, _ = pnoise.impulse_steps(time, reference, perturbed, impulses, 3 / freq)
    coefficients = pnoise.isf(pnoise.impulse_phases(time, reference, impulses), steps, charge)
    grid = 2 * np.pi * np.arange(16) / 16
    current = math.sqrt(4 * BOLTZMANN * temperature / resistance)
    weighted = np.abs(pnoise.fourier_value(coefficients, grid)) * current
    offset = 100e3
    estimate = pnoise.phase_noise_dbc(pnoise.white_rate(weighted), offset)
    quality = resistance * omega * capacitance
    signal = amplitude ** 2 / (2 * resistance)
    leeson = 10 * math.log10(2 * BOLTZMANN * temperature / signal * (freq / (2 * quality * offset)) ** 2)
    assert estimate == pytest.approx(leeson, abs=0.1)


def test_impulse_steps_report_a_phase_still_moving():
    print("drift of a phase that has not settled when read")
    freq = 1e9
    impulses = even_impulses(freq, count=4)
    time = np.linspace(0, 60 / freq, 60 * 100 + 1)
    reference = np.sin(2 * np.pi * freq * time)
    walk = np.where(time > impulses[0], 0.002 * (1 - np.exp(-(time - impulses[0]) * freq / 8)), 0.0)
    perturbed = np.sin(2 * np.pi * freq * time + walk)
    _, drift = pnoise.impulse_steps(time, reference, perturbed, impulses, 3 / freq)
    assert drift > 0.05


def test_impulse_steps_need_room_to_read():
    time, reference, perturbed = sines(periods=60)
    with pytest.raises(MeasurementError):
        pnoise.impulse_steps(time, reference, perturbed, np.array([10, 12, 30]) / F0, 3 / F0)
    with pytest.raises(MeasurementError):
        pnoise.impulse_steps(time, reference, perturbed, np.array([10, 58]) / F0, 3 / F0)


def test_fourier_fit_needs_enough_phases():
    with pytest.raises(MeasurementError):
        pnoise.fourier_fit(np.linspace(0, 3, 4), np.ones(4), 3)
    with pytest.raises(MeasurementError):
        pnoise.isf(np.linspace(0, 6, 16), np.ones(16), 0.0)


def test_flicker_through_the_dc_of_the_sensitivity():
    print("flicker upconversion by the sensitivity's DC value")
    grid = 2 * np.pi * np.arange(16) / 16
    density = 1e-20
    plain = pnoise.flicker_rate({"a": 3e11 + 1e12 * np.cos(grid)}, {"a": np.full(16, density)})
    assert plain == pytest.approx((3e11) ** 2 * density, rel=1e-9)
    # Noise that follows the cosine: mean of cos(x) * (1 + cos(x)) is 1/2
    shaped = pnoise.flicker_rate({"a": np.cos(grid)}, {"a": density * (1 + np.cos(grid)) ** 2})
    assert shaped == pytest.approx(density / 4, rel=1e-9)
    with pytest.raises(MeasurementError):
        pnoise.flicker_rate({"a": np.cos(grid)}, {"b": np.ones(16)})


def test_white_rate_rejects_negative_density():
    with pytest.raises(MeasurementError):
        pnoise.white_rate([1.0, -1.0])


def test_route_term_at_the_budgeted_point():
    print("a route of 1.4 Hz/sqrt(Hz) at 100 kHz")
    assert pnoise.route_dbc(1.4e9, 1e-9, 100e3) == pytest.approx(-100.09, abs=0.01)
    assert pnoise.route_dbc(-1.4e9, 1e-9, 100e3) == pytest.approx(-100.09, abs=0.01)
    assert pnoise.route_dbc(1.4e9, 2e-9, 1e3) == pytest.approx(-100.09 + 6.02 + 40, abs=0.01)
    rate = (2 * math.pi * 1.4) ** 2
    assert pnoise.phase_noise_dbc(rate, 100e3) == pytest.approx(pnoise.route_dbc(1.4e9, 1e-9, 100e3), abs=1e-9)
    with pytest.raises(MeasurementError):
        pnoise.route_dbc(1.4e9, 0.0, 100e3)


def test_power_sum_in_both_orders():
    print("power sum of unequal terms, both orders")
    assert pnoise.power_sum_dbc([-80, -90]) == pytest.approx(-79.586, abs=1e-3)
    assert pnoise.power_sum_dbc([-90, -80]) == pytest.approx(-79.586, abs=1e-3)
    with pytest.raises(MeasurementError):
        pnoise.power_sum_dbc([-80, math.nan])


def test_figure_of_merit():
    print("figure of merit at 100 kHz")
    assert pnoise.fom_db(-100.0, F0, 100e3, 10e-3) == pytest.approx(-100 - 20 * math.log10(45960) + 10, abs=1e-9)
    assert pnoise.fom_db(-100.0, F0, 100e3, 10e-3) == pytest.approx(-183.247, abs=1e-3)
    with pytest.raises(MeasurementError):
        pnoise.fom_db(-100.0, F0, 100e3, 0.0)


def test_frequency_gain_sign():
    assert pnoise.frequency_gain(4.6e9, 4.601e9, 1.2, 1.201) == pytest.approx(1e9)
    assert pnoise.frequency_gain(4.6e9, 4.601e9, 1.2, 1.199) == pytest.approx(-1e9)
    with pytest.raises(MeasurementError):
        pnoise.frequency_gain(4.6e9, 4.601e9, 1.2, 1.2)


def test_linearity_error_of_scaled_sensitivity():
    print("linearity of two sensitivities, both orders")
    small = np.array([0.1, 1.0, 0.2])
    assert pnoise.linearity_error(small, small) == 0
    assert pnoise.linearity_error(small, 1.1 * small) == pytest.approx(0.1 / 1.1, rel=1e-9)
    assert pnoise.linearity_error(1.1 * small, small) == pytest.approx(0.1 / 1.1, rel=1e-9)
