import numpy as np
import pytest

from kamberloop import convergence, rawfile

from rawwriter import stream_run, write


def run_with_state(bits, offset_mv=0.0):
    run = stream_run(bits)
    ramp = 0.73 + 0.01 * np.sin(run["time"] * 2e5)
    run["v(xmod.v1p)"] = ramp + offset_mv * 1e-3
    run["v(xmod.v1n)"] = np.full_like(ramp, 0.73)
    return run


def test_identical_runs_agree_on_every_clock():
    bits = [0, 1, 1, 0, 1] * 20
    result = convergence.compare(run_with_state(bits), run_with_state(bits), 1.8)
    assert result["agreeing_clocks"] == result["clocks"] >= 100
    assert result["state_error_max_mv"] == pytest.approx(0.0, abs=1e-9)


def test_first_differing_bit_and_state_error():
    bits = [0, 1, 1, 0, 1] * 20
    other = list(bits)
    other[37] = 1 - other[37]
    result = convergence.compare(run_with_state(bits), run_with_state(other, offset_mv=0.25), 1.8)
    assert result["agreeing_clocks"] == 37
    assert result["state_error_max_mv"] == pytest.approx(0.25, rel=1e-6)
    assert convergence.compare(run_with_state(other, 0.25), run_with_state(bits), 1.8)["agreeing_clocks"] == 37


def test_run_without_states_fails():
    bits = [0, 1] * 50
    with pytest.raises(rawfile.RawFileError):
        convergence.compare(stream_run(bits), run_with_state(bits), 1.8)


def test_missing_raw_file_fails(tmp_path):
    write(tmp_path / "a.raw", run_with_state([0, 1] * 50))
    with pytest.raises(SystemExit) as stop:
        convergence.main([str(tmp_path / "a.raw"), str(tmp_path / "b.raw")])
    assert stop.value.code != 0
