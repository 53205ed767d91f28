"""Type out xschem/bias_ref.sch: vcm divider, vb replica loop and power-up hold."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import schgen

STACK = 7          # identical elements; vcm on the fifth from vss: 5/7 = 0.714 vdd
STACK_W, STACK_L = 4.0, 1.0
devices = []


def mos(name, model, d, g, s, b, w, l, nf=1, note=""):
    devices.append(dict(name=name, model=model, W=w, L=l, nf=nf, pins=dict(D=d, G=g, S=s, B=b), note=note))


# input diode and its copies: unit finger W 4/L 8 at ib/2, so 4 nA/sq at the nominal ib
mos("MP1", "pfet_01v8_lvt", "ib", "ib", "vdd", "vdd", 8, 8, nf=2,
    note="input diode, W/L 1: Vsg 0.50 V at 13 nA, ss_0C, leaves the bank's sink 0.13 V")
mos("MP2", "pfet_01v8_lvt", "src", "ib", "vdd", "vdd", 16, 8, nf=4, note="replica feed, I_f/2")
mos("MP4", "pfet_01v8_lvt", "nb", "ib", "vdd", "vdd", 4, 8, note="tail reference, I_f/8")

# pair replica: one string of the pair's 2 x 2 array at that string's current, so with its source
# on vcm the pair's source sits on vcm too, and its well junction carries no forward bias
mos("MR1", "pfet_01v8_lvt", "rmid", "vb", "src", "vcm", 10, 0.5,
    note="pair replica: one string of the pair's array, two W 10/0.5 units in series at I_f/2, bulk on vcm")
mos("MR2", "pfet_01v8_lvt", "vss", "vb", "rmid", "vcm", 10, 0.5)

# loop amplifier: forces src onto vcm by moving vb
mos("MNB", "nfet_01v8_lvt", "nb", "nb", "vss", "vss", 2, 4, nf=2, note="tail diode")
mos("MNT", "nfet_01v8_lvt", "tail", "nb", "vss", "vss", 1, 4, note="tail, I_f/16")
mos("MN1", "nfet_01v8_lvt", "d1", "src", "tail", "vss", 1, 8,
    note="input on the replica source, W/L 0.125: high Vgs keeps the tail at 95 mV at ss_0C")
mos("MN2", "nfet_01v8_lvt", "o1", "vcm", "tail", "vss", 1, 8, note="input on vcm")
mos("MP5", "pfet_01v8_lvt", "d1", "d1", "vdd", "vdd", 1, 8,
    note="mirror load, 4 nA/sq: Vsg 0.42 V at ss_0C, 2 UT at ff_70C")
mos("MP6", "pfet_01v8_lvt", "o1", "d1", "vdd", "vdd", 1, 8)
mos("MP9", "pfet_01v8_lvt", "vb", "o1", "vdd", "vdd", 4, 8, nf=4,
    note="output stage at the load's density: o1 sits on d1, no systematic offset; pulls vb near vdd at ff_70C")
mos("MN5", "nfet_01v8_lvt", "vb", "nb", "vss", "vss", 2, 4, nf=2, note="output stage sink, I_f/8: pulls vb to 10 mV at ss_0C")
devices.append(dict(name="CC", model="cap_mim_m3_1", W=22, L=22, pins=dict(c0="vb", c1="o1"),
                    note="Miller compensation, 1 pF"))

# vcm divider of identical pfets, each in its own well, so the ratio holds at every corner
nodes = ["vss"] + [f"k{index}" for index in range(1, STACK)] + ["vdd"]
nodes[5] = "vdiv"
for index in range(STACK):
    top, bottom = nodes[index + 1], nodes[index]
    mos(f"MK{index + 1}", "pfet_01v8_lvt", bottom, bottom, top, top, STACK_W, STACK_L,
        note="divider element, own well" if index == 0 else "")

# vcm follower: the divider carries only picoamperes at ss_0C and could not charge the decoupling
mos("MNT2", "nfet_01v8_lvt", "tail2", "nb", "vss", "vss", 1, 4, note="follower tail, I_f/16")
mos("MN3", "nfet_01v8_lvt", "d3", "vdiv", "tail2", "vss", 1, 8, note="input on the divider tap, as MN1")
mos("MN4", "nfet_01v8_lvt", "vcm", "vcm", "tail2", "vss", 1, 8, note="feedback input")
mos("MP7", "pfet_01v8_lvt", "d3", "d3", "vdd", "vdd", 1, 8, note="mirror load, as MP5")
mos("MP8", "pfet_01v8_lvt", "vcm", "d3", "vdd", "vdd", 1, 8)
devices.append(dict(name="CV", model="cap_mim_m3_1", W=39, L=39, pins=dict(c0="vcm", c1="vss"),
                    note="vcm decoupling, 3 pF, the follower's dominant pole"))

# power-up hold: a 5 pF MIM from vdd holds the timer node at vdd while the supply rises, and an
# I_f/133 sink from the tail diode discharges it; a sink cannot exceed its mirror's share of ib at any
# supply, whereas a pfet source gated from ib ran fully on at ff_70C while the bank pulled ib low.
# All logic is on low-Vt devices: the regular-Vt pfet carries under 0.1 nA at 0.63 V and ss_0C
mos("MNC", "nfet_01v8_lvt", "por", "nb", "vss", "vss", 0.6, 20, note="timer sink, W/L 0.03 against MNB's 0.5: I_f/133")
devices.append(dict(name="CP", model="cap_mim_m3_1", W=50, L=50, pins=dict(c0="por", c1="vdd"),
                    note="timer capacitor, 5 pF, bottom plate on vdd"))
mos("MPI1", "pfet_01v8_lvt", "n1", "por", "vdd", "vdd", 0.42, 4,
    note="weak pfet, W/L 0.1: little crowbar current, and at ff_70C its leakage at Vsg 0 stays below the nfet's")
mos("MNI1", "nfet_01v8_lvt", "n1", "por", "vss", "vss", 1, 0.5, note="strong nfet, W/L 2: n1 low from a 50 mV supply on")
mos("MNF", "nfet_01v8_lvt", "por", "n1", "vss", "vss", 0.42, 1, note="snaps the timer to vss once it trips")
mos("MPI2", "pfet_01v8_lvt", "pu", "n1", "vdd", "vdd", 0.84, 1, note="drives the OTAs' hold switches; L 1 for little leakage")
mos("MNI2", "nfet_01v8_lvt", "pu", "n1", "vss", "vss", 0.42, 1)

# estimated wire loads
for net in ["src", "rmid", "o1", "d1", "nb", "tail", "tail2", "d3", "vdiv", "por", "n1"] + [node for node in nodes[1:-1] if node != "vdiv"]:
    devices.append(dict(name=f"Cw_{net}", model="capa", value="10f", pins=dict(p=net, m="vss"),
                        note="estimated wire load" if net == "src" else ""))

ports = [("ib", "iopin"), ("vb", "opin"), ("vcm", "opin"), ("pu", "opin"), ("vdd", "iopin"), ("vss", "iopin")]
notes = ["Typed out by xschem/bias_ref.py."]
schgen.write(sys.argv[1], "bias_ref", ports, devices, columns=6, notes=notes)
print(f"{len(devices)} devices")
