"""Writes circuits/input_stage.sp. Each group of matched units is one kit device with m and mult.

Usage: python3 tools/write_input_stage.py circuits/input_stage.sp [name=value ...]
"""

import sys

sizes = dict(
    nw=1, nl=4, ncw=2, ndn=40, nsx=6, ncf=1,
    bw=2, bl=2.02, bs=2, nib=40, nret=4,
    ffw=12, ffl=4, nhx=3,
    aw=4.3, al=2, as_=4, na=8, afw=3.5, afl=2,
    sw=0.42, xsw=1.0, pinw=8.0, shw=2.0,
    dlw=0.42, dll=1.5, ndl=4,
)
for arg in sys.argv[2:]:
    key, value = arg.split("=")
    sizes[key] = float(value) if "." in value else int(value)
s = sizes


def geo(w, l, count=1):
    w = round(w, 3)
    area = round(0.29 * w, 4)
    perimeter = round(2 * (w + 0.29), 4)
    copies = f" mult={count} m={count}" if count > 1 else ""
    return f"w={w:g} l={l:g}{copies} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def nfet(name, d, g, src, w, l, note="", count=1):
    return (f"* {note}\n" if note else "") + f"X{name} {d} {g} {src} vss sky130_fd_pr__nfet_01v8 {geo(w, l, count)}"


def pfet(name, d, g, src, w, l, note="", count=1):
    return (f"* {note}\n" if note else "") + f"X{name} {d} {g} {src} vdd sky130_fd_pr__pfet_01v8 {geo(w, l, count)}"


lines = []
add = lines.append
wires = {}


def source(prefix, out, count, w, l, series, note=""):
    """Cascoded pfet source on pb and pc: count strings of series units, merged stage by stage."""
    if note:
        add(f"* {note}")
    node = "vdd"
    for k in range(series):
        tail = f"{prefix.lower()}_{k + 1}"
        add(pfet(f"{prefix}_{k + 1}", tail, "pb", node, w, l, count=count))
        wires[tail] = f"{count}f"
        node = tail
    add(pfet(f"{prefix}_c", out, "pc", node, w, 0.5, count=count))


def copies(prefix, gate, out, count, note):
    """nfet units of the path's diode under one cascode of as many units."""
    tail = f"{prefix.lower()}_tail"
    wires[tail] = "2f"
    add(f"* {note}")
    add(nfet(prefix, tail, gate, "vss", s['nw'], s['nl'], count=count))
    add(nfet(f"{prefix}c", out, "nc", tail, s['ncw'], 0.5, count=count))


def flip_units(prefix, out, count, note=""):
    """pfet units of the shared flip under one cascode of as many units."""
    tail = f"{prefix.lower()}_tail"
    wires[tail] = "2f"
    if note:
        add(f"* {note}")
    add(pfet(prefix, tail, "flip", "vdd", s['ffw'], s['ffl'], count=count))
    add(pfet(f"{prefix}c", out, "pc", tail, s['ffw'], 0.5, count=count))


def tg(name, x, y, on, off, w):
    return [nfet(name + "n", x, on, y, w, 0.15), pfet(name + "p", x, off, y, w, 0.15)]


def pin_switch(name, x, y, on, off):
    # The diode node reaches 0.8 V at ss_n40C_1v62 and +20 uA, where a regular nfet with its body at
    # vss barely conducts. An lvt nfet still conducts there, and 8 um holds the pin below 0.85 V.
    return [f"X{name}n {x} {on} {y} vss sky130_fd_pr__nfet_01v8_lvt {geo(s['pinw'], 0.15)}",
            pfet(name + "p", x, off, y, s['pinw'], 0.15)]


def inverter(name, a, y, wn=0.42, wp=0.84, l=0.15):
    return [pfet(name + "p", y, a, "vdd", wp, l), nfet(name + "n", y, a, "vss", wn, l)]


def nor(name, a, b, y, wn=0.42, wp=1.68):
    middle = f"{name.lower()}_mid"
    wires[middle] = "1f"
    return [pfet(name + "pa", middle, a, "vdd", wp, 0.15), pfet(name + "pb", y, b, middle, wp, 0.15),
            nfet(name + "na", y, a, "vss", wn, 0.15), nfet(name + "nb", y, b, "vss", wn, 0.15)]


