import numpy as np
import pytest

from kamberloop import loopoffset, sinefit


def test_offset_from_a_stream_of_known_density():
    # 0.505 of ones reads +200 nA on a 20 uA full scale
    bits = np.zeros(2020, dtype=int)
    bits[20:] = (np.arange(2000) % 200) < 101
    assert loopoffset.loop_offset(bits) == pytest.approx(200e-9, rel=1e-6)
    assert loopoffset.loop_offset(1 - bits) == pytest.approx(-200e-9, rel=1e-6)


def test_short_stream_fails():
    with pytest.raises(loopoffset.LoopOffsetError):
        loopoffset.loop_offset(np.ones(50, dtype=int))


def test_reads_the_null_run():
    log = "balance1 = 7.2e-01\nbalance2 = 6.9e-01\nd1_null_mv = 2.0e+00\noffset = -5.5e+01\noffset = -4.0e+01\n"
    null = loopoffset.printed(log, ("balance1", "balance2", "d1_null_mv", "offset"))
    assert null["offset"] == pytest.approx(-40.0)
    line = loopoffset.initial_states(null)
    assert "v(xmod.v1p)=0.721000" in line and "v(xmod.v1n)=0.719000" in line
    assert "v(xmod.v2p)=0.690000" in line


@pytest.mark.parametrize("log", ["balance1 = 0.7\n", "balance1 = 0.7\nbalance2 = lots\n"])
def test_missing_or_garbled_null_fails(log):
    with pytest.raises(loopoffset.LoopOffsetError):
        loopoffset.printed(log, ("balance1", "balance2"))


@pytest.mark.parametrize("change", [1e-6, -2e-6])
def test_correction_follows_the_first_state_change(change):
    state = np.zeros(1020)
    state[-1] = change
    # 12 uA of error a uA of first state, spread over the 1,000 counted clocks
    assert loopoffset.state_correction(state) == pytest.approx(12e-3 * change)


def test_correction_needs_clocks():
    with pytest.raises(loopoffset.LoopOffsetError):
        loopoffset.state_correction(np.zeros(21))


def sine_stream(constant, amplitude, clocks=410, seed=5):
    """A first-order modulator's bits for a sine plus a constant, as fractions of 20 uA."""
    phase = 2 * np.pi * 5e3 * np.arange(clocks) / 1e6
    signal = (constant + amplitude * np.sin(phase + 0.3)) / 20e-6
    state, bits = np.random.default_rng(seed).uniform(-1, 1), []
    for value in signal:
        bit = int(state >= 0)
        state += value - (2 * bit - 1)
        bits.append(bit)
    return np.array(bits)


@pytest.mark.parametrize("constant", [300e-9, -900e-9])
def test_fit_reads_constant_and_amplitude(constant):
    found, amplitude = sinefit.fit(sine_stream(constant, 10e-6), sinefit.WARMUP)
    assert found == pytest.approx(constant, abs=120e-9)
    assert amplitude == pytest.approx(10e-6, rel=0.02)


def test_fit_needs_two_periods():
    with pytest.raises(ValueError):
        sinefit.fit(np.ones(300, dtype=int), sinefit.WARMUP)


def clamp_run(limit, chop_first=True, clocks=40):
    """A run whose + state ramps from 4 to 16 uA while the - state ramps from 2 to 6 uA, copied through
    a clamp at limit by both sets, which trade states with the chop at every clock."""
    time = np.arange(0, clocks * 1e-6, 10e-9)
    clock = np.where((time % 1e-6) < 0.5e-6, 1.8, 0.0)
    chop = np.where(((time // 1e-6) % 2 == 0) == chop_first, 1.8, 0.0)
    plus = 4e-6 + 12e-6 * time / time[-1]
    minus = 2e-6 + 4e-6 * time / time[-1]
    high = chop > 0.9
    copy_a = -np.minimum(np.where(high, minus, plus), limit)
    copy_b = -np.minimum(np.where(high, plus, minus), limit)
    run = {"time": time, "v(clk)": clock, "v(xmod.chop)": chop, "i(vu1p)": plus, "i(vu1n)": minus}
    run[sinefit.COPY.format(number=1, cell_set="a")] = copy_a
    run[sinefit.COPY.format(number=1, cell_set="b")] = copy_b
    return run


@pytest.mark.parametrize("chop_first", [True, False])
def test_clamp_bend_seen_only_past_the_limit(chop_first):
    free = sinefit.clamp_bend(sinefit.copies(clamp_run(20e-6, chop_first), 1.8, 1))
    clamped = sinefit.clamp_bend(sinefit.copies(clamp_run(10e-6, chop_first), 1.8, 1))
    assert free == pytest.approx(0, abs=1e-6)
    assert clamped > sinefit.CLAMP_BEND


def test_gentle_bends_are_not_a_clamp():
    # a copy off by its mismatch, or curving gently, does not read as a clamp, in either order
    states = np.linspace(2e-6, 8e-6, 100)
    level = (states, 0.93 * states)
    curved = (states, states * (0.97 - 0.02 * (8e-6 - states) / 6e-6))
    assert sinefit.clamp_bend([level, curved]) < sinefit.CLAMP_BEND
    assert sinefit.clamp_bend([curved, level]) < sinefit.CLAMP_BEND
    clamped = (states, np.minimum(states, 7e-6))
    assert sinefit.clamp_bend([level, clamped]) > sinefit.CLAMP_BEND
    assert sinefit.clamp_bend([clamped, level]) > sinefit.CLAMP_BEND


def test_missing_copy_fails():
    run = clamp_run(20e-6)
    del run[sinefit.COPY.format(number=1, cell_set="b")]
    with pytest.raises(ValueError):
        sinefit.copies(run, 1.8, 1)
