"""Types out the thd bench's stack-room includes from one list of OTAs."""
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
# OTA, its internal node prefix, its output node
OTAS = [
    ("ap1_int", "xdut.xcore.xap1.xint_", "xdut.xcore.xap1.x"),
    ("ap1_fol", "xdut.xcore.xap1.xfol_", "xdut.ap1"),
    ("ap2_int", "xdut.xcore.xap2.xint.", "xdut.xcore.xap2.x"),
    ("ap2_fol", "xdut.xcore.xap2.xfol.", "xdut.vo"),
    ("gain", "xdut.xcore.xgain.", "out"),
    ("res", "xdut.xcore.xres.", "out"),
]
SWINGS = [("x1", "xdut.xcore.xap1.x"), ("ap1", "xdut.ap1"), ("x2", "xdut.xcore.xap2.x"),
          ("vo", "xdut.vo"), ("out", "out")]
HEADER = "* Typed out by benches/room_swing.py; edit that script, not this file.\n"


def parts(prefix, node):
    """Each stacked device's source-drain voltage, by part."""
    return [("pb", f"v(vdd) - v({prefix}po)"), ("pt", f"v({prefix}po) - v({node})"),
            ("nt", f"v({node}) - v({prefix}mo)"), ("nb", f"v({prefix}mo)"),
            ("tail", f"v(vdd) - v({prefix}sp)"), ("tailn", f"v(vdd) - v({prefix}sn)"),
            ("pair", f"v({prefix}sp) - v({prefix}dp)"), ("pairn", f"v({prefix}sn) - v({prefix}dn)")]


def save_lines():
    nodes = ["vdd"] + [node for _, node in SWINGS if node != "out"]
    for _, prefix, _ in OTAS:
        nodes += [prefix + name for name in ("po", "mo", "sp", "sn", "dp", "dn")]
    return [HEADER + "* nodes that benches/room_swing.inc reads", "save " + " ".join(nodes)]


def room_lines():
    lines = [HEADER + "* Room of every stacked device at the peaks of the tone, over the kept cycles: the least",
             "* source-drain voltage of each OTA's pfet output stack (bottom, top), nfet stack (top, bottom),",
             "* tail and pair, and the peak swing of each loop node. The record holds the kept cycles only.",
             "", "let t_first = time[0]", "let t_last = time[length(time) - 1]", ""]
    names = []
    for ota, prefix, node in OTAS:
        lines.append(f"* {ota}")
        for part, expression in parts(prefix, node):
            lines.append(f"let peak_room = 1000*({expression})")
            lines.append(f"meas tran peak_room_{ota}_{part}_mv min peak_room from=$&t_first to=$&t_last")
            names.append(f"$&peak_room_{ota}_{part}_mv")
    for name, node in SWINGS:
        lines.append(f"meas tran swing_{name}_pp pp v({node}) from=$&t_first to=$&t_last")
        lines.append(f"let swing_{name}_peak_mv = 500*swing_{name}_pp")
    lines.append("print " + " ".join(f"swing_{name}_peak_mv" for name, _ in SWINGS))
    lines.append("compose peak_rooms values " + " ".join(names))
    lines.append("let peak_room_min_mv = vecmin(peak_rooms)")
    lines.append("print peak_room_min_mv")
    return lines


if __name__ == "__main__":
    (BENCHES / "room_swing_save.inc").write_text("\n".join(save_lines()) + "\n")
    (BENCHES / "room_swing.inc").write_text("\n".join(room_lines()) + "\n")
