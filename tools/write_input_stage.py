"""Writes circuits/input_stage.sp, whose unit devices are repeated instance lines.

Usage: python3 tools/write_input_stage.py circuits/input_stage.sp [name=value ...]
"""

import sys

sizes = dict(nw=1, nl=2, ndn=40, ncx=3, subw=2.0, nib=20, nk=3, nkf=1, aw=4.4, afw=5.1, fw=12, sw=0.42)
for arg in sys.argv[2:]:
    k, v = arg.split("="); sizes[k] = float(v) if "." in v else int(v)

def geo(w, l):
    w = round(w, 3)
    area = round(0.29 * w, 4)
    perimeter = round(2 * (w + 0.29), 4)
    return f"w={w:g} l={l:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
def nfet(name, d, g, s, w, l, note=""):
    return (f"* {note}\n" if note else "") + f"X{name} {d} {g} {s} vss sky130_fd_pr__nfet_01v8 {geo(w, l)}"
def pfet(name, d, g, s, w, l, note=""):
    return (f"* {note}\n" if note else "") + f"X{name} {d} {g} {s} vdd sky130_fd_pr__pfet_01v8 {geo(w, l)}"
def tags(n):
    return [chr(ord('a') + i) for i in range(n)] if n <= 26 else [f"{i + 1:02d}" for i in range(n)]
def group(prefix, n, make, note):
    return ([f"* {note}"] if note else []) + [make(f"{prefix}{t}") for t in tags(n)]

lines = []
add = lines.append
add("* input current splitter, written by tools/write_input_stage.py")
add(".subckt input_stage vdd vss iin chop xp xn fp fn nb nc pb pc")
add("")
add("* chop complement")
add(pfet("MI1", "chopb", "chop", "vdd", 0.42, 0.15, "minimum size, drives four switch pairs"))
add(nfet("MI2", "chopb", "chop", "vss", 0.42, 0.15))
add("")
add("* input bias, 20 sub-units")
lines += group("MB1", sizes['nib'], lambda n: pfet(n, "bias_tail", "pb", "vdd", sizes['subw'], 2), "1.24 uA each, 24.8 uA in all clears the -20 uA full scale")
lines += group("MB2", sizes['nib'], lambda n: pfet(n, "iin", "pc", "bias_tail", sizes['subw'], 0.5), "same width as the source, so the return copies match it")
add("")
add("* input diode, 40 units with their cascodes")
lines += group("MD", sizes['ndn'], lambda n: nfet(n, "diode_tail", "iin", "vss", sizes['nw'], sizes['nl']), "0.6 uA a unit at zero input, 40 units so a copy of 3 is 0.075")
lines += group("ME", sizes['ndn'], lambda n: nfet(n, "iin", "nc", "diode_tail", sizes['nw'], 0.5), "unit cascodes hold diode_tail where the copies sit")
add("")
add("* x copies")
lines += group("MC1", sizes['ncx'], lambda n: nfet(n, "copyp_tail", "iin", "vss", sizes['nw'], sizes['nl']), "3 of 40")
lines += group("MC2", sizes['ncx'], lambda n: nfet(n, "flip", "nc", "copyp_tail", sizes['nw'], 0.5), "")
lines += group("MC3", sizes['ncx'], lambda n: nfet(n, "copyn_tail", "iin", "vss", sizes['nw'], sizes['nl']), "3 of 40")
lines += group("MC4", sizes['ncx'], lambda n: nfet(n, "xn", "nc", "copyn_tail", sizes['nw'], 0.5), "")
add("")
add("* f copies")
add(nfet("MC5", "copyf_tail", "iin", "vss", sizes['nw'], sizes['nl'], "1 of 40"))
add(nfet("MC6", "flipf", "nc", "copyf_tail", sizes['nw'], 0.5))
add(nfet("MC7", "copyg_tail", "iin", "vss", sizes['nw'], sizes['nl'], "1 of 40"))
add(nfet("MC8", "fn", "nc", "copyg_tail", sizes['nw'], 0.5))
add("")
add("* x flip")
add(pfet("MF1", "flip_tail", "flip", "vdd", sizes['fw'], 2, "w=12 keeps 50 mV on the copy cascode at 3.3 uA at ss"))
add(pfet("MF2", "flip", "pc", "flip_tail", sizes['fw'], 0.5, "low-voltage cascode diode"))
add(pfet("MF3", "flipout_tail", "flip", "vdd", sizes['fw'], 2, "1:1"))
add(pfet("MF4", "xp", "pc", "flipout_tail", sizes['fw'], 0.5))
add("")
add("* f flip")
add(pfet("MF5", "flipf_tail", "flipf", "vdd", sizes['fw'], 2, "same as the x flip"))
add(pfet("MF6", "flipf", "pc", "flipf_tail", sizes['fw'], 0.5))
add(pfet("MF7", "flipfout_tail", "flipf", "vdd", sizes['fw'], 2, "1:1"))
add(pfet("MF8", "fp", "pc", "flipfout_tail", sizes['fw'], 0.5))
add("")
add("* bias return")
add("* xn gets back twice the bias share that the copies take, so the bias shares cancel in xp - xn")
lines += group("MK1", sizes['nk'], lambda n: pfet(n, "return_tail", "pb", "vdd", sizes['subw'], 2), "3 of the 20 input sub-units, 0.15 of the bias")
lines += group("MK2", sizes['nk'], lambda n: pfet(n, "xn", "pc", "return_tail", sizes['subw'], 0.5), "")
add(pfet("MK3", "returnf_tail", "pb", "vdd", sizes['subw'], 2, "1 of 20, 0.05 of the bias"))
add(pfet("MK4", "fn", "pc", "returnf_tail", sizes['subw'], 0.5))
add("")
add("* common-mode sources a and b")
add("* each gives 4 uA less the 1.86 uA bias share that the flip adds to xp")
add(pfet("MA1", "srca_tail", "pb", "vdd", sizes['aw'], 2, "4.4 um gives 2.14 uA on the unit's gate lines"))
add(pfet("MA2", "srca", "pc", "srca_tail", sizes['aw'], 0.5))
add(pfet("MA3", "srcb_tail", "pb", "vdd", sizes['aw'], 2, "same as a"))
add(pfet("MA4", "srcb", "pc", "srcb_tail", sizes['aw'], 0.5))
add("")
add("* chop swap, a to xp and b to xn while chop is low")
add("* minimum-size gates, in series with the cascodes so their resistance does not count")
def tg(name, x, y, on, off):
    return [nfet(name + "n", x, on, y, sizes['sw'], 0.15), pfet(name + "p", x, off, y, sizes['sw'], 0.15)]
