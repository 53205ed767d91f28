"""Type out an xschem leaf schematic from a device table (pins carry net labels)."""

PDK = "sky130_fd_pr"
PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}
MOS_ATTR = ("nf={nf} mult=1\n"
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
            "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
            "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
            "sa=0 sb=0 sd=0\n")


def kind_of(model):
    if model.startswith("nfet"):
        return "nfet"
    if model.startswith("pfet"):
        return "pfet"
    return "mim" if model == "cap_mim_m3_1" else "capa"


def fmt(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text


def write(path, title, ports, devices, columns=8, notes=()):
    """ports: [(name, 'ipin'|'opin'|'iopin')]; devices: dicts with name, model, pins, W, L, nf, note."""
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{title}}} 0 -220 0 0 0.6 0.6 {{}}")
    for index, note in enumerate(notes):
        lines.append(f"T {{{note}}} 0 {-160 + 25 * index} 0 0 0.3 0.3 {{}}")
    for index, (name, kind) in enumerate(ports):
        x, y = -400, index * 40
        lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{index + 1} lab={name}}}")
    label = 0
    for index, device in enumerate(devices):
        col, row = index % columns, index // columns
        x, y = 200 + col * 420, 200 + row * 260
        kind = kind_of(device["model"])
        if kind in ("nfet", "pfet"):
            attr = (f"name={device['name']}\nL={fmt(device['L'])}\nW={fmt(device['W'])}\n"
                    + MOS_ATTR.format(nf=device.get("nf", 1))
                    + f"model={device['model']}\nspiceprefix=X\n")
            symbol = f"{PDK}/{device['model']}.sym"
        elif kind == "mim":
            attr = (f"name={device['name']} model=cap_mim_m3_1 W={fmt(device['W'])} "
                    f"L={fmt(device['L'])} MF=1 spiceprefix=X")
            symbol = f"{PDK}/cap_mim_m3_1.sym"
        else:
            attr = f"name={device['name']} m=1 value={device['value']}"
            symbol = "devices/capa.sym"
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attr}}}")
        for pin, (dx, dy) in PINS[kind].items():
            label += 1
            net = device["pins"][pin]
            flip = "0 0" if dx >= 0 else "0 1"
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} {flip} {{name=l{label} lab={net}}}")
        if device.get("note"):
            lines.append(f"T {{{device['note']}}} {x + 60} {y - 60} 0 0 0.25 0.25 {{}}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
