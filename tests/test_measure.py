# ------------------------------------------------------------------------------
# test_measure.py
# Known-answer cases of the measurements
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import signals
from duilex import measure

F0     = 10e6
PERIOD = 1 / F0
SETTLE = math.log(1 / (1 - 10 ** (-1 / 20)))    # time constants to reach -1 dB


def reference_range(control, level, min_points=21, tolerance_db=1.5):
    """Every window fitted on its own, for comparison."""
    best = (-1.0, 0, 0)
    for first in range(len(level)):
        for last in range(first + min_points - 1, len(level)):
            x, y = control[first:last + 1], level[first:last + 1]
            line = np.polyval(np.polyfit(x, y, 1), x)
            span = y.max() - y.min()
            if np.abs(y - line).max() <= tolerance_db and span > best[0]:
                best = (span, first, last)
    return best


def wake_record(settle_s, edge_s=200e-9, stop_s=2.2e-6, leak=0.0, seed=1, phase_deg=0.0):
    """EN edge at edge_s and a tone whose envelope reaches -1 dB settle_s later.

    Steps of 0.3 to 1 ns, as the benches' 1 ns limit gives.
    """
    time = signals.uneven_grid(stop_s, 0.3e-9, 1e-9, seed)
    en = np.clip((time - edge_s + 10e-9) / 20e-9, 0, 1) * 1.2
    after = np.clip(time - edge_s, 0, None)
    envelope = 1 - (1 - leak) * np.exp(-after * SETTLE / settle_s)
    output = 3e-6 * envelope * np.sin(2 * np.pi * F0 * (time - edge_s) + np.radians(phase_deg))
    return time, en, output


def wake_pair(settle_s, phase_deg=0.0, **options):
    """Records at phase_deg and 90 deg later, on different time grids."""
    first = wake_record(settle_s, seed=1, phase_deg=phase_deg, **options)
    second = wake_record(settle_s, seed=2, phase_deg=phase_deg + 90, **options)
    return first, second


def wake_ns(records, vdd=1.2, **options):
    tones = [(time, output) for time, _, output in records]
    enables = [(time, en) for time, en, _ in records]
    return measure.wake_ns(tones, enables, F0, vdd, **options)


# ------------------------------------------------------------------------------
# gain

def test_gain_antiphase():
    a, b = 1e-6, 3e-6
    assert measure.gain(b, -b, a, -a)[0] == pytest.approx(3.0, rel=1e-12)
    assert measure.gain(-b, b, a, -a)[0] == pytest.approx(-3.0, rel=1e-12)
    assert measure.gain(4e-6, -2e-6, a, -a)[0] == pytest.approx(3.0, rel=1e-12)
    assert measure.gain(1j * b, -1j * b, a, -a)[0] == pytest.approx(3j, rel=1e-12)


def test_gain_without_input():
    with pytest.raises(measure.MeasureError, match="input current is zero"):
        measure.gain(1e-6, -1e-6, 1e-6, 1e-6)


# ------------------------------------------------------------------------------
# tones

def test_tone_on_uneven_grid():
    time = signals.uneven_grid(1e-6, 0.2e-9, 2.5e-9)
    signal = 0.3e-6 + 2e-6 * np.cos(2 * np.pi * F0 * time + 0.7)
    tone = measure.tone(time, signal, F0, 0.2e-6, 0.9e-6)
    assert tone.amplitude == pytest.approx(2e-6, rel=1e-4)
    assert tone.phase == pytest.approx(0.7, abs=1e-4)
    assert tone.offset == pytest.approx(0.3e-6, rel=1e-3)


def test_tone_gain_on_uneven_grid():
    time = signals.uneven_grid(1e-6, 0.2e-9, 2.5e-9)
    source = 2e-6 * np.sin(2 * np.pi * F0 * time)
    output = 0.25 * source + 1e-8 * np.sin(2 * np.pi * 3 * F0 * time)
    ratio = (measure.tone(time, output, F0, 0.1e-6, 0.9e-6).amplitude
             / measure.tone(time, source, F0, 0.1e-6, 0.9e-6).amplitude)
    assert ratio == pytest.approx(0.25, rel=1e-4)


@pytest.mark.parametrize("window", [(0.1e-6, 0.85e-6), (0.5e-6, 1.2e-6)])
def test_tone_bad_window(window):
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError, match="window"):
        measure.tone(time, np.sin(2 * np.pi * F0 * time), F0, *window)


