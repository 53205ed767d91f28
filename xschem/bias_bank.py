"""Type out xschem/bias_bank.sch: binary-weighted nfet_01v8_lvt mirror bank."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import schgen

UNIT_W, UNIT_L = 1.5, 4.0        # one unit finger: 6 um2, deep subthreshold at 0.77 nA
SWITCH_W, SWITCH_L = 0.5, 0.5    # per finger: 0.1-0.3 mV drop at ss_0C, 2 pA/um off at ff_70C
INPUT_UNITS = 13                 # iref 10 nA over 13 units: unit 0.77 nA
BITS = [1, 2, 4, 8, 16, 32]
QBITS = [10, 21, 40]             # gain fingers per Q bit, I_f is 132 fingers: the ladder runs from Q 1.5 to 4.5 at tt
GAIN_FIXED = 114                 # qcode 0: 0.86 I_f; nominal qcode 5: 1.24 I_f, Q near 3.1 on the transistors
MASTER_DIODE = 33                # fingers at I_f/132
MASTER = "nfet_01v8"               # master line: 4x lower density than the DACs
RES_FINGERS = 132                # 33 units of I_f/33 each
OUTPUTS = ["ib_int1", "ib_fol1", "ib_int2", "ib_fol2"]

devices = []


def branch(name, out, gate, fingers, length, code, note="", model="nfet_01v8_lvt"):
    node = f"s_{name}"
    devices.append(dict(name=f"M{name}", model=model, W=UNIT_W * fingers, L=length,
                        nf=fingers, pins=dict(D=out, G=gate, S=node, B="vss"), note=note))
    devices.append(dict(name=f"S{name}", model="nfet_01v8", W=SWITCH_W * fingers, L=SWITCH_L,
                        nf=fingers, pins=dict(D=node, G=code, S="vss", B="vss")))


# input diode with an always-on dummy switch, so its source sits where every on branch's does
branch("in", "iref", "iref", INPUT_UNITS, UNIT_L, "vdd", "input diode: 13 units at iref 10 nA")

# four frequency outputs of 6 + fcode units
for out in OUTPUTS:
    tag = out[3:]
    branch(f"{tag}_fix", out, "iref", 6, UNIT_L, "vdd", f"{out}: 6 fixed units")
    for bit, weight in enumerate(BITS):
        branch(f"{tag}_b{bit}", out, "iref", weight, UNIT_L, f"fcode{bit}")

# master DAC: I_f turned around by a 4:1 pfet pair into a 33-finger diode at I_f/4
branch("m_fix", "master_pd", "iref", 6, UNIT_L, "vdd", "master DAC: I_f into the pfet diode")
for bit, weight in enumerate(BITS):
    branch(f"m_b{bit}", "master_pd", "iref", weight, UNIT_L, f"fcode{bit}")
devices.append(dict(name="MPD", model="pfet_01v8_lvt", W=4, L=8, nf=4,
                    pins=dict(S="vdd", G="master_pd", D="master_pd", B="vdd"),
                    note="turnaround diode, 4 fingers: W/L 0.5 keeps Vsd above 4 UT at 5 nA, ff_70C"))
devices.append(dict(name="MPO", model="pfet_01v8_lvt", W=1, L=8, nf=1,
                    pins=dict(S="vdd", G="master_pd", D="master_nd", B="vdd"),
                    note="turnaround output: one of MPD's fingers, I_f/4"))
branch("md", "master_nd", "master_nd", MASTER_DIODE, UNIT_L, "vdd",
       "master diode, 33 fingers at I_f/132: regular Vt keeps Vds above 4 UT at ff_70C", MASTER)

# gain and loop resistor share the master, so its error cancels in their ratio
branch("res", "ib_res", "master_nd", RES_FINGERS, UNIT_L, "vdd", "ib_res: 33 units of I_f/33, 792 um2", MASTER)
branch("g_fix", "ib_gain", "master_nd", GAIN_FIXED, UNIT_L, "vdd", f"ib_gain fixed part: {GAIN_FIXED} of the {RES_FINGERS} fingers of I_f", MASTER)
for bit, fingers in enumerate(QBITS):
    branch(f"g_q{bit}", "ib_gain", "master_nd", fingers, UNIT_L, f"qcode{bit}", model=MASTER)

# bias_ref current
branch("ref", "ib_ref", "master_nd", MASTER_DIODE, UNIT_L, "vdd", "ib_ref: 33 fingers, I_f/4", MASTER)

# estimated wire loads on the gate lines
for net in ["iref", "master_pd", "master_nd"]:
    devices.append(dict(name=f"Cw_{net}", model="capa", value="20f", pins=dict(p=net, m="vss"),
                        note="estimated wire load"))

ports = ([("iref", "ipin")] + [(f"fcode{b}", "ipin") for b in range(6)]
         + [(f"qcode{b}", "ipin") for b in range(3)]
         + [(name, "opin") for name in ["ib_int1", "ib_fol1", "ib_int2", "ib_fol2", "ib_gain",
                                        "ib_res", "ib_ref"]]
         + [("vdd", "iopin"), ("vss", "iopin")])
notes = ["Typed out by xschem/bias_bank.py.",
         "A branch of weight w is one device of w fingers of the unit (W multiples), with its nfet_01v8 switch",
         "at the source side scaled the same way, so every on finger sees the same switch drop as the input diode."]
schgen.write(sys.argv[1], "bias_bank", ports, devices, columns=8, notes=notes)
print(f"{len(devices)} devices")
