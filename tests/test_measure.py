"""Tests of the waveform measurements on signals with known answers."""

import math

import numpy as np
import pytest

from furlo import measure

F0 = 4.596e9


def sine(amplitude=0.5, freq=F0, phase=0.3, periods=40, points=50, offset=0.0):
    time = np.linspace(0, periods / freq, periods * points + 1)
    return time, offset + amplitude * np.sin(2 * np.pi * freq * time + phase)


def test_frequency_of_known_sine():
    print("frequency of a 4.596 GHz sine")
    time, value = sine()
    assert measure.frequency(time, value) == pytest.approx(F0, rel=1e-4)


def test_frequency_tells_half_from_whole():
    time, value = sine(freq=F0 / 2, periods=40)
    assert measure.frequency(time, value) == pytest.approx(F0 / 2, rel=1e-4)


def test_frequency_ignores_window_before_start():
    time, value = sine(periods=60)
    slow = np.where(time < 20 / F0, np.sin(2 * np.pi * F0 / 3 * time), value)
    assert measure.frequency(time, slow, start=21 / F0) == pytest.approx(F0, rel=1e-4)


def test_frequency_needs_cycles():
    time, value = sine(periods=3)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, value)


def test_fundamental_amplitude_and_power():
    print("fundamental and power into 100 ohm")
    time, value = sine(amplitude=0.4, offset=1.1)
    amplitude = measure.fundamental(time, value, F0)
    assert amplitude == pytest.approx(0.4, rel=1e-3)
    assert measure.power_dbm(amplitude, 100) == pytest.approx(10 * math.log10(0.4 ** 2 / 200 / 1e-3), abs=0.01)


def test_fundamental_of_square_wave():
    time = np.linspace(0, 40 / F0, 40 * 400 + 1)
    square = np.where(np.sin(2 * np.pi * F0 * time) >= 0, 1.0, -1.0)
    assert measure.fundamental(time, square, F0) == pytest.approx(4 / math.pi, rel=5e-3)


def test_fundamental_rejects_harmonic():
    time, value = sine(amplitude=0.3, freq=2 * F0)
    assert measure.fundamental(time, value, F0) < 1e-3


def test_power_of_nothing_fails():
    with pytest.raises(measure.MeasurementError):
        measure.power_dbm(0.0, 100)
    with pytest.raises(measure.MeasurementError):
        measure.power_dbm(0.3, 0)


def test_peak_vce_picks_worst_in_both_orders():
    print("peak Vce over unequal transistors, both orders")
    time = np.linspace(0, 1e-9, 101)
    low = (1.2 + 0.1 * np.sin(2 * np.pi * 5e9 * time), np.full_like(time, 0.2))
    high = (1.2 + 0.3 * np.sin(2 * np.pi * 5e9 * time), np.full_like(time, 0.2))
    for pairs in ({"a": low, "b": high}, {"b": high, "a": low}):
        value, name = measure.peak_vce(pairs)
        assert name == "b"
        assert value == pytest.approx(1.3, abs=1e-3)


def test_peak_vce_sign():
    time = np.linspace(0, 1e-9, 11)
    value, _ = measure.peak_vce({"q": (np.full_like(time, 0.3), np.full_like(time, 1.0))})
    assert value == pytest.approx(-0.7)


def test_peak_vce_needs_transistors():
    with pytest.raises(measure.MeasurementError):
        measure.peak_vce({})


def test_edge_direction():
    print("rising and falling edges")
    time = np.linspace(0, 10e-9, 1001)
    pulse = np.where((time > 2e-9) & (time < 6e-9), 1.2, 0.0)
    pulse = np.convolve(pulse, np.ones(5) / 5, mode="same")
    assert measure.edge_time(time, pulse, 0.6, rising=True) == pytest.approx(2e-9, abs=0.05e-9)
    assert measure.edge_time(time, pulse, 0.6, rising=False) == pytest.approx(6e-9, abs=0.05e-9)


def test_replay_of_a_logic_waveform():
    print("pulse replayed as PWL points, starting low and starting high")
    time = np.linspace(0, 10e-9, 10001)
    pulse = np.where((time > 2e-9) & (time < 6e-9), 1.2, 0.0)
    points = measure.replay_pwl(time, pulse, 0.6, 1.2, 0.1e-9)
    assert [volts for _, volts in points] == [0.0, 0.0, 1.2, 1.2, 0.0, 0.0]
    assert points[1][0] == pytest.approx(1.95e-9, abs=2e-12)
    assert points[2][0] == pytest.approx(2.05e-9, abs=2e-12)
    assert points[4][0] == pytest.approx(6.05e-9, abs=2e-12)
    assert points[-1][0] == pytest.approx(10e-9)
    inverted = measure.replay_pwl(time, 1.2 - pulse, 0.6, 1.2, 0.1e-9)
    assert [volts for _, volts in inverted] == [1.2, 1.2, 0.0, 0.0, 1.2, 1.2]


