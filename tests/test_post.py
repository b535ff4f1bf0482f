# ------------------------------------------------------------------------------
# test_post.py
# Post scripts run as signoff runs them
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import signals
from test_measure import F0, wake_record

SOURCE_A = 1e-6                                 # per pin, so 2 uA differential


def func_record(path, binary=True, low_db=-20.0, high_db=10.0, split=0.5):
    """Gain low_db before 2 us and high_db after, inverted and delayed."""
    time = signals.uneven_grid(4e-6, 0.3e-9, 2.5e-9)
    angle = 2 * np.pi * F0 * time
    source = 2 * SOURCE_A * np.sin(angle)
    gain = np.where(time < 2e-6, 10 ** (low_db / 20), 10 ** (high_db / 20))
    output = -gain * 2 * SOURCE_A * np.sin(angle - 0.4)
    currents = signals.antiphase(source, output)
    currents["i(vsoutp)"] = split * output
    currents["i(vsoutn)"] = -(1 - split) * output
    return signals.transient(path, time, currents, binary)


def gainlaw_record(path, level_db, binary=True, stop=1.0):
    """Two dc sweeps of the control, +1 uA and -1 uA a pin, with output offsets."""
    control = np.linspace(0, stop, len(level_db))
    gain = -10 ** (np.asarray(level_db) / 20)
    plots = []
    for step in (SOURCE_A, -SOURCE_A):
        source = 2 * step * np.ones(control.size)
        vectors = {"control": control, **signals.antiphase(source, gain * source)}
        vectors["i(vsoutp)"] = vectors["i(vsoutp)"] + 31e-6
        vectors["i(vsoutn)"] = vectors["i(vsoutn)"] + 27e-6
        plots.append(("DC transfer characteristic", vectors))
    return signals.write_raw(path, plots, binary)


def gainlaw_checks(path, control, level_db, binary=True):
    """One single-point AC plot a check, as the bench writes them."""
    plots = []
    for vctrl, level in zip(control, level_db):
        gain = 10 ** (level / 20) * np.exp(-0.3j)
        vectors = {"frequency": np.array([1e6], dtype=complex), "control": vctrl}
        vectors.update(signals.antiphase(np.array([2 * SOURCE_A + 0j]), 2 * SOURCE_A * gain))
        plots.append(("AC Analysis", vectors))
    return signals.write_raw(path, plots, binary)


def ac_record(path, gain, frequency, binary=True):
    return signals.ac_sweep(path, frequency,
                            signals.antiphase(2 * SOURCE_A * np.ones(frequency.size), 2 * SOURCE_A * gain),
                            binary)


def thd_record(path, binary=True):
    time = signals.uneven_grid(1.5e-6, 0.2e-9, 2.5e-9)
    angle = 2 * np.pi * F0 * time
    source = 8e-6 * np.sin(angle)
    output = 6e-6 * (np.sin(angle) + 0.01 * np.sin(2 * angle + 1.0) + 0.005 * np.cos(3 * angle))
    return signals.transient(path, time, signals.antiphase(source, output), binary)


def wake_file(path, settle_s, binary=True, falling=False, quadrature=False):
    phase = 90 if quadrature else 0
    time, en, output = wake_record(settle_s, seed=2 if quadrature else 1, phase_deg=phase)
    if falling:
        en = 1.2 - en
    source = 2e-6 * np.sin(2 * np.pi * F0 * time + np.radians(phase))
    vectors = {"v(en)": en, **signals.antiphase(source, output)}
    return signals.transient(path, time, vectors, binary)


def wake_pair_files(directory, name, settle_s, binary=True):
    wake_file(directory / f"{name}.raw", settle_s, binary)
    wake_file(directory / f"{name}_q.raw", settle_s, binary, quadrature=True)
    return [f"{name}.raw", f"{name}_q.raw"]


# ------------------------------------------------------------------------------
# known answers

@pytest.mark.parametrize("binary", [True, False])
def test_func(post, tmp_path, binary):
    func_record(tmp_path / "func.raw", binary)
    result = post("func", "func.raw", "--f0", F0, "--low", "0.5e-6:1.5e-6", "--high", "2.5e-6:3.5e-6")
    assert result.code == 0, result.stderr
    assert list(result.figures) == ["gain_low_db", "gain_high_db", "span_db"]
    assert result.figures["gain_low_db"] == pytest.approx(-20, abs=0.01)
    assert result.figures["gain_high_db"] == pytest.approx(10, abs=0.01)
    assert result.figures["span_db"] == pytest.approx(30, abs=0.01)


