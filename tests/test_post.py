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


# Dead tanks: every figure that times or counts oscillation must fail

RNG = np.random.default_rng(11)


def printed_figures(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines()) if value}


def columns(path, time, nodes, names):
    table = []
    for name in names:
        table += [time, nodes[name]]
    np.savetxt(path, np.column_stack(table), fmt="%.9e")


def tank_nodes(time, amplitude, freq=F0, vcore=1.2, start=0.0, noise_v=1e-3):
    """Tank and output nodes: a tone of amplitude from start, plus noise."""
    on = amplitude * (time >= start)
    phase = 2 * np.pi * freq * time
    noise = noise_v * RNG.standard_normal(time.size)
    return {
        "vcore": np.full_like(time, vcore),
        "tp": vcore + on * np.sin(phase) + noise,
        "tn": vcore - on * np.sin(phase) - noise,
        "outp": vcore - 0.15 + on * np.sin(phase) + noise,
        "outn": vcore - 0.15 - on * np.sin(phase) - noise,
    }


def write_top(folder, amplitude, noise_sigma=post.NOISE_SIGMA_A):
    time = np.concatenate([np.arange(0, 860e-9, 1e-9), np.arange(860e-9, 975e-9, 10e-12)])
    nodes = {name: np.full_like(time, 0.3) for name in post.TOP_VECTORS}
    nodes.update(tank_nodes(time, amplitude, start=890e-9))
    high = lambda rise, fall: np.where((time > rise) & (time < fall), 1.2, 0.0)
    nodes.update(vin=np.full_like(time, 1.8), vddl=np.full_like(time, 1.2), i_vin=np.full_like(time, -10e-3),
                 i_vddl=np.full_like(time, -20e-6), bias_en=high(872.7e-9, 955e-9), ready=high(922e-9, 956e-9),
                 ldo_en=high(700e-9, 965e-9), fault=np.zeros_like(time))
    window = (time >= 872.0017e-9) & (time < 912.0017e-9)
    nodes["noise_win"] = np.where(window, noise_sigma * RNG.standard_normal(time.size), 0.0)
    columns(folder / "top.dat", time, nodes, post.TOP_VECTORS)


def test_top_live(tmp_path, capsys):
    print("top run with a live tank")
    write_top(tmp_path, 0.35)
    post.top(tmp_path)
    figures = printed_figures(capsys.readouterr().out)
    assert figures["f_out_ghz"] == pytest.approx(F0 / 1e9, rel=1e-4)
    assert figures["t_ready_ns"] == pytest.approx(49.3, abs=0.05)


def test_top_dead_tank_fails(tmp_path):
    write_top(tmp_path, 0.0)
    with pytest.raises(measure.MeasurementError):
        post.top(tmp_path)


def test_top_without_start_noise_fails(tmp_path):
    write_top(tmp_path, 0.35, noise_sigma=0.0)
    with pytest.raises(measure.MeasurementError):
        post.top(tmp_path)


def write_startup(folder, amplitude):
    time = np.arange(0, 100e-9, 5e-12)
    for code in (0, 7):
        for tune in post.TUNE_ENDS:
            nodes = tank_nodes(time, amplitude * np.clip((time - 5e-9) / 20e-9, 0, 1))
            nodes["bias_en"] = np.where(time > 5e-9, 1.2, 0.0)
            columns(folder / f"startup_{code}_{tune}.dat", time, nodes, ["bias_en", "tp", "tn", "vcore"])


def test_startup_live(tmp_path, capsys):
    print("startup runs, live and dead")
    write_startup(tmp_path, 0.35)
    post.startup(tmp_path)
    assert printed_figures(capsys.readouterr().out)["t_start_ns"] == pytest.approx(18.2, abs=0.5)


def test_startup_dead_tank_fails(tmp_path, capsys):
    write_startup(tmp_path, 0.0)
    post.startup(tmp_path)
    printed = capsys.readouterr().out
    assert "never started" in printed
    assert printed_figures(printed)["t_start_ns"] == pytest.approx(95.0, abs=0.1)


def test_startup_dead_tank_in_a_short_run_raises(tmp_path):
    write_startup(tmp_path, 0.0)
    for name in tmp_path.iterdir():
        lines = name.read_text().splitlines()
        name.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(measure.MeasurementError):
        post.startup(tmp_path)


PUSHED = {"vin_1.62": 0.0, "vin_1.8": 0.2e6, "vin_1.98": 0.6e6, "vcore_1.15": 0.0, "vcore_1.25": 2e6}


def write_pushing(folder, amplitude, noise_v=1e-3):
    time = np.arange(0, 30e-9, 5e-12)
    for name, shift in PUSHED.items():
        nodes = tank_nodes(time, amplitude, freq=F0 + shift, noise_v=noise_v)
        columns(folder / f"pushing_{name}.dat", time, nodes, ["outp", "outn", "vcore", "tp", "tn"])


