#!/usr/bin/env python3
"""Type out the xschem leaf schematics mi_ota, pseudo_res and ap_cap."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# pin offsets of the kit symbols
PFET = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}
NFET = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
TWO = {"top": (0, -30), "bottom": (0, 30)}


class Sheet:
    def __init__(self):
        self.lines = []
        self.count = 0

    def label(self, x, y, net, right):
        self.count += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.count} sig_type=std_logic lab={net}}}")

    def pin(self, kind, x, y, net):
        self.count += 1
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.count} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, x, y, name, model, width, length, d, g, s, b, reason):
        pins = PFET if model.startswith("pfet") else NFET
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
            f"L={length}\nW={width}\nnf=1\nmult=1\n"
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
            "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
            "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
            f"sa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n}}")
        for pin, net in (("d", d), ("g", g), ("s", s), ("b", b)):
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net, dx > 0)
        self.text(x + 40, y - 60, reason)

    def mim(self, x, y, name, side, top, bottom, reason=None):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
            f"{{name={name} model=cap_mim_m3_1 W={side} L={side} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top, False)
        self.label(x, y + 30, bottom, False)
        if reason:
            self.text(x + 30, y - 60, reason)

    def wire_load(self, x, y, name, net, value):
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.label(x, y - 30, net, False)
        self.label(x, y + 30, "vss", False)

    def write(self, cell):
        (HERE / f"{cell}.sch").write_text(HEADER + "\n".join(self.lines) + "\n")


def pseudo_res():
    sheet = Sheet()
    for index, net in enumerate(("a", "b", "vss")):
        sheet.pin("iopin", -200, index * 40, net)
    reason = "cutoff, gate on source: R 0.93 T at tt_27C, 6.7 T at ss_0C, 19 G at ff_70C; W 1.68 for 4 times the current of W 0.42"
    sheet.mos(0, 0, "M1", "nfet_01v8_lvt", 1.68, 4, "a", "b", "b", "vss", reason)
    sheet.mos(300, 0, "M2", "nfet_01v8_lvt", 1.68, 4, "b", "a", "a", "vss", "mirror image of M1 for the other polarity")
    sheet.write("pseudo_res")


def ap_cap():
    sheet = Sheet()
    sheet.pin("iopin", -200, 0, "top")
    sheet.pin("iopin", -200, 40, "bot")
    sheet.text(0, -120, "15 units of 32 x 32 um: about 31 pF at tt; the channel centre near 200 Hz at tt on the nominal fcode 15")
    for index in range(15):
        sheet.mim(100 * (index % 4), 120 * (index // 4), f"C{index + 1}", 32, "top", "bot")
    sheet.write("ap_cap")


def self_cascode(sheet, row, model, body, devices, bottom, top, bottom_reason, top_reason):
    """Place a row of self-cascode mirror devices; bottom and top are (W, L)."""
    for index, (name, d, g, s, part) in enumerate(devices):
        width, length = bottom if part == "bottom" else top
        reason = bottom_reason if part == "bottom" else top_reason
        sheet.mos(400 * index, row, name, model, width, length, d, g, s, body, reason)


def mi_ota():
    sheet = Sheet()
    ports = [("ipin", "inp1"), ("ipin", "inp2"), ("ipin", "inn1"), ("ipin", "inn2"), ("opin", "out"),
             ("ipin", "ibias"), ("ipin", "vb"), ("ipin", "vcm"), ("ipin", "pu"),
             ("iopin", "vdd"), ("iopin", "vss")]
    for index, (kind, net) in enumerate(ports):
        sheet.pin(kind, -400, index * 40, net)

    # power-up inverter: pu high holds, pu_b low turns the clamps on
    row = 0
    sheet.mos(-400, row - 300, "MIP", "pfet_01v8_lvt", 1, 0.35, "pu_b", "pu", "vdd", "vdd", "inverter, drives gates only")
    sheet.mos(0, row - 300, "MIN", "nfet_01v8_lvt", 1, 0.35, "pu_b", "pu", "vss", "vss", "inverter, drives gates only")

    # bias diode, tails and power-up switches
    sheet.mos(-400, row, "MSI", "nfet_01v8_lvt", 4, 0.5, "bd", "pu_b", "ibias", "vss",
              "series switch to the bank's sink: drops 1 mV at ss_0C, opens on hold")
    sheet.mos(0, row, "MHB", "pfet_01v8", 1, 0.5, "bd", "pu_b", "vdd", "vdd",
              "pulls the tail gates to vdd on hold; standard Vt so it leaks fA into bd in run")
    sheet.mos(400, row, "MB", "pfet_01v8_lvt", 40, 10, "bd", "bd", "vdd", "vdd",
              "local diode for the bank's sink: 400 um2 for tail matching, W/L 4 so the bank's output keeps 0.12 V at fcode 63, ss_0C")
    sheet.mos(800, row, "MT1", "pfet_01v8_lvt", 40, 10, "sp", "bd", "vdd", "vdd", "tail of the + side, equal to MB")
    sheet.mos(1200, row, "MT2", "pfet_01v8_lvt", 40, 10, "sn", "bd", "vdd", "vdd", "tail of the - side, equal to MB")

    # bulk-driven pair: each side 2 strings of 2 units in series, W/L 20 as one unit, 4 times its area
    row = 300
    internal = []
    for side, (drain, source, bulk) in enumerate((("dp", "sp", "bp"), ("dn", "sn", "bn"))):
        for string in range(2):
            nodes = [source, f"{drain}_string{string + 1}", drain]
            internal.append(nodes[1])
            for step in range(2):
                index = 2 * string + step
                if index == 0:
                    reason = ("unit W10/L0.5 as bias_ref's replica: a longer device has another Vth; "
                              "4 units halve the Vth mismatch; 16 units broke the op at ss_0C and Q at ff_70C")
                else:
                    reason = "unit of the array"
                sheet.mos(400 * index, row + 300 * side, f"MP{side + 1}_{index + 1}", "pfet_01v8_lvt", 10, 0.5,
                          nodes[step + 1], "vb", nodes[step], bulk, reason)

    # triode degeneration between the sources
    row = 1500
    sheet.mos(0, row, "MD1", "pfet_01v8_lvt", 5, 0.5, "sm", "vss", "sp", "bp",
              "sets gm per input with the array; gate on vss, with gate on vb it cut gm to a third")
    sheet.mos(400, row, "MD2", "pfet_01v8_lvt", 5, 0.5, "sm", "vss", "sn", "bn",
              "as MD1, shares the n-well bn; its Vth mismatch moves the offset by 0.2 mV")

    # self-cascode nfet mirrors: the bottom device sets the diode voltage, the wide top one cascodes it
    row = 1800
    nfets = [("MNA1", "ma", "dp", "vss", "bottom"), ("MNA2", "dp", "dp", "ma", "top"),
             ("MNO1", "mo", "dp", "vss", "bottom"), ("MNO2", "out", "dp", "mo", "top"),
             ("MNB1", "mb", "dn", "vss", "bottom"), ("MNB2", "dn", "dn", "mb", "top"),
             ("MNC1", "mc", "dn", "vss", "bottom"), ("MNC2", "pd", "dn", "mc", "top")]
    self_cascode(sheet, row, "nfet_01v8_lvt", "vss", nfets, (10, 8), (80, 4),
                 "sets the current: 80 um2 for matching, more costs phase at dp; W/L 1.25 keeps the pair's drain low at ss_0C",
                 "W/L 16 times the bottom's; L 4 for output resistance")

    # self-cascode pfet mirror to the output: wide so its gate pd clears the nfet below at ss_0C
    row = 2100
    pfets = [("MPA1", "pm", "pd", "vdd", "bottom"), ("MPA2", "pd", "pd", "pm", "top"),
             ("MPO1", "po", "pd", "vdd", "bottom"), ("MPO2", "out", "pd", "po", "top")]
    self_cascode(sheet, row, "pfet_01v8_lvt", "vdd", pfets, (32, 16), (160, 8),
                 "W/L 2: VSG 0.49 V at ss_0C; 512 um2 for matching, 60 mV across it leaves the top 100 mV",
                 "W/L 10 times the bottom's; L 8 gives the gain in the 0.2 V above vcm")

    # power-up hold: pfet clamps of the bulks and the output to vcm, on while pu_b is low
    row = 2400
    sheet.mos(0, row, "MHP", "pfet_01v8_lvt", 0.42, 4, "bp", "pu_b", "vcm", "bp",
              "in the well bp, no junction bias; narrow and long: off it leaks far less than the pseudo-resistors pass")
    sheet.mos(400, row, "MHN", "pfet_01v8_lvt", 0.42, 4, "bn", "pu_b", "vcm", "bn", "clamp of bn, in the well bn")
    sheet.mos(800, row, "MHO", "pfet_01v8_lvt", 4, 1, "out", "pu_b", "vcm", "vdd",
              "clamp of out: 38 pF from 0 V to vcm in 2.6 ms at ss_0C; L 1 keeps its off leakage from the gain at ff_70C")

    # capacitive bulk dividers, top plate on the bulk
    row = 2700
    for index, (net, bulk) in enumerate((("inp1", "bp"), ("inp2", "bp"), ("inn1", "bn"), ("inn2", "bn"))):
        x = 300 * index
        sheet.mim(x, row, f"C{index + 1}", 22, bulk, net, "C_B 1 pF" if index == 0 else None)
        # the first instance carries the symbol, since the kit's library path does not hold this folder
        if index == 0:
            sheet.lines.append(f"C {{pseudo_res.sym}} {x + 150} {row} 0 0 {{name=XR{index + 1} embed=true}}")
            sheet.lines.append("[\n" + SYMBOL + "]")
        else:
            sheet.lines.append(f"C {{pseudo_res.sym}} {x + 150} {row} 0 0 {{name=XR{index + 1}}}")
        sheet.label(x + 110, row, net, False)
        sheet.label(x + 190, row, bulk, True)
        sheet.label(x + 150, row + 40, "vss", False)

    # n-well estimate of each side until drawn: junction to substrate and wiring
    row = 3000
    for index, bulk in enumerate(("bp", "bn")):
        x = 300 * index
        sheet.lines.append(
            f"C {{sky130_fd_pr/diode.sym}} {x} {row} 0 0 "
            f"{{name=D{index + 1} model=model__parasitic__diode_ps2nw area=200 perim=60 spiceprefix=X}}")
        sheet.label(x, row + 30, "vss", False)
        sheet.label(x, row - 30, bulk, False)
        sheet.wire_load(x + 100, row, f"CW{bulk}", bulk, "30f")
    sheet.text(0, row - 90, "n-well of a side about 200 um2, 60 um of edge: 4 pair units, degeneration, clamp")

    # estimated wire loads
    row = 3300
    loads = [("sp", "20f"), ("sn", "20f"), ("sm", "10f"), ("dp", "20f"), ("dn", "20f"), ("ma", "10f"),
             ("mb", "10f"), ("mc", "10f"), ("mo", "10f"), ("pd", "20f"), ("pm", "10f"), ("po", "10f"),
             ("bd", "20f"), ("pu_b", "20f")]
    for index, (net, value) in enumerate(loads):
        sheet.wire_load(150 * index, row, f"CW{net}", net, value)
    for index, net in enumerate(internal):
        sheet.wire_load(150 * index, row + 200, f"CW{net}", net, "10f")
    sheet.write("mi_ota")


SYMBOL = """v {xschem version=3.4.5 file_version=1.2}
K {type=primitive
format="@name @pinlist pseudo_res"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -20 -10 20 -10 {}
L 4 -20 10 20 10 {}
L 4 -20 -10 -20 10 {}
L 4 20 -10 20 10 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 10 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} -20 -30 0 0 0.2 0.2 {}
"""


def symbol():
    (HERE / "pseudo_res.sym").write_text(SYMBOL)


if __name__ == "__main__":
    symbol()
    pseudo_res()
    ap_cap()
    mi_ota()
    print("wrote mi_ota.sch, pseudo_res.sch, pseudo_res.sym, ap_cap.sch")
