#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_schematics.py   types out the loop blocks' xschem schematics
# ---------------------------------------------------------------------------
"""Write xschem/pfd.sch, charge_pump.sch, cp_buffer.sch, park_bias.sch, park_loop.sch, reset_stretch.sch
and park_detect.sch.

Every device is drawn with net labels on its pins, so the schematics are flat lists that read like a
netlist. The dummy-node buffer is typed out once into charge_pump.sch and once, with its loop open,
into cp_buffer.sch for the stability bench, from the same device list.
"""

import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
COLUMN = 200
ROW = 320
PER_ROW = 10


# ---------------------------------------------------------------------------
# devices
# ---------------------------------------------------------------------------
class Device:
    def __init__(self, kind, name, pins, size, note=None):
        self.kind, self.name, self.pins, self.size, self.note = kind, name, pins, size, note


def nfet(name, d, g, s, b="VSS", w=0.5, l=0.15, nf=1, note=None):
    return Device("nfet", name, dict(d=d, g=g, s=s, b=b), dict(w=w, l=l, nf=nf), note)


def pfet(name, d, g, s, b="VDD", w=1.0, l=0.15, nf=1, note=None):
    return Device("pfet", name, dict(d=d, g=g, s=s, b=b), dict(w=w, l=l, nf=nf), note)


def mim(name, top, bottom, w, l, note=None):
    return Device("mim", name, dict(c0=top, c1=bottom), dict(w=w, l=l), note)


def wire(name, node, value="2f", note=None):
    return Device("capa", name, dict(p=node, m="VSS"), dict(value=value), note)


# ---------------------------------------------------------------------------
# gates
# ---------------------------------------------------------------------------
def inverter(name, a, y, wn=0.5, wp=1.0, l=0.15, why="minimum logic, p twice n for even edges"):
    return [pfet(f"{name}P", y, a, "VDD", w=wp, l=l, note=why), nfet(f"{name}N", y, a, "VSS", w=wn, l=l, note=why)]


def nand2(name, a, b, y, wn=1.0, wp=1.0, why="logic, series nfets doubled to match one pfet"):
    return [
        pfet(f"{name}PA", y, a, "VDD", w=wp, note=why),
        pfet(f"{name}PB", y, b, "VDD", w=wp, note=why),
        nfet(f"{name}NA", y, a, f"{name}_x", w=wn, note=why),
        nfet(f"{name}NB", f"{name}_x", b, "VSS", w=wn, note=why),
    ]


def nor2(name, a, b, y, wn=0.5, wp=2.0, why="logic, series pfets four times the nfet"):
    return [
        pfet(f"{name}PA", f"{name}_x", a, "VDD", w=wp, note=why),
        pfet(f"{name}PB", y, b, f"{name}_x", w=wp, note=why),
        nfet(f"{name}NA", y, a, "VSS", w=wn, note=why),
        nfet(f"{name}NB", y, b, "VSS", w=wn, note=why),
    ]


def passgate(name, a, y, on, off, wn=0.5, wp=1.0, why="p twice n for even on-resistance"):
    """Transmission gate between a and y, conducting while on is high and off is low."""
    return [nfet(f"{name}N", y, on, a, w=wn, note=why), pfet(f"{name}P", y, off, a, w=wp, note=why)]


