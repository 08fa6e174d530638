"""Writes circuits/input_stage.sp, whose unit devices are repeated instance lines.

Usage: python3 tools/write_input_stage.py circuits/input_stage.sp [name=value ...]
"""

import sys

sizes = dict(
    nw=2, nl=4, ndn=40, ncx=3, ncf=1,
    bw=2, bl=2, bs=2, nib=40, nret=4,
    fw=24, fl=4, ffw=12, ffl=4,
    aw=4.3, al=2, as_=4, na=8, afw=3.5, afl=2,
    sw=0.42, pinw=2.0,
)
for arg in sys.argv[2:]:
    key, value = arg.split("=")
    sizes[key] = float(value) if "." in value else int(value)
s = sizes


def geo(w, l):
    w = round(w, 3)
    area = round(0.29 * w, 4)
    perimeter = round(2 * (w + 0.29), 4)
    return f"w={w:g} l={l:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def nfet(name, d, g, src, w, l, note=""):
    return (f"* {note}\n" if note else "") + f"X{name} {d} {g} {src} vss sky130_fd_pr__nfet_01v8 {geo(w, l)}"


def pfet(name, d, g, src, w, l, note=""):
    return (f"* {note}\n" if note else "") + f"X{name} {d} {g} {src} vdd sky130_fd_pr__pfet_01v8 {geo(w, l)}"


def tags(n):
    return [chr(ord('a') + i) for i in range(n)] if n <= 26 else [f"{i + 1:02d}" for i in range(n)]


lines = []
add = lines.append
wires = {}


def source(prefix, out, count, w, l, series, note=""):
    """Cascoded pfet source on pb and pc: count strings of series units, each with its own cascode."""
    if note:
        add(f"* {note}")
    for t in tags(count):
        node = "vdd"
        for k in range(series):
            tail = f"{prefix.lower()}{t}_{k + 1}"
            add(pfet(f"{prefix}{t}_{k + 1}", tail, "pb", node, w, l))
            wires[tail] = "1f"
            node = tail
        add(pfet(f"{prefix}{t}_c", out, "pc", node, w, 0.5))


def copies(prefix, gate, out, count, note):
    """nfet units of the path's diode with their own cascodes."""
    tail = f"{prefix.lower()}_tail"
    wires[tail] = "2f"
    add(f"* {note}")
    for t in tags(count):
        add(nfet(f"{prefix}{t}", tail, gate, "vss", s['nw'], s['nl']))
    for t in tags(count):
        add(nfet(f"{prefix}{t}c", out, "nc", tail, s['nw'], 0.5))


def tg(name, x, y, on, off):
    return [nfet(name + "n", x, on, y, s['sw'], 0.15), pfet(name + "p", x, off, y, s['sw'], 0.15)]


def pin_switch(name, x, y, on, off):
    # The diode node reaches 0.85 V at ss_n40C_1v62 and +20 uA, where a regular nfet with its body at
    # vss barely conducts and the pin would rise to 1.3 V. An lvt nfet still conducts there.
    return [f"X{name}n {x} {on} {y} vss sky130_fd_pr__nfet_01v8_lvt {geo(s['pinw'], 0.15)}",
            pfet(name + "p", x, off, y, s['pinw'], 0.15)]


def flip(prefix, node, out, w, l, note):
    tail = f"{prefix.lower()}_tail"
    otail = f"{prefix.lower()}_out_tail"
    wires.update({tail: "2f", otail: "2f", node: "3f"})
    add(pfet(f"{prefix}1", tail, node, "vdd", w, l, note))
    add(pfet(f"{prefix}2", node, "pc", tail, w, 0.5, "low-voltage cascode diode"))
    add(pfet(f"{prefix}3", otail, node, "vdd", w, l, "1:1"))
    add(pfet(f"{prefix}4", out, "pc", otail, w, 0.5))


add("* two-path input current splitter, written by tools/write_input_stage.py")
add(".subckt input_stage vdd vss iin chop xp xn fp fn nb nc pb pc")
add("")
add("* chop complement")
add(pfet("MI1", "chopb", "chop", "vdd", 0.84, 0.15, "drives fourteen switch pairs"))
add(nfet("MI2", "chopb", "chop", "vss", 0.42, 0.15))
wires["chopb"] = "5f"

add("")
add("* The active path sends its source copy to xp and draws its sink copy from xn. The idle path does")
add("* the opposite, which cancels the bias share in xp - xn. The paths trade roles at every chop edge,")
add("* so a mismatch between them changes sign and averages out.")
for path, active, idle in (("p", "chopb", "chop"), ("q", "chop", "chopb")):
    P = path.upper()
    diode = f"d{path}"
    wires[diode] = "10f"
    add("")
    add(f"* path {P}, which takes the pin while chop is {'low' if path == 'p' else 'high'}")
    source(f"MB{P}", diode, s['nib'], s['bw'], s['bl'], s['bs'],
           "I_B of 23.7 uA, strings of two units for four times the first build's area")
    add("")
    copies(f"MD{P}", diode, diode, s['ndn'], "diode, 40 units, so 3 units copy 0.075 and 1 unit 0.025")
    add("")
    copies(f"MX{P}", diode, f"flip{path}", s["ncx"], "x source copy, 3 of 40")
    add("")
    flip(f"MF{P}", f"flip{path}", f"srcout{path}", s['fw'], s['fl'],
         "four times the first build's area, w/l=6 keeps the copy cascode saturated at ss")
    wires[f"srcout{path}"] = "3f"
    add("")
    copies(f"MY{P}", diode, f"snk{path}", s['ncx'], "x sink copy, 3 of 40")
    wires[f"snk{path}"] = "3f"
    add("")
    copies(f"MZ{P}", diode, "flipf", s['ncf'], "f source copy, 1 of 40")
    copies(f"MW{P}", diode, "fn", s['ncf'], "f sink copy, 1 of 40")
    add("")
    add(f"* pin and x switches of path {P}")
    lines.extend(pin_switch(f"MS{P}1", "iin", diode, active, idle))
    lines.extend(tg(f"MS{P}2", f"srcout{path}", "xp", active, idle))
    lines.extend(tg(f"MS{P}3", f"srcout{path}", "xn", idle, active))
    lines.extend(tg(f"MS{P}4", f"snk{path}", "xn", active, idle))
    lines.extend(tg(f"MS{P}5", f"snk{path}", "xp", idle, active))

add("")
add("* common-mode sources a and b, a to xp and b to xn while chop is low")
add("* Their mismatch weighs 1/0.15 at the input in each chop phase, so each has 32 units.")
source("MAA", "srca", s['na'], s['aw'], s['al'], s['as_'], "4 uA in 8 strings of four")
source("MAB", "srcb", s['na'], s['aw'], s['al'], s['as_'], "same as a")
wires.update(srca="3f", srcb="3f")
lines.extend(tg("MSA1", "srca", "xp", "chopb", "chop"))
lines.extend(tg("MSA2", "srcb", "xn", "chopb", "chop"))
lines.extend(tg("MSA3", "srcb", "xp", "chop", "chopb"))
lines.extend(tg("MSA4", "srca", "xn", "chop", "chopb"))

add("")
add("* f pair, unchopped")
add("* fp gets both paths' f copies, 2 I_B + iin in all, through one flip, and fn gives them back")
flip("MFF", "flipf", "fp", s['ffw'], s['ffl'], "carries about 1.2 uA, half the x flips' w/l")
add("")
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
