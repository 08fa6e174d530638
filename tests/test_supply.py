import pytest

from kamberloop import supply


def test_reads_the_modulator_current():
    assert supply.modulator_current("text\nmodulator_current = 5.8e+02\nmore\n") == pytest.approx(580.0)


@pytest.mark.parametrize("log", ["no figure here\n", "modulator_current = 1\nmodulator_current = 2\n", "modulator_current = lots\n"])
def test_missing_or_garbled_current_fails(log):
    with pytest.raises(ValueError):
        supply.modulator_current(log)
