# ------------------------------------------------------------------------------
# test_post_margin.py
# Re-enable, control step, overload, supply and node timeline figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import signals
from test_measure import F0, SETTLE

TONE_A = 2e-6


def envelope(time, start, settle_s, floor=0.0):
    """1 before start is never reached; -1 dB settle_s after start."""
    after = np.clip(time - start, 0, None)
    return 1 - (1 - floor) * np.exp(-after * SETTLE / settle_s)


def reenable_file(path, short_s, long_s, binary=True, quadrature=False, disables=None):
    """EN starts high and is low from 300 to 320 ns and from 900 to 1000 ns.

    The envelope reaches -1 dB short_s after the first return and long_s
    after the second.
    """
    disables = disables or ((300e-9, 320e-9), (900e-9, 1000e-9))
    time = signals.uneven_grid(2.0e-6, 0.3e-9, 1e-9, 2 if quadrature else 1)
    en = np.full(time.size, 1.2)
    level = np.ones(time.size)
    for (fall, back), settle in zip(disables, (short_s, long_s)):
        en -= 1.2 * (np.clip((time - fall + 0.1e-9) / 0.2e-9, 0, 1)
                     - np.clip((time - back + 0.1e-9) / 0.2e-9, 0, 1))
        level = np.where(time < fall, level, np.where(time < back, 0.0, envelope(time, back, settle)))
    phase = np.pi / 2 if quadrature else 0.0
    source = TONE_A * np.sin(2 * np.pi * F0 * time + phase)
    output = 1.5 * TONE_A * level * np.sin(2 * np.pi * F0 * time + phase)
    vectors = {"v(en)": en, **signals.antiphase(source, output)}
    return signals.transient(path, time, vectors, binary)


def reenable_pair(directory, name, short_s, long_s, **options):
    reenable_file(directory / f"{name}.raw", short_s, long_s, **options)
    reenable_file(directory / f"{name}_q.raw", short_s, long_s, quadrature=True, **options)
    return [f"{name}.raw", f"{name}_q.raw"]


def step_file(path, settle_s, before=0.2, after=0.8, binary=True):
    """Control steps at 300 ns, gain goes from 0.5 to 2 with -1 dB at settle_s."""
    time = signals.uneven_grid(1.5e-6, 0.3e-9, 2.5e-9)
    edge = 300e-9
    control = before + (after - before) * np.clip((time - edge + 5e-9) / 10e-9, 0, 1)
    gain = np.where(time < edge, 0.5, 0.5 + 1.5 * envelope(time, edge, settle_s))
    source = TONE_A * np.sin(2 * np.pi * F0 * time)
    vectors = {"control": control, **signals.antiphase(source, gain * source)}
    return signals.transient(path, time, vectors, binary)


def overload_file(path, recover_s, binary=True):
    """A 40 uA burst from 300 to 600 ns, then the gain recovers from zero."""
    time = signals.uneven_grid(1.8e-6, 0.3e-9, 2.5e-9)
    burst = (time >= 300e-9) & (time < 600e-9)
    source = np.where(burst, 40e-6, TONE_A) * np.sin(2 * np.pi * F0 * time)
    gain = np.where(time < 600e-9, np.where(burst, 0.2, 1.0), envelope(time, 600e-9, recover_s))
    vectors = signals.antiphase(source, 3 * gain * source)
    return signals.transient(path, time, vectors, binary)


def vdd_sweep_file(path, level_db, binary=True):
    supply = np.linspace(1.14, 1.26, len(level_db))
    gain = 10 ** (np.asarray(level_db) / 20)
    plots = []
    for step in (1e-6, -1e-6):
        source = 2 * step * np.ones(supply.size)
        vectors = {"control": supply, **signals.antiphase(source, gain * source)}
        plots.append(("DC transfer characteristic", vectors))
    return signals.write_raw(path, plots, binary)