def test_tone_absent():
    time = np.linspace(0, 1e-6, 1001)
    noise = np.random.default_rng(5).normal(size=time.size)
    with pytest.raises(measure.MeasureError, match="no tone"):
        measure.tone(time, noise, F0, 0, 1e-6)
    with pytest.raises(measure.MeasureError, match="no tone"):
        measure.tone(time, np.zeros(time.size), F0, 0, 1e-6)


def test_thd_known_harmonics():
    time = signals.uneven_grid(1.2e-6, 0.2e-9, 2.5e-9)
    angle = 2 * np.pi * F0 * time
    signal = 1e-7 + 8e-6 * (np.sin(angle) + 0.01 * np.cos(2 * angle + 0.3)
                            + 0.005 * np.sin(3 * angle - 1.1))
    percent, fundamental = measure.thd(time, signal, F0, 0.2e-6, 1.2e-6)
    assert percent == pytest.approx(100 * math.hypot(0.01, 0.005), abs=2e-4)
    assert percent == pytest.approx(1.118, abs=1e-3)
    assert fundamental == pytest.approx(8e-6, rel=1e-4)


def test_thd_pure_tone():
    time = signals.uneven_grid(1e-6, 0.2e-9, 2.5e-9)
    percent, _ = measure.thd(time, np.sin(2 * np.pi * F0 * time), F0, 0, 1e-6)
    assert percent < 1e-3


def test_thd_coarse_grid():
    time = np.linspace(0, 1e-6, 201)
    with pytest.raises(measure.MeasureError, match="too coarse"):
        measure.thd(time, np.sin(2 * np.pi * F0 * time), F0, 0, 1e-6)


# ------------------------------------------------------------------------------
# gain law

def test_range_straight_line():
    control = np.linspace(0, 1, 101)
    best = measure.range_db(control, -20 + 30 * control)
    assert best.span_db == pytest.approx(30, abs=1e-9)
    assert (best.first, best.last) == (0, 100)


def test_range_fits_against_control():
    # A straight line in VCTRL on a squared grid is a parabola against the index.
    control = np.linspace(0, 1, 41) ** 2
    best = measure.range_db(control, 40 * control)
    assert best.span_db == pytest.approx(40, abs=1e-9)
    assert (best.first, best.last) == (0, 40)


def test_range_steep_end():
    control = np.linspace(0, 1, 101)
    k = 0.99 - 0.89 * control
    level = 20 * np.log10((1 / k) * (1 - k) / (1 + k))
    best = measure.range_db(control, level)
    assert (best.span_db, best.first, best.last) == pytest.approx(reference_range(control, level), abs=1e-9)
    assert best.first > 0
    assert best.last - best.first + 1 >= 21
    assert best.span_db < level[-1] - level[0] - 10
    window = slice(best.first, best.last + 1)
    line = np.polyval(np.polyfit(control[window], level[window], 1), control[window])
    assert np.abs(level[window] - line).max() <= 1.5


def test_range_null_beside_two_points():
    control = np.linspace(0, 1, 101)
    level = 20 * np.log10(np.abs(control - 0.505))
    assert level.max() - min(level[50], level[51]) > 35
    best = measure.range_db(control, level)
    assert (best.span_db, best.first, best.last) == pytest.approx(reference_range(control, level), abs=1e-9)
    assert not best.first <= 50 <= best.last
    assert best.last - best.first + 1 >= 21
    assert best.span_db < 15


def test_range_no_window():
    level = np.where(np.arange(101) % 2, 5.0, -5.0)
    with pytest.raises(measure.MeasureError, match="no window"):
        measure.range_db(np.linspace(0, 1, 101), level)


def test_range_too_few_points():
    with pytest.raises(measure.MeasureError, match="at least 21"):
        measure.range_db(np.linspace(0, 1, 20), np.zeros(20))


@pytest.mark.parametrize("dip, expected", [(0.002, 0), (0.0005, 1)])
def test_monotonic(dip, expected):
    level = np.linspace(-20, 10, 101)
    level[50] = level[49] - dip
    assert measure.monotonic(level) == expected


# ------------------------------------------------------------------------------
# frequency response

FREQUENCY = np.logspace(5, 10, 401)


