import math

import numpy as np
import pytest

from kamberloop import splitter

from rawwriter import write

VDD = 1.8
GAIN = 0.15
TAU = 40e-9
RISE = 3e-9


def run(current, t0=20e-9, t1=-0.4e-9 / 1e-6, charge=0.0, rising=0.0, offset=0.0, tau=TAU, sign=1,
        late=0.0, step=1e-9, edges=7, end=9.5e-6):
    """x+ - x- of a splitter swapped at 0.5 us + k us, seven times, which after each swap comes back to
    its settled current with a time constant tau (and a rise of 3 ns) and so loses
    (t0 + t1 i) i + charge referred to the input, and rising more at a rising chop. offset is a
    per-phase offset of x+ - x- that changes sign with the chop. late is a share of each swap's charge
    that comes back slowly (300 ns), which a clock-end reference would miss."""
    time = np.arange(0, end + step / 2, step)
    swaps = 0.5e-6 + 1e-6 * np.arange(edges)
    phase = np.searchsorted(swaps, time, side="right") % 2
    chop = np.where(phase == 1, VDD, 0.0)
    settled = GAIN * current + np.where(phase == 1, offset, -offset)
    difference = settled.copy()
    for count, edge in enumerate(swaps):
        lost = GAIN * ((t0 + t1 * current) * current + charge + (rising if count % 2 == 0 else 0.0))
        after = time >= edge
        since = time[after] - edge
        difference[after] -= lost / (tau - RISE) * (np.exp(-since / tau) - np.exp(-since / RISE))
        slow = late * GAIN * current * 1e-9
        difference[after] += slow / (300e-9 - tau) * (np.exp(-since / 300e-9) - np.exp(-since / tau))
        difference[after] -= slow / tau * np.exp(-since / tau)
    difference *= sign
    return {"time": time, "v(chop)": chop, "i(vxn)": difference / 2, "i(vxp)": -difference / 2}


def clocks(**settings):
    return {current: splitter.clocks(run(current, **settings), VDD) for current in splitter.INPUTS}


def test_known_loss_and_growth():
    values = splitter.figures(clocks())
    assert values["splitter_swap_t0"] == pytest.approx(20, abs=0.1)
    assert values["splitter_swap_t1"] == pytest.approx(-0.4, abs=0.005)
    assert values["splitter_swap_loss_m15"] == pytest.approx(26, abs=0.1)
    assert values["splitter_swap_loss_p15"] == pytest.approx(14, abs=0.1)
    # 0.4 ns/uA at 10 uA over 2 us is 2e-3
    assert values["splitter_swap_hd2"] == pytest.approx(20 * math.log10(2e-3), abs=0.05)
    assert abs(values["splitter_swap_offset"]) < 1
    assert abs(values["splitter_swap_direction"]) < 0.05


def test_growing_loss_keeps_its_sign():
    values = splitter.figures(clocks(t0=10e-9, t1=0.05e-9 / 1e-6))
    assert values["splitter_swap_t0"] == pytest.approx(10, abs=0.1)
    assert values["splitter_swap_t1"] == pytest.approx(0.05, abs=0.005)
    assert values["splitter_swap_hd2"] == pytest.approx(20 * math.log10(0.25e-3), abs=0.2)


def test_fixed_charge_is_an_offset_not_a_loss():
    # 20 fC lost at every swap, referred to the input, is -20 nA at a 1 us clock
    values = splitter.figures(clocks(charge=20e-15))
    assert values["splitter_swap_offset"] == pytest.approx(-20, abs=0.5)
    assert values["splitter_swap_t0"] == pytest.approx(20, abs=0.1)
    assert values["splitter_swap_t1"] == pytest.approx(-0.4, abs=0.005)


def test_per_phase_offset_cancels_over_both_directions():
    values = splitter.figures(clocks(offset=0.1e-6))
    assert values["splitter_swap_t0"] == pytest.approx(20, abs=0.1)
    assert values["splitter_swap_t1"] == pytest.approx(-0.4, abs=0.005)


@pytest.mark.parametrize("worst", [-15e-6, 15e-6])
def test_direction_picks_the_largest(worst):
    runs = clocks()
    runs[worst] = splitter.clocks(run(worst, rising=30e-15), VDD)
    runs[-worst] = splitter.clocks(run(-worst, rising=10e-15), VDD)
    values = splitter.figures(runs)
    # 30 fC more at every rising swap against 15 uA of input is 2 ns
    assert values["splitter_swap_direction"] == pytest.approx(2.0 * np.sign(worst), abs=0.02)


@pytest.mark.parametrize("worst", [-10e-6, 5e-6])
def test_resolution_picks_the_largest(worst):
    tight = splitter.figures(clocks())
    loose_runs = clocks()
    loose_runs[worst] = splitter.clocks(run(worst, t0=21e-9), VDD)
    loose_runs[-worst] = splitter.clocks(run(-worst, t0=20.3e-9), VDD)
    changes = splitter.resolution(tight, splitter.figures(loose_runs))
    assert changes["splitter_swap_resolution"] == pytest.approx(1.0, abs=0.02)
    assert changes[f"splitter_swap_loss_{splitter.name(worst)}_resolution"] == pytest.approx(1.0, abs=0.02)


def test_swapped_sign_fails():
    runs = clocks()
    runs[5e-6] = splitter.clocks(run(5e-6, sign=-1), VDD)
    with pytest.raises(splitter.SplitterError):
        splitter.figures(runs)


def test_unsettled_run_fails():
    with pytest.raises(splitter.SplitterError, match="still moving"):
        splitter.clocks(run(10e-6, tau=250e-9, edges=8, end=9.2e-6), VDD)


def test_short_run_fails():
    with pytest.raises(splitter.SplitterError, match="too soon"):
        splitter.clocks(run(10e-6, end=7e-6), VDD)


def test_late_charge_is_not_lost():
    # 5 ns of input first taken and then returned over 300 ns leaves the loss where it was
    values = splitter.figures(clocks(late=5.0))
    assert values["splitter_swap_t0"] == pytest.approx(20, abs=0.1)
    assert values["splitter_swap_t1"] == pytest.approx(-0.4, abs=0.005)


def test_held_chop_fails():
    held = run(10e-6)
    held["v(chop)"] = np.zeros_like(held["time"])
    with pytest.raises(splitter.SplitterError, match="toggled 0 times"):
        splitter.clocks(held, VDD)


def write_runs(folder, skip=None):
    for tolerance in (splitter.TIGHT, splitter.LOOSE):
        for current in splitter.INPUTS:
            if (current, tolerance) != skip:
                write(folder / f"splitter_{splitter.label(current)}_{tolerance}.raw", run(current, step=2e-9))


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    splitter.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["splitter_swap_t0"]) == pytest.approx(20, abs=0.2)
    assert float(printed["splitter_swap_hd2_resolution"]) < 0.01
    assert (tmp_path / "splitter_swap_clocks.csv").exists()


def test_missing_run_fails(tmp_path, monkeypatch):
    write_runs(tmp_path, skip=(-5e-6, splitter.LOOSE))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit, match="splitter_swap"):
        splitter.main()


def test_garbled_run_fails(tmp_path, monkeypatch):
    write_runs(tmp_path)
    path = tmp_path / f"splitter_10u_{splitter.TIGHT}.raw"
    path.write_bytes(path.read_bytes()[:-4000])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit, match="splitter_swap"):
        splitter.main()


def test_supply_must_be_set(tmp_path, monkeypatch):
    write_runs(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit):
        splitter.main()
