"""Tests of the bench figures on waveforms with known answers."""

import numpy as np
import pytest

from furlo import measure, post

F0 = 4.596e9


def test_spare_centre_and_edges():
    print("spare of the fine range, both orders")
    assert post.spare(4.5e9, 4.7e9, 4.6e9) == pytest.approx(50.0)
    assert post.spare(4.7e9, 4.5e9, 4.6e9) == pytest.approx(50.0)
    assert post.spare(4.5e9, 4.7e9, 4.52e9) == pytest.approx(10.0)
    assert post.spare(4.5e9, 4.7e9, 4.68e9) == pytest.approx(10.0)


def test_spare_outside_is_negative():
    assert post.spare(4.6e9, 4.7e9, 4.55e9) < 0


def write_run(path, tank_amplitude, out_amplitude, freq=F0, vcore=1.2):
    time = np.linspace(0, 30e-9, 30001)
    phase = 2 * np.pi * freq * time
    nodes = {name: np.full_like(time, 0.3) for name in post.TUNING_VECTORS}
    nodes["vcore"] = np.full_like(time, vcore)
    nodes["tp"] = vcore + tank_amplitude * np.sin(phase)
    nodes["tn"] = vcore - tank_amplitude * np.sin(phase)
    nodes["outp"] = vcore - 0.15 + out_amplitude / 2 * np.sin(phase)
    nodes["outn"] = vcore - 0.15 - out_amplitude / 2 * np.sin(phase)
    columns = []
    for name in post.TUNING_VECTORS:
        columns += [time, nodes[name]]
    np.savetxt(path, np.column_stack(columns))


def test_steady_run(tmp_path):
    print("steady-state run with a known tone")
    write_run(tmp_path / "run.dat", 0.35, 0.4)
    freq, power, vce, worst = post.steady(tmp_path, "run.dat")
    assert freq == pytest.approx(F0, rel=1e-4)
    assert power == pytest.approx(10 * np.log10(0.4 ** 2 / 200 / 1e-3), abs=0.02)
    assert worst in ("core_p", "core_n")
    assert vce == pytest.approx(1.2 + 0.35 - 0.3, abs=2e-3)


def test_steady_run_without_oscillation(tmp_path):
    write_run(tmp_path / "run.dat", 0.001, 0.001)
    freq, power, _, _ = post.steady(tmp_path, "run.dat")
    assert freq is None
    assert power < -40


def test_steady_run_garbled(tmp_path):
    (tmp_path / "run.dat").write_text("0 1 2\n")
    with pytest.raises(measure.MeasurementError):
        post.steady(tmp_path, "run.dat")