def flop(name, d, clock, q, clear=None, clear_bar=None, preset=None, preset_bar=None, force=True):
    """Static master-slave flip-flop on the rising clock edge, with asynchronous clear or preset.

    The master's gate forces the value that the slave shows after the clear or preset is released,
    so a release while the clock is high leaves Q alone. With force, a device on each latch node
    forces that node as well, so the latches hold the cleared value however short the clear is.
    Those devices fight the input passgate while the clear is held, so a flip-flop whose clear
    lasts many cycles goes without them.
    """
    n = name
    devices = inverter(f"{n}CI", clock, f"{n}_ckb") + inverter(f"{n}CB", f"{n}_ckb", f"{n}_ck")
    devices += passgate(f"{n}T1", d, f"{n}_m1", f"{n}_ckb", f"{n}_ck")
    if clear:
        devices += nand2(f"{n}GM", f"{n}_m1", clear_bar, f"{n}_m2")
    else:
        devices += nor2(f"{n}GM", f"{n}_m1", preset, f"{n}_m2")
    devices += inverter(f"{n}IM", f"{n}_m2", f"{n}_m3")
    devices += passgate(f"{n}T2", f"{n}_m3", f"{n}_m1", f"{n}_ck", f"{n}_ckb")
    devices += passgate(f"{n}T3", f"{n}_m2", f"{n}_s1", f"{n}_ck", f"{n}_ckb")
    if clear:
        devices += nor2(f"{n}GS", f"{n}_s1", clear, q)
    else:
        devices += nand2(f"{n}GS", f"{n}_s1", preset_bar, q)
    devices += inverter(f"{n}IS", q, f"{n}_s3")
    devices += passgate(f"{n}T4", f"{n}_s3", f"{n}_s1", f"{n}_ckb", f"{n}_ck")

    # Both latches are also forced directly, so a short self-timed clear (the PFD's
    # reset pulse) leaves them in the cleared state without racing their own loops.
    if not force:
        return devices
    if clear:
        devices += [
            nfet(f"{n}KM", f"{n}_m1", clear, "VSS", w=0.5, note="master to 0 while clear is high"),
            pfet(f"{n}KS", f"{n}_s1", clear_bar, "VDD", w=1.0, note="slave to 1 while clear is high"),
        ]
    else:
        devices += [
            pfet(f"{n}KM", f"{n}_m1", preset_bar, "VDD", w=1.0, note="master to 1 while preset is high"),
            nfet(f"{n}KS", f"{n}_s1", preset, "VSS", w=0.5, note="slave to 0 while preset is high"),
        ]
    return devices


# ---------------------------------------------------------------------------
# xschem text
# ---------------------------------------------------------------------------
def place(device, x, y):
    lines = []
    p, s = device.pins, device.size
    if device.kind in ("nfet", "pfet"):
        lines.append(
            f"C {{sky130_fd_pr/{device.kind}_01v8.sym}} {x} {y} 0 0 {{name={device.name} "
            f"L={s['l']} W={s['w']} nf={s['nf']} mult=1 model={device.kind}_01v8 spiceprefix=X}}"
        )
        top, bottom = ("d", "s") if device.kind == "nfet" else ("s", "d")
        pins = [(x + 20, y - 30, p[top]), (x - 20, y, p["g"]), (x + 20, y + 30, p[bottom]),
                (x + 20, y, p["b"])]
    elif device.kind == "mim":
        lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={device.name} "
            f"model=cap_mim_m3_1 W={s['w']} L={s['l']} MF=1 spiceprefix=X}}"
        )
        pins = [(x, y - 30, p["c0"]), (x, y + 30, p["c1"])]
    else:
        lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={device.name} value={s['value']}}}")
        pins = [(x, y - 30, p["p"]), (x, y + 30, p["m"])]
    for px, py, net in pins:
        lines.append(f"C {{lab_pin.sym}} {px} {py} 0 0 {{name=l_{device.name}_{px}_{py} lab={net}}}")
    if device.note:
        lines.append(f"T {{{device.note}}} {x - 60} {y - 60} 0 0 0.2 0.2 {{}}")
    return lines