def test_pushing_live(tmp_path, capsys):
    print("pushing runs, live and dead")
    write_pushing(tmp_path, 0.35, noise_v=0.0)
    post.pushing(tmp_path)
    figures = printed_figures(capsys.readouterr().out)
    assert figures["push_mhz"] == pytest.approx(0.6, abs=0.02)
    assert figures["kpush_mhz_per_v"] == pytest.approx(20.0, abs=0.2)


def test_pushing_dead_tank_fails(tmp_path):
    write_pushing(tmp_path, 0.0)
    with pytest.raises(measure.MeasurementError):
        post.pushing(tmp_path)


def test_tuning_dead_tank_fails(tmp_path):
    print("tuning with every code dead")
    write_run(tmp_path / "dead.dat", 0.0, 0.0)
    names = [f"tuning_{code}_{tune}.dat" for code in post.CODES for tune in post.TUNE_ENDS]
    for name in names + ["tuning_cold_0.dat", "tuning_cold_7.dat"]:
        (tmp_path / name).symlink_to(tmp_path / "dead.dat")
    with pytest.raises(measure.MeasurementError):
        post.tuning(tmp_path)


def test_tuning_weak_tank_is_dead(tmp_path):
    write_run(tmp_path / "run.dat", 0.1, 0.1)
    freq, _, _, _ = post.steady(tmp_path, "run.dat")
    assert freq is None


# Detector staircases: a tone whose peaks fall on the 10 ps grid, so each
# step's differential peak is exact

TONE_PERIOD = 200e-12
COARSE_LEVELS = [0.0, 0.075, 0.100, 0.125, 0.150, 0.175, 0.200]
FINE_LEVELS = [0.0] + [0.150 + k * 0.025 / 9 for k in range(1, 11)]


def write_staircase(path, levels, rise_step, rise_after=7.3e-9, vcore=1.2):
    """A staircase run whose det rises rise_after into step rise_step, and which stops 1 ns later.

    Every step lasts 20 ns, as in the detector deck.
    With rise_step None, det stays low to the end of the last step.
    """
    starts = 20e-9 * np.arange(len(levels))
    t_rise = None if rise_step is None else starts[rise_step] + rise_after
    stop = starts[-1] + 20e-9 if t_rise is None else t_rise + 1e-9
    time = np.arange(0, stop, 10e-12)
    peak = np.asarray(levels)[np.searchsorted(starts, time, side="right") - 1]
    tone = 0.5 * peak * np.sin(2 * np.pi * time / TONE_PERIOD)
    det = np.zeros_like(time) if t_rise is None else vcore * np.clip((time - t_rise) / 100e-12, 0, 1)
    nodes = {"det": det, "tp": vcore + tone, "tn": vcore - tone, "drive": 1.2 * peak, "vcore": np.full_like(time, vcore)}
    columns(path, time, nodes, post.DETECTOR_VECTORS)


def test_detector_trip_on_known_step(tmp_path, capsys):
    print("detector staircases tripping on known steps")
    write_staircase(tmp_path / "detector_coarse.dat", COARSE_LEVELS, 5)
    write_staircase(tmp_path / "detector_fine.dat", FINE_LEVELS, 6, rise_after=17.3e-9)
    post.detector(tmp_path)
    assert printed_figures(capsys.readouterr().out)["trip_mv"] == pytest.approx(1e3 * FINE_LEVELS[6], abs=0.01)


def test_detector_trip_in_first_fine_step(tmp_path, capsys):
    write_staircase(tmp_path / "detector_coarse.dat", COARSE_LEVELS, 5, rise_after=17.3e-9)
    write_staircase(tmp_path / "detector_fine.dat", FINE_LEVELS, 1)
    post.detector(tmp_path)
    assert printed_figures(capsys.readouterr().out)["trip_mv"] == pytest.approx(1e3 * FINE_LEVELS[1], abs=0.01)


def test_detector_trip_with_no_drive_fails(tmp_path):
    print("detector tripping with no drive")
    write_staircase(tmp_path / "detector_coarse.dat", COARSE_LEVELS, 0)
    write_staircase(tmp_path / "detector_fine.dat", FINE_LEVELS, 5)
    with pytest.raises(measure.MeasurementError, match="no drive on the coarse"):
        post.detector(tmp_path)
    write_staircase(tmp_path / "detector_coarse.dat", COARSE_LEVELS, 5)
    write_staircase(tmp_path / "detector_fine.dat", FINE_LEVELS, 0, rise_after=0.4e-9)
    with pytest.raises(measure.MeasurementError, match="no drive on the fine"):
        post.detector(tmp_path)


