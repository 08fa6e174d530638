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


COMPARATOR = """* comparator
.subckt comparator vdd vss inp inn out nb nc pb pc
XMB1 sense gate inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 sense mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA1 fb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 fb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1 vdd fb sense sense sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower
XMF2 vss fb sense vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2 outb fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO4 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCf fb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Cw_fb fb vss 2f
.ends comparator
"""

COMPARATOR_OUTPUT = """Circuit: comparator_loop
sense_pos = 8.4e-01
phase_margin_pos = 6.408000e+01
phase_margin_neg = 7.431000e+01
ugf_pos = 5.304000e+01
"""


def test_comparator_opening_moves_both_follower_gates_and_nothing_else():
    lines = openloop.open_comparator(COMPARATOR).splitlines()
    assert lines[0] == ".subckt comparator_open vdd vss inp inn out nb nc pb pc fb fg"
    assert lines[-1] == ".ends comparator_open"
    gated = [line.split()[0] for line in lines if " fg " in line + " " and not line.startswith(".")]
    assert gated == ["XMF1", "XMF2"]
    assert any(line.startswith("XMF1 vdd fg sense sense sky130_fd_pr__nfet_01v8_lvt") and "ad=0.29" in line for line in lines)
    assert any(line.startswith("XMO2 outb fb vss vss") for line in lines)
    assert any(line.startswith("XMA2 fb sense vss vss") for line in lines)


@pytest.mark.parametrize("dropped", ["XMF2", "XMA2"])
def test_comparator_without_a_follower_or_the_amplifier_fails(dropped):
    text = "\n".join(line for line in COMPARATOR.splitlines() if not line.startswith(dropped))
    with pytest.raises(openloop.OpenLoopError):
        openloop.open_comparator(text)


def test_comparator_missing_from_the_netlist_fails():
    with pytest.raises(openloop.OpenLoopError):
        openloop.open_comparator(COMPARATOR.replace("comparator", "other_cell"))


@pytest.mark.parametrize("pos, neg", [(64.08, 74.31), (74.31, 64.08)])
def test_comparator_margin_is_the_worse_follower(pos, neg):
    output = COMPARATOR_OUTPUT.replace("6.408000e+01", f"{pos}").replace("7.431000e+01", f"{neg}")
    figures = openloop.read_figures(output, openloop.COMPARATOR_FIGURES, openloop.COMPARATOR_CASES)
    assert openloop.comparator_margin(figures) == pytest.approx(64.08)
    assert figures["ugf_pos"] == pytest.approx(53.04)


GARBLED = [
    ("", openloop.FIGURES, ("phase_margin",)),
    (SAMPLE_OUTPUT.replace("phase_margin = 6.465000e+01", "phase_margin = 6.4#5e+01"), openloop.FIGURES, ("phase_margin",)),
    (SAMPLE_OUTPUT.replace("phase_margin = 6.465000e+01", "phase_margin = nan"), openloop.FIGURES, ("phase_margin",)),
    (SAMPLE_OUTPUT.replace("phase_margin = 6.465000e+01", "phase_margin ="), openloop.FIGURES, ("phase_margin",)),
    ("", openloop.COMPARATOR_FIGURES, openloop.COMPARATOR_CASES),
    (COMPARATOR_OUTPUT.replace("phase_margin_neg = 7.431000e+01\n", ""), openloop.COMPARATOR_FIGURES, openloop.COMPARATOR_CASES),
    (COMPARATOR_OUTPUT.replace("phase_margin_pos = 6.408000e+01", "phase_margin_pos = nan"), openloop.COMPARATOR_FIGURES, openloop.COMPARATOR_CASES),
    (COMPARATOR_OUTPUT.replace("phase_margin_neg = 7.431000e+01", "phase_margin_neg = 7.4x1e+01"), openloop.COMPARATOR_FIGURES, openloop.COMPARATOR_CASES),
]


@pytest.mark.parametrize("output, names, required", GARBLED)
def test_missing_or_garbled_margin_fails(output, names, required):
    with pytest.raises(openloop.OpenLoopError):
        openloop.read_figures(output, names, required)
