"""Tests of the power-up figures on waveforms with known answers."""

import numpy as np
import pytest

from furlo import measure, post

F0 = 4.596e9
RNG = np.random.default_rng(5)

T_RST, T_EN, T_LDO, T_BIAS, T_READY = 2000e-9, 2030e-9, 2200e-9, 2852.5e-9, 2902.5e-9
T_STEP = 3100e-9
T_STOP = 3300e-9


def printed_figures(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines()) if value}


def write_power_up(folder, amplitude=0.35, step_hz=2e6, ready=True, amplitude_end=None,
                   line_offset=0.3e-3, tap_offset=-0.5e-3, base_offset=0.2e-3, tap_end=0.0):
    """A wake whose frequency steps down by step_hz at T_STEP, and whose filters start off by the offsets given."""
    time = np.concatenate([np.arange(0, 2840e-9, 1e-9), np.arange(2840e-9, T_STOP + 1e-15, 10e-12)])
    high = lambda rise: np.where(time > rise, 1.2, 0.0)
    ramp = np.clip(time / 500e-9, 0, 1)
    nodes = {name: np.full_like(time, 0.3) for name in post.POWER_UP_VECTORS}

    # Ramp the rails, with a vcore overshoot of 1.26 V at 300 ns
    vcore = 1.2 * np.clip((time - T_LDO) / 200e-9, 0, 1) + 1.26 * np.exp(-((time - 300e-9) / 5e-9) ** 2)
    nodes.update(vin=1.8 * ramp, vddl=1.2 * ramp, vcore=vcore, rst_n=high(T_RST), en=high(T_EN), ldo_en=high(T_LDO),
                 bias_en=high(T_BIAS), ready=high(T_READY) if ready else np.zeros_like(time), fault=np.zeros_like(time))

    # Tone from bias_en, its frequency stepped with a continuous phase
    freq = np.where(time < T_STEP, F0 + step_hz, F0)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(time))])
    envelope = np.where(time > T_BIAS + 10e-9, amplitude, 0.0)
    if amplitude_end is not None:
        envelope = np.where(time > T_STEP, amplitude_end, envelope)
    tone = envelope * np.sin(phase)
    nodes.update(tp=vcore + tone, tn=vcore - tone, outp=vcore - 0.15 + tone, outn=vcore - 0.15 - tone)
    window = (time >= T_BIAS - 0.5e-9) & (time < T_BIAS + 40e-9)
    nodes["noise_win"] = np.where(window, post.NOISE_SIGMA_A * RNG.standard_normal(time.size), 0.0)

    # Filters that settle from their offsets after bias_en
    settle = lambda offset: offset * np.exp(-np.clip(time - T_BIAS, 0, None) / 30e-9)
    nodes.update(line_raw=np.full_like(time, 0.82), line=0.82 + settle(line_offset),
                 tap=1.2 * ramp + settle(tap_offset) + tap_end * (time > T_BIAS + 1e-9), base=1.18 + settle(base_offset), base_feed=np.full_like(time, 1.19))

    table = []
    for name in post.POWER_UP_VECTORS:
        table += [time, nodes[name]]
    np.savetxt(folder / "power_up.dat", np.column_stack(table), fmt="%.12e")


def test_power_up_known_wake(tmp_path, capsys):
    print("power-up run with known edges, offsets and a 2 MHz drift after ready")
    write_power_up(tmp_path)
    post.power_up(tmp_path)
    figures = printed_figures(capsys.readouterr().out)
    assert figures["rst_n_up_ns"] == pytest.approx(2000.0, abs=1.0)
    assert figures["ldo_en_up_ns"] == pytest.approx(2200.0, abs=1.0)
    assert figures["bias_en_up_ns"] == pytest.approx(2852.5, abs=0.02)
    assert figures["t_ready_ns"] == pytest.approx(50.0, abs=0.05)
    assert figures["vcore_max_v"] == pytest.approx(1.26, abs=1e-3)
    assert figures["offset_line_mv"] == pytest.approx(0.3, abs=0.01)
    assert figures["offset_tap_mv"] == pytest.approx(-0.5, abs=0.01)
    assert figures["offset_base_mv"] == pytest.approx(0.2, abs=0.01)
    assert figures["offset_line_ready_mv"] == pytest.approx(0.3 * np.exp(-50 / 30), abs=0.005)
    assert figures["offset_tap_ready_mv"] == pytest.approx(-0.5 * np.exp(-50 / 30), abs=0.005)
    assert figures["offset_tap_end_mv"] == pytest.approx(0.0, abs=1e-4)
    assert "offset_base_end_mv" not in figures
    assert figures["f_end_ghz"] == pytest.approx(F0 / 1e9, rel=1e-5)
    assert figures["f_error_mhz"] == pytest.approx(2.0, abs=0.1)


def test_power_up_drift_of_either_sign(tmp_path, capsys):
    print("power-up drift upwards and offsets of the other signs")
    write_power_up(tmp_path, step_hz=-3e6, line_offset=-0.4e-3, tap_offset=0.6e-3, base_offset=-0.1e-3)
    post.power_up(tmp_path)
    figures = printed_figures(capsys.readouterr().out)
    assert figures["f_error_mhz"] == pytest.approx(-3.0, abs=0.1)
    assert figures["offset_line_mv"] == pytest.approx(-0.4, abs=0.01)
    assert figures["offset_tap_mv"] == pytest.approx(0.6, abs=0.01)
    assert figures["offset_base_mv"] == pytest.approx(-0.1, abs=0.01)


def test_power_up_tap_left_off_at_the_end(tmp_path, capsys):
    print("power-up run whose tap ends 2 mV above and then below vddl")
    for left in (2e-3, -2e-3):
        write_power_up(tmp_path, tap_end=left)
        post.power_up(tmp_path)
        figures = printed_figures(capsys.readouterr().out)
        assert figures["offset_tap_end_mv"] == pytest.approx(left * 1e3, abs=0.01)
        assert figures["offset_tap_mv"] == pytest.approx(-0.5, abs=0.01)


def test_power_up_dead_tank_fails(tmp_path):
    print("power-up run with a dead tank, and with one that dies before the end")
    write_power_up(tmp_path, amplitude=0.0)
    with pytest.raises(measure.MeasurementError, match="not oscillating"):
        post.power_up(tmp_path)
    write_power_up(tmp_path, amplitude_end=0.002)
    with pytest.raises(measure.MeasurementError, match="not oscillating"):
        post.power_up(tmp_path)


def test_power_up_without_ready_fails(tmp_path):
    write_power_up(tmp_path, ready=False)
    with pytest.raises(measure.MeasurementError, match="ready never rose"):
        post.power_up(tmp_path)


def test_power_up_garbled_or_missing_fails(tmp_path):
    print("power-up run garbled, cut short and missing")
    write_power_up(tmp_path)
    path = tmp_path / "power_up.dat"
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000][:60]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError, match="columns"):
        post.power_up(tmp_path)
    path.write_text("\n".join(lines[:2900]) + "\n")
    with pytest.raises(measure.MeasurementError):
        post.power_up(tmp_path)
    path.unlink()
    with pytest.raises(measure.MeasurementError, match="missing"):
        post.power_up(tmp_path)