def test_detector_never_tripping_fails(tmp_path):
    print("detector never tripping, on either staircase")
    write_staircase(tmp_path / "detector_coarse.dat", COARSE_LEVELS, None)
    write_staircase(tmp_path / "detector_fine.dat", FINE_LEVELS, 5)
    with pytest.raises(measure.MeasurementError, match="no rising crossing"):
        post.detector(tmp_path)
    write_staircase(tmp_path / "detector_coarse.dat", COARSE_LEVELS, 5)
    write_staircase(tmp_path / "detector_fine.dat", FINE_LEVELS, None)
    with pytest.raises(measure.MeasurementError, match="no rising crossing"):
        post.detector(tmp_path)


def test_detector_fine_above_coarse_fails(tmp_path):
    write_staircase(tmp_path / "detector_coarse.dat", COARSE_LEVELS, 3)
    write_staircase(tmp_path / "detector_fine.dat", FINE_LEVELS, 9)
    with pytest.raises(measure.MeasurementError, match="higher on the fine staircase"):
        post.detector(tmp_path)


def test_detector_garbled_or_missing_fails(tmp_path):
    print("detector runs garbled and missing")
    write_staircase(tmp_path / "detector_coarse.dat", COARSE_LEVELS, 5)
    lines = (tmp_path / "detector_coarse.dat").read_text().splitlines()
    lines[2000] = lines[2000][:40]
    (tmp_path / "detector_coarse.dat").write_text("\n".join(lines) + "\n")
    write_staircase(tmp_path / "detector_fine.dat", FINE_LEVELS, 5)
    with pytest.raises(measure.MeasurementError):
        post.detector(tmp_path)
    write_staircase(tmp_path / "detector_coarse.dat", COARSE_LEVELS, 5)
    (tmp_path / "detector_fine.dat").unlink()
    with pytest.raises(measure.MeasurementError, match="missing"):
        post.detector(tmp_path)


def write_tank(path, freq, amplitude):
    time = np.linspace(0, 30e-9, 30001)
    tone = amplitude * np.sin(2 * np.pi * freq * time)
    np.savetxt(path, np.column_stack([time, 1.2 + tone, time, 1.2 - tone]))


def write_core_runs(folder, ends, dead=()):
    for code in post.CODES:
        low, high = ends.get(code, (5.0e9, 5.2e9))
        for tune, freq in zip(post.TUNE_ENDS, (low, high)):
            write_tank(folder / f"core_spare_{code}_{tune}.dat", freq, 0.02 if code in dead else 0.4)


def test_core_spare_best_code(tmp_path, capsys):
    print("core spare picks the best-centred code, tune ends in either order")
    write_core_runs(tmp_path, {3: (4.50e9, 4.70e9), 4: (4.66e9, 4.46e9)})
    post.core_spare(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["spare_pct"]) == pytest.approx(48.0, abs=0.5)


def test_core_spare_skips_a_dead_code(tmp_path, capsys):
    write_core_runs(tmp_path, {3: (4.50e9, 4.70e9), 4: (4.55e9, 4.65e9)}, dead={4})
    post.core_spare(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["spare_pct"]) == pytest.approx(48.0, abs=0.5)


def test_core_spare_fails_without_oscillation_or_file(tmp_path):
    write_core_runs(tmp_path, {}, dead=set(post.CODES))
    with pytest.raises(measure.MeasurementError):
        post.core_spare(tmp_path)
    (tmp_path / "core_spare_5_1.0.dat").unlink()
    with pytest.raises(measure.MeasurementError):
        post.core_spare(tmp_path)


def test_tank_wiring_reads_the_netlist(tmp_path, monkeypatch, capsys):
    print("tank wiring from the netlist that signoff names")
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt furlo_core vss tp tn\nCw0 tp vss 40f\nCw1 tn tp 15f\nCw2 tn vss 5f\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    post.tank_wiring(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["tp_wiring_ff"]) == pytest.approx(55.0)
    assert float(figures["tn_wiring_ff"]) == pytest.approx(20.0)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(measure.MeasurementError):
        post.tank_wiring(tmp_path)


# Sleep current after a full wake

