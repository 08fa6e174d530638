import numpy as np
import pytest

from kamberloop import swap

from rawwriter import write

VDD = 1.8
PERIOD = 1e-6
RATE = 0.15 / 1.8e-6
COMMON = 4.4e-6

# the chop_swap deck's stimulus: sensor level and dac bit of each clock
BLOCKS = ((0, "1010" + "10100101"), (15, "0" + "1111111111110110"), (-15, "1" + "0001000000001000"),
          (5, "1" + "0101101101101011"), (-5, "0" + "0101001001001010"))
SHORT = ((0, "0011110010010"),)


def stimulus(blocks):
    levels, bits = [], []
    for level, pattern in blocks:
        levels += [level * 1e-6] * len(pattern)
        bits += [int(bit) for bit in pattern]
    return np.array(levels), np.array(bits)


def runs(loss=120e-9, growth=0.7e-9, direction=0.0, sign=0.0, share=0.0, charge=0.0, splitter=0.0,
         leak=0.0, noise=0.0, offset=0.0, phase_gain=0.0, phase_tilt=0.0, curve=0.0, step=5e-9, blocks=BLOCKS):
    """Held and swap runs of an ideal integrator. At each edge the swap run loses
    (loss + growth (|e| - 20 uA) + direction/2 + sign/2) times the previous slope, and gains share * D,
    leak * (D_swap - D_held), charge, splitter times the sensor current's integral over a clock, and a
    seeded error of noise rms. The swap run also keeps a per-phase offset of -offset with the chop low
    and +offset with it high, which the held run's null takes away, and loses the offset's share too.
    With the chop high the swap run integrates phase_gain + phase_tilt * D / 20 uA more than the held
    run, and each swap also
    gains curve * 20 uA * (D / 20 uA)^3."""
    generator = np.random.default_rng(7)
    levels, bits = stimulus(blocks)
    integrand = levels - np.where(bits == 1, 20e-6, -20e-6)
    count = len(levels)
    time = np.arange(0, (count + 1) * PERIOD + step / 2, step)
    clock = np.minimum((time // PERIOD).astype(int), count - 1)
    held_state = np.cumsum(RATE * integrand[clock] * step) - RATE * integrand[clock] * step

    error = np.zeros_like(time)
    total = 0.0
    for edge in range(1, count + 1):
        at = edge * PERIOD
        start = np.searchsorted(time, at)
        state = held_state[start - 1] + total
        size = abs(integrand[edge - 1]) * 1e6
        turn = 1 if edge % 2 else -1
        before = offset * turn
        lost = (loss + growth * (size - 20) + direction * turn / 2
                + sign * np.sign(integrand[edge - 1]) / 2) * RATE * (integrand[edge - 1] - before)
        level = levels[min(edge, count - 1)]
        added = (-lost + share * state + leak * total + charge + splitter * RATE * PERIOD * level
                 + RATE * PERIOD * offset * turn * (edge < count) + noise * generator.standard_normal())
        if edge < count and turn > 0:
            added += (phase_gain + phase_tilt * state / 20e-6) * RATE * PERIOD * integrand[edge]
        added += curve * 20e-6 * (state / 20e-6) ** 3
        total += added
        ramp = np.clip((time - at) / 100e-9, 0, 1)
        error += np.where(time >= at, ramp, 0) * added

    def pair(state):
        root = np.sqrt(COMMON**2 + state**2 / 4)
        return root + state / 2, root - state / 2

    chop_level = np.where(np.minimum((time // PERIOD).astype(int), count) % 2 == 1, VDD, 0.0)
    bit_level = bits[clock] * VDD
    current = levels[clock] + 0.05e-6
    held_plus, held_minus = pair(held_state)
    swap_plus, swap_minus = pair(held_state + error)
    mode = np.full_like(time, VDD if blocks is SHORT else 0.0) / VDD
    common = {"v(v1p)": np.zeros_like(time), "v(v1n)": np.zeros_like(time), "v(bit)": bit_level,
              "i(vsen)": current, "v(short)": mode}
    held = {"time": time, "i(vu1p)": held_plus, "i(vu1n)": held_minus, "v(chop)": np.zeros_like(time), **common}
    swapped = {"time": time, "i(vu1p)": swap_plus, "i(vu1n)": swap_minus, "v(chop)": chop_level, **common}
    return swapped, held


def test_known_loss_and_growth():
    swapped, held = runs(loss=120e-9, growth=0.7e-9)
    values = swap.figures(swap.edges(swapped, held, VDD))
    assert values["swap_loss"] == pytest.approx(120, abs=1)
    assert values["swap_loss_slope"] == pytest.approx(0.7, abs=0.03)
    assert abs(values["swap_loss_direction"]) < 0.3
    assert abs(values["swap_loss_sign"]) < 0.3


def test_gain_reads_negative():
    swapped, held = runs(loss=-60e-9, growth=-0.2e-9)
    values = swap.figures(swap.edges(swapped, held, VDD))
    assert values["swap_loss"] == pytest.approx(-60, abs=1)
    assert values["swap_loss_slope"] == pytest.approx(-0.2, abs=0.03)


@pytest.mark.parametrize("direction, sign", [(4e-9, 0.0), (0.0, 4e-9), (-3e-9, 2e-9), (2e-9, -3e-9)])
def test_direction_and_sign_are_told_apart(direction, sign):
    swapped, held = runs(direction=direction, sign=sign)
    values = swap.figures(swap.edges(swapped, held, VDD))
    assert values["swap_loss_direction"] == pytest.approx(direction * 1e9, abs=0.3)
    assert values["swap_loss_sign"] == pytest.approx(sign * 1e9, abs=0.3)


def test_state_share_and_charge_leave_the_loss_alone():
    swapped, held = runs(loss=130e-9, growth=0.8e-9, share=0.02, charge=2e-9)
    values = swap.figures(swap.edges(swapped, held, VDD))
    assert values["swap_state"] == pytest.approx(2.0, abs=0.1)
    assert values["swap_loss"] == pytest.approx(130, abs=1)
    assert values["swap_loss_slope"] == pytest.approx(0.8, abs=0.03)


def test_splitter_charge_and_leak_are_kept_apart():
    swapped, held = runs(loss=125e-9, growth=1.2e-9, splitter=-0.04, leak=-0.03, share=0.015)
    values = swap.figures(swap.edges(swapped, held, VDD))
    assert values["swap_charge_gain"] == pytest.approx(-4.0, abs=0.1)
    assert values["swap_leak"] == pytest.approx(3.0, abs=0.2)
    assert values["swap_state"] == pytest.approx(1.5, abs=0.1)
    assert values["swap_loss"] == pytest.approx(125, abs=1)
    assert values["swap_loss_slope"] == pytest.approx(1.2, abs=0.03)


def test_resolution_follows_the_scatter():
    quiet = swap.figures(swap.edges(*runs(noise=1e-9), VDD))
    loud = swap.figures(swap.edges(*runs(noise=4e-9), VDD))
    # 1 nA a swap against a 20 uA integrand's 1.67 uA/us is 0.6 ns
    assert quiet["swap_residual"] == pytest.approx(0.6, rel=0.35)
    assert loud["swap_residual"] == pytest.approx(2.4, rel=0.35)
    assert 0 < quiet["swap_resolution"] < loud["swap_resolution"]
    assert loud["swap_resolution"] == pytest.approx(4 * quiet["swap_resolution"], rel=0.05)


@pytest.mark.parametrize("errors, worst", [((1e-9, 0.01e-9, 2e-9, 0.5e-9), 2e-9),
                                           ((2e-9, 0.01e-9, 1e-9, 0.5e-9), 2e-9),
                                           ((0.2e-9, 0.1e-9, 1e-9, 2.5e-9), 3e-9),
                                           ((0.2e-9, 0.1e-9, 2.5e-9, 1e-9), 3e-9)])
def test_resolution_takes_the_worst_error(errors, worst):
    assert swap.resolution(*errors) == pytest.approx(worst)


def test_missing_vector_fails():
    swapped, held = runs()
    del swapped["i(vu1p)"]
    with pytest.raises(swap.SwapError):
        swap.edges(swapped, held, VDD)


def test_toggling_reference_fails():
    swapped, held = runs()
    held["v(chop)"] = swapped["v(chop)"]
    with pytest.raises(swap.SwapError):
        swap.edges(swapped, held, VDD)


def test_one_integrand_size_fails():
    swapped, held = runs()
    records = [record for record in swap.edges(swapped, held, VDD) if abs(abs(record[2]) - 20e-6) < 1e-6]
    with pytest.raises(swap.SwapError):
        swap.figures(records)


def test_reversed_slope_fails():
    swapped, held = runs()
    held["i(vu1p)"], held["i(vu1n)"] = held["i(vu1n)"], held["i(vu1p)"]
    with pytest.raises(swap.SwapError):
        swap.edges(swapped, held, VDD)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    swapped, held = runs(loss=110e-9, noise=1e-9)
    write(tmp_path / "swap.raw", swapped)
    write(tmp_path / "held.raw", held)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    swap.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["swap_loss"]) == pytest.approx(110, abs=3)
    assert 0 < float(printed["swap_resolution"]) < 1
    assert (tmp_path / "swap_edges.csv").exists()


def test_main_without_the_held_run_fails(tmp_path, monkeypatch):
    swapped, _ = runs()
    write(tmp_path / "swap.raw", swapped)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit):
        swap.main()


@pytest.mark.parametrize("direction", [3e-9, -3e-9, 0.0])
def test_short_stimulus_reads_the_direction(direction):
    swapped, held = runs(loss=130e-9, growth=0.0, direction=direction, share=0.02, charge=1e-9, blocks=SHORT)
    assert swap.is_short(swapped, held)
    values = swap.short_figures(swap.edges(swapped, held, VDD, first=0))
    assert values["swap_loss_direction"] == pytest.approx(direction * 1e9, abs=0.2)
    assert values["swap_loss"] == pytest.approx(130, abs=1)
    assert values["swap_state"] == pytest.approx(2.0, abs=0.1)


@pytest.mark.parametrize("offset", [19e-6, -19e-6])
def test_per_phase_offset_does_not_read_as_direction(offset):
    short = swap.short_figures(swap.edges(*runs(growth=0.0, direction=2e-9, share=0.02, offset=offset,
                                                blocks=SHORT), VDD, first=0))
    assert short["swap_loss_direction"] == pytest.approx(2.0, abs=0.2)
    full = swap.figures(swap.edges(*runs(growth=0.0, direction=2e-9, share=0.02, offset=offset), VDD))
    assert full["swap_loss_direction"] == pytest.approx(2.0, abs=0.3)


def test_short_stimulus_in_the_full_fit_fails():
    with pytest.raises(swap.SwapError):
        swap.figures(swap.edges(*runs(blocks=SHORT), VDD))


def test_too_few_short_swaps_fail():
    records = swap.edges(*runs(blocks=SHORT), VDD, first=0)
    with pytest.raises(swap.SwapError):
        swap.short_figures(records[:-1])


def test_runs_of_different_stimuli_fail():
    swapped, held = runs(blocks=SHORT)
    held["v(short)"] = np.zeros_like(held["v(short)"])
    with pytest.raises(swap.SwapError):
        swap.is_short(swapped, held)


def test_missing_mode_fails():
    swapped, held = runs()
    del held["v(short)"]
    with pytest.raises(swap.SwapError):
        swap.is_short(swapped, held)


def test_main_reads_a_short_run(tmp_path, monkeypatch, capsys):
    swapped, held = runs(loss=110e-9, growth=0.0, direction=-2e-9, noise=0.2e-9, blocks=SHORT)
    write(tmp_path / "swap.raw", swapped)
    write(tmp_path / "held.raw", held)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    swap.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["swap_loss_direction"]) == pytest.approx(-2, abs=0.5)
    assert "swap_loss_slope" not in printed
    assert 0 < float(printed["swap_resolution"]) < 1


@pytest.mark.parametrize("phase_gain", [0.015, -0.015])
def test_phase_gain_does_not_read_as_direction(phase_gain):
    values = swap.short_figures(swap.edges(*runs(growth=0.0, direction=1e-9, share=0.02, phase_gain=phase_gain,
                                                 blocks=SHORT), VDD, first=0))
    assert values["swap_loss_direction"] == pytest.approx(1.0, abs=0.2)
    assert values["swap_phase_gain"] == pytest.approx(phase_gain * 100, abs=0.1)


def test_short_stimulus_uses_every_edge():
    records = swap.edges(*runs(blocks=SHORT), VDD, first=0)
    assert len(records) == 12
    assert records[0][0] == pytest.approx(1e-6, abs=5e-9)


def test_short_swaps_missing_a_cell_fail():
    records = swap.edges(*runs(blocks=SHORT), VDD, first=0)
    rising_after_positive = [record for record in records if record[3] > 0 and record[2] > 0]
    kept = [record for record in records if record is not rising_after_positive[0]]
    with pytest.raises(swap.SwapError):
        swap.short_figures(kept + kept[:1])


def test_curved_share_does_not_read_as_direction():
    # 3 nA at D = 3 uA, about what the full stimulus's states show
    values = swap.short_figures(swap.edges(*runs(growth=0.0, direction=-1e-9, share=0.02, curve=0.044,
                                                 blocks=SHORT), VDD, first=0))
    assert values["swap_loss_direction"] == pytest.approx(-1.0, abs=0.2)


@pytest.mark.parametrize("phase_tilt", [0.05, -0.05])
def test_phase_tilt_does_not_read_as_direction(phase_tilt):
    # 5 % across 20 uA of D, as much as a 3 sigma sample's phase gives across the -6 dBFS span
    values = swap.short_figures(swap.edges(*runs(growth=0.0, direction=0.5e-9, share=0.02, phase_gain=0.01,
                                                 phase_tilt=phase_tilt, blocks=SHORT), VDD, first=0))
    assert values["swap_loss_direction"] == pytest.approx(0.5, abs=0.2)
    assert values["swap_residual"] < 0.05
