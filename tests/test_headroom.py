import pytest

from kamberloop import headroom

LISTING = """
  12 : m.xmod.xint1.xa.xmy1.msky130_fd_pr__nfet_01v8_lvt dy gy 0 0 nlowvt_model l=2
  13 : m.xmod.xint1.xta1.xmn.msky130_fd_pr__nfet_01v8 a on b 0 nshort_model l=0.15
  14 : m.xmod.xff.x0.msky130_fd_pr__pfet_01v8_hvt a b c d phvt_model l=0.15
  15 : m.xmod.xbias.xmp1a.msky130_fd_pr__pfet_01v8 pm pb vdd vdd pshort_model l=2
"""

NAMES = ["m.xmod.xbias.xmp1a.msky130_fd_pr__pfet_01v8", "m.xmod.xint1.xa.xmy1.msky130_fd_pr__nfet_01v8_lvt"]


def point(label, devices):
    lines = [f"input {label}"]
    for name, (vds, vdsat, current) in devices:
        lines += [f"@{name}[vds] = {vds}", f"@{name}[vdsat] = {vdsat}", f"@{name}[id] = {current}"]
    return "\n".join(lines) + "\n"


def alone(names):
    return [(name, [name]) for name in names]


def every_input(devices):
    return "".join(point(label, devices) for label, _ in headroom.INPUTS)


def test_devices_leave_out_switches_and_logic():
    assert headroom.devices(LISTING) == NAMES


SPLITTER_AND_CLAMP = """
  20 : m.xmod.xin.xmsdn.msky130_fd_pr__nfet_01v8_lvt dp share dq 0 nlowvt_model l=0.15
  21 : m.xmod.xin.xmt1p.msky130_fd_pr__pfet_01v8 delay1 chop vdd vdd pshort_model l=1.5
  22 : m.xmod.xin.xmdp01c.msky130_fd_pr__nfet_01v8 dp nc tail 0 nshort_model l=0.5
  23 : m.xmod.xint1.xa.xmc5a.msky130_fd_pr__pfet_01v8 so pb vdd vdd pshort_model l=2
  24 : m.xmod.xint1.xa.xmc4.msky130_fd_pr__pfet_01v8 oc dc so vdd pshort_model l=1
"""


def test_swap_timing_and_clamp_limit_sources_are_left_out():
    assert headroom.devices(SPLITTER_AND_CLAMP) == ["m.xmod.xin.xmdp01c.msky130_fd_pr__nfet_01v8",
                                                    "m.xmod.xint1.xa.xmc4.msky130_fd_pr__pfet_01v8"]


def test_empty_listing_fails():
    with pytest.raises(headroom.HeadroomError):
        headroom.devices("no devices here")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_in_either_order(order):
    values = [(-0.30, -0.20, -4e-6), (0.50, 0.42, 6e-6)]
    devices = [(NAMES[index], values[index]) for index in order]
    for _, margin, name in headroom.margins(every_input(devices), alone([name for name, _ in devices])):
        assert margin == pytest.approx(0.08)
        assert name == NAMES[1]


def test_idle_devices_are_skipped():
    text = every_input(list(zip(NAMES, [(0.01, 0.2, 1e-12), (0.5, 0.3, 5e-6)])))
    assert all(margin == pytest.approx(0.2) for _, margin, _ in headroom.margins(text, alone(NAMES)))


def test_missing_operating_point_fails():
    text = point("m15", list(zip(NAMES, [(0.5, 0.3, 5e-6)] * 2)))
    with pytest.raises(headroom.HeadroomError):
        headroom.margins(text, alone(NAMES))


def test_garbled_value_fails():
    text = every_input(list(zip(NAMES, [(0.5, 0.3, 5e-6)] * 2)))
    with pytest.raises(headroom.HeadroomError):
        headroom.margins(text.replace("0.3", "0.3x", 1), NAMES)


STACK = """
  20 : m.xmod.xin.xmaaa_1.msky130_fd_pr__pfet_01v8 xmod.xin.maaa_1 xmod.pb xmod.dd_in xmod.dd_in xmod.xin.xmaaa_1:pshort_model l=2
  21 : m.xmod.xin.xmaaa_2.msky130_fd_pr__pfet_01v8 xmod.xin.maaa_2 xmod.pb xmod.xin.maaa_1 xmod.dd_in xmod.xin.xmaaa_2:pshort_model l=2
  22 : m.xmod.xin.xmaaa_c.msky130_fd_pr__pfet_01v8 xmod.xin.srca xmod.pc xmod.xin.maaa_2 xmod.dd_in xmod.xin.xmaaa_c:pshort_model l=0.5
  23 : m.xmod.xint1.xa.xmd1a.msky130_fd_pr__nfet_01v8_lvt xmod.xint1.xa.dd xmod.xint1.xa.gd xmod.xint1.xa.dm 0 nlowvt_model l=2
  24 : m.xmod.xint1.xa.xmd1b.msky130_fd_pr__nfet_01v8_lvt xmod.xint1.xa.dm xmod.xint1.xa.gd 0 0 nlowvt_model l=2
  25 : m.xmod.xint1.xa.xmd2.msky130_fd_pr__nfet_01v8 xmod.xint1.xa.dd xmod.xint1.xa.dd 0 0 nshort_model l=2
"""
UNITS = ["m.xmod.xin.xmaaa_1.msky130_fd_pr__pfet_01v8", "m.xmod.xin.xmaaa_2.msky130_fd_pr__pfet_01v8",
         "m.xmod.xin.xmaaa_c.msky130_fd_pr__pfet_01v8", "m.xmod.xint1.xa.xmd1a.msky130_fd_pr__nfet_01v8_lvt",
         "m.xmod.xint1.xa.xmd1b.msky130_fd_pr__nfet_01v8_lvt", "m.xmod.xint1.xa.xmd2.msky130_fd_pr__nfet_01v8"]


def test_series_units_with_one_gate_form_a_string():
    found = dict(headroom.strings(STACK, headroom.devices(STACK)))
    assert found == {
        UNITS[0]: [UNITS[0], UNITS[1]],
        UNITS[2]: [UNITS[2]],
        UNITS[4]: [UNITS[4], UNITS[3]],
        UNITS[5]: [UNITS[5]],
    }


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_string_is_judged_on_its_summed_vds(order):
    values = [(-0.05, -0.15, -4e-6), (-0.25, -0.2, -4e-6)]
    devices = [(UNITS[index], values[index]) for index in order] + [(NAMES[1], (0.5, 0.2, 5e-6))]
    strings = [(UNITS[0], [UNITS[0], UNITS[1]]), (NAMES[1], [NAMES[1]])]
    for _, margin, name in headroom.margins(every_input(devices), strings):
        assert margin == pytest.approx(0.10)
        assert name == UNITS[0]


def test_device_missing_from_the_listing_fails():
    with pytest.raises(headroom.HeadroomError):
        headroom.strings(STACK, [*UNITS, "m.xmod.xother.msky130_fd_pr__nfet_01v8"])