def write_sleep(folder, ready_at=920e-9, seq_ready_at=None, fault_at=None, analog_ua=0.7, sequencer_ua=0.2,
                pin_ua=(0.0, 0.0, 0.0, 0.0), vddl_tail_ua=0.0):
    """The two sleep runs: both wake, reach ready and sleep; the analog rails, the sequencer's rail and its outputs leak."""
    time = np.linspace(0, 3e-6, 30001)
    step = lambda start, stop=np.inf: np.where((time >= start) & (time < stop), 1.2, 0.0)
    common = {
        "vddl": np.full_like(time, 1.2),
        "en": step(50e-9, 945e-9),
        "ref_en": step(70e-9, 990e-9),
        "bias_en": step(870e-9, 960e-9),
        "fault": step(fault_at) if fault_at else np.zeros_like(time),
    }
    macro = dict(common, vin=np.full_like(time, 1.8), ready=step(ready_at, 950e-9), det=step(905e-9, 975e-9),
                 i_vin=np.where(time > 2e-6, -0.5 * analog_ua * 1e-6, -10e-3),
                 i_vddl=np.where(time > 2e-6, -0.5 * analog_ua * 1e-6 - vddl_tail_ua * 1e-6 * np.exp(-(time - 2e-6) / 0.3e-6),
                                 -50e-6))
    for pin, current in zip(post.SLEEP_PINS, pin_ua):
        macro[pin] = np.where(time > 2e-6, current * 1e-6, 1e-6)
    logic = dict(common, ready=step(seq_ready_at or ready_at, 950e-9),
                 i_vddl=np.where(time > 2e-6, -sequencer_ua * 1e-6, -20e-6))
    columns(folder / "sleep_macro.dat", time, macro, list(post.SLEEP_MACRO_VECTORS))
    columns(folder / "sleep_seq.dat", time, logic, list(post.SLEEP_SEQ_VECTORS))


def test_sleep_current_and_ready(tmp_path, capsys):
    print("sleep current of both runs after a wake with ready 50 ns after bias_en")
    write_sleep(tmp_path, analog_ua=0.7, sequencer_ua=0.2)
    post.sleep(tmp_path)
    figures = printed_figures(capsys.readouterr().out)
    assert figures["i_pd_ua"] == pytest.approx(0.9, rel=1e-3)
    assert figures["t_ready_ns"] == pytest.approx(50.0, abs=0.2)


def test_sleep_counts_each_run_once(tmp_path, capsys):
    print("unequal shares of the two runs, both ways round")
    for analog, sequencer in ((0.1, 1.3), (1.3, 0.1)):
        write_sleep(tmp_path, analog_ua=analog, sequencer_ua=sequencer)
        post.sleep(tmp_path)
        assert printed_figures(capsys.readouterr().out)["i_pd_ua"] == pytest.approx(1.4, rel=1e-3)


def test_sleep_counts_current_sourced_by_high_outputs(tmp_path, capsys):
    print("a high output sourcing 0.3 uA into the analog blocks, a low one sinking 0.2 uA")
    write_sleep(tmp_path, analog_ua=0.7, sequencer_ua=0.2, pin_ua=(0.0, -0.2, 0.0, 0.3))
    post.sleep(tmp_path)
    assert printed_figures(capsys.readouterr().out)["i_pd_ua"] == pytest.approx(1.2, rel=1e-3)


def test_sleep_unsettled_or_negative_current_fails(tmp_path):
    print("a vddl current still decaying through the window, then a rail returning charge")
    write_sleep(tmp_path, vddl_tail_ua=1.0)
    with pytest.raises(measure.MeasurementError, match="not settled"):
        post.sleep(tmp_path)
    write_sleep(tmp_path, analog_ua=-0.2)
    with pytest.raises(measure.MeasurementError, match="negative"):
        post.sleep(tmp_path)


def test_sleep_small_settled_tail_passes(tmp_path, capsys):
    write_sleep(tmp_path, vddl_tail_ua=0.1)
    post.sleep(tmp_path)
    assert printed_figures(capsys.readouterr().out)["i_pd_ua"] > 0.9


def test_sleep_without_ready_fails(tmp_path):
    write_sleep(tmp_path, ready_at=5e-6)
    with pytest.raises(measure.MeasurementError):
        post.sleep(tmp_path)


def test_sleep_with_fault_fails(tmp_path):
    write_sleep(tmp_path, fault_at=1.2e-6)
    with pytest.raises(measure.MeasurementError, match="fault"):
        post.sleep(tmp_path)


def test_sleep_sequencer_out_of_step_fails(tmp_path):
    print("transistor sequencer raising ready two clk periods after the analog run")
    write_sleep(tmp_path, seq_ready_at=940e-9)
    with pytest.raises(measure.MeasurementError, match="follow"):
        post.sleep(tmp_path)


def test_sleep_garbled_or_missing_fails(tmp_path):
    write_sleep(tmp_path)
    (tmp_path / "sleep_seq.dat").write_text("0 1\n1 2\n")
    with pytest.raises(measure.MeasurementError):
        post.sleep(tmp_path)
    (tmp_path / "sleep_seq.dat").unlink()
    with pytest.raises(measure.MeasurementError, match="missing"):
        post.sleep(tmp_path)