def test_replay_without_edges_and_with_a_glitch():
    time = np.linspace(0, 10e-9, 10001)
    assert measure.replay_pwl(time, np.zeros_like(time), 0.6, 1.2, 0.1e-9) == [(0.0, 0.0), (10e-9, 0.0)]
    glitch = np.where((time > 2e-9) & (time < 2.05e-9), 1.2, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.replay_pwl(time, glitch, 0.6, 1.2, 0.1e-9)


def test_edge_missing_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasurementError):
        measure.edge_time(time, np.zeros_like(time), 0.6)


def test_envelope_time_of_growing_sine():
    time = np.linspace(0, 100e-9, 100001)
    grow = (1 - np.exp(-time / 10e-9)) * 0.35 * np.sin(2 * np.pi * F0 * time)
    expected = -10e-9 * math.log(1 - 0.9)
    assert measure.envelope_time(time, grow, F0, 0.9, 0.35) == pytest.approx(expected, abs=0.5e-9)


def test_read_wrdata(tmp_path):
    print("wrdata files, good and garbled")
    path = tmp_path / "run.dat"
    path.write_text(" 0 1.0 0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    data = measure.read_wrdata(path, ["a", "b"])
    assert list(data["b"]) == [2.0, 2.5]
    assert list(data["time"]) == [0, 1e-9]


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "absent.dat", ["a"])


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0 1.0 0 2.0\n 1e-9 nonsense 1e-9 2.5\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, ["a", "b"])
    path.write_text(" 0 1.0 0 2.0\n 1e-9 1.5\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, ["a", "b"])


def test_live_amplitude_of_known_sine():
    print("live amplitude over a window, both sides of the floor")
    time, value = sine(amplitude=0.45)
    assert measure.live_amplitude(time, value, 0.3) == pytest.approx(0.45, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.live_amplitude(time, value, 0.9)


def test_live_amplitude_of_noise_fails():
    rng = np.random.default_rng(7)
    time = np.linspace(0, 10e-9, 10001)
    with pytest.raises(measure.MeasurementError):
        measure.live_amplitude(time, 1e-3 * rng.standard_normal(time.size), 0.3)


NETLIST = """* core
.subckt furlo_core vss tp tn
X0 tp a vss cap_cmim l=9u w=9u
Cw0 tp vss 40f
Cw1 tn tp 1.5e-14
Cw2 vss tn 20fF
Cw3 a vss 1p
.ends
.subckt other tp vss
C1 tp vss 1n
.ends
"""


def test_spice_numbers():
    print("SPICE values with and without suffixes")
    assert measure.spice_number("3.2e-15") == pytest.approx(3.2e-15)
    assert measure.spice_number("12.5fF") == pytest.approx(12.5e-15)
    assert measure.spice_number("2meg") == pytest.approx(2e6)
    assert measure.spice_number("4m") == pytest.approx(4e-3)
    with pytest.raises(measure.MeasurementError):
        measure.spice_number("ten")


def test_wiring_capacitance_sums_both_ends():
    print("wiring capacitance of tp and tn, whichever end of the capacitor they are on")
    assert measure.wiring_capacitance(NETLIST, "furlo_core", "tp") == pytest.approx(55e-15)
    assert measure.wiring_capacitance(NETLIST, "furlo_core", "tn") == pytest.approx(35e-15)


def test_wiring_capacitance_needs_the_cell_and_net():
    with pytest.raises(measure.MeasurementError):
        measure.wiring_capacitance(NETLIST, "furlo_top", "tp")
    with pytest.raises(measure.MeasurementError):
        measure.wiring_capacitance(NETLIST, "furlo_core", "ct")
    with pytest.raises(measure.MeasurementError):
        measure.wiring_capacitance(NETLIST.replace("Cw0 tp vss 40f", "Cw0 tp vss"), "furlo_core", "tp")
    with pytest.raises(measure.MeasurementError):
        measure.wiring_capacitance(NETLIST.replace("40f", "forty"), "furlo_core", "tp")
