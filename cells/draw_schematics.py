#!/usr/bin/env python3
"""Draw the danpi_integrator and danpi_clkgen schematics and symbols."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = "cells/draw_schematics.py"

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"

# grid of one device cell in the drawing
CELL_WIDTH = 1000
CELL_HEIGHT = 140
ROWS = 8

JUNCTIONS = (
    "Junction areas and perimeters: as, ad, ps and pd are left at 0 on every MOS, so the kit's "
    "sg13_lv subcircuit computes them from w and ng."
)


class Mos:
    def __init__(self, name, kind, drain, gate, source, bulk, width, length, note):
        self.name = name
        self.kind = kind
        self.drain = drain
        self.gate = gate
        self.source = source
        self.bulk = bulk
        self.width = width
        self.length = length
        self.note = note


class Cap:
    def __init__(self, name, plus, minus, note, side=None, value=None):
        self.name = name
        self.plus = plus
        self.minus = minus
        self.note = note
        self.side = side
        self.value = value


def nmos(name, drain, gate, source, width, length=0.13, note=""):
    return Mos(name, "n", drain, gate, source, "VSSA", width, length, note)


def pmos(name, drain, gate, source, width, length=0.13, note=""):
    return Mos(name, "p", drain, gate, source, "VDDA", width, length, note)


def um(value):
    return f"{value:g}u"


# Gates of the clock generator, drawn as transistors

def inverter(name, a, y, wn=0.15, wp=0.3, length=0.13, note="", ln=None, lp=None):
    return [
        nmos(f"{name}n", y, a, "VSSA", wn, ln or length, note),
        pmos(f"{name}p", y, a, "VDDA", wp, lp or length, ""),
    ]


def nand(name, inputs, y, wn, wp, note="", ln=0.13):
    devices = []
    node = "VSSA"
    for index, a in enumerate(inputs):
        upper = y if index == len(inputs) - 1 else f"{name}_s{index}"
        devices.append(nmos(f"{name}n{index}", upper, a, node, wn, ln, note=note if index == 0 else ""))
        node = upper
    for index, a in enumerate(inputs):
        devices.append(pmos(f"{name}p{index}", y, a, "VDDA", wp))
    return devices


def nor(name, inputs, y, wn, wp, note="", lp=0.13):
    devices = []
    for index, a in enumerate(inputs):
        devices.append(nmos(f"{name}n{index}", y, a, "VSSA", wn, note=note if index == 0 else ""))
    node = "VDDA"
    for index, a in enumerate(inputs):
        lower = y if index == len(inputs) - 1 else f"{name}_s{index}"
        devices.append(pmos(f"{name}p{index}", lower, a, node, wp, lp))
        node = lower
    return devices


def aoi(name, groups, y, wn, wp, note=""):
    """AND-OR-invert: y = !(AND(groups[0]) | AND(groups[1]) | ...)."""
    devices = []
    for group_index, group in enumerate(groups):
        node = "VSSA"
        for index, a in enumerate(group):
            upper = y if index == len(group) - 1 else f"{name}_n{group_index}{index}"
            first = group_index == 0 and index == 0
            devices.append(nmos(f"{name}n{group_index}{index}", upper, a, node, wn,
                                note=note if first else ""))
            node = upper
    node = "VDDA"
    for group_index, group in enumerate(groups):
        lower = y if group_index == len(groups) - 1 else f"{name}_p{group_index}"
        for index, a in enumerate(group):
            devices.append(pmos(f"{name}p{group_index}{index}", lower, a, node, wp))
        node = lower
    return devices


def latch(name, data, clock, clockb, q, qb, note=""):
    """Transmission-gate latch, transparent while clock is high."""
    store = f"{name}_m"
    return [
        nmos(f"{name}in", store, clock, data, 0.15, note=note),
        pmos(f"{name}ip", store, clockb, data, 0.15),
        *inverter(f"{name}b", store, qb),
        *inverter(f"{name}q", qb, q),
        nmos(f"{name}fn", store, clockb, q, 0.15,
             note="feedback gate, closed while the latch holds"),
        pmos(f"{name}fp", store, clock, q, 0.15),
    ]


# Cells

INTEGRATOR_PINS = [
    ("INP", "ipin"), ("INN", "ipin"), ("IP", "iopin"), ("IN", "iopin"),
    ("ph1", "ipin"), ("ph1d", "ipin"), ("ph1db", "ipin"), ("ph2", "ipin"),
    ("selhi", "ipin"), ("selhib", "ipin"), ("sello", "ipin"), ("sellob", "ipin"),
    ("join", "ipin"), ("joinb", "ipin"), ("rst", "ipin"),
    ("VDDA", "iopin"), ("VSSA", "iopin"),
]

CLKGEN_PINS = [
    ("clk", "ipin"), ("d", "ipin"), ("rst_int", "ipin"), ("first", "ipin"),
    ("ph1", "opin"), ("ph1d", "opin"), ("ph1db", "opin"), ("ph2", "opin"),
    ("selhi", "opin"), ("selhib", "opin"), ("sello", "opin"), ("sellob", "opin"),
    ("join", "opin"), ("joinb", "opin"), ("rst", "opin"),
    ("VDDA", "iopin"), ("VSSA", "iopin"),
]

# Cs: 1.5 fF/um2 plus 0.04 fF/um of edge, so 4.03 um square gives 25.0 fF
CS_SIDE = 4.03
# each Cf half: 65.70 um square gives 6.49 pF on 4317 um2, under the 5625 um2 of MIM.g
CF_SIDE = 65.70
# common-mode capacitor: 18.2 um square gives 0.50 pF
CM_SIDE = 18.2

# switch sizes
TOP_W = 0.4
TEE_W = 0.3
MID_W = 0.15
SWITCH_W = 0.15
INPUT_W = 1.5
RESET_W = 0.3
RAIL_PL = 0.33
RAIL_NL = 1.2
JOIN_L = 1.0


def integrator():
    groups = []
    groups.append(("Capacitors", [
        Cap("CSP", "tpp", "bpp", "Cs positive side, 25 fF, top plate toward IP", side=CS_SIDE),
        Cap("CSN", "tpn", "bpn", "Cs negative side, 25 fF, top plate toward IN", side=CS_SIDE),
        Cap("CF1", "IP", "IN", "Cf half, 6.49 pF, bottom plate on IN", side=CF_SIDE),
        Cap("CF2", "IN", "IP", "Cf half, 6.49 pF, bottom plate on IP, so both nodes carry one bottom plate",
            side=CF_SIDE),
        Cap("CCP", "IP", "VSSA", "0.50 pF holds the common mode of IP against the comparator's kickback",
            side=CM_SIDE),
        Cap("CCN", "IN", "VSSA", "as CCP", side=CM_SIDE),
    ]))
    groups.append(("Top plates to VSSA in phase 1", [
        nmos("MTP", "tpp", "ph1", "VSSA", TOP_W,
             note="1.7 kOhm at fast, 46 ps with Cs, so the slowed input edge lasts 12 of its time constants"),
        nmos("MTN", "tpn", "ph1", "VSSA", TOP_W, note="as MTP"),
    ]))
    groups.append(("Phase-2 T-switches", [
        nmos("MTAP", "tpp", "ph2", "midp", TEE_W,
             note="2.2 kOhm at fast, 120 ps with Cs for the pair; narrow to keep the top-plate and middle "
                  "node capacitance, which leaks the state like Cs, near 10 % of Cs"),
        nmos("MTBP", "midp", "ph2", "IP", TEE_W, note="as MTAP"),
        nmos("MTMP", "midp", "ph1", "VSSA", MID_W, note="middle node to VSSA in phase 1, minimum size"),
        nmos("MTAN", "tpn", "ph2", "midn", TEE_W, note="as MTAP"),
        nmos("MTBN", "midn", "ph2", "IN", TEE_W, note="as MTAP"),
        nmos("MTMN", "midn", "ph1", "VSSA", MID_W, note="as MTMP"),
    ]))
    groups.append(("Input transmission gates on ph1d", [
        nmos("MINP", "bpp", "ph1d", "INP", INPUT_W,
             note="1.5 um: at mid supply, slow and -40 C a 0.15 um gate is 1.85 MOhm, 46 ns with Cs, "
                  "so the sample kept the previous reference; 185 kOhm settles within ph1d"),
        pmos("MIPP", "bpp", "ph1db", "INP", INPUT_W, note="as MINP"),
        nmos("MINN", "bpn", "ph1d", "INN", INPUT_W, note="as MINP"),
        pmos("MIPN", "bpn", "ph1db", "INN", INPUT_W, note="as MINP"),
    ]))
    groups.append(("Reference rails in phase 2", [
        pmos("MHP", "bpp", "selhib", "vddr", SWITCH_W,
             note="minimum size for the least charge on the floating plates"),
        nmos("MLP", "bpp", "sello", "vssr", SWITCH_W, note="as MHP"),
        nmos("MHN", "bpn", "selhi", "vssr", SWITCH_W, note="as MHP"),
        pmos("MLN", "bpn", "sellob", "vddr", SWITCH_W, note="as MHP"),
        pmos("MKH", "vddr", "VSSA", "VDDA", SWITCH_W, RAIL_PL,
             note="always on, limits the bottom-plate current to about 20 uA at fast, so a 1.26 V edge "
                  "lasts 12 time constants of the T-switch pair with Cs; its own charge never moves, "
                  "and only one side draws on it at a time"),
        nmos("MKL", "vssr", "VDDA", "VSSA", SWITCH_W, RAIL_NL, note="always on, as MKH"),
    ]))
    groups.append(("Idle share and reset", [
        nmos("MJN", "bpp", "join", "bpn", SWITCH_W, JOIN_L,
             note="long, so the joined plates move slowly; its charge lands on both sides alike"),
        pmos("MJP", "bpp", "joinb", "bpn", SWITCH_W, JOIN_L, note="as MJN"),
        nmos("MRX", "IP", "rst", "IN", 3 * RESET_W,
             note="clears 64 mV to 0.2 mV at slow within the two reset half cycles"),
        nmos("MRP", "IP", "rst", "VSSA", RESET_W,
             note="common mode of the reset; W = 0.3 um leaks less than 0.15 um when off"),
        nmos("MRN", "IN", "rst", "VSSA", RESET_W, note="as MRP"),
    ]))
    return groups


DRIVE = dict(wn=0.3, wp=0.6)
DELAY_L = 1.3


def clkgen():
    groups = []
    groups.append(("Phase 1: NOR with the delayed ph2d, driver and delayed copies", [
        *inverter("IC", "clk", "clkb", note="clock input, minimum size"),
        *nor("N1", ["clkb", "fb2"], "n1", 0.15, 0.6, note="phase-1 NOR, PMOS stack doubled"),
        *inverter("I1A", "n1", "ph1b"),
        *inverter("I1B", "ph1b", "ph1", wn=0.6, wp=1.2,
                  note="ph1 driver: two top-plate and two middle switches, comparator clock and its route"),
        *inverter("I1C", "ph1", "ph1x", **DRIVE),
        *inverter("I1D", "ph1x", "ph1d", wn=0.3, wp=0.6,
                  note="ph1d: drives about 16 fF of drawn route, so its edge stays inside 3 ns of clk at slow"),
        *inverter("I1E", "ph1", "ph1db", wn=0.3, wp=0.6, ln=0.3,
                  note="ph1db: NMOS a little long, so the fall that closes the input gates trails ph1d's rise"),
        *inverter("D1A", "ph1d", "fb1a", length=DELAY_L,
                  note="long channel sets the non-overlap gap with little corner spread"),
        *inverter("D1B", "fb1a", "fb1", length=DELAY_L, note="as D1A"),
    ]))
    groups.append(("Phase 2: NOR with the delayed ph1d, driver and delayed copy", [
        *nor("N2", ["clk", "fb1"], "n2", 0.15, 0.6, note="phase-2 NOR, PMOS stack doubled"),
        *inverter("I2A", "n2", "ph2b"),
        *inverter("I2B", "ph2b", "ph2", wn=0.15, wp=0.6, ln=0.3,
                  note="ph2 driver: four T-switch devices; the weak NMOS slows the turn-off, "
                       "so the channel charge leaves through IP and not onto the top plate"),
        *inverter("I2C", "ph2", "ph2x", wn=0.6, wp=0.3,
                  note="low threshold: ph2d falls only once ph2 is below the T-switch threshold"),
        *inverter("I2D", "ph2x", "ph2d", note="ph2d: select gates and the phase-1 delay", **DRIVE),
        *inverter("D2A", "ph2d", "fb2a", length=DELAY_L, note="as D1A"),
        *inverter("D2B", "fb2a", "fb2", length=DELAY_L, note="as D1A"),
    ]))
    groups.append(("Latches, transparent while ph1 is high", [
        *latch("LD", "d", "ph1", "ph1b", "dl", "dlb", note="minimum-size latch"),
        *latch("LF", "first", "ph1", "ph1b", "firstl", "firstlb", note="minimum-size latch"),
        *latch("LR", "rst_int", "ph1", "ph1b", "rstl", "rstlb", note="minimum-size latch"),
    ]))
    groups.append(("Reference selects and idle share", [
        *nand("SH", ["ph2d", "dl", "firstlb"], "selhib", 0.3, 0.15,
              note="selhib = !(ph2d & dl & !firstl), NMOS stack doubled"),
        *inverter("SHI", "selhib", "selhi"),
        *nand("SL", ["ph2d", "dlb", "firstlb"], "sellob", 0.3, 0.15, note="sellob = !(ph2d & !dl & !firstl)"),
        *inverter("SLI", "sellob", "sello"),
        *nand("SJ", ["ph2d", "firstl"], "joinb", 0.3, 0.15, note="joinb = !(ph2d & firstl)"),
        *inverter("SJI", "joinb", "join"),
    ]))
    groups.append(("Integrator reset", [
        *aoi("RA", [["rstl", "ph2"], ["first", "firstl", "ph1"]], "rstb", 0.3, 0.45,
             note="the phase-1 term also takes first itself, so the stale firstl at the start "
                  "of cycle 2 cannot pulse rst"),
        *inverter("RI", "rstb", "rst", note="rst driver: three reset switches"),
    ]))
    return groups


# Drawing

def label(x, y, net, index, right):
    flip = 1 if right else 0
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{index} sig_type=std_logic lab={net}}}"


class Sheet:
    def __init__(self, title):
        self.lines = []
        self.labels = 0
        self.title = title

    def text(self, x, y, words, size=0.3):
        words = words.replace("{", "").replace("}", "")
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def next_label(self):
        self.labels += 1
        return self.labels

    def device(self, item, x, y):
        if isinstance(item, Mos):
            self.mos(item, x, y)
        else:
            self.cap(item, x, y)

    def mos(self, m, x, y):
        symbol = NMOS if m.kind == "n" else PMOS
        model = "sg13_lv_nmos" if m.kind == "n" else "sg13_lv_pmos"
        self.lines.append(
            f"C {{{symbol}}} {x} {y} 0 0 {{name={m.name} l={um(m.length)} w={um(m.width)} ng=1 m=1 "
            f"model={model} spiceprefix=X}}")
        top, bottom = (m.drain, m.source) if m.kind == "n" else (m.source, m.drain)
        self.lines.append(label(x - 20, y, m.gate, self.next_label(), False))
        self.lines.append(label(x + 20, y - 30, top, self.next_label(), True))
        self.lines.append(label(x + 20, y + 30, bottom, self.next_label(), True))
        self.lines.append(label(x + 20, y, m.bulk, self.next_label(), True))
        if m.note:
            self.text(x + 120, y - 20, m.note, 0.2)

    def cap(self, c, x, y):
        if c.side is not None:
            self.lines.append(
                f"C {{{CMIM}}} {x} {y} 0 0 {{name={c.name} model=cap_cmim w={um(c.side)} l={um(c.side)} "
                f"m=1 spiceprefix=X}}")
        else:
            self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={c.name} m=1 value={c.value}}}")
        self.lines.append(label(x, y - 30, c.plus, self.next_label(), True))
        self.lines.append(label(x, y + 30, c.minus, self.next_label(), True))
        self.text(x + 120, y - 20, c.note, 0.2)

    def pins(self, pins, x, y):
        for index, (name, kind) in enumerate(pins):
            self.lines.append(f"C {{{kind}.sym}} {x} {y + 40 * index} 0 0 {{name=p{index + 1} lab={name}}}")

    def write(self, path):
        header = [
            "v {xschem version=3.4.6 file_version=1.2}",
            "G {}",
            "K {}",
            "V {}",
            "S {}",
            "E {}",
        ]
        with open(path, "w", encoding="utf-8") as handle:
            handle.write("\n".join(header + self.lines) + "\n")


def draw(name, pins, groups, notes):
    sheet = Sheet(name)
    sheet.text(-400, -400, f"{name}, generated by {SCRIPT}", 0.5)
    for index, note in enumerate(notes):
        sheet.text(-400, -340 + 30 * index, note, 0.25)
    sheet.pins(pins, -300, 0)
    column = 0
    for title, devices in groups:
        x0 = column * CELL_WIDTH
        sheet.text(x0 - 20, -100, title, 0.3)
        for index, item in enumerate(devices):
            sheet.device(item, x0 + 40 + (index // ROWS) * CELL_WIDTH, (index % ROWS) * CELL_HEIGHT)
        column += (len(devices) + ROWS - 1) // ROWS
    sheet.write(os.path.join(HERE, f"{name}.sch"))


def symbol(name, pins):
    inputs = [p for p, kind in pins if kind == "ipin"]
    outputs = [p for p, kind in pins if kind in ("opin", "iopin") and p not in ("VDDA", "VSSA")]
    rows = max(len(inputs), len(outputs))
    height = 20 * rows + 40
    top = -height // 2
    lines = [
        "v {xschem version=3.4.6 file_version=1.2}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 -100 {top} 100 {top} {{}}",
        f"L 4 -100 {-top} 100 {-top} {{}}",
        f"L 4 -100 {top} -100 {-top} {{}}",
        f"L 4 100 {top} 100 {-top} {{}}",
        f"T {{@symname}} -90 {top - 30} 0 0 0.3 0.3 {{}}",
        f"T {{@name}} -90 {-top + 5} 0 0 0.3 0.3 {{}}",
    ]
    positions = {}
    for index, pin in enumerate(inputs):
        positions[pin] = (-120, top + 30 + 20 * index, "in")
    for index, pin in enumerate(outputs):
        direction = "inout" if dict(pins)[pin] == "iopin" else "out"
        positions[pin] = (120, top + 30 + 20 * index, direction)
    positions["VDDA"] = (0, top - 20, "inout")
    positions["VSSA"] = (0, -top + 20, "inout")
    for pin, _ in pins:
        x, y, direction = positions[pin]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction}}}")
        if x < 0:
            lines.append(f"L 4 {x} {y} -100 {y} {{}}")
            lines.append(f"T {{{pin}}} -95 {y - 6} 0 0 0.2 0.2 {{}}")
        elif x > 0:
            lines.append(f"L 4 100 {y} {x} {y} {{}}")
            lines.append(f"T {{{pin}}} 95 {y - 6} 0 1 0.2 0.2 {{}}")
        else:
            end = top if y < 0 else -top
            lines.append(f"L 4 0 {y} 0 {end} {{}}")
            lines.append(f"T {{{pin}}} 5 {y + (2 if y < 0 else -14)} 0 0 0.2 0.2 {{}}")
    with open(os.path.join(HERE, f"{name}.sym"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    print("drawing danpi_integrator")
    draw("danpi_integrator", INTEGRATOR_PINS, integrator(), [
        JUNCTIONS,
        "Wire loads come from the extracted layout.",
    ])
    symbol("danpi_integrator", INTEGRATOR_PINS)
    print("drawing danpi_clkgen")
    draw("danpi_clkgen", CLKGEN_PINS, clkgen(), [
        JUNCTIONS,
        "Wire loads come from the extracted layout, and the routes to the core are estimated in the modulator.",
    ])
    symbol("danpi_clkgen", CLKGEN_PINS)
    return 0


if __name__ == "__main__":
    sys.exit(main())
