#!/usr/bin/env python3
"""Writes cells/gm_cell.sp, whose series stacks are long to type by hand."""
import os
import sys

P = dict(seg_pair=4, w_pair=0.35, seg_rd=2, l_unit=224, seg_out=5, c_oa=20, c_s=100, rz=0, w_tia=40)
for k, v in os.environ.items():
    if k.startswith("GM_"):
        P[k[3:].lower()] = float(v)
out = []
def c(s): out.append(s)
def mos(name, d, g, s, b, kind, w, l, ng=1, note=None):
    area = w * 0.4
    per = 2 * (w + ng * 0.4)
    line = f"X{name} {d} {g} {s} {b} sg13_hv_{kind} w={w:g}u l={l:g}u ng={ng} as={area:.4g}p ad={area:.4g}p ps={per:.4g}u pd={per:.4g}u"
    if note:
        line += f" ; {note}"
    out.append(line)
def stack(name, d, g, s, b, kind, w, l, n, ng=1, note=None):
    n = int(n)
    inner = name.lower()
    nodes = [d] + [f"{inner}_{i}" for i in range(1, n)] + [s]
    for i in range(n):
        mos(f"{name}_{i+1}" if n > 1 else name, nodes[i], g, nodes[i+1], b, kind, w, l, ng, note if i == 0 else None)
def res(name, a, b, n, note=None, l=None):
    n = int(n)
    nodes = [a] + [f"{name.lower()}_{i}" for i in range(1, n)] + [b]
    for i in range(n):
        line = f"X{name}_{i+1} {nodes[i]} {nodes[i+1]} VSS rhigh w=0.5u l={(l or P['l_unit']):g}u b=0"
        if i == 0 and note:
            line += f" ; {note}"
        out.append(line)