def schematic(name, title, ports, devices, notes=()):
    names = [d.name for d in devices]
    duplicate = {n for n in names if names.count(n) > 1}
    if duplicate:
        raise ValueError(f"{name}: repeated device names {sorted(duplicate)}")
    lines = [HEADER.rstrip("\n"), f"T {{{name}.sch  {title}}} 0 -520 0 0 0.4 0.4 {{}}"]
    for k, note in enumerate(notes):
        lines.append(f"T {{{note}}} 0 {-480 + 25 * k} 0 0 0.25 0.25 {{}}")
    symbols = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    for k, (port, direction) in enumerate(ports):
        lines.append(f"C {{{symbols[direction]}}} 40 {-300 + 30 * k} 0 0 {{name=p{k + 1} lab={port}}}")
    for k, device in enumerate(devices):
        x = 300 + COLUMN * (k % PER_ROW)
        y = 100 + ROW * (k // PER_ROW)
        lines += place(device, x, y)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# pfd
# ---------------------------------------------------------------------------
def pfd():
    devices = inverter("IRST", "RST", "rstb")

    # flip-flops, UP on FB and DN on REF
    devices += flop("FU", "VDD", "FB", "qu", clear="rall", clear_bar="rallb")
    devices += flop("FD", "dgate", "REF", "qd", clear="rall", clear_bar="rallb")
    devices += inverter("IUA", "qu", "upb") + inverter("IUB", "upb", "UP", wn=1.0, wp=2.0, why="drives the pump switches")
    devices += inverter("IDA", "qd", "dnb") + inverter("IDB", "dnb", "DN", wn=1.0, wp=2.0, why="drives the pump switches")

    # start gate, opened by UP itself
    devices += nor2("GG", "RST", "gateb", "gate") + nor2("GB", "UP", "gate", "gateb")

    # fast start path
    # The latch, set through UP, opens the gate about 0.7 ns after FB at ss_cold,
    # too late for a REF edge 0.4 ns behind. FB with the UP master's captured 1
    # opens DN's input two gates after FB, and the latch keeps it open once the
    # first reset has cleared that master. GXA loads REF as GFA loads FB, so
    # the converters stay matched.
    devices += nand2("GFA", "FB", "FU_m3", "fastb", wn=1.0, wp=1.0,
                     why="FB while UP's master holds a 1, fast fall")
    devices += nand2("GFB", "fastb", "gateb", "dgate", wn=1.0, wp=2.0,
                     why="DN's input, fast path or the latched gate; wide p for the rise")
    devices += nand2("GXA", "REF", "FD_m3", "fastx", wn=1.0, wp=1.0,
                     why="dummy, loads REF and DN's master as GFA loads FB and UP's")

    # reset path and its delay
    devices += nand2("RA", "qu", "qd", "both_b", wn=1.2, wp=1.0,
                     why="n sized to centre the reset pulse between 150 and 300 ps over corners")
    devices += nand2("RB", "rstb", "both_b", "rall", wn=2.0, wp=1.85,
                     why="drives both clears; wide to keep the reset pulse short")
    devices += inverter("RC", "rall", "rallb", wn=1.0, wp=2.0, why="drives both clear-bar inputs")

    devices += [wire("CWUP", "UP"), wire("CWDN", "DN")]
    notes = [
        "tristate PFD: UP from FB, DN from REF, cleared together after the reset delay",
        "DN's flip-flop samples the start gate, which only UP can open after RST, so FB edge k pairs with REF edge k+1",
        "until the latch opens, FB itself opens DN's input while UP's master holds the 1 it will show on that FB edge",
        "gate as D input, not as a clock gate: a gated clock would make a REF edge when the gate opens",
        "flip-flop master gates force the cleared value, so a clear released while the clock is high leaves Q low",
    ]
    ports = [("REF", "in"), ("FB", "in"), ("RST", "in"), ("UP", "out"), ("DN", "out"),
             ("VDD", "inout"), ("VSS", "inout")]
    return schematic("pfd", "tristate PFD with start gating", ports, devices, notes)


# ---------------------------------------------------------------------------
# charge pump and its dummy-node buffer
# ---------------------------------------------------------------------------
def pump_bias():
    return [
        nfet("MB", "pb", "VBN", "VSS", w=16, l=0.5, nf=2, note="a third of a cell tail, for beta of 0.18 to 0.4"),
        pfet("MPD", "pb", "pb", "VDD", w=16, l=0.5, nf=4, note="diode, one to one with MPS; wide so MB keeps its VDS at park, ss_cold"),
    ]


def dummy_buffer(inp, inn, out):
    # The tail has its own diode at half MPD's current density, and the pair is
    # short and wide, so both stay saturated with V_CTRL near 0.4 V at ss_cold.
    return [
        nfet("MBT", "bd", "VBN", "VSS", w=16, l=0.5, nf=2, note="one pump current"),
        pfet("MTD", "bd", "bd", "VDD", w=32, l=0.5, nf=8, note="diode, half MAT, wide for a low VSDAT in MAT"),
        pfet("MAT", "bt", "bd", "VDD", w=64, l=0.5, nf=16, note="twice the pump current"),
        pfet("MAA", "ba", inp, "bt", b="bt", w=16, l=0.15, nf=4, note="pair in its own well, for headroom"),
        pfet("MAB", out, inn, "bt", b="bt", w=16, l=0.15, nf=4, note="matches MAA"),
        nfet("MNA", "ba", "ba", "VSS", w=1, l=1, note="mirror load, long for gain"),
        nfet("MNB", out, "ba", "VSS", w=1, l=1, note="matches MNA"),
        mim("CDUM", out, "VSS", w=10, l=10, note="output pole, sets the buffer's margin"),
        wire("CWDUM", out),
    ]


def charge_pump():
    devices = inverter("IRST", "RST", "rstb")

    # switch drive, held off by RST
    devices += nand2("GU", "UP", "rstb", "upib") + inverter("IU", "upib", "upi")
    devices += inverter("ID", "DN", "dnb") + nor2("GD", "dnb", "RST", "dni")
    devices += inverter("IDI", "dni", "dnib")

    # currents from VBN
    devices += pump_bias()
    devices += [
        pfet("MPS", "ps", "pb", "VDD", w=16, l=0.5, nf=4, note="UP source"),
        nfet("MNS", "ns", "VBN", "VSS", w=16, l=0.5, nf=2, note="DN sink, equal to MB, sized with the tail for headroom at park"),
        pfet("MUP", "VCTRL", "upib", "ps", w=4, nf=2, note="switch; at W=1 it held ps 0.9 V above V_CTRL and pushed MPS into triode at ss_cold"),
        pfet("MUX", "vdum", "upi", "ps", w=4, nf=2, note="matches MUP"),
        nfet("MDN", "VCTRL", "dni", "ns", w=2, note="switch, half MUP for equal on-resistance"),
        nfet("MDX", "vdum", "dnib", "ns", w=2, note="matches MDN"),
    ]

    # dummy node held at V_CTRL
    devices += dummy_buffer("VCTRL", "vdum", "vdum")

    # loop capacitor and park switch
    devices += [
        mim("CLOOP", "VCTRL", "VDD", w=31.5, l=31.5, note="C_LOOP, 2 pF to VDD"),
        nfet("MPKN", "VCTRL", "RST", "VPARK", w=4, nf=2, note="park switch, n half; settles C_LOOP within 30 ns of the supply at ss_hot"),
        pfet("MPKP", "VCTRL", "rstb", "VPARK", w=8, nf=2, note="park switch, p twice n"),
        wire("CWCTRL", "VCTRL", "5f"),
    ]
    notes = [
        "current steering: each source runs all the time, into VCTRL or into the dummy node",
        "the buffer holds the dummy node at V_CTRL, so a switch closing shares no charge",
        "UP sources into VCTRL (slower line), DN sinks",
    ]
    ports = [("UP", "in"), ("DN", "in"), ("RST", "in"), ("VCTRL", "inout"), ("VPARK", "in"),
             ("VBN", "in"), ("VDD", "inout"), ("VSS", "inout")]
    return schematic("charge_pump", "steered pump, C_LOOP and park switch", ports, devices, notes)


def cp_buffer():
    devices = pump_bias() + dummy_buffer("INP", "INN", "OUT")
    notes = ["charge pump's dummy-node buffer with its feedback open, for the stability bench"]
    ports = [("INP", "in"), ("INN", "in"), ("OUT", "out"), ("VBN", "in"), ("VDD", "inout"),
             ("VSS", "inout")]
    return schematic("cp_buffer", "charge pump buffer, loop open", ports, devices, notes)


# ---------------------------------------------------------------------------
# park bias
# ---------------------------------------------------------------------------
CSC_SIDE = 12.0


def park_devices(gate="g", output="g", sense="y"):
    """Devices of park_bias. The stability copy gives the gates of M1 and M2 a net of their own."""
    devices = inverter("IRST", "RST", "rstb")
    g, y = gate, sense

    # cell load copy, twice over
    # Two load copies at twice I_PARK give VPARK the same level at twice the
    # conductance, which halves the settling of C_LOOP and CPK after a supply
    # ramp. M1 draws only while RST is high.
    devices += [
        pfet("MLD1", "VPARK", "VPARK", "VDD", w=4, l=0.15, nf=2, note="load diode, as in the cell"),
        pfet("MLD2", "VPARK", "VPARK", "VDD", w=4, l=0.15, nf=2, note="load bias half"),
        pfet("MLD3", "VPARK", "VPARK", "VDD", w=4, l=0.15, nf=2, note="second copy, diode"),
        pfet("MLD4", "VPARK", "VPARK", "VDD", w=4, l=0.15, nf=2, note="second copy, bias half"),
        nfet("M1", "VPARK", g, "VSS", w=96, l=0.5, nf=12, note="2 I_PARK, two cell tails, so g stays within the amplifier's swing at ss_cold"),
        mim("CPK", "VPARK", "VDD", w=22, l=22, note="VPARK to VDD, as C_LOOP"),
    ]

    # switch clock, running only while RST is high
    # The switches are wide enough to settle C_SC within half a period at
    # ss_cold, so they get a gated clock of their own and load REF only with
    # these two gates while the loop is locked.
    devices += nor2("GCK", "REFB", "rstb", "ck", wn=1, wp=4, why="ck = REF and RST")
    devices += nand2("GCB", "REF", "RST", "ckb", wn=2, wp=2, why="ckb, the complement of ck, edge for edge")

    # two phases that never overlap
    # Each phase waits for the other's driven gate to turn off, so MSV and TSY
    # are never on together and VDD never feeds the sense node directly.
    devices += nor2("GP2", "ckb", "p1d", "p2", wn=1, wp=4, why="transfer phase, after MSV is off")
    devices += nor2("GP1", "ck", "tgn", "p1", wn=1, wp=4, why="reset phase, after TSY is off")
    devices += inverter("IP1", "p1", "msvb", wn=2, wp=4, why="drives MSV's gate")
    devices += inverter("IP1D", "msvb", "p1d", why="MSV's gate state, back to GP2")
    devices += inverter("IP2", "p2", "tgp", wn=2, wp=4, why="drives TSY's pfet")
    devices += inverter("IP2N", "tgp", "tgn", wn=2, wp=4, why="drives TSY's nfet, and back to GP1")

    # switched capacitor from VDD to the sense node
    devices += [
        mim("CSC", "x", "VDD", w=CSC_SIDE, l=CSC_SIDE, note="C_SC, sets the park delay"),
        pfet("MSV", "x", "msvb", "VDD", w=8, nf=2, note="resets C_SC to VDD, settled to 0.1 % in half a period at ss_cold"),
    ]
    devices += passgate("TSY", "x", y, "tgn", "tgp", wn=16, wp=16,
                        why="moves C_SC's charge to y, settled in half a period at ss_cold")
    devices += [
        nfet("M2", y, g, "VSS", w=48, l=0.5, nf=6, note="half of M1, a cell tail"),
        mim("CY", y, "VSS", w=20, l=20, note="smooths the switched charge on y"),
        mim("CC", y, g, w=20, l=20, note="Miller capacitor around M2"),
    ]

    # amplifier, sense node against VPARK
    devices += [
        pfet("MAT", "at", "rstb", "VDD", w=2, l=2, note="on only while RST is high"),
        pfet("MAA", "aa", y, "at", b="at", w=8, l=0.15, nf=2, note="weak inversion, low VSG"),
        pfet("MAB", output, "VPARK", "at", b="at", w=8, l=0.15, nf=2, note="matches MAA"),
        nfet("MNA", "aa", "aa", "VSS", w=1, l=1, note="mirror load, long for gain"),
        nfet("MNB", output, "aa", "VSS", w=1, l=1, note="matches MNA"),
        nfet("MGO", output, "rstb", "VSS", w=0.5, note="off while RST is low"),
    ]

    # start-up
    # With VPARK within a threshold of VDD the pair is cut off, M2 is off and
    # the sense node rises to VDD. This happens at power-up and when RST rises
    # from lock, as VPARK shares charge with C_LOOP. MSX then lets MSK pull su
    # low, and MSP lifts g until M2 brings the sense node down, which turns
    # MSX back on. MSK is long so that MSX holds su near VDD at the park level.
    devices += [
        pfet("MSX", "su", y, "VDD", w=2, l=0.15, note="off while y is near VDD"),
        nfet("MSK", "su", "RST", "VSS", w=0.5, l=8, note="long and weak, so MSX overrides it"),
        pfet("MSR", "su", "RST", "VDD", w=0.5, note="holds su high while RST is low"),
        pfet("MSP", output, "su", "VDD", w=1, l=0.5, note="lifts g"),
    ]
    return devices


def park_bias():
    devices = park_devices()
    notes = [
        "VPARK: each cell load copy carries I_PARK = C_SC f_REF (VDD - VPARK)",
        "the amplifier sets M1 and M2 so that the sense node y equals VPARK",
        "MSP lifts g while the sense node sits near VDD and the pair is cut off",
    ]
    ports = [("REF", "in"), ("REFB", "in"), ("RST", "in"), ("VPARK", "out"), ("VDD", "inout"),
             ("VSS", "inout")]
    return schematic("park_bias", "switched-capacitor park level", ports, devices, notes)


# ---------------------------------------------------------------------------
# reset stretch
# ---------------------------------------------------------------------------
COUNT_BITS = 6


def reset_stretch():
    devices = inverter("IRST", "RST", "rstb")

    # count enabled once RSTI is high and the line is parked
    devices += nand2("GC", "rq", "PARKED", "countb") + inverter("ICN", "countb", "count")

    # REF cycles since the line parked
    # The count stays cleared through lock, so its flip-flops have no forcing
    # devices, which fought the open input passgates, about 230 uA in all.
    clock = "REF"
    for k in range(COUNT_BITS):
        devices += flop(f"C{k}", f"cb{k}", clock, f"c{k}", clear="countb", clear_bar="count", force=False)
        devices += inverter(f"IC{k}", f"c{k}", f"cb{k}")
        clock = f"cb{k}"
    devices += flop("FDN", "VDD", f"c{COUNT_BITS - 1}", "done", clear="countb", clear_bar="count",
                    force=False)

    # release on REF, two stages
    # The count is cleared while RSTI is low, so done falls again after the
    # release. The gate keeps RSTI low from then on until RST rises.
    devices += inverter("IDN", "done", "doneb")
    devices += nand2("GK", "rq", "doneb", "keepb")
    devices += nand2("GR", "rstb", "keepb", "hold")
    devices += flop("S1", "hold", "REF", "h1", preset="RST", preset_bar="rstb")
    devices += flop("S2", "h1", "REF", "rq", preset="RST", preset_bar="rstb")
    devices += inverter("IQA", "rq", "rqb") + inverter("IQB", "rqb", "RSTI", wn=1.0, wp=2.0, why="drives RSTI across the IP")
    devices += [wire("CWRSTI", "RSTI", "5f")]
    notes = [
        f"RSTI rises with RST and falls on REF once RST is low and {2 ** (COUNT_BITS - 1)} REF cycles have passed since PARKED rose",
        "two REF flip-flops after the gate, since RST is asynchronous to REF",
    ]
    ports = [("RST", "in"), ("REF", "in"), ("PARKED", "in"), ("RSTI", "out"), ("VDD", "inout"),
             ("VSS", "inout")]
    return schematic("reset_stretch", "reset held for the park level to settle", ports, devices,
                     notes)


# ---------------------------------------------------------------------------
# park detector
# ---------------------------------------------------------------------------
PARK_UNITS = 7


def park_detect():
    devices = inverter("IRST", "RST", "rstb")

    # V_CTRL against VPARK
    # The switch from VPARK carries C_LOOP's current, so V_CTRL trails VPARK
    # until the park level has nearly settled. MA and MB are load copies at
    # V_CTRL and VPARK in unit fingers, ten against seven, so MA wins once
    # V_CTRL is within about 30 mV of VPARK (8 to 46 mV over the corners at
    # each one's park level). Every node here reads "not parked" at 0 V,
    # since at power-up they start there and the copies stay off while
    # VPARK and V_CTRL ride near VDD. VPARK carries 50 to 90 mV of ripple
    # from C_SC, which would trip the comparator on its peaks without CSN.
    # Once parked and released the detector has nothing to judge until RST
    # rises again, so MEN cuts its supply, about 20 uA of the locked power.
    # sense then falls, seen falls, and the latch holds.
    devices += nand2("GE", "rstb", "PARKED", "enb") + inverter("IE", "enb", "off")
    devices += [pfet("MEN", "vsw", "off", "VDD", w=32, l=0.15, nf=8,
                     note="supply switch, under the 32 mV of a 16 um one at ff_cold; sense's high level falls with its drop toward the gate threshold")]
    devices += [pfet(f"MB{k}", "nb", "VPARK", "vsw", w=1, l=0.15, note="load copy at VPARK, unit finger")
                for k in range(PARK_UNITS)]
    devices += [pfet(f"MA{k}", "sense", "VCTRL", "vsw", w=1, l=0.15, note="load copy at V_CTRL, three units more")
                for k in range(PARK_UNITS + 3)]
    devices += [
        nfet("MNA", "nb", "nb", "VSS", w=10, l=1, nf=20, note="mirror, 20 like fingers"),
        nfet("MNB", "sense", "nb", "VSS", w=10, l=1, nf=20, note="matches MNA"),
        nfet("MPD", "sense", "VDD", "VSS", w=0.42, l=16, note="least current, far above both copies' leakage"),
        mim("CSN", "sense", "VSS", w=10, l=10, note="averages VPARK's switched-capacitor ripple over a REF period"),
    ]

    # line biased, VBN above an nfet threshold
    devices += [
        nfet("MV", "vd", "VBN", "VSS", w=6, l=0.5, nf=2, note="tail copy, on once VBN is alive"),
        pfet("MVD", "vd", "vd", "vsw", w=1, l=0.5, note="diode"),
        pfet("MVO", "alive", "vd", "vsw", w=4, l=0.5, nf=4, note="four times MV's current"),
        nfet("MVL", "alive", "VDD", "VSS", w=0.42, l=8, note="least current, far above MV's leakage"),
    ]
    devices += nand2("GS", "sense", "alive", "seenb") + inverter("IS", "seenb", "seen")

    # latch, cleared by RST unless parked
    devices += nor2("GR", "rstb", "seen", "clear")
    devices += nor2("GQ", "clear", "parkedb", "PARKED") + nor2("GQB", "seen", "PARKED", "parkedb")
    devices += [wire("CWPK", "PARKED")]
    notes = [
        "PARKED rises once V_CTRL has come within about 30 mV of VPARK with the line biased, and holds until RST rises",
        "while RST is high the latch follows the comparator",
    ]
    ports = [("VCTRL", "in"), ("VPARK", "in"), ("VBN", "in"), ("RST", "in"), ("PARKED", "out"),
             ("VDD", "inout"), ("VSS", "inout")]
    return schematic("park_detect", "latched park detector", ports, devices, notes)


def park_loop():
    devices = park_devices(gate="G", output="GA", sense="Y")
    notes = [
        "park_bias with its loop open at g: GA is the amplifier output, G the gates of M1 and M2 and the Miller capacitor",
        "Y is the sense node, brought out for the switched capacitor's average conductance in .ac",
    ]
    ports = [("REF", "in"), ("REFB", "in"), ("RST", "in"), ("VPARK", "out"), ("Y", "inout"),
             ("G", "in"), ("GA", "out"), ("VDD", "inout"), ("VSS", "inout")]
    return schematic("park_loop", "park level amplifier, loop open", ports, devices, notes)


BLOCKS = {
    "pfd": pfd,
    "charge_pump": charge_pump,
    "cp_buffer": cp_buffer,
    "park_bias": park_bias,
    "park_loop": park_loop,
    "reset_stretch": reset_stretch,
    "park_detect": park_detect,
}

if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "xschem")
    for name, build in BLOCKS.items():
        (folder / f"{name}.sch").write_text(build())