lines += tg("MS1", "srca", "xp", "chopb", "chop")
lines += tg("MS2", "srcb", "xn", "chopb", "chop")
lines += tg("MS3", "srcb", "xp", "chop", "chopb")
lines += tg("MS4", "srca", "xn", "chop", "chopb")
add("")
add("* f common mode")
add(pfet("MA5", "srcf_tail", "pb", "vdd", sizes['afw'], 2, "5.1 um gives 2.38 uA, 3 uA less the 0.62 uA bias share"))
add(pfet("MA6", "fp", "pc", "srcf_tail", sizes['afw'], 0.5))
add(pfet("MA7", "srcg_tail", "pb", "vdd", sizes['afw'], 2, "same"))
add(pfet("MA8", "fn", "pc", "srcg_tail", sizes['afw'], 0.5))
add("")
add("* wire loads")
nets = ["chopb", "bias_tail", "diode_tail", "copyp_tail", "copyn_tail", "copyf_tail", "copyg_tail",
        "flip_tail", "flip", "flipout_tail", "flipf_tail", "flipf", "flipfout_tail",
        "return_tail", "returnf_tail", "srca_tail", "srca", "srcb_tail", "srcb", "srcf_tail", "srcg_tail"]
big = {"bias_tail": "5f", "diode_tail": "5f", "chopb": "3f"}
for net in nets:
    add(f"Cw_{net} {net} vss {big.get(net, '2f')}")
add(".ends input_stage")
open(sys.argv[1], "w").write("\n".join(lines) + "\n")
