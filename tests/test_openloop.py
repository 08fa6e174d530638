import pytest

from kamberloop import openloop

CELL = """* geometric-mean cell
.subckt geometric_mean vdd vss i1 i2 out nb nc pb pc
XM1a i1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XM1b i1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF1 vdd i1 g1 vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 $ native follower
XK3a na i1 n3a vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2a i2 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF2 vdd i2 g2 vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XB1 mid g1 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
Cw_g1 g1 vss 65f
.ends geometric_mean
"""

SAMPLE_OUTPUT = """Circuit: buffered_diode_loop
copy_error_pct = 2.578000e-10
No. of Data Rows : 281
phase_margin_4u = 6.465000e+01
phase_margin_16u = 6.734000e+01
phase_margin = 6.465000e+01
ugf_4u = 1.902000e+01
"""


def test_opening_finds_one_follower_and_renames_the_cell():
    opened = openloop.open_cell(CELL)
    lines = opened.splitlines()
    assert lines[0] == ".subckt geometric_mean_open vdd vss i1 i2 out nb nc pb pc fg1"
    assert lines[-1] == ".ends geometric_mean_open"
    gated = [line for line in lines if " fg1 " in line + " " and not line.startswith(".")]
    assert len(gated) == 1
    assert gated[0].startswith("XF1 vdd fg1 g1 vss sky130_fd_pr__nfet_03v3_nvt")
    assert "ad=5.8" in gated[0]
    assert any(line.startswith("XF2 vdd i2 g2 vss") for line in lines)
    assert any(line.startswith("XK3a na i1 n3a") for line in lines)


def test_cell_without_follower_fails():
    text = "\n".join(line for line in CELL.splitlines() if not line.startswith(("XF1", "+")))
    with pytest.raises(openloop.OpenLoopError):
        openloop.open_cell(text)


def test_netlist_without_the_cell_fails():
    with pytest.raises(openloop.OpenLoopError):
        openloop.open_cell(CELL.replace("geometric_mean", "other_cell"))


def test_phase_margin_is_read():
    figures = openloop.read_figures(SAMPLE_OUTPUT)
    assert figures["phase_margin"] == pytest.approx(64.65)
    assert figures["phase_margin_16u"] == pytest.approx(67.34)
    assert figures["ugf_4u"] == pytest.approx(19.02)


@pytest.mark.parametrize("output", [
    "",
    SAMPLE_OUTPUT.replace("phase_margin = 6.465000e+01", "phase_margin = 6.4#5e+01"),
    SAMPLE_OUTPUT.replace("phase_margin = 6.465000e+01", "phase_margin = nan"),
    SAMPLE_OUTPUT.replace("phase_margin = 6.465000e+01", "phase_margin ="),
])
def test_garbled_output_fails(output):
    with pytest.raises(openloop.OpenLoopError):
        openloop.read_figures(output)
