import numpy as np
import pytest

from kamberloop import spectrum

from rawwriter import stream_run, write


def tones(record, *pairs):
    """Sum of sines, each given as (cycles in the record, amplitude)."""
    index = np.arange(record)
    return sum(amplitude * np.sin(2 * np.pi * cycles * index / record + 0.3) for cycles, amplitude in pairs)


def second_order_stream(record, amplitude=0.5, cycles=5, warmup=54):
    """Bits of an ideal second-order loop (two delay-free integrators, one-bit feedback)."""
    first = second = 0.0
    bits = []
    for index in range(record + warmup):
        value = amplitude * np.sin(2 * np.pi * cycles * (index - warmup) / record)
        bit = 1 if second >= 0 else 0
        feedback = 2 * bit - 1
        first += value - feedback
        second += first - feedback
        bits.append(bit)
    return np.array(bits)


@pytest.mark.parametrize("ratio_db", [20.0, 40.0, 60.0])
def test_known_sndr_of_two_tones(ratio_db):
    samples = tones(4096, (5, 1.0), (17, 10 ** (-ratio_db / 20)))
    assert spectrum.sndr(samples, 5, 32) == pytest.approx(ratio_db, abs=0.05)


def test_tone_outside_the_band_is_not_counted():
    samples = tones(4096, (5, 1.0), (23, 0.01), (200, 0.5))
    assert spectrum.sndr(samples, 5, 32) == pytest.approx(40.0, abs=0.05)


def test_dc_is_not_counted():
    samples = tones(4096, (5, 1.0), (23, 0.01)) + 0.3
    assert spectrum.sndr(samples, 5, 32) == pytest.approx(40.0, abs=0.05)


def test_tone_outside_the_band_fails():
    with pytest.raises(ValueError):
        spectrum.sndr(tones(4096, (40, 1.0)), 40, 32)


def test_ideal_loop_is_far_above_a_flat_floor():
    bits = second_order_stream(4096)
    value = spectrum.stream_sndr(bits)
    assert 60 < value < 90
    floored = bits.copy()
    rng = np.random.default_rng(20261223)
    flips = rng.choice(len(bits), size=40, replace=False)
    floored[flips] = 1 - floored[flips]
    assert spectrum.stream_sndr(floored) < value - 10


def test_sign_flipped_stream_gives_the_same_sndr():
    bits = second_order_stream(4096)
    assert spectrum.stream_sndr(1 - bits) == pytest.approx(spectrum.stream_sndr(bits), abs=1e-9)


def test_only_the_last_record_counts():
    bits = second_order_stream(4096)
    spoiled = np.concatenate([np.ones(300, dtype=int), bits])
    assert spectrum.stream_sndr(spoiled) == pytest.approx(spectrum.stream_sndr(bits), abs=1e-9)


@pytest.mark.parametrize("bits", [np.zeros(100, dtype=int), np.full(4096, 2)])
def test_short_or_garbled_stream_fails(bits):
    with pytest.raises(ValueError):
        spectrum.stream_sndr(bits)


def test_sndr_from_a_raw_file(tmp_path, monkeypatch, capsys):
    bits = second_order_stream(2048, cycles=4)
    write(tmp_path / "spectrum.raw", stream_run(list(bits)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_RECORD", "2048.0")
    monkeypatch.setenv("SIGNOFF_CYCLES", "4.0")
    spectrum.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = spectrum.stream_sndr(bits, record=2048, tone_cycles=4)
    assert float(printed["sndr"]) == pytest.approx(expected, abs=0.01)


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        spectrum.main([])
    assert stop.value.code != 0


def test_garbled_raw_file_fails(tmp_path, monkeypatch):
    bits = second_order_stream(2048, cycles=4)
    write(tmp_path / "spectrum.raw", stream_run(list(bits)))
    data = (tmp_path / "spectrum.raw").read_bytes()
    (tmp_path / "spectrum.raw").write_bytes(data[:len(data) // 2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        spectrum.main([])
    assert stop.value.code != 0