def timeline_file(path, settle, binary=True):
    """Nodes that approach their final value exponentially after a 100 ns EN edge."""
    time = signals.uneven_grid(1.0e-6, 0.3e-9, 2.5e-9)
    edge = 100e-9
    en = 1.2 * np.clip((time - edge + 0.1e-9) / 0.2e-9, 0, 1)
    vectors = {"v(en)": en}
    for node, (final, start, tau) in settle.items():
        after = np.clip(time - edge, 0, None)
        vectors[f"v({node})"] = final + (start - final) * np.exp(-after / tau)
    return signals.transient(path, time, vectors, binary)


# ------------------------------------------------------------------------------
# re-enable

@pytest.mark.parametrize("settle", [(120, 180), (180, 120)])
def test_reenable_worst_of_both_disables(post, tmp_path, settle):
    short, long = settle
    names = reenable_pair(tmp_path, "again", short * 1e-9, long * 1e-9)
    result = post("reenable", *names, "--f0", F0, vdd=1.2)
    assert result.code == 0, result.stderr
    assert result.figures == pytest.approx({"t_again_1_ns": short, "t_low_1_ns": 20,
                                            "t_again_2_ns": long, "t_low_2_ns": 100,
                                            "t_wake_ns": 180}, abs=1.0)


def test_reenable_two_pairs_named(post, tmp_path):
    names = reenable_pair(tmp_path, "again_low", 150e-9, 100e-9)
    names += reenable_pair(tmp_path, "again_high", 120e-9, 170e-9, binary=False)
    result = post("reenable", *names, "--f0", F0, vdd=1.2)
    assert result.code == 0, result.stderr
    assert result.figures["t_again_low_1_ns"] == pytest.approx(150, abs=1.0)
    assert result.figures["t_again_high_2_ns"] == pytest.approx(170, abs=1.0)
    assert result.figures["t_wake_ns"] == pytest.approx(170, abs=1.0)


def test_reenable_unsettled_before_second_disable(post, failed, tmp_path):
    # The first return needs 700 ns, but EN falls again 580 ns after it.
    names = reenable_pair(tmp_path, "again", 700e-9, 100e-9)
    failed(post("reenable", *names, "--f0", F0, vdd=1.2))


def test_reenable_without_second_edge(post, failed, tmp_path):
    from test_post import wake_pair_files
    names = wake_pair_files(tmp_path, "again", 200e-9)
    failed(post("reenable", *names, "--f0", F0, vdd=1.2))


def test_reenable_edges_differ(post, failed, tmp_path):
    reenable_file(tmp_path / "again.raw", 100e-9, 100e-9)
    reenable_file(tmp_path / "again_q.raw", 100e-9, 100e-9, quadrature=True,
                  disables=((300e-9, 330e-9), (900e-9, 1000e-9)))
    failed(post("reenable", "again.raw", "again_q.raw", "--f0", F0, vdd=1.2))


# ------------------------------------------------------------------------------
# control step

@pytest.mark.parametrize("settle", [(50, 150), (150, 50)])
def test_step_worst_in_both_orders(post, tmp_path, settle):
    up, down = settle
    step_file(tmp_path / "step_up.raw", up * 1e-9)
    step_file(tmp_path / "step_down.raw", down * 1e-9, before=0.8, after=0.2, binary=False)
    result = post("step", "step_up.raw", "step_down.raw", "--f0", F0)
    assert result.code == 0, result.stderr
    assert result.figures["t_step_up_ns"] == pytest.approx(up, abs=1e-6)
    assert result.figures["t_step_down_ns"] == pytest.approx(down, abs=1e-6)
    assert result.figures["t_step_ns"] == pytest.approx(150, abs=1e-6)
    assert result.figures["gain_up_db"] == pytest.approx(20 * np.log10(2), abs=0.05)


def test_step_without_step(post, failed, tmp_path):
    step_file(tmp_path / "step_up.raw", 50e-9, before=0.5, after=0.5)
    failed(post("step", "step_up.raw", "--f0", F0))