add("* two-path input current splitter, written by tools/write_input_stage.py")
add(".subckt input_stage vdd vss iin chop xp xn fp fn nb nc pb pc")
add("* Matched units are one kit device each, with m for the current and mult for the mismatch. The kit")
add("* divides the draw by sqrt(l w mult), so the group matches the same units drawn one by one. A wide")
add("* device with nf fingers would not, since the kit scales its narrow-width mismatch by the whole width.")
add("")
add("* chop complement")
add(pfet("MI1", "chopb", "chop", "vdd", 0.84, 0.15, "drives ten switch pairs"))
add(nfet("MI2", "chopb", "chop", "vss", 0.42, 0.15))
wires["chopb"] = "5f"

add("")
add("* swap timing")
add("* For about 5 ns after each chop edge the pin rests on the sensor's 20 pF and the two diode lines")
add("* are shorted. The path going idle then drops its gate charge into both diodes at once, which")
add("* moves xp and xn alike, and only the path taking the pin draws its step from the input.")
add("* l=1.5 for about 1 ns a stage at tt")
node = "chop"
for stage in range(s['ndl']):
    out = f"delay{stage + 1}"
    lines.extend(inverter(f"MT{stage + 1}", node, out, s['dlw'], 2 * s['dlw'], s['dll']))
    wires[out] = "1f"
    node = out
lines.extend(inverter("MTD1", node, "delayedb"))
lines.extend(inverter("MTD2", "delayedb", "delayed", 0.84, 1.68))
wires.update(delayed="3f", delayedb="3f")
add("* share = chop xor delayed")
lines.extend(tg("MTX1", "delayed", "sharex", "chopb", "chop", 0.42))
lines.extend(tg("MTX2", "delayedb", "sharex", "chop", "chopb", 0.42))
lines.extend(inverter("MTSB", "sharex", "shareb", 0.42, 0.84))
lines.extend(inverter("MTS", "shareb", "share", 0.84, 1.68))
wires.update(sharex="1f", shareb="2f", share="3f")
add("* pin switch gates")
add("* They follow delayed rather than chop, and share holds both low, so the pin breaks before it makes.")
lines.extend(nor("MTP", "delayed", "share", "pinp", 0.84, 3.36))
lines.extend(inverter("MTPB", "pinp", "pinpb", 0.84, 1.68))
lines.extend(nor("MTQ", "delayedb", "share", "pinq", 0.84, 3.36))
lines.extend(inverter("MTQB", "pinq", "pinqb", 0.84, 1.68))
wires.update(pinp="3f", pinpb="3f", pinq="3f", pinqb="3f")

add("")
add("* The active path draws its x sink copy from xn and the idle path from xp, so the signal reaches")
add("* xp - xn through the sink copies alone. The paths trade roles at every chop edge, so a mismatch")
add("* between them changes sign and averages out.")
for path in ("p", "q"):
    P = path.upper()
    diode = f"d{path}"
    wires[diode] = "10f"
    add("")
    add(f"* path {P}, which takes the pin while chop is {'low' if path == 'p' else 'high'}")
    source(f"MB{P}", diode, s['nib'], s['bw'], s['bl'], s['bs'],
           "I_B of 23.7 uA, 40 strings of two for four times the first build's area")
    add("")
    copies(f"MD{P}", diode, diode, s['ndn'],
           "diode, 40 units, so 6 units copy 0.15 and 1 unit 0.025\n"
           "* The kit draws VT mismatch alone, so w/l=1/4 buys overdrive, and 4 um2 a unit holds the\n"
           "* per-phase offset near 0.6 uA at 1 sigma with a swap charge of 2.4 ns of input.")
    add("")
    copies(f"MY{P}", diode, f"snk{path}", s['nsx'], "x sink copy, 6 of 40")
    wires[f"snk{path}"] = "3f"
    add("")
    copies(f"MZ{P}", diode, "flip", s['ncf'], "shared flip's input, 1 of 40")
    copies(f"MW{P}", diode, "fn", s['ncf'], "f sink copy, 1 of 40")
    add("")
    add(f"* pin and x switches of path {P}")
    lines.extend(pin_switch(f"MS{P}1", "iin", diode, f"pin{path}", f"pin{path}b"))
    # The sink copies change sides with the pin, at the end of the share, when both lines are equal.
    sink_active, sink_idle = ("delayedb", "delayed") if path == "p" else ("delayed", "delayedb")
    lines.extend(tg(f"MS{P}4", f"snk{path}", "xn", sink_active, sink_idle, s['xsw']))
    lines.extend(tg(f"MS{P}5", f"snk{path}", "xp", sink_idle, sink_active, s['xsw']))

