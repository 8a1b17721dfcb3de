"""Writes xschem/kc_uvlo.sch, which is generated: edit this script and run it, not the sheet. The leaf holds UTAP
low while VIN is too close to BAT."""
from pathlib import Path

MOS_PROPS = '''ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0'''

count = [0]


def label(x, y, flip, net):
    count[0] += 1
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{count[0]} lab={net}}}\n"


def note(text, x, y):
    return f"T {{{text}}} {x} {y} 0 0 0.16 0.16 {{}}\n"


def mos(kind, name, x, y, w, l, d, g, s, b, comment=None):
    out = (f"C {{sky130_fd_pr/{kind}_g5v0d10v5.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf=1 mult=1\n"
           f"{MOS_PROPS}\nmodel={kind}_g5v0d10v5 spiceprefix=X}}\n")
    top, bottom = (d, s) if kind == "nfet" else (s, d)
    out += label(x + 20, y - 30, 1, top) + label(x + 20, y + 30, 1, bottom)
    out += label(x - 20, y, 0, g) + label(x + 20, y, 1, b)
    if comment:
        out += note(comment, x + 10, y + 45)
    return out


def res(name, x, y, w, l, top, bottom):
    out = f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} model=res_high_po spiceprefix=X mult=1}}\n"
    return out + label(x, y - 30, 1, top) + label(x, y + 30, 1, bottom) + label(x - 20, y, 0, "VSS")


def pair(name, x, y, drain, comment):
    return (mos("nfet", name, x, y, 0.84, 20, drain, "IBIAS", f"{name}X", "VSS", comment)
            + mos("nfet", f"{name}L", x + 260, y, 0.84, 20, f"{name}X", "IBIAS", "VSS", "VSS"))


text = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
for number, (kind, net) in enumerate([("iopin", "VIN"), ("iopin", "VSS"), ("iopin", "BAT"), ("ipin", "IBIAS"),
                                      ("ipin", "PD"), ("iopin", "UTAP")]):
    text += f"C {{{kind}.sym}} -400 {-400 + 40 * number} 0 0 {{name=p{number + 1} lab={net}}}\n"

# PD inverter and bias copies
y = 0
text += mos("pfet", "MP1", 0, y, 1, 0.5, "PDB", "PD", "VIN", "VIN", "PD input inverter")
text += mos("nfet", "MN1", 260, y, 0.5, 0.5, "PDB", "PD", "VSS", "VSS")
text += pair("MC1", 520, y, "CS", "100 nA copies on the kc_bias diode: BAT diode")
text += pair("MC2", 1040, y, "CP", "read-out load")
text += pair("MC3", 1560, y, "CQ", "against the comparator PMOS")

# comparator
y = 240
text += note("OK when VIN is above BAT + 100 nA * R_OK: 0.23 V rising, 0.15 V falling", -20, y - 80)
text += mos("pfet", "MKD", 0, y, 4, 4, "CG", "CG", "BAT", "BAT", "BAT diode, own well, 16 um2 against VT mismatch")
text += mos("nfet", "MKS", 260, y, 1, 4, "CG", "PDB", "CS", "VSS",
            "no cell current in power-down; L = 4 um for low leakage")
text += mos("pfet", "MKC", 520, y, 4, 4, "CQ", "CG", "CR", "CR", "matched comparator PMOS, own well")
text += mos("pfet", "MKH", 780, y, 4, 0.5, "CH", "PD", "VIN", "VIN", "R_OK header, off in power-down")
text += mos("pfet", "MKW", 1040, y, 1, 0.5, "CT", "OKCB", "CH", "VIN", "hysteresis: shorts RK1 to RK3 while OK")
text += mos("nfet", "MKQ", 1300, y, 0.5, 0.5, "CQ", "PD", "VSS", "VSS", "power-down: CQ low")
text += mos("pfet", "MKX", 1560, y, 1, 0.5, "CX", "PDB", "VIN", "VIN", "power-down: CX high")

# R_OK
y = 480
nets = ["CH", "K1", "K2", "CT", "K4", "K5", "K6", "K7", "K8", "CR"]
for index in range(9):
    text += res(f"RK{index + 1}", 260 * index, y, 0.35, 255, nets[index], nets[index + 1])
text += note("R_OK, 9 units of 255 kohm: 2.3 Mohm, 1.5 Mohm with RK1 to RK3 shorted", 30, y + 45)

# read-out and start-up delay
y = 720
text += mos("pfet", "MKP", 0, y, 1, 4, "CP", "CP", "VIN", "VIN", "load bias from VIN")
text += mos("pfet", "MKL", 260, y, 1, 4, "CX", "CP", "VIN", "VIN", "load, 100 nA")
text += mos("nfet", "MKT", 520, y, 1, 1, "CX", "CQ", "VSS", "VSS", "threshold stage, trips near 0.7 V")
text += mos("pfet", "MKI0", 780, y, 1, 8, "CI", "CP", "VIN", "VIN",
            "starved pull-up, so OKD can rise only once the bias is up")
text += mos("pfet", "MKI1", 1040, y, 1, 0.5, "OKD", "CX", "CI", "VIN")
text += mos("nfet", "MKI2", 1300, y, 1, 0.5, "OKD", "CX", "VSS", "VSS")
text += (f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} 1560 {y} 0 0 {{name=CKD model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}}\n"
         + label(1560, y - 30, 1, "OKD") + label(1560, y + 30, 1, "VSS")
         + note("0.3 pF against about 50 nA: OKD rises about 12 us after CX falls, "
                "which masks the comparator while its bias starts", 1590, y + 45))
text += mos("pfet", "MKI3", 1820, y, 0.42, 2, "OKCB", "OKD", "VIN", "VIN",
            "long L limits crowbar current on the slow OKD edge")
text += mos("nfet", "MKI4", 2080, y, 0.42, 2, "OKCB", "OKD", "VSS", "VSS")

# floor override
y = 960
text += mos("nfet", "MKU", 0, y, 1, 0.5, "UTAP", "OKCB", "VSS", "VSS",
            "holds the floor tap low until VIN is OK, so kc_bias keeps EN low")
text += "C {capa.sym} 260 960 0 0 {name=Cw1 m=1 value=10f}\n" + label(260, 930, 1, "UTAP") + label(260, 990, 1, "VSS")
text += note("wire estimate: UTAP from kc_bias", 290, y + 45)

text += note("generated by xschem/kc_uvlo.py", 0, -200)
Path(__file__).with_suffix(".sch").write_text(text)