def test_step_garbled(post, failed, tmp_path):
    path = step_file(tmp_path / "step_up.raw", 50e-9)
    path.write_bytes(path.read_bytes().replace(b"control", b"contrul"))
    failed(post("step", "step_up.raw", "--f0", F0))


# ------------------------------------------------------------------------------
# overload

@pytest.mark.parametrize("recover_ns", [50, 200])
def test_overload_recovery(post, tmp_path, recover_ns):
    overload_file(tmp_path / "overload.raw", recover_ns * 1e-9)
    result = post("overload", "overload.raw", "--f0", F0, "--burst", "400e-9:500e-9", "--release", 600e-9)
    assert result.code == 0, result.stderr
    assert result.figures["t_recover_ns"] == pytest.approx(recover_ns, abs=1e-6)
    assert result.figures["burst_peak_ua"] == pytest.approx(40, rel=1e-4)
    assert result.figures["tone_peak_ua"] == pytest.approx(2, rel=1e-4)
    assert result.figures["out_burst_peak_ua"] == pytest.approx(24, rel=1e-3)


def test_overload_release_outside(post, failed, tmp_path):
    overload_file(tmp_path / "overload.raw", 30e-9)
    failed(post("overload", "overload.raw", "--f0", F0, "--burst", "400e-9:500e-9", "--release", 2.5e-6))


def test_overload_truncated(post, failed, tmp_path):
    path = overload_file(tmp_path / "overload.raw", 30e-9)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) * 2 // 3])
    failed(post("overload", "overload.raw", "--f0", F0, "--burst", "400e-9:500e-9", "--release", 600e-9))


# ------------------------------------------------------------------------------
# gain against supply

def test_vddgain_slope(post, tmp_path):
    level = -10 + 2.5 * (np.linspace(1.14, 1.26, 13) - 1.2)
    vdd_sweep_file(tmp_path / "vddgain.raw", level)
    result = post("vddgain", "vddgain.raw")
    assert result.code == 0, result.stderr
    assert result.figures["gain_supply_db"] == pytest.approx(0.3, abs=1e-6)
    assert result.figures["supply_slope_db_per_v"] == pytest.approx(2.5, abs=1e-6)
    assert result.figures["gain_vdd_low_db"] == pytest.approx(-10.15, abs=1e-6)


def test_vddgain_spread_not_ends(post, tmp_path):
    level = -10 + 0.2 * np.sin(np.linspace(0, np.pi, 13))
    vdd_sweep_file(tmp_path / "vddgain.raw", level, binary=False)
    result = post("vddgain", "vddgain.raw")
    assert result.figures["gain_supply_db"] == pytest.approx(0.2, abs=1e-6)


def test_vddgain_one_sweep(post, failed, tmp_path):
    path = vdd_sweep_file(tmp_path / "vddgain.raw", np.zeros(13))
    from test_post import gainlaw_record
    gainlaw_record(path, np.zeros(13))
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pnts:"))
    failed(post("vddgain", "vddgain.raw"))


# ------------------------------------------------------------------------------
# gain against the nominal

def test_gainlaw_nominal(post, tmp_path):
    from test_post import gainlaw_record
    gainlaw_record(tmp_path / "law.raw", np.linspace(-20, 10, 101))
    result = post("gainlaw", "law.raw", "--nominal", -5.6)
    assert result.figures["gain_vctrl0p5_db"] == pytest.approx(-5, abs=1e-6)
    assert result.figures["gain_mid_err_db"] == pytest.approx(0.6, abs=1e-6)
    result = post("gainlaw", "law.raw", "--nominal", -4.4)
    assert result.figures["gain_mid_err_db"] == pytest.approx(0.6, abs=1e-6)


# ------------------------------------------------------------------------------
# node timeline

