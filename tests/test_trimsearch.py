# ------------------------------------------------------------------------------
# test_trimsearch.py
# Trim search on known steps, and bad sweeps
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import signals
from duilex import DuilexError, modelbench, trimsearch

NOMINAL = -10.35
CODES = np.arange(16)


def code_file(path, level_db, binary=True):
    gain = 10 ** (np.asarray(level_db) / 20)
    plots = []
    for step in (1e-6, -1e-6):
        source = 2 * step * np.ones(CODES.size)
        vectors = {"control": CODES.astype(float), **signals.antiphase(source, gain * source)}
        plots.append(("DC transfer characteristic", vectors))
    return signals.write_raw(path, plots, binary)


def test_equal_steps_pick_the_nominal_code():
    level = NOMINAL + 0.5 * (CODES - 8)
    figures = trimsearch.search(level + 0.9, level + 0.9, NOMINAL)
    assert figures["code_27c"] == 6
    assert figures["err_27c_db"] == pytest.approx(-0.1)
    assert figures["err_db"] == pytest.approx(0.1)
    assert figures["monotonic"] == 1
    assert figures["step_min_db"] == pytest.approx(0.5)
    assert figures["step_max_db"] == pytest.approx(0.5)
    assert [figures[f"step_{index:02d}_db"] for index in range(1, 16)] == pytest.approx([0.5] * 15)


def test_temperature_drift_stays_in_the_error():
    level = NOMINAL + 0.5 * (CODES - 8)
    figures = trimsearch.search(level, level - 0.7, NOMINAL)
    assert figures["code_27c"] == 8
    assert figures["err_27c_db"] == pytest.approx(0)
    assert figures["err_signed_db"] == pytest.approx(-0.7)
    assert figures["err_db"] == pytest.approx(0.7)


def test_a_step_down_is_not_monotonic():
    level = NOMINAL + 0.5 * (CODES - 8)
    level[12] = level[11] - 0.1
    figures = trimsearch.search(level, level, NOMINAL)
    assert figures["monotonic"] == 0
    assert figures["step_min_db"] == pytest.approx(-0.1)
    assert figures["step_max_db"] == pytest.approx(1.1)


@pytest.mark.parametrize("bad", [np.zeros(15), np.full(16, np.nan)])
def test_bad_levels_fail(bad):
    with pytest.raises(modelbench.BenchError):
        trimsearch.search(bad, np.zeros(16), NOMINAL)


@pytest.mark.parametrize("binary", [True, False])
def test_code_sweep_reads_both_formats(tmp_path, binary):
    level = NOMINAL + 0.5 * (CODES - 8)
    path = code_file(tmp_path / "trim.raw", level, binary)
    found = trimsearch.code_sweep(modelbench.plots(path, 2, "real"), "trim.raw")
    assert found == pytest.approx(level, abs=1e-6)


def test_garbled_code_sweep_fails(tmp_path):
    path = code_file(tmp_path / "trim.raw", np.zeros(16), binary=False)
    path.write_bytes(path.read_bytes().replace(b"1.000000000000000e+00", b"garbled", 1))
    with pytest.raises(DuilexError):
        trimsearch.code_sweep(modelbench.plots(path, 2, "real"), "trim.raw")


def test_code_sweep_with_missing_codes_fails(tmp_path):
    gain = np.ones(8)
    plots = []
    for step in (1e-6, -1e-6):
        source = 2 * step * np.ones(8)
        plots.append(("DC transfer characteristic",
                      {"control": np.arange(8.0), **signals.antiphase(source, gain * source)}))
    path = signals.write_raw(tmp_path / "trim.raw", plots)
    with pytest.raises(modelbench.BenchError, match="not 0 to 15"):
        trimsearch.code_sweep(modelbench.plots(path, 2, "real"), "trim.raw")
