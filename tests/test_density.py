import numpy as np
import pytest

from kamberloop import density, measure, rawfile

from rawwriter import stream_run, write


def pattern(ones, length, total):
    """A repeating stream with the given number of ones in each group of length bits."""
    group = [1] * ones + [0] * (length - ones)
    return (group * (total // length + 1))[:total]


@pytest.mark.parametrize("binary", [True, False])
def test_known_density(tmp_path, binary):
    bits = pattern(3, 4, 240)
    write(tmp_path / "run.raw", stream_run(bits), binary)
    read = density.bits(rawfile.read(tmp_path / "run.raw"), 1.8)
    assert list(read[:240]) == bits
    assert density.density(read) == pytest.approx(0.75)


def test_sign_flipped_stream(tmp_path):
    bits = pattern(3, 4, 240)
    flipped = [1 - bit for bit in bits]
    write(tmp_path / "run.raw", stream_run(flipped))
    assert density.density(density.bits(rawfile.read(tmp_path / "run.raw"), 1.8)) == pytest.approx(0.25)


def test_bits_are_read_in_their_own_clock():
    bits = [0, 1, 1, 0, 1, 0, 0, 0] * 30
    assert list(density.bits(stream_run(bits), 1.8)[:240]) == bits


def test_settling_bits_are_skipped():
    stream = [1] * 20 + pattern(1, 4, 200)
    assert density.density(stream) == pytest.approx(0.25)


def test_short_stream_fails():
    with pytest.raises(ValueError):
        density.density([1] * 219)


def test_ideal_density():
    assert density.ideal_density(10e-6) == pytest.approx(0.75)
    assert density.ideal_density(-15e-6) == pytest.approx(0.125)
    assert density.ideal_density(0.0) == pytest.approx(0.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_error_picks_largest_magnitude(order):
    values = [(0.13, -15e-6), (0.47, 0.0)]
    values = [values[index] for index in order]
    measured = [value for value, _ in values]
    inputs = [current for _, current in values]
    assert density.worst_error(measured, inputs) == pytest.approx(-0.03)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_error_keeps_sign(order):
    values = [(0.77, 10e-6), (0.49, 0.0)]
    values = [values[index] for index in order]
    assert density.worst_error([v for v, _ in values], [c for _, c in values]) == pytest.approx(0.02)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        rawfile.read(tmp_path / "absent.raw")


def test_garbled_raw_file_fails(tmp_path):
    write(tmp_path / "run.raw", stream_run(pattern(1, 2, 240)))
    data = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "cut.raw")
    (tmp_path / "noise.raw").write_bytes(b"\x00garbage\nmore garbage\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "noise.raw")


def test_missing_vector_fails(tmp_path):
    run = stream_run(pattern(1, 2, 240))
    del run["v(bs)"]
    write(tmp_path / "run.raw", run)
    with pytest.raises(rawfile.RawFileError):
        density.bits(rawfile.read(tmp_path / "run.raw"), 1.8)


def test_conversion_figures(tmp_path):
    write(tmp_path / "dc_m15.raw", stream_run(pattern(1, 8, 240)))
    write(tmp_path / "dc_0.raw", stream_run(pattern(1, 2, 240)))
    write(tmp_path / "dc_p10.raw", stream_run(pattern(3, 4, 240)))
    lines = measure.conversion(tmp_path, 1.8)
    assert "density_m15 = 0.1250" in lines
    assert lines[-1] == "worst_error = 0.0000"


def test_conversion_fails_without_a_run(tmp_path, monkeypatch, capsys):
    write(tmp_path / "dc_m15.raw", stream_run(pattern(1, 8, 240)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit) as stop:
        measure.main(["conversion"])
    assert stop.value.code not in (0, None)
    assert "worst_error" not in capsys.readouterr().out


def test_state_range(tmp_path):
    run = stream_run(pattern(3, 4, 240))
    time = run["time"]
    for index, name in enumerate(("u1p", "u1n", "u2p", "u2n")):
        run[f"i(v{name})"] = (4 + index + np.sin(time * 1e6)) * 1e-6
    write(tmp_path / "dc_density.raw", run)
    lines = measure.state_range(tmp_path, 1.8)
    assert lines[0] == "density = 0.7500"
    low = float(lines[-2].split("=")[1])
    high = float(lines[-1].split("=")[1])
    assert low == pytest.approx(3.0, abs=0.01)
    assert high == pytest.approx(8.0, abs=0.01)
