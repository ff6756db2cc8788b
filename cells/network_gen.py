#!/usr/bin/env python3
"""Types out cells/network.sp: the resistor strings are regular, the rest is fixed text."""
import pathlib

UNIT = "rppd w=2u l=22.94u"

# lead capacitor sides in um, drawn by layout/network.py from these same values
LEAD_B = 14.3
LEAD_A = 7.0

# each rb is compensated in two halves, split where the string leaves the third row
LEAD_SPLIT = 45

HEAD = """\
* typed out by cells/network_gen.py, edit the script and run it again
.subckt network inp inn injp injn vgp vgn outp outn rvi g32h g32hb avdd avss
* every resistor is a string of units (rppd w=2u l=22.94u, about 3.0k at tt)
* layout order: 5 rows of 43 units with a dummy at each row end, p and n units
* alternating as p n n p along each row so that both strings share one centroid,
* and the 17 r_vi units in the middle of the third row
"""

TAIL = """
* lead capacitors
* one cap across a whole rb leaves beta steep near 5 mhz, so the line is split in two
XCbp1 t2p rbp_{split} cap_cmim w={b}u l={b}u $ flattens beta past 5 mhz at gain 8
XCbp2 rbp_{split} outn cap_cmim w={b}u l={b}u
XCbn1 t2n rbn_{split} cap_cmim w={b}u l={b}u
XCbn2 rbn_{split} outp cap_cmim w={b}u l={b}u
XCap t1p t2p cap_cmim w={a}u l={a}u $ lead for the gain-32 tap
XCan t1n t2n cap_cmim w={a}u l={a}u

* tap switches, which carry only the op-amp gate current
XMt1pn vgp g32h t1p avss sg13_hv_nmos w=1u l=0.45u
XMt1pp vgp g32hb t1p avdd sg13_hv_pmos w=1u l=0.4u
XMt2pn vgp g32hb t2p avss sg13_hv_nmos w=1u l=0.45u
XMt2pp vgp g32h t2p avdd sg13_hv_pmos w=1u l=0.4u
XMt1nn vgn g32h t1n avss sg13_hv_nmos w=1u l=0.45u
XMt1np vgn g32hb t1n avdd sg13_hv_pmos w=1u l=0.4u
XMt2nn vgn g32hb t2n avss sg13_hv_nmos w=1u l=0.45u
XMt2np vgn g32h t2n avdd sg13_hv_pmos w=1u l=0.4u
.ends network
"""


def string(name, start, end, count):
    nodes = [start] + [f"r{name.lower()}_{k}" for k in range(1, count)] + [end]
    return [f"XR{name}{k} {nodes[k - 1]} {nodes[k]} avss {UNIT}" for k in range(1, count + 1)]


def side(suffix, source, output):
    lines = []
    lines += string(f"1a{suffix}", source, f"inj{suffix}", 1)
    lines += string(f"1b{suffix}", f"inj{suffix}", f"t1{suffix}", 2)
    lines += string(f"a{suffix}", f"t1{suffix}", f"t2{suffix}", 8)
    lines += string(f"b{suffix}", f"t2{suffix}", output, 88)
    return lines


def netlist():
    lines = [HEAD.rstrip("\n"), "", "* string from inp to outn"]
    lines += side("p", "inp", "outn")
    lines += ["", "* string from inn to outp"]
    lines += side("n", "inn", "outp")
    lines += ["", "* r_vi for the converter"]
    lines += string("vi", "rvi", "avss", 17)
    lines += ["", "* dummies at the row ends, both terminals on avss"]
    lines += [f"XRdummy{k} avss avss avss {UNIT}" for k in range(1, 11)]
    return "\n".join(lines) + "\n" + TAIL.format(a=f"{LEAD_A:g}", b=f"{LEAD_B:g}", split=LEAD_SPLIT)


if __name__ == "__main__":
    path = pathlib.Path(__file__).with_name("network.sp")
    path.write_text(netlist())