def test_func_uneven_output_halves(post, tmp_path):
    func_record(tmp_path / "func.raw", split=0.8, low_db=0.0)
    result = post("func", tmp_path / "func.raw", "--f0", F0, "--low", "0.5e-6:1.5e-6",
                  "--high", "2.5e-6:3.5e-6")
    assert result.figures["gain_low_db"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("binary", [True, False])
def test_gainlaw_line(post, tmp_path, binary):
    gainlaw_record(tmp_path / "law.raw", np.linspace(-20, 10, 101), binary)
    result = post("gainlaw", "law.raw")
    assert result.code == 0, result.stderr
    assert result.figures == pytest.approx({
        "range_db": 30, "range_from_v": 0, "range_to_v": 1, "monotonic": 1,
        "gain_vctrl0_db": -20, "gain_vctrl0p5_db": -5, "gain_vctrl1_db": 10, "gain_max_db": 10,
        "control_max_v": 1, "points": 101}, abs=1e-6)


@pytest.mark.parametrize("dip, expected", [(0.002, 0), (0.0005, 1)])
def test_gainlaw_monotonic(post, tmp_path, dip, expected):
    level = np.linspace(-20, 10, 101)
    level[60] = level[59] - dip
    gainlaw_record(tmp_path / "law.raw", level)
    assert post("gainlaw", "law.raw").figures["monotonic"] == expected


def test_gainlaw_steep_end(post, tmp_path):
    control = np.linspace(0, 1, 101)
    k = 0.99 - 0.89 * control
    gainlaw_record(tmp_path / "law.raw", 20 * np.log10((1 / k) * (1 - k) / (1 + k)))
    result = post("gainlaw", "law.raw")
    assert result.figures["range_db"] == pytest.approx(34.489, abs=1e-3)
    assert result.figures["range_from_v"] == pytest.approx(0.15)
    assert result.figures["range_to_v"] == pytest.approx(0.94)


def clamped_law(tail_step_db=0.0):
    """The law on 0 to 1.0 V, then 20 steps of a clamped tail to 1.2 V."""
    control = np.linspace(0, 1.2, 121)
    k = np.maximum(0.85 - 0.65 * control, 0.20)
    level = 20 * np.log10((1 / k) * (1 - k) / (1 + k))
    tail = control > 1.0 + 1e-9
    level[tail] += tail_step_db * np.arange(1, tail.sum() + 1)
    return level


def test_gainlaw_flat_tail(post, tmp_path):
    gainlaw_record(tmp_path / "law.raw", clamped_law(), stop=1.2)
    result = post("gainlaw", "law.raw")
    assert result.code == 0, result.stderr
    law_span = clamped_law()[100] - clamped_law()[0]
    assert result.figures["range_db"] == pytest.approx(law_span, abs=1e-4)
    assert result.figures["range_from_v"] == pytest.approx(0)
    assert result.figures["range_to_v"] >= 1.0 - 1e-9
    assert result.figures["monotonic"] == 1
    assert result.figures["gain_max_db"] == pytest.approx(result.figures["gain_vctrl1_db"])
    assert result.figures["control_max_v"] == pytest.approx(1.2)
    assert result.figures["points"] == 121


@pytest.mark.parametrize("tail_step_db, expected", [(-0.002, 0), (-0.0005, 1), (0.003, 1)])
def test_gainlaw_tail_slope(post, tmp_path, tail_step_db, expected):
    gainlaw_record(tmp_path / "law.raw", clamped_law(tail_step_db), stop=1.2)
    assert post("gainlaw", "law.raw").figures["monotonic"] == expected


def test_gainlaw_check_points(post, tmp_path):
    level = np.linspace(-20, 10, 101)
    gainlaw_record(tmp_path / "law.raw", level)
    gainlaw_checks(tmp_path / "check.raw", [0.0, 0.505, 1.0], [-20.0, -4.85 + 0.4, 10.0])
    result = post("gainlaw", "law.raw", "--check", "check.raw")
    assert result.code == 0, result.stderr
    assert result.figures["check_err_db"] == pytest.approx(0.4, abs=1e-6)
    assert result.figures["check_points"] == 3


@pytest.mark.parametrize("binary", [True, False])
def test_ac(post, tmp_path, binary):
    frequency = np.logspace(5, 10, 301)
    ac_record(tmp_path / "high.raw", 10 / (1 + 1j * frequency / 200e6), frequency, binary)
    ac_record(tmp_path / "low.raw", -0.1 / (1 + 1j * frequency / 400e6), frequency, binary)
    result = post("ac", "high.raw", "low.raw")
    assert result.code == 0, result.stderr
    assert result.figures["bw_max_gain_mhz"] == pytest.approx(200, rel=0.01)
    assert result.figures["bw_min_gain_mhz"] == pytest.approx(400, rel=0.01)
    assert result.figures["peaking_db"] == pytest.approx(0, abs=1e-6)
    assert result.figures["gain_max_db"] == pytest.approx(20, abs=1e-3)
    assert result.figures["gain_min_db"] == pytest.approx(-20, abs=1e-3)


def test_ac_peaking(post, tmp_path):
    frequency = np.logspace(5, 10, 4001)
    ratio = frequency / 300e6
    ac_record(tmp_path / "high.raw", 10 / (1 - ratio ** 2 + 1j * ratio / 2), frequency)
    ac_record(tmp_path / "low.raw", 0.1 / (1 + 1j * frequency / 400e6), frequency)
    result = post("ac", "high.raw", "low.raw")
    assert result.figures["peaking_db"] == pytest.approx(20 * math.log10(2 / math.sqrt(1 - 1 / 16)), abs=0.01)


@pytest.mark.parametrize("binary", [True, False])
def test_ac_flatness(post, tmp_path, binary):
    frequency = np.logspace(5, 10, 201)
    ratio = frequency / 800e6
    ac_record(tmp_path / "high.raw", 10 / (1 + 1j * frequency / 200e6), frequency, binary)
    ac_record(tmp_path / "low.raw", 0.05 / (1 - ratio ** 2 + 1j * ratio / 2), frequency, binary)
    result = post("ac", "high.raw", "low.raw")
    assert result.code == 0, result.stderr

    def pole_db(at):
        return 10 * math.log10(1 + (at / 200e6) ** 2)

    assert result.figures["loss_50mhz_db"] == pytest.approx(pole_db(50e6) - pole_db(1e6), abs=0.005)
    assert result.figures["loss_150mhz_db"] == pytest.approx(pole_db(150e6) - pole_db(1e6), abs=0.005)
    assert result.figures["peak_max_db"] == 0
    assert result.figures["peak_min_db"] == pytest.approx(20 * math.log10(2 / math.sqrt(1 - 1 / 16)), abs=0.05)


def test_ac_flat_reference(post, tmp_path):
    # a rise below 1 MHz is neither loss nor peaking
    frequency = np.logspace(5, 10, 301)
    gain = 4 * (1 + 1j * frequency / 1e4) / (1 + 1j * frequency / 3e4) / (1 + 1j * frequency / 2e9)
    ac_record(tmp_path / "high.raw", gain, frequency)
    ac_record(tmp_path / "low.raw", gain / 100, frequency)
    result = post("ac", "high.raw", "low.raw")
    assert result.code == 0, result.stderr
    assert result.figures["loss_50mhz_db"] == pytest.approx(10 * math.log10(1 + (50 / 2000) ** 2), abs=5e-3)
    assert result.figures["peak_max_db"] == pytest.approx(0, abs=5e-3)
    assert result.figures["peak_min_db"] == pytest.approx(0, abs=5e-3)


@pytest.mark.parametrize("binary", [True, False])
def test_thd(post, tmp_path, binary):
    thd_record(tmp_path / "thd.raw", binary)
    result = post("thd", "thd.raw", "--f0", F0, "--window", "0.5e-6:1.5e-6")
    assert result.code == 0, result.stderr
    assert result.figures["thd_pct"] == pytest.approx(1.118, abs=1e-3)
    assert result.figures["out_peak_ua"] == pytest.approx(6, rel=1e-4)
    assert result.figures["in_peak_ua"] == pytest.approx(8, rel=1e-4)


@pytest.mark.parametrize("settle_ns", [(300, 100), (100, 300)])
def test_wake_worst_in_both_orders(post, tmp_path, settle_ns):
    low, high = settle_ns
    names = wake_pair_files(tmp_path, "wake_low", low * 1e-9)
    names += wake_pair_files(tmp_path, "wake_high", high * 1e-9, binary=False)
    result = post("wake", *names, "--f0", F0, vdd=1.2)
    assert result.code == 0, result.stderr
    assert list(result.figures) == ["t_wake_low_ns", "t_wake_high_ns", "t_wake_ns"]
    assert result.figures["t_wake_low_ns"] == pytest.approx(low, abs=1.0)
    assert result.figures["t_wake_high_ns"] == pytest.approx(high, abs=1.0)
    assert result.figures["t_wake_ns"] == pytest.approx(300, abs=1.0)


def test_wake_swapped_pairs(post, tmp_path):
    first = wake_pair_files(tmp_path, "a", 300e-9)
    second = wake_pair_files(tmp_path, "b", 100e-9)
    forward = post("wake", *first, *second, "--f0", F0, "--vdd", 1.2)
    backward = post("wake", *second, *first, "--f0", F0, "--vdd", 1.2)
    assert forward.figures["t_wake_ns"] == backward.figures["t_wake_ns"] == pytest.approx(300, abs=1.0)


def test_wake_odd_record_count(post, failed, tmp_path):
    names = wake_pair_files(tmp_path, "wake_low", 100e-9)
    failed(post("wake", *names, names[0], "--f0", F0, vdd=1.2))


# ------------------------------------------------------------------------------
# failures

def garble(path, old, new):
    path.write_bytes(path.read_bytes().replace(old, new))


FUNC = ("func", "func.raw", "--f0", F0, "--low", "0.5e-6:1.5e-6", "--high", "2.5e-6:3.5e-6")


def test_missing_file(post, failed):
    failed(post(*FUNC))


def test_empty_file(post, failed, tmp_path):
    (tmp_path / "func.raw").write_bytes(b"")
    failed(post(*FUNC))


def test_truncated_binary(post, failed, tmp_path):
    path = func_record(tmp_path / "func.raw")
    path.write_bytes(path.read_bytes()[:-100])
    failed(post(*FUNC))


@pytest.mark.parametrize("old, new", [(b"No. Points: ", b"No. Points: 1"),
                                      (b"No. Points: ", b"No. Points: x"),
                                      (b"Flags: real", b"Flags: real unpadded"),
                                      (b"Flags: real", b"Flags: complex")])
def test_garbled_header(post, failed, tmp_path, old, new):
    garble(func_record(tmp_path / "func.raw"), old, new)
    failed(post(*FUNC))


def test_missing_vector(post, failed, tmp_path):
    garble(func_record(tmp_path / "func.raw"), b"i(vsinn)", b"i(vsinx)")
    failed(post(*FUNC))


@pytest.mark.parametrize("binary", [True, False])
def test_nan(post, failed, tmp_path, binary):
    time = np.linspace(0, 4e-6, 4001)
    currents = signals.antiphase(np.sin(2 * np.pi * F0 * time), np.sin(2 * np.pi * F0 * time))
    currents["i(vsoutp)"][3000] = np.nan
    signals.transient(tmp_path / "func.raw", time, currents, binary)
    failed(post(*FUNC))


def test_window_not_whole_periods(post, failed, tmp_path):
    func_record(tmp_path / "func.raw")
    failed(post("func", "func.raw", "--f0", F0, "--low", "0.5e-6:1.45e-6", "--high", "2.5e-6:3.5e-6"))


def test_absent_tone(post, failed, tmp_path):
    func_record(tmp_path / "func.raw", high_db=-math.inf)
    failed(post(*FUNC))


def test_gainlaw_too_few_points(post, failed, tmp_path):
    gainlaw_record(tmp_path / "law.raw", np.linspace(-20, 10, 11))
    failed(post("gainlaw", "law.raw"))


def test_gainlaw_repeated_control(post, failed, tmp_path):
    path = gainlaw_record(tmp_path / "law.raw", np.linspace(-20, 10, 101))
    path.write_bytes(path.read_bytes() * 2)
    failed(post("gainlaw", "law.raw"))


def test_gainlaw_one_sweep(post, failed, tmp_path):
    path = gainlaw_record(tmp_path / "law.raw", np.linspace(-20, 10, 101))
    data = path.read_bytes()
    path.write_bytes(data[:data.index(b"Title:", 1)])
    failed(post("gainlaw", "law.raw"))


def test_gainlaw_no_input_step(post, failed, tmp_path):
    path = tmp_path / "law.raw"
    control = np.linspace(0, 1, 41)
    source = 2 * SOURCE_A * np.ones(control.size)
    sweep = {"control": control, **signals.antiphase(source, 0.1 * source)}
    signals.write_raw(path, [("DC transfer characteristic", sweep)] * 2)
    failed(post("gainlaw", "law.raw"))


def test_gainlaw_check_outside_sweep(post, failed, tmp_path):
    gainlaw_record(tmp_path / "law.raw", np.linspace(-20, 10, 101))
    gainlaw_checks(tmp_path / "check.raw", [0.0, 1.2], [-20.0, 10.0])
    failed(post("gainlaw", "law.raw", "--check", "check.raw"))


def test_gainlaw_missing_check(post, failed, tmp_path):
    gainlaw_record(tmp_path / "law.raw", np.linspace(-20, 10, 101))
    failed(post("gainlaw", "law.raw", "--check", "absent.raw"))


def test_ac_never_falls(post, failed, tmp_path):
    frequency = np.logspace(5, 8, 31)
    ac_record(tmp_path / "high.raw", 10 / (1 + 1j * frequency / 200e6), frequency)
    ac_record(tmp_path / "low.raw", 0.1 / (1 + 1j * frequency / 10e6), frequency)
    failed(post("ac", "high.raw", "low.raw"))


def test_ac_short_sweep(post, failed, tmp_path):
    frequency = np.logspace(5, 8, 61)
    ac_record(tmp_path / "high.raw", 10 / (1 + 1j * frequency / 20e6), frequency)
    ac_record(tmp_path / "low.raw", 0.1 / (1 + 1j * frequency / 10e6), frequency)
    failed(post("ac", "high.raw", "low.raw"))


@pytest.mark.parametrize("old, new", [(b"No. Points: ", b"No. Points: 9"),
                                      (b"Flags: complex", b"Flags: real"),
                                      (b"frequency", b"freq")])
def test_ac_garbled(post, failed, tmp_path, old, new):
    frequency = np.logspace(5, 10, 101)
    ac_record(tmp_path / "high.raw", 10 / (1 + 1j * frequency / 200e6), frequency)
    ac_record(tmp_path / "low.raw", 0.1 / (1 + 1j * frequency / 400e6), frequency)
    garble(tmp_path / "low.raw", old, new)
    failed(post("ac", "high.raw", "low.raw"))


def test_ac_truncated(post, failed, tmp_path):
    frequency = np.logspace(5, 10, 101)
    ac_record(tmp_path / "high.raw", 10 / (1 + 1j * frequency / 200e6), frequency)
    path = ac_record(tmp_path / "low.raw", 0.1 / (1 + 1j * frequency / 400e6), frequency)
    path.write_bytes(path.read_bytes()[:-40])
    failed(post("ac", "high.raw", "low.raw"))


def test_wake_falling_edge(post, failed, tmp_path):
    wake_file(tmp_path / "low.raw", 100e-9, falling=True)
    wake_file(tmp_path / "low_q.raw", 100e-9, falling=True, quadrature=True)
    failed(post("wake", "low.raw", "low_q.raw", "--f0", F0, vdd=1.2))


def test_wake_without_supply(post, failed, tmp_path):
    names = wake_pair_files(tmp_path, "low", 100e-9)
    failed(post("wake", *names, "--f0", F0))


def test_bad_window_argument(post, failed, tmp_path):
    func_record(tmp_path / "func.raw")
    failed(post("func", "func.raw", "--f0", F0, "--low", "0.5e-6", "--high", "2.5e-6:3.5e-6"))


@pytest.mark.parametrize("shift, passes", [(2e-12, True), (1e-3, False)])
def test_gainlaw_control_offset(post, failed, tmp_path, shift, passes):
    path = tmp_path / "law.raw"
    control = np.linspace(0, 1, 101)
    source = 2 * SOURCE_A * np.ones(control.size)
    level = 10 ** (np.linspace(-20, 10, 101) / 20)
    first = {"control": control, **signals.antiphase(source, level * source)}
    second = {"control": control + shift * (control == control[-1]), **signals.antiphase(-source, -level * source)}
    signals.write_raw(path, [("DC transfer characteristic", first), ("DC transfer characteristic", second)])
    result = post("gainlaw", "law.raw")
    if passes:
        assert result.code == 0, result.stderr
    else:
        failed(result)
