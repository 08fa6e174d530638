import pytest

from kamberloop import supply


def test_reads_the_modulator_current():
    assert supply.modulator_current("text\nmodulator_current = 5.8e+02\nmore\n") == pytest.approx(580.0)


@pytest.mark.parametrize("log", ["no figure here\n", "modulator_current = 1\nmodulator_current = 2\n", "modulator_current = lots\n"])
def test_missing_or_garbled_current_fails(log):
    with pytest.raises(ValueError):
        supply.modulator_current(log)


BLOCK_LOG = "".join(f"current_{block} = {10 * (index + 1)}\n" for index, block in enumerate(supply.BLOCKS))


def test_reads_each_block_current():
    currents = supply.block_currents("modulator_current = 360\n" + BLOCK_LOG)
    assert list(currents) == list(supply.BLOCKS)
    assert currents["bias"] == pytest.approx(10.0)
    assert currents["kit_cells"] == pytest.approx(80.0)


@pytest.mark.parametrize("block", ["integrator1", "kit_cells"])
def test_missing_block_current_fails(block):
    log = "".join(line + "\n" for line in BLOCK_LOG.splitlines() if not line.startswith(f"current_{block} "))
    with pytest.raises(ValueError):
        supply.block_currents(log)