SP = P["seg_pair"]; WP = P["w_pair"]; SO = P["seg_out"]
c("* Written by cells/gm_cell_gen.py (python3 cells/gm_cell_gen.py cells/gm_cell.sp): edit the generator.")
c(".subckt gm_cell VDD VSS INP INN OUT OUTQ ITUNE IBIAS")
c("")
c("* TUNE MIRROR")
mos("M13", "ITUNE", "ITUNE", "VDD", "VDD", "pmos", 16, 10, 8, "8 fingers of 2u x 10u, the unit of every tune copy")
c("")
c("* TIA")
mos("M0", "tail", "ITUNE", "VDD", "VDD", "pmos", 42, 10, 21, "3 I_B")
mos("M3A", "oa", "ITUNE", "VDD", "VDD", "pmos", 14, 10, 7, "I_B = 7/8 I_tune, 98 nA at code 1023")
mos("M3B", "ob", "ITUNE", "VDD", "VDD", "pmos", 14, 10, 7)
mos("M1A", "da", "a", "sa", "sa", "pmos", P["w_tia"], 10, 4, "weak inversion, bulk on source")
mos("M1B", "db", "b", "sb", "sb", "pmos", P["w_tia"], 10, 4)
mos("M1C", "dc", "s", "tc", "tc", "pmos", P["w_tia"], 10, 4)
res("RDA", "tail", "sa", 2, "RD = 1.5 R, holds the TIA gm near 1/RD at high codes", l=3 * P["l_unit"])
res("RDB", "tail", "sb", 2, l=3 * P["l_unit"])
res("RDC", "tail", "tr", 2, l=3 * P["l_unit"])
res("R", "tr", "tc", 4, "R = 2.9 Mohm, VDS = R I_B = 0.29 V at code 1023")
mos("M2AD", "da", "da", "VSS", "VSS", "nmos", 4, 10, 1)
mos("M2A", "oa", "da", "VSS", "VSS", "nmos", 4, 10, 1)
mos("M2BD", "db", "db", "VSS", "VSS", "nmos", 4, 10, 1)
mos("M2B", "ob", "db", "VSS", "VSS", "nmos", 4, 10, 1)
mos("M2CD", "dc", "dc", "VSS", "VSS", "nmos", 4, 10, 1, "dummy load, M1C at the VDS of M1A")
c("")
c("* INPUT PAIR")
stack("M1", "a", "INP", "s", "VSS", "nmos", WP, 10, SP, note="beta about 1.1 uA/V2 in triode")
stack("M2", "b", "INN", "s", "VSS", "nmos", WP, 10, SP)
c("")
c("* DRIVE AND OUTPUT DIVISION")
stack("M3", "c3", "oa", "VDD", "VDD", "pmos", 16.8, 10, SO, ng=56, note="56 fingers of M5's 0.3u, k_out = 1/28")
stack("M4", "c4", "ob", "VDD", "VDD", "pmos", 16.8, 10, SO, ng=56)
mos("M3C", "a", "vb1", "c3", "VDD", "pmos", 28, 1, 28, "28 x M7")
mos("M4C", "b", "vb1", "c4", "VDD", "pmos", 28, 1, 28)
stack("M5", "c5", "oa", "VDD", "VDD", "pmos", 0.6, 10, SO, ng=2, note="2 fingers, 5 segments")
stack("M6", "c6", "ob", "VDD", "VDD", "pmos", 0.6, 10, SO, ng=2)
stack("M5Q", "c5q", "oa", "VDD", "VDD", "pmos", 0.3, 10, 6, note="1 finger, 6 segments, 5/12 of M5")
stack("M6Q", "c6q", "ob", "VDD", "VDD", "pmos", 0.3, 10, 6)
mos("M7", "OUT", "vb1", "c5", "VDD", "pmos", 1, 1, 1)
mos("M8", "f", "vb1", "c6", "VDD", "pmos", 1, 1, 1)
mos("M7Q", "OUTQ", "vb1", "c5q", "VDD", "pmos", 1, 1, 1)
mos("M8Q", "fq", "vb1", "c6q", "VDD", "pmos", 1, 1, 1)
c("")
c("* FOLD MIRRORS")
stack("M9", "f9", "f", "VSS", "VSS", "nmos", 0.3, 10, 3)
mos("M11", "f", "vb2", "f9", "VSS", "nmos", 1, 2, 1)
stack("M10", "f10", "f", "VSS", "VSS", "nmos", 0.3, 10, 3)
mos("M12", "OUT", "vb2", "f10", "VSS", "nmos", 1, 2, 1)
stack("M9Q", "f9q", "fq", "VSS", "VSS", "nmos", 0.3, 10, 3)
mos("M11Q", "fq", "vb2", "f9q", "VSS", "nmos", 1, 2, 1)
stack("M10Q", "f10q", "fq", "VSS", "VSS", "nmos", 0.3, 10, 3)
mos("M12Q", "OUTQ", "vb2", "f10q", "VSS", "nmos", 1, 2, 1)
c("")
c("* TAIL SINK")
mos("M29", "s", "t40", "VSS", "VSS", "nmos", 20, 4, 2, "two fingers of M40, I0 = 2 (I21 - I22)")
mos("M40", "t40", "t40", "VSS", "VSS", "nmos", 10, 4, 1)
c("")
c("* I0 GENERATOR")
mos("M31", "g21", "ITUNE", "VDD", "VDD", "pmos", 8, 10, 4, "I_R1 = I_tune / 2")
res("R1", "g21", "v0", 7, "R1 = 7/4 R, so I_R1 R1 = VDS")
stack("M21", "d21", "g21", "VSS", "VSS", "nmos", WP, 10, SP, note="replica of M1")
stack("M22", "d22", "v0", "VSS", "VSS", "nmos", WP, 10, SP, note="replica of M1")
mos("M21C", "n", "vcn", "d21", "VSS", "nmos", 10, 2, 1, "equal drain voltages for M21 and M22")
mos("M22C", "q22", "vcn", "d22", "VSS", "nmos", 10, 2, 1)
mos("M23", "k22", "k22", "VDD", "VDD", "pmos", 4, 10, 1)
mos("M24", "q22", "q22", "k22", "VDD", "pmos", 4, 10, 1)
mos("M25", "k25", "k22", "VDD", "VDD", "pmos", 4, 10, 1)
mos("M26", "n", "q22", "k25", "VDD", "pmos", 4, 10, 1)
mos("M37", "k37", "k37", "VDD", "VDD", "pmos", 2, 10, 1)
mos("M38", "n", "n", "k37", "VDD", "pmos", 2, 10, 1)
mos("M27", "k27", "k37", "VDD", "VDD", "pmos", 2, 10, 1)
mos("M28", "t40", "n", "k27", "VDD", "pmos", 2, 10, 1)
c("")
c("* WILSON")
mos("MB0", "IBIAS", "IBIAS", "VDD", "VDD", "pmos", 4, 10, 2, "IBIAS diode, 50 nA")
mos("MB1", "x", "IBIAS", "VDD", "VDD", "pmos", 8, 10, 4, "100 nA, above the largest I_R1")
stack("M34", "x", "v0", "VSS", "VSS", "nmos", WP, 10, SP - 1)
mos("M36", "VDD", "x", "v0", "VSS", "nmos", 2, 2, 1)
stack("M35", "v0", "v0", "VSS", "VSS", "nmos", WP, 10, SP - 1, note=f"{SP-1} of the {SP} M22 segments")
c("")
c("* CASCODE BIAS")
mos("MB4", "vcn", "IBIAS", "VDD", "VDD", "pmos", 2, 10, 1, "25 nA")
mos("MB5", "vcn", "vcn", "vb2", "VSS", "nmos", 4, 4, 1, "one VGS above vb2 for the replica cascodes")
stack("MB6", "vb2", "vb2", "VSS", "VSS", "nmos", 0.3, 10, 4)
stack("MB7", "vb1", "vb2", "VSS", "VSS", "nmos", 0.3, 10, 4)
stack("MB3", "vb1", "vb1", "VDD", "VDD", "pmos", 0.5, 10, 4)
c("")
c("* WIRE LOADS")
c("CWA a VSS 10f ; pair and TIA routing")
c("CWB b VSS 10f")
c("CWS s VSS 10f")
c("CWOA oa VSS 10f")
c("CWOB ob VSS 10f")
c("CWOUT OUT VSS 5f")
c("CWOUTQ OUTQ VSS 5f")
if P["c_oa"]:
    c("")
    c("* COMPENSATION")
    wc = P["c_oa"]
    if P["rz"]:
        res("RZA", "oa", "za", P["rz"])
        res("RZB", "ob", "zb", P["rz"])
        c(f"XCA za VDD cap_cmim w={wc:g}u l={wc:g}u")
        c(f"XCB zb VDD cap_cmim w={wc:g}u l={wc:g}u")
    else:
        c(f"XCA oa VDD cap_cmim w={wc:g}u l={wc:g}u ; 0.6 pF with the M3 gates, dominant pole of the differential loop")
        c(f"XCB ob VDD cap_cmim w={wc:g}u l={wc:g}u")
if P.get("c_s"):
    c("* The tail node moves only in common mode. Its 15 pF makes the a, b, s cluster the dominant")
    c("* pole of the common-mode loop, which otherwise has two integrating nodes (oa/ob and s).")
    c(f"XCS s VSS cap_cmim w={P['c_s']:g}u l={P['c_s']:g}u")
c(".ends gm_cell")
open(sys.argv[1], 'w').write("\n".join(out) + "\n")