def test_timeline_known_settling(post, tmp_path):
    # 5 mV error falls to 1 mV after ln(5) tau
    settle = {"xdut.vr": (0.28, 0.0, 10e-9), "xdut.vg1": (0.9, 1.2, 30e-9)}
    timeline_file(tmp_path / "timeline.raw", settle)
    result = post("timeline", "timeline.raw", "--node", "xdut.vr:2e-3", "--node", "xdut.vg1:1.5e-3", vdd=1.2)
    assert result.code == 0, result.stderr
    assert result.figures["t_vr_ns"] == pytest.approx(10 * np.log(0.28 / 2e-3), abs=2.5)
    assert result.figures["t_vg1_ns"] == pytest.approx(30 * np.log(0.3 / 1.5e-3), abs=2.5)
    assert result.figures["v_vg1_v"] == pytest.approx(0.9, abs=1e-6)


def test_timeline_unsettled(post, failed, tmp_path):
    timeline_file(tmp_path / "timeline.raw", {"xdut.vr": (0.28, 0.0, 400e-9)})
    failed(post("timeline", "timeline.raw", "--node", "xdut.vr:1e-3", vdd=1.2))


def test_timeline_missing_node(post, failed, tmp_path):
    timeline_file(tmp_path / "timeline.raw", {"xdut.vr": (0.28, 0.0, 10e-9)})
    failed(post("timeline", "timeline.raw", "--node", "xdut.vg2:1e-3", vdd=1.2))


def test_timeline_bad_tolerance(post, tmp_path):
    timeline_file(tmp_path / "timeline.raw", {"xdut.vr": (0.28, 0.0, 10e-9)})
    result = post("timeline", "timeline.raw", "--node", "xdut.vr", vdd=1.2)
    assert result.code == 2 and result.stdout == ""


# ------------------------------------------------------------------------------
# wake-up on short records

def short_wake_file(path, settle_s, phase_deg=0.0, seed=1):
    """EN at 100 ns in a 1.3 us record, tone at the given phase."""
    from test_measure import wake_record
    time, en, output = wake_record(settle_s, edge_s=100e-9, stop_s=1.3e-6, seed=seed, phase_deg=phase_deg)
    source = 2e-6 * np.sin(2 * np.pi * F0 * time + np.radians(phase_deg))
    return signals.transient(path, time, {"v(en)": en, **signals.antiphase(source, output)})


def test_wake_two_pairs_five_final_periods(post, tmp_path):
    settles = {"low": 100, "high": 200}
    names = []
    for label, settle in settles.items():
        for suffix, phase, seed in (("", 45, 1), ("_q", 135, 2)):
            name = f"wake_{label}{suffix}.raw"
            short_wake_file(tmp_path / name, settle * 1e-9, phase, seed)
            names.append(name)
    result = post("wake", *names, "--f0", F0, "--final-periods", 5, vdd=1.2)
    assert result.code == 0, result.stderr
    assert result.figures == pytest.approx({"t_wake_low_ns": 100, "t_wake_high_ns": 200, "t_wake_ns": 200}, abs=1.0)


def test_wake_short_record_needs_fewer_final_periods(post, failed, tmp_path):
    short_wake_file(tmp_path / "wake_low.raw", 400e-9)
    short_wake_file(tmp_path / "wake_low_q.raw", 400e-9, 90, 2)
    failed(post("wake", "wake_low.raw", "wake_low_q.raw", "--f0", F0, "--final-periods", 10, vdd=1.2))


@pytest.mark.parametrize("count", ["0", "-2", "five", "2.5"])
def test_wake_final_periods_must_be_whole(post, tmp_path, count):
    short_wake_file(tmp_path / "wake_low.raw", 100e-9)
    short_wake_file(tmp_path / "wake_low_q.raw", 100e-9, 90, 2)
    result = post("wake", "wake_low.raw", "wake_low_q.raw", "--f0", F0, "--final-periods", count, vdd=1.2)
    assert result.code != 0
    assert result.stdout.strip() == ""
    assert "whole number of periods" in result.stderr
