"""Figures of the furlo benches from the waveforms their decks write."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from furlo import measure

F0 = 4.596e9
LOAD_OHM = 100.0

# Differential tank peak that a live oscillation must reach: the top of the
# detector's 100 to 300 mV trip window
LIVE_FLOOR_V = 0.3
# A core that has not started this long after bias_en is reported as not started
# by then, which is past the start-up row's 50 ns
DEAD_WATCH_S = 90e-9

# Start-up noise current of the top deck, rms
NOISE_SIGMA_A = 0.9e-6

HBT_PAIRS = {
    "core_p": ("tp", "tail_p"),
    "core_n": ("tn", "tail_n"),
    "buffer_p": ("outn", "tail_buf"),
    "buffer_n": ("outp", "tail_buf"),
    "detector_rect": ("vcore", "rect"),
    "detector_ref": ("vcore", "ref"),
    "dummy_tail_p": ("vcore", "tail_p_dummy"),
    "dummy_tail_n": ("vcore", "tail_n_dummy"),
    "dummy_tail_buf": ("vcore", "tail_buf_dummy"),
    "dummy_det": ("vcore", "ibias_det_dummy"),
}

HBT_NODES = ["tp", "tn", "tail_p", "tail_n", "tail_buf", "rect", "ref",
             "tail_p_dummy", "tail_n_dummy", "tail_buf_dummy", "ibias_det_dummy"]
TOP_VECTORS = ["outp", "outn", "vcore", "vin", "vddl", "i_vin", "i_vddl", "bias_en", "ready", "ldo_en", "fault", *HBT_NODES, "noise_win"]
TUNING_VECTORS = ["outp", "outn", "vcore", *HBT_NODES]
CODES = range(8)
TUNE_ENDS = ("0.2", "1.0")
SETTLED = (15e-9, 30e-9)


def vce_pairs(data):
    return {name: (data[collector], data[emitter]) for name, (collector, emitter) in HBT_PAIRS.items()}


def mean_over(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise measure.MeasurementError(f"no samples between {start:g} s and {stop:g} s")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def start_noise(time, noise, t_bias, sigma=NOISE_SIGMA_A):
    """Rms of the start-up noise current, which must be on at the bias_en edge and carry its size."""
    before = (time >= t_bias - 0.5e-9) & (time <= t_bias)
    if not np.any(noise[before] != 0):
        raise measure.MeasurementError("no start-up noise in the 0.5 ns before bias_en")
    rms = math.sqrt(mean_over(time, noise ** 2, t_bias, t_bias + 30e-9))
    if not 0.5 * sigma < rms < 1.5 * sigma:
        raise measure.MeasurementError(f"start-up noise of {rms * 1e6:.3f} uA rms, expected {sigma * 1e6:.2f} uA")
    return rms


def top(folder):
    data = measure.read_wrdata(folder / "top.dat", TOP_VECTORS)
    time = data["time"]
    half = 0.5 * float(np.median(data["vddl"]))
    t_bias = measure.edge_time(time, data["bias_en"], half, rising=True)
    noise = start_noise(time, data["noise_win"], t_bias)
    t_ready = measure.edge_time(time, data["ready"], half, rising=True, start=t_bias)
    t_ldo_off = measure.edge_time(time, data["ldo_en"], half, rising=False, start=t_ready)
    t_bias_off = measure.edge_time(time, data["bias_en"], half, rising=False, start=t_ready)
    window = (t_ready + 10e-9, t_bias_off - 1e-9)
    tank = measure.live_amplitude(time, data["tp"] - data["tn"], LIVE_FLOOR_V, *window)
    differential = data["outp"] - data["outn"]
    freq = measure.frequency(time, differential, *window)
    power = data["vin"] * -data["i_vin"] + data["vddl"] * -data["i_vddl"]
    vce, worst = measure.peak_vce(vce_pairs(data))
    up = (time >= t_bias - 5e-9) & (time <= t_ldo_off)
    print(f"bias_en at {t_bias * 1e9:.2f} ns with {noise * 1e6:.2f} uA rms of start-up noise, ready at {t_ready * 1e9:.2f} ns")
    print(f"tank differential peak {tank * 1e3:.0f} mV after ready, worst Vce in {worst}")
    print(f"f_out_ghz = {freq / 1e9:.6f}")
    print(f"t_ready_ns = {(t_ready - t_bias) * 1e9:.3f}")
    print(f"vce_peak_v = {vce:.4f}")
    print(f"p_total_mw = {mean_over(time, power, *window) * 1e3:.4f}")
    print(f"vcore_min_v = {float(data['vcore'][up].min()):.4f}")
    print(f"vcore_max_v = {float(data['vcore'].max()):.4f}")


def spare(low, high, target=F0):
    """Share of the fine range left on the nearer side of the target, in percent."""
    low, high = min(low, high), max(low, high)
    return min(target - low, high - target) / (high - low) * 100


def steady(folder, name, least_amplitude=LIVE_FLOOR_V):
    """Frequency, output power and peak Vce of one steady-state run.

    A tank whose differential amplitude stays under least_amplitude is not
    oscillating, so it has no frequency; its output power is still measured
    at the frequency the crossings of the dying ring give.
    """
    data = measure.read_wrdata(folder / name, TUNING_VECTORS)
    time = data["time"]
    differential = data["outp"] - data["outn"]
    tank = data["tp"] - data["tn"]
    ring = measure.frequency(time, tank, *SETTLED)
    alive = measure.fundamental(time, tank, ring, *SETTLED) >= least_amplitude
    freq = measure.frequency(time, differential, *SETTLED) if alive else None
    power = measure.power_dbm(measure.fundamental(time, differential, freq or ring, *SETTLED), LOAD_OHM)
    vce, worst = measure.peak_vce(vce_pairs(data), *SETTLED, time=time)
    return freq, power, vce, worst


def tuning(folder):
    best, powers, peaks = -np.inf, [], []
    for code in CODES:
        ends = []
        for tune in TUNE_ENDS:
            freq, power, vce, worst = steady(folder, f"tuning_{code}_{tune}.dat")
            state = f"{freq / 1e9:.4f} GHz" if freq else "no oscillation"
            print(f"code {code} tune {tune} V: {state}, {power:.2f} dBm, peak Vce {vce:.3f} V in {worst}")
            ends.append(freq)
            powers.append(power)
            peaks.append(vce)
        if None in ends:
            print(f"code {code}: does not oscillate over its whole fine range")
            continue
        share = spare(*ends)
        print(f"code {code}: fine range {min(ends) / 1e9:.4f} to {max(ends) / 1e9:.4f} GHz, spare {share:.1f} %")
        best = max(best, share)
    for code in (0, 7):
        _, _, vce, worst = steady(folder, f"tuning_cold_{code}.dat")
        print(f"code {code} at -10 C with the rail at 1.26 V: peak Vce {vce:.3f} V in {worst}")
        peaks.append(vce)
    if best == -np.inf:
        raise measure.MeasurementError("no code oscillates over its whole fine range")
    print(f"spare_pct = {best:.2f}")
    print(f"pout_min_dbm = {min(powers):.3f}")
    print(f"vce_peak_v = {max(peaks):.4f}")


def startup(folder):
    slowest, dead = -np.inf, False
    for code in (0, 7):
        for tune in TUNE_ENDS:
            data = measure.read_wrdata(folder / f"startup_{code}_{tune}.dat", ["bias_en", "tp", "tn", "vcore"])
            time, differential = data["time"], data["tp"] - data["tn"]
            half = 0.5 * float(np.median(data["vcore"]))
            t_bias = measure.edge_time(time, data["bias_en"], half, rising=True)

            # Bound a case that never starts by the time it was watched
            # The bound fails the row only if the run is longer than its limit,
            # so a short run raises instead.
            try:
                final = measure.live_amplitude(time, differential, LIVE_FLOOR_V, time[-1] - 10e-9)
            except measure.MeasurementError as dead_tank:
                watched = time[-1] - t_bias
                if watched < DEAD_WATCH_S:
                    raise
                print(f"code {code} tune {tune} V: {dead_tank}, not started {watched * 1e9:.1f} ns after bias_en")
                slowest, dead = max(slowest, watched), True
                continue
            t_start = measure.envelope_time(time, differential, F0, 0.9, final, start=t_bias) - t_bias
            print(f"code {code} tune {tune} V: {final * 1e3:.0f} mV differential peak, 90 % at {t_start * 1e9:.2f} ns")
            slowest = max(slowest, t_start)
    if dead:
        print("a case never started, so t_start_ns is the time it was watched, a lower bound")
    print(f"t_start_ns = {slowest * 1e9:.3f}")


def core_spare(folder):
    best = -np.inf
    for code in CODES:
        ends = []
        for tune in TUNE_ENDS:
            data = measure.read_wrdata(folder / f"core_spare_{code}_{tune}.dat", ["tp", "tn"])
            time, tank = data["time"], data["tp"] - data["tn"]
            ring = measure.frequency(time, tank, *SETTLED)
            alive = measure.fundamental(time, tank, ring, *SETTLED) >= LIVE_FLOOR_V
            print(f"code {code} tune {tune} V: " + (f"{ring / 1e9:.4f} GHz" if alive else "no oscillation"))
            ends.append(ring if alive else None)
        if None in ends:
            continue
        share = spare(*ends)
        print(f"code {code}: spare {share:.1f} %")
        best = max(best, share)
    if best == -np.inf:
        raise measure.MeasurementError("no code oscillates over its whole fine range")
    print(f"spare_pct = {best:.2f}")


def tank_wiring(folder):
    """Wiring capacitance on the tank nodes of the extracted core, from $SIGNOFF_NETLIST."""
    path = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not path.is_file():
        raise measure.MeasurementError(f"netlist {path} is missing")
    text = path.read_text()
    for net in ("tp", "tn"):
        print(f"{net}_wiring_ff = {measure.wiring_capacitance(text, 'furlo_core', net) * 1e15:.2f}")


# Vectors of the two sleep runs: the analog blocks with the sequencer as
# logic, and the transistor sequencer alone, driven by the first run's det
SLEEP_MACRO_VECTORS = {"vin": "v(vin)", "vddl": "v(vddl)", "i_vin": "i(vvin)", "i_vddl": "i(vvddl)", "en": "v(en)",
                       "ref_en": "v(ref_en)", "bias_en": "v(bias_en)", "ready": "v(ready)", "fault": "v(fault)",
                       "det": "v(det)", "i_pin_ref": "i(vpin_ref)", "i_pin_ldo": "i(vpin_ldo)",
                       "i_pin_bias": "i(vpin_bias)", "i_pin_det_clk": "i(vpin_det_clk)"}
SLEEP_PINS = ("i_pin_ref", "i_pin_ldo", "i_pin_bias", "i_pin_det_clk")
SLEEP_SEQ_VECTORS = {"vddl": "v(vddl)", "i_vddl": "i(vvddl)", "en": "v(en)", "ref_en": "v(ref_en)",
                     "bias_en": "v(bias_en)", "ready": "v(ready)", "fault": "v(fault)"}

# Window of sleep over which the current is averaged
SLEEP_WINDOW_S = 1e-6

# The transistor sequencer must follow the analog run within one clk period
SEQUENCER_AGREEMENT_S = 10e-9

# A settled rail's mean over the two halves of the window agrees within 5%
# of the specification's 2 uA
SETTLED_TOLERANCE_A = 0.1e-6


def wake_and_sleep(data, run):
    """bias_en and ready edges of one sleep run, which must reach ready, never fault, and sleep for the window."""
    time = data["time"]
    half = 0.5 * float(np.median(data["vddl"]))
    t_bias = measure.edge_time(time, data["bias_en"], half, rising=True)
    t_ready = measure.edge_time(time, data["ready"], half, rising=True, start=t_bias)
    t_off = measure.edge_time(time, data["en"], half, rising=False)
    t_asleep = measure.edge_time(time, data["ref_en"], half, rising=False, start=t_off)
    window = (time[-1] - SLEEP_WINDOW_S, time[-1])
    if t_ready > t_off or window[0] < t_asleep:
        raise measure.MeasurementError(f"the {run} did not reach ready before sleeping, or slept for less than 1 us")
    if float(np.max(data["fault"])) > half:
        raise measure.MeasurementError(f"fault rose in the {run}")
    print(f"{run}: bias_en at {t_bias * 1e9:.1f} ns, ready at {t_ready * 1e9:.1f} ns, asleep at {t_asleep * 1e9:.1f} ns")
    return t_bias, t_ready, window


def settled_mean(time, current, window, rail):
    """Mean current of one rail over the window, which must be settled and not negative."""
    middle = 0.5 * (window[0] + window[1])
    halves = [mean_over(time, current, window[0], middle), mean_over(time, current, middle, window[1])]
    if abs(halves[1] - halves[0]) > SETTLED_TOLERANCE_A:
        raise measure.MeasurementError(f"{rail} current not settled: {halves[0] * 1e6:.4f} uA, "
                                       f"then {halves[1] * 1e6:.4f} uA over the halves of the window")
    mean = mean_over(time, current, *window)
    if mean < 0:
        raise measure.MeasurementError(f"{rail} current is negative in sleep: {mean * 1e6:.4f} uA")
    return mean


def sleep(folder):
    macro = measure.read_wrdata(folder / "sleep_macro.dat", list(SLEEP_MACRO_VECTORS))
    logic = measure.read_wrdata(folder / "sleep_seq.dat", list(SLEEP_SEQ_VECTORS))
    t_bias, t_ready, window = wake_and_sleep(macro, "analog run")
    seq_bias, seq_ready, seq_window = wake_and_sleep(logic, "sequencer run")
    if abs(seq_bias - t_bias) > SEQUENCER_AGREEMENT_S or abs(seq_ready - t_ready) > SEQUENCER_AGREEMENT_S:
        raise measure.MeasurementError("the transistor sequencer did not follow the analog run within one clk period")

    # Add the transistor sequencer's logic-rail current to both rails of the
    # analog run, and what its high outputs source into the analog blocks
    analog = (settled_mean(macro["time"], -macro["i_vin"], window, "vin")
              + settled_mean(macro["time"], -macro["i_vddl"], window, "vddl"))
    sourced = sum(max(0.0, mean_over(macro["time"], macro[pin], *window)) for pin in SLEEP_PINS)
    sequencer = settled_mean(logic["time"], -logic["i_vddl"], seq_window, "sequencer vddl")
    print(f"asleep: analog blocks {analog * 1e6:.4f} uA, transistor sequencer {sequencer * 1e6:.4f} uA, "
          f"sourced by its outputs {sourced * 1e6:.4f} uA")
    print(f"t_ready_ns = {(seq_ready - seq_bias) * 1e9:.3f}")
    print(f"i_pd_ua = {(analog + sourced + sequencer) * 1e6:.4f}")


def pushing(folder):
    def tone(name):
        data = measure.read_wrdata(folder / name, ["outp", "outn", "vcore", "tp", "tn"])
        measure.live_amplitude(data["time"], data["tp"] - data["tn"], LIVE_FLOOR_V, *SETTLED)
        return measure.frequency(data["time"], data["outp"] - data["outn"], *SETTLED)

    by_input = [tone(f"pushing_vin_{supply}.dat") for supply in ("1.62", "1.8", "1.98")]
    by_rail = [tone(f"pushing_vcore_{rail}.dat") for rail in ("1.15", "1.25")]
    for supply, freq in zip(("1.62", "1.8", "1.98"), by_input):
        print(f"vin {supply} V: {freq / 1e9:.6f} GHz")
    for rail, freq in zip(("1.15", "1.25"), by_rail):
        print(f"vcore {rail} V: {freq / 1e9:.6f} GHz")
    print(f"push_mhz = {(max(by_input) - min(by_input)) / 1e6:.4f}")
    print(f"kpush_mhz_per_v = {abs(by_rail[1] - by_rail[0]) / 0.1 / 1e6:.3f}")


DETECTOR_VECTORS = ["det", "tp", "tn", "drive", "vcore"]

# Source amplitude above which the staircase counts as driving the tank
DRIVE_ON_V = 1e-3

# Tank differential peak under which a trip counts as one with no drive
TRIP_FLOOR_V = 0.01

# Window before the det edge over which the tank peak is taken
TRIP_WINDOW_S = 3e-9

# Margin by which the fine staircase may trip above the coarse one, since it
# climbs one fine step past the coarse step that tripped
TRIP_AGREEMENT = 1.05


def trip(data, name):
    """Time at which det first rises on a staircase and the tank's differential peak just before it.

    The staircase must start with no drive, and det must stay low until the drive comes on.
    """
    time, det, drive = data["time"], data["det"], data["drive"]
    half = 0.5 * float(np.median(data["vcore"]))
    if abs(drive[0]) > DRIVE_ON_V:
        raise measure.MeasurementError(f"the {name} staircase does not start with no drive")
    driven = measure.crossings(time, drive, DRIVE_ON_V, rising=True)
    t_drive = driven[0] if len(driven) else time[-1]
    undriven = time <= t_drive
    if det[undriven].max() >= half:
        t_high = time[undriven][np.argmax(det[undriven] >= half)]
        raise measure.MeasurementError(f"det rose with no drive on the {name} staircase, at {t_high * 1e9:.2f} ns")
    t_det = measure.edge_time(time, det, half, rising=True, start=t_drive)
    peak = measure.live_amplitude(time, data["tp"] - data["tn"], TRIP_FLOOR_V, t_det - TRIP_WINDOW_S, t_det)
    return t_det, peak


def detector(folder):
    peaks = {}
    for name in ("coarse", "fine"):
        data = measure.read_wrdata(folder / f"detector_{name}.dat", DETECTOR_VECTORS)
        t_det, peaks[name] = trip(data, name)
        level = float(np.interp(t_det, data["time"], data["drive"]))
        print(f"{name} staircase: det rose at {t_det * 1e9:.2f} ns with {level * 1e3:.2f} mV of drive, "
              f"tank differential peak {peaks[name] * 1e3:.2f} mV")
    if peaks["fine"] > TRIP_AGREEMENT * peaks["coarse"]:
        raise measure.MeasurementError("det rose higher on the fine staircase than on the coarse one")
    print(f"trip_mv = {peaks['fine'] * 1e3:.2f}")


POWER_UP_VECTORS = ["outp", "outn", "vcore", "vin", "vddl", "rst_n", "en", "ldo_en", "bias_en", "ready", "fault",
                    *HBT_NODES, "noise_win", "line", "line_raw", "tap", "base", "base_feed"]

# Each bias filter: the filtered node, and the node that gives its final value
# The line and the tap settle far more slowly than the run lasts, so their
# final values are taken from their driver sides, the mirror diode and vddl.
# That leaves out their leakage drops, which the power_up_leak testbench
# prints. The base sits on a divider that draws DC current and settles in
# nanoseconds, so its final value is its own.
BIAS_FILTERS = {"line": ("line", "line_raw"), "tap": ("tap", "vddl"), "base": ("base", "base")}

# Length of the two windows that the frequency error at ready compares
FREQUENCY_WINDOW_S = 20e-9

# Window around ready over which the filter nodes are averaged
RIPPLE_WINDOW_S = 2e-9


def power_up(folder):
    data = measure.read_wrdata(folder / "power_up.dat", POWER_UP_VECTORS)
    time = data["time"]
    half = 0.5 * float(data["vddl"][-1])

    # Time the wake
    edges = {name: measure.edge_time(time, data[name], half, rising=True)
             for name in ("rst_n", "en", "ldo_en", "bias_en")}
    t_bias = edges["bias_en"]
    noise = start_noise(time, data["noise_win"], t_bias)
    try:
        t_ready = measure.edge_time(time, data["ready"], half, rising=True, start=t_bias)
    except measure.MeasurementError:
        raise measure.MeasurementError(f"ready never rose in the {(time[-1] - t_bias) * 1e9:.0f} ns after bias_en") from None
    if data["fault"].max() >= half:
        raise measure.MeasurementError("fault rose during the wake")
    if not edges["rst_n"] < edges["en"] < edges["ldo_en"] < t_bias:
        raise measure.MeasurementError("rst_n, en, ldo_en and bias_en did not rise in that order")

    # Compare the frequency after ready with the end of the run
    early = (t_ready + 10e-9, t_ready + 10e-9 + FREQUENCY_WINDOW_S)
    late = (time[-1] - FREQUENCY_WINDOW_S, time[-1])
    if late[0] < early[1]:
        raise measure.MeasurementError(f"the run ends {(time[-1] - t_ready) * 1e9:.1f} ns after ready, "
                                       "too soon for two frequency windows")
    differential = data["outp"] - data["outn"]
    tank = data["tp"] - data["tn"]
    freqs = []
    for window in (early, late):
        measure.live_amplitude(time, tank, LIVE_FLOOR_V, *window)
        freqs.append(measure.frequency(time, differential, *window))

    # Take each filter's offset from its final value at bias_en and at ready
    # At ready the nodes carry the oscillation's ripple, so they are averaged
    # over a few cycles.
    offsets = {}
    for name, (node, final_node) in BIAS_FILTERS.items():
        final = mean_over(time, data[final_node], *late)
        at_bias = float(np.interp(t_bias, time, data[node]))
        at_ready = mean_over(time, data[node], t_ready - RIPPLE_WINDOW_S / 2, t_ready + RIPPLE_WINDOW_S / 2)
        at_end = mean_over(time, data[node], *late)
        offsets[name] = (at_bias - final, at_ready - final, at_end - final)

    feed = mean_over(time, data["base_feed"] - data["base"], *late)

    vce, worst = measure.peak_vce(vce_pairs(data))
    print(f"bias_en at {t_bias * 1e9:.2f} ns with {noise * 1e6:.2f} uA rms of start-up noise, worst Vce in {worst}")
    print(f"base {feed * 1e3:.2f} mV below its feed at the end, the divider's DC current")
    print(f"frequency {freqs[0] / 1e9:.6f} GHz from {early[0] * 1e9:.1f} ns, {freqs[1] / 1e9:.6f} GHz from {late[0] * 1e9:.1f} ns")
    for name, t_edge in edges.items():
        print(f"{name}_up_ns = {t_edge * 1e9:.2f}")
    print(f"ready_up_ns = {t_ready * 1e9:.2f}")
    print(f"t_ready_ns = {(t_ready - t_bias) * 1e9:.3f}")
    print(f"vcore_max_v = {float(data['vcore'].max()):.4f}")
    print(f"vce_peak_v = {vce:.4f}")
    for name, (at_bias, at_ready, at_end) in offsets.items():
        print(f"offset_{name}_mv = {at_bias * 1e3:.4f}")
        print(f"offset_{name}_ready_mv = {at_ready * 1e3:.4f}")
        if BIAS_FILTERS[name][1] != BIAS_FILTERS[name][0]:
            print(f"offset_{name}_end_mv = {at_end * 1e3:.4f}")
    print(f"f_ready_ghz = {freqs[0] / 1e9:.6f}")
    print(f"f_end_ghz = {freqs[1] / 1e9:.6f}")
    print(f"f_error_mhz = {(freqs[0] - freqs[1]) / 1e6:.4f}")


BENCHES = {"top": top, "tuning": tuning, "startup": startup, "sleep": sleep, "pushing": pushing, "detector": detector,
           "core_spare": core_spare, "tank_wiring": tank_wiring, "power_up": power_up}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m furlo.post {{{','.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[sys.argv[1]](folder)
    except measure.MeasurementError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
