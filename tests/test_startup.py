import numpy as np
import pytest

from kamberloop import measure, rawfile

from rawwriter import write


def startup_run(first_settles, second_settles, end=100e-6, step=0.1e-6):
    """State currents whose common modes step from 1 uA to 4 uA and 3 uA at the given times."""
    time = np.arange(0, end, step)
    run = {"time": time}
    for (plus, minus), settles, final in ((("u1p", "u1n"), first_settles, 4e-6), (("u2p", "u2n"), second_settles, 3e-6)):
        common = np.where(time < settles, 1e-6, final)
        run[f"i(v{plus})"] = common * 1.2
        run[f"i(v{minus})"] = common / 1.2
    return run


def settle(lines):
    return float([line for line in lines if line.startswith("settle_time")][0].split("=")[1])


def test_known_settle_time(tmp_path):
    write(tmp_path / "startup.raw", startup_run(30e-6, 10e-6))
    lines = measure.settle_time(tmp_path, 1.8)
    assert settle(lines) == pytest.approx(30.0, abs=1.0)
    assert "u1_common_mode = 4.000" in lines
    assert "u2_common_mode = 3.000" in lines


@pytest.mark.parametrize("times", [(30e-6, 50e-6), (50e-6, 30e-6)])
def test_slower_integrator_sets_the_figure(tmp_path, times):
    write(tmp_path / "startup.raw", startup_run(*times))
    assert settle(measure.settle_time(tmp_path, 1.8)) == pytest.approx(50.0, abs=1.0)


def test_unsettled_run_fails(tmp_path):
    write(tmp_path / "startup.raw", startup_run(30e-6, 95e-6))
    with pytest.raises(ValueError):
        measure.settle_time(tmp_path, 1.8)


def test_missing_state_fails(tmp_path):
    run = startup_run(30e-6, 10e-6)
    del run["i(vu2n)"]
    write(tmp_path / "startup.raw", run)
    with pytest.raises(rawfile.RawFileError):
        measure.settle_time(tmp_path, 1.8)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure.settle_time(tmp_path, 1.8)