def test_bw_one_pole():
    gain = 10 / (1 + 1j * FREQUENCY / 150e6)
    assert measure.bw_hz(FREQUENCY, gain) == pytest.approx(150e6, rel=0.01)
    assert measure.peaking_db(FREQUENCY, gain) == pytest.approx(0, abs=1e-12)


def test_bw_two_poles():
    first, second = 50e6, 400e6
    gain = -1 / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))
    a, b = first ** 2, second ** 2
    square = (-(1 / a + 1 / b) + math.sqrt((1 / a + 1 / b) ** 2 + 4 / (a * b))) * a * b / 2
    assert measure.bw_hz(FREQUENCY, gain) == pytest.approx(math.sqrt(square), rel=0.01)

    double = 1 / (1 + 1j * FREQUENCY / 100e6) ** 2
    assert measure.bw_hz(FREQUENCY, double) == pytest.approx(100e6 * math.sqrt(math.sqrt(2) - 1), rel=0.01)


def second_order(quality, natural=100e6):
    ratio = FREQUENCY / natural
    return 1 / (1 - ratio ** 2 + 1j * ratio / quality)


def test_peaking_second_order():
    quality = 2.0
    peak = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    frequency = np.logspace(5, 10, 4001)
    ratio = frequency / 100e6
    gain = 1 / (1 - ratio ** 2 + 1j * ratio / quality)
    assert measure.peaking_db(frequency, gain) == pytest.approx(peak, abs=0.01)


def test_butterworth():
    gain = second_order(1 / math.sqrt(2))
    assert measure.bw_hz(FREQUENCY, gain) == pytest.approx(100e6, rel=0.01)
    assert measure.peaking_db(FREQUENCY, gain) == pytest.approx(0, abs=1e-9)


def test_bw_never_falls():
    with pytest.raises(measure.MeasureError, match="does not fall"):
        measure.bw_hz(FREQUENCY, 1 / (1 + 1j * FREQUENCY / 1e11))


def one_pole_db(frequency, pole):
    return 10 * math.log10(1 + (frequency / pole) ** 2)


def test_loss_one_pole():
    gain = -10 / (1 + 1j * FREQUENCY / 200e6)
    for at in (50e6, 150e6):
        expected = one_pole_db(at, 200e6) - one_pole_db(1e6, 200e6)
        assert measure.loss_db(FREQUENCY, gain, at, 1e6) == pytest.approx(expected, abs=0.002)
    assert measure.level_db(FREQUENCY, gain, 1e6) == pytest.approx(20, abs=1e-3)
    assert measure.peak_db(FREQUENCY, gain, 1e6) == 0


def test_loss_shelf():
    # a pole-zero doublet that settles 2 dB down by 1 GHz
    zero, pole = 80e6, 80e6 * 10 ** (2 / 20)
    gain = (1 + 1j * FREQUENCY / zero) / (1 + 1j * FREQUENCY / pole)
    gain = 1 / gain
    expected = one_pole_db(150e6, zero) - one_pole_db(150e6, pole)
    assert measure.loss_db(FREQUENCY, gain, 150e6, 1e6) == pytest.approx(expected, abs=0.01)


def test_peak_above_reference():
    quality = 2.0
    peak = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    frequency = np.logspace(5, 10, 4001)
    ratio = frequency / 800e6
    # a low-frequency step up that the reference at 1 MHz must not count
    gain = (1 + 1j * frequency / 1e4) / (1 + 1j * frequency / 2e4) / (1 - ratio ** 2 + 1j * ratio / quality)
    assert measure.peak_db(frequency, gain, 1e6) == pytest.approx(peak, abs=0.02)
    assert measure.loss_db(frequency, gain, 150e6, 1e6) < 0


def test_level_outside_sweep():
    gain = 1 / (1 + 1j * FREQUENCY / 200e6)
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.level_db(FREQUENCY, gain, 50e3)
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.loss_db(FREQUENCY[:100], gain[:100], 150e6, 1e6)


# ------------------------------------------------------------------------------
# wake-up

@pytest.mark.parametrize("settle_s", [100e-9, 203.7e-9, 450e-9])
@pytest.mark.parametrize("phase_deg", [0, 45, 170])
def test_wake_exponential(settle_s, phase_deg):
    records = wake_pair(settle_s, phase_deg)
    assert wake_ns(records) == pytest.approx(1e9 * settle_s, abs=1.0)


