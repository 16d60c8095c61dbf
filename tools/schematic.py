# ---------------------------------------------------------------------------
# schematic.py : writes label-connected xschem schematics
# ---------------------------------------------------------------------------

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_SYMBOLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem"
XSCHEM_DEVICES = Path("/usr/local/share/xschem/xschem_library/devices")

# Diffusion length beside a contacted finger, as the kit's own cells use
DIFFUSION = 0.34e-6

COLUMN_PITCH = 400
ROW_PITCH = 160
PER_ROW = 8


def _symbol_path(symbol):
    for folder in (ROOT / "cells", KIT_SYMBOLS, XSCHEM_DEVICES):
        if (folder / symbol).exists():
            return folder / symbol
    raise FileNotFoundError(f"no symbol {symbol}")


def symbol_pins(symbol):
    """Pin name and centre of each pin box, in the symbol's own order."""
    pins = []
    for line in _symbol_path(symbol).read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{.*?name=(\w+)", line)
        if match:
            x1, y1, x2, y2 = map(float, match.groups()[:4])
            pins.append((match[5], (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def si(value):
    """A length or capacitance in SPICE units, without float noise."""
    for scale, suffix in ((1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= scale * 0.999:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def junctions(width, fingers):
    """Drain and source areas and perimeters for a multi-finger device."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    area_d = drains * finger * DIFFUSION
    area_s = sources * finger * DIFFUSION
    perim_d = drains * 2 * (finger + DIFFUSION)
    perim_s = sources * 2 * (finger + DIFFUSION)
    return area_d, area_s, perim_d, perim_s


class Schematic:
    def __init__(self, name, title):
        self.name = name
        self.title = title
        self.ports = []
        self.items = []

    # -- ports --------------------------------------------------------------
    def port(self, net, direction="inout"):
        self.ports.append((net, {"in": "ipin", "out": "opin"}.get(direction, "iopin")))

    # -- devices ------------------------------------------------------------
    def mos(self, kind, name, d, g, s, b, w, l, ng=1, note=""):
        area_d, area_s, perim_d, perim_s = junctions(w, ng)
        props = {"name": name, "w": si(w), "l": si(l), "ng": ng,
                 "as": f"{area_s:.4g}", "ad": f"{area_d:.4g}",
                 "ps": si(perim_s), "pd": si(perim_d),
                 "model": f"sg13_lv_{kind}", "spiceprefix": "X"}
        self.items.append((f"symbols/lv_{kind}.sym", props, {"D": d, "G": g, "S": s, "B": b}, note))

    def nmos(self, name, d, g, s, b, w, l, ng=1, note=""):
        self.mos("nmos", name, d, g, s, b, w, l, ng, note)

    def pmos(self, name, d, g, s, b, w, l, ng=1, note=""):
        self.mos("pmos", name, d, g, s, b, w, l, ng, note)

    def cap(self, name, top, bottom, w, l, note=""):
        props = {"name": name, "model": "cap_cmim", "w": si(w), "l": si(l), "m": 1, "spiceprefix": "X"}
        self.items.append(("sg13g2_pr/cap_cmim.sym", props, {"c0": top, "c1": bottom}, note))

    def rppd(self, name, plus, minus, w, l, body="vss", note=""):
        """The kit's rppd poly resistor, its body on a net of the cell."""
        props = {"name": name, "w": si(w), "l": si(l), "model": "rppd", "body": body,
                 "spiceprefix": "X", "b": 0, "m": 1}
        self.items.append(("sg13g2_pr/rppd.sym", props, {"P": plus, "M": minus}, note))

    def wire_load(self, name, net, farads, ground="vss", note=""):
        props = {"name": name, "model": "cparasitic", "C": si(farads), "spiceprefix": "X"}
        self.items.append(("sg13g2_pr/cap_cpara.sym", props, {"c0": net, "c1": ground}, note))

    def cell(self, kit_cell, name, vdd="vdd", vss="vss", note="", **pins):
        symbol = f"sg13g2_stdcells/{kit_cell}.sym"
        props = {"name": name, "VDD": vdd, "VSS": vss, "prefix": "sg13g2_"}
        self.items.append((symbol, props, pins, note))

    def instance(self, symbol, name, note="", **pins):
        self.items.append((symbol, {"name": name}, pins, note))

    # -- output -------------------------------------------------------------
    def text(self):
        lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        lines.append(f"T {{{self.title}}} 0 -260 0 0 0.5 0.5 {{}}")
        for index, (net, symbol) in enumerate(self.ports):
            x = (index // 6) * 160
            y = -200 + 20 * (index % 6)
            lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name=p{index + 1} lab={net}}}")
        label = 0
        for index, (symbol, props, nets, note) in enumerate(self.items):
            x = (index % PER_ROW) * COLUMN_PITCH
            y = 100 + (index // PER_ROW) * ROW_PITCH
            text = " ".join(f"{key}={value}" for key, value in props.items())
            lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{text}}}")
            pins = {pin: (px, py) for pin, px, py in symbol_pins(symbol)}
            if set(nets) != set(pins):
                raise ValueError(f"{props['name']}: pins {sorted(pins)} but nets for {sorted(nets)}")
            for pin, net in nets.items():
                label += 1
                px, py = pins[pin]
                lines.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 0 {{name=l{label} lab={net}}}")
            if note:
                lines.append(f"T {{{note}}} {x + 50} {y + 36} 0 0 0.12 0.12 {{layer=8}}")
        return "\n".join(lines) + "\n"

    def write(self, path):
        Path(path).write_text(self.text())