add("")
add("* diode lines shorted while share is high")
add("* lvt nfet for the same reason as the pin switch, 2 um so that the lines meet within 2 ns")
add(f"XMSDn dp share dq vss sky130_fd_pr__nfet_01v8_lvt {geo(s['shw'], 0.15)}")
add(pfet("MSDp", "dp", "shareb", "dq", s['shw'], 0.15))

add("")
add("* shared flip")
add("* Its input carries both paths' copies, 0.025 (2 I_B + iin) in all, which a swap leaves in place,")
add("* so its gate does not move at the chop edges. Each x half gives 0.075 (2 I_B + iin), which cancels")
add("* the bias share of the sink copies, and the halves trade xp and xn with the chop.")
wires["flip"] = "5f"
add(pfet("MFF1", "mff_tail", "flip", "vdd", s['ffw'], s['ffl'], "about 1.2 uA at w/l=3, which keeps the input copies' cascodes saturated at ss"))
add(pfet("MFF2", "flip", "pc", "mff_tail", s['ffw'], 0.5, "low-voltage cascode diode"))
wires["mff_tail"] = "2f"
flip_units("MFF3", "fp", 1, "f output, 1:1")
add("")
flip_units("MHA", "halfa", s['nhx'], "x half a, 3:1")
flip_units("MHB", "halfb", s['nhx'], "x half b, the same")
wires.update(halfa="3f", halfb="3f")
lines.extend(tg("MSH1", "halfa", "xp", "chopb", "chop", s['xsw']))
lines.extend(tg("MSH2", "halfa", "xn", "chop", "chopb", s['xsw']))
lines.extend(tg("MSH3", "halfb", "xn", "chopb", "chop", s['xsw']))
lines.extend(tg("MSH4", "halfb", "xp", "chop", "chopb", s['xsw']))

add("")
add("* common-mode sources a and b, a to xp and b to xn while chop is low")
add("* Their mismatch weighs 1/0.15 at the input in each chop phase, so each has 32 units.")
source("MAA", "srca", s['na'], s['aw'], s['al'], s['as_'], "4 uA in 8 strings of four")
source("MAB", "srcb", s['na'], s['aw'], s['al'], s['as_'], "same as a")
wires.update(srca="3f", srcb="3f")
lines.extend(tg("MSA1", "srca", "xp", "chopb", "chop", s['sw']))
lines.extend(tg("MSA2", "srcb", "xn", "chopb", "chop", s['sw']))
lines.extend(tg("MSA3", "srcb", "xp", "chop", "chopb", s['sw']))
lines.extend(tg("MSA4", "srca", "xn", "chop", "chopb", s['sw']))

add("")
add("* f pair, unchopped")
add("* fp gets 0.025 (2 I_B + iin) from the shared flip, and fn takes the same back")
source("MRF", "fn", s['nret'], s['bw'], s['bl'], s['bs'], "bias share return, 0.1 of I_B")
add("")
add(pfet("MCF1", "srcf_tail", "pb", "vdd", s['afw'], s['afl'], "1.8 uA, 3 uA less the bias share of the f copies"))
add(pfet("MCF2", "fp", "pc", "srcf_tail", s['afw'], 0.5))
add(pfet("MCF3", "srcg_tail", "pb", "vdd", s['afw'], s['afl'], "same"))
add(pfet("MCF4", "fn", "pc", "srcg_tail", s['afw'], 0.5))
wires.update(srcf_tail="2f", srcg_tail="2f")

add("")
add("* wire loads")
for net, load in wires.items():
    add(f"Cw_{net} {net} vss {load}")
add(".ends input_stage")
text = "\n".join(lines)
open(sys.argv[1], "w").write(text.replace("\n\n\n", "\n\n") + "\n")