def test_wake_quadrature_swapped():
    first, second = wake_pair(203.7e-9)
    assert wake_ns([second, first]) == pytest.approx(203.7, abs=1.0)


def test_wake_leak_before_edge():
    # The envelope starts at 0.05 and so reaches -1 dB a little sooner.
    records = wake_pair(200e-9, leak=0.05)
    expected = 200 * math.log(0.95 / (1 - 10 ** (-1 / 20))) / SETTLE
    assert wake_ns(records) == pytest.approx(expected, abs=1.0)


def test_wake_output_offset():
    records = [(time, en, output + 1.5e-6) for time, en, output in wake_pair(200e-9)]
    assert wake_ns(records) == pytest.approx(200, abs=1.0)


def test_wake_five_final_periods_on_short_record():
    records = wake_pair(150e-9, edge_s=100e-9, stop_s=1.3e-6)
    assert wake_ns(records, final_periods=5) == pytest.approx(150, abs=1.0)


def test_wake_overshoot_read_between_peaks():
    # The envelope rises 1.2 dB over its final value and falls back through
    # the band 212 ns after the edge, between two half-period peaks.
    records = []
    for seed, phase in ((1, 0), (2, 90)):
        time = signals.uneven_grid(1.3e-6, 0.3e-9, 1e-9, seed)
        en = np.clip((time - 100e-9 + 10e-9) / 20e-9, 0, 1) * 1.2
        after = np.clip(time - 100e-9, 0, None)
        envelope = 1 + (10 ** (1.0 / 20) - 1) * np.exp(-(after - 212e-9) / 60e-9)
        output = 3e-6 * envelope * np.sin(2 * np.pi * F0 * time + np.radians(phase))
        records.append((time, en, output))
    assert wake_ns(records, final_periods=5) == pytest.approx(212, abs=1.0)


def test_wake_edge_threshold_from_vdd():
    # EN only reaches 1.2 V, so half of a 2.6 V supply is never crossed.
    with pytest.raises(measure.MeasureError, match="never reaches"):
        wake_ns(wake_pair(200e-9), vdd=2.6)


def test_wake_falling_edge():
    records = [(time, 1.2 - en, output) for time, en, output in wake_pair(200e-9)]
    with pytest.raises(measure.MeasureError, match="no rising edge"):
        wake_ns(records)


def test_wake_edges_differ():
    first, _ = wake_pair(200e-9)
    second = wake_record(200e-9, edge_s=250e-9, seed=2, phase_deg=90)
    with pytest.raises(measure.MeasureError, match="EN edges"):
        wake_ns([first, second])


def test_wake_same_phase_twice():
    first = wake_record(200e-9, seed=1)
    second = wake_record(200e-9, seed=2)
    with pytest.raises(measure.MeasureError, match="not 90 deg"):
        wake_ns([first, second])


def test_wake_no_tone():
    records = [(time, en, 0 * output) for time, en, output in wake_pair(200e-9)]
    with pytest.raises(measure.MeasureError, match="no tone"):
        wake_ns(records)


def test_wake_never_settles():
    records = [(time, en, output * np.exp(time / 0.5e-6)) for time, en, output in wake_pair(200e-9)]
    with pytest.raises(measure.MeasureError, match="not within 1.0 dB"):
        wake_ns(records)


def test_wake_record_too_short():
    records = wake_pair(100e-9, edge_s=100e-9, stop_s=0.5e-6)
    with pytest.raises(measure.MeasureError, match="too short"):
        wake_ns(records, final_periods=5)


def test_wake_coarse_steps():
    records = []
    for seed, phase in ((1, 0), (2, 90)):
        time = signals.uneven_grid(2.2e-6, 4e-9, 8e-9, seed)
        en = np.clip((time - 200e-9 + 10e-9) / 20e-9, 0, 1) * 1.2
        records.append((time, en, 3e-6 * np.sin(2 * np.pi * F0 * time + np.radians(phase))))
    with pytest.raises(measure.MeasureError, match="too coarse"):
        wake_ns(records)


@pytest.mark.parametrize("values", [{"low": 120.0, "high": 80.0}, {"low": 80.0, "high": 120.0}])
def test_worst(values):
    assert measure.worst(values)[1] == 120.0
