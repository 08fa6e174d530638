import numpy as np
import pytest

from kamberloop import rawfile, recovery

from rawwriter import stream_run, write


def modulate(level, count):
    """Bits of an ideal second-order loop at a DC level of -1 to +1."""
    first = second = 0.0
    bits = []
    for _ in range(count):
        bit = 1 if second >= 0 else 0
        feedback = 2 * bit - 1
        first += 0.5 * (level - feedback)
        second += 0.5 * (first - feedback)
        bits.append(bit)
    return np.array(bits)


def healthy(count):
    return [np.full(count, 4e-6), np.full(count, 3e-6)]


def stuck_then_right(stuck, count, level, value=1):
    return np.concatenate((np.full(stuck, value), modulate(level, count - stuck)))


def test_right_stream_recovers_at_once():
    assert recovery.recovery_clock(modulate(0.5, 160), 0.75, healthy(160)) <= 4


def test_stuck_start_sets_the_figure():
    clock = recovery.recovery_clock(stuck_then_right(50, 160, 0.5), 0.75, healthy(160))
    assert 40 <= clock <= 55


def test_opposite_sign_never_recovers():
    assert recovery.recovery_clock(modulate(-0.5, 160), 0.75, healthy(160)) is None


def test_near_full_scale():
    assert recovery.recovery_clock(modulate(0.95, 160), 0.975, healthy(160)) <= 10
    assert recovery.recovery_clock(np.ones(160, dtype=int), 0.975, healthy(160)) is None
    assert recovery.recovery_clock(modulate(-0.95, 160), 0.025, healthy(160)) <= 10
    assert recovery.recovery_clock(np.zeros(160, dtype=int), 0.025, healthy(160)) is None


def test_stuck_end_fails():
    stream = np.concatenate((modulate(0.95, 70), np.ones(90, dtype=int)))
    assert recovery.recovery_clock(stream, 0.975, healthy(160)) is None


@pytest.mark.parametrize("low", [0, 1])
def test_later_collapse_of_either_integrator_sets_the_figure(low):
    commons = healthy(160)
    commons[low][:30] = 0.2e-6
    commons[1 - low][:20] = 0.2e-6
    clock = recovery.recovery_clock(modulate(0.5, 160), 0.75, commons)
    assert clock == 30


def test_collapse_at_the_end_fails():
    commons = healthy(160)
    commons[1][120:] = 0.1e-6
    assert recovery.recovery_clock(modulate(0.5, 160), 0.75, commons) is None


def test_short_or_garbled_stream_fails():
    with pytest.raises(ValueError):
        recovery.recovery_clock(modulate(0.5, 40), 0.75, healthy(40))
    with pytest.raises(ValueError):
        recovery.recovery_clock(np.full(160, 2), 0.75, healthy(160))
    with pytest.raises(ValueError):
        recovery.recovery_clock(modulate(0.5, 160), 0.75, healthy(100))


def recovery_run(bits, event, target, states=(4e-6, 4e-6, 3e-6, 3e-6)):
    run = stream_run(bits)
    count = len(run["time"])
    run["v(event)"] = np.full(count, event)
    run["v(target)"] = np.full(count, target)
    for name, value in zip(recovery.STATES, states):
        run[f"i(v{name})"] = np.full(count, value)
    return run


def figure(lines, name):
    matches = [line for line in lines if line.startswith(f"{name} =")]
    return float(matches[0].split("=")[1]) if matches else None


@pytest.mark.parametrize("states", [(4e-6, 9e-6, 3e-6, 2e-6), (9e-6, 4e-6, 2e-6, 3e-6)])
def test_raw_file_after_an_event(tmp_path, states):
    bits = np.concatenate((modulate(0.5, 40), np.zeros(20, dtype=int), modulate(0.5, 160)))
    write(tmp_path / "recovery.raw", recovery_run(bits, 40.2e-6, 10e-6, states=states))
    lines = recovery.measure(tmp_path / "recovery.raw", 1.8)
    assert figure(lines, "event_clock") == 40
    assert figure(lines, "density_target") == pytest.approx(0.75)
    assert 12 <= figure(lines, "recovery_clocks") <= 25
    assert figure(lines, "state_max") == pytest.approx(9.0)
    assert figure(lines, "u2_max") == pytest.approx(3.0)


def test_negative_input_sets_a_low_target(tmp_path):
    write(tmp_path / "recovery.raw", recovery_run(modulate(-0.5, 160), 0.0, -10e-6))
    lines = recovery.measure(tmp_path / "recovery.raw", 1.8)
    assert figure(lines, "density_target") == pytest.approx(0.25)
    assert figure(lines, "recovery_clocks") <= 4


def test_raw_file_that_never_recovers(tmp_path):
    write(tmp_path / "recovery.raw", recovery_run(np.zeros(160, dtype=int), 0.0, 10e-6))
    lines = recovery.measure(tmp_path / "recovery.raw", 1.8)
    assert figure(lines, "recovered") == 0
    assert figure(lines, "recovery_clocks") is None


def test_missing_vector_fails(tmp_path):
    run = recovery_run(modulate(0.5, 160), 0.0, 10e-6)
    del run["v(target)"]
    write(tmp_path / "recovery.raw", run)
    with pytest.raises(rawfile.RawFileError):
        recovery.measure(tmp_path / "recovery.raw", 1.8)


def test_garbled_raw_file_fails(tmp_path):
    write(tmp_path / "recovery.raw", recovery_run(modulate(0.5, 160), 0.0, 10e-6))
    data = (tmp_path / "recovery.raw").read_bytes()
    (tmp_path / "recovery.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(rawfile.RawFileError):
        recovery.measure(tmp_path / "recovery.raw", 1.8)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        recovery.measure(tmp_path / "recovery.raw", 1.8)
