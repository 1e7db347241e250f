import glob
import math
import os
import re
import sys

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

BUILD = "build/layout"
LEAVES = ["lna_input", "lna_second", "lna_bias", "lna_rail"]
FINGERS_PER_CELL = 24  # a wider MOS is drawn as equal cells side by side

PCELL = {"rppd": "rppd", "rsil": "rsil", "rhigh": "rhigh", "cap_cmim": "cmim",
         "sg13_hv_nmos": "nmosHV", "sg13_lv_pmos": "pmos", "npn13G2": "npn13G2"}
MOS = {"sg13_hv_nmos": "nmosHV", "sg13_lv_pmos": "pmos"}
TAP_GAP = 0.6  # from a PMOS's pSD to the Activ of its well tie


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text.lower())
    value = float(match.group(1))
    return value * scale.get(match.group(2)[:1], 1.0)


def microns(value):
    return "%gu" % round(value * 1e6, 4)


def tag(value):
    return ("%g" % round(value * 1e6, 4)).replace(".", "p")


# NETLISTS
def read_leaf(path):
    lines, devices = [], []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        if not line.startswith("X"):
            continue
        words = line.split()
        params = dict(w.split("=", 1) for w in words if "=" in w)
        plain = [w for w in words if "=" not in w]
        devices.append({"name": plain[0], "nets": plain[1:-1], "model": plain[-1], "params": params})
    return devices


def variant(device):
    model, p = device["model"], device["params"]
    if model in ("rppd", "rsil", "rhigh"):
        w, l, b = number(p["w"]), number(p["l"]), int(p.get("b", "0"))
        return "%s_w%s_l%s_b%d" % (model, tag(w), tag(l), b), {"w": microns(w), "l": microns(l), "b": str(b)}, 1
    if model == "cap_cmim":
        w, l = number(p["w"]), number(p["l"])
        return "cmim_w%s_l%s" % (tag(w), tag(l)), {"w": microns(w), "l": microns(l)}, 1
    if model in MOS:
        w, l, ng = number(p["w"]), number(p["l"]), int(p.get("ng", "1"))
        cells = math.ceil(ng / FINGERS_PER_CELL)
        while ng % cells:
            cells += 1
        gates = ng // cells
        width = w * gates / ng
        name = "%s_w%s_l%s_ng%d" % (MOS[model], tag(width), tag(l), gates)
        return name, {"w": microns(width), "l": microns(l), "ng": str(gates)}, cells
    if model == "npn13G2":
        nx = int(p.get("Nx", "1"))
        return "npn13G2_nx%d" % nx, {"Nx": str(nx)}, 1
    raise SystemExit("no layout for model %s of %s" % (model, device["name"]))


# PMOS WELL TIE
# Every PMOS has its well on its own source, so each cell gets its own ntap1 to
# the left of the first source finger and one NWell over both.
def well_tie(target, width):
    tap = pcell_layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": microns(width)})
    shift = -round((0.18 + TAP_GAP + 1.0) / out.dbu)
    for index in pcell_layout.layer_indexes():
        info = pcell_layout.get_info(index)
        layer = out.layer(info.layer, info.datatype)
        for shape in tap.shapes(index).each():
            if not shape.is_text():
                target.shapes(layer).insert(shape.polygon.moved(shift, 0))
    well = out.layer(31, 0)
    box = db.Box()
    for shape in target.shapes(well).each():
        box += shape.bbox()
    target.shapes(well).insert(box)
    target.shapes(out.layer(8, 0)).insert(db.Box(shift + round(0.08 / out.dbu), 0,
                                                 round(0.23 / out.dbu), round(width * 1e6 / out.dbu)))


# PCELLS
pcell_layout = db.Layout()
out = db.Layout()
out.dbu = pcell_layout.dbu
made = {}
table = []

for leaf in LEAVES:
    entries = []
    for device in read_leaf("build/%s.spice" % leaf):
        name, params, cells = variant(device)
        if name not in made:
            source = pcell_layout.create_cell(PCELL[device["model"]], "SG13_dev", params)
            if source is None:
                raise SystemExit("PCell %s refused %s" % (device["model"], params))
            target = out.create_cell(name)
            target.copy_tree(source)
            target.flatten(True)
            if device["model"] == "sg13_lv_pmos":
                well_tie(target, number(params["w"]) / int(params["ng"]))
            made[name] = target
        entries.append("{%s %s {%s} %d}" % (device["name"].replace("[", "(").replace("]", ")"),
                                            name, " ".join(device["nets"]), cells))
    table.append("set leaf(%s) {\n    %s\n}" % (leaf, "\n    ".join(entries)))

os.makedirs(BUILD, exist_ok=True)
out.write(BUILD + "/devices.gds")

# TABLE FOR THE MAGIC SCRIPT
pin_layers = [out.layer(8, 2), out.layer(10, 2)]
with open(BUILD + "/devices.tcl", "w") as handle:
    for name, cell in sorted(made.items()):
        box = cell.bbox()
        handle.write("set cell_box(%s) {%g %g %g %g}\n" % (name, box.left * out.dbu, box.bottom * out.dbu,
                                                          box.right * out.dbu, box.top * out.dbu))
        pins = []
        for layer in pin_layers:
            for shape in cell.shapes(layer).each():
                pin = shape.bbox()
                pins.append("{%g %g %g %g}" % (pin.left * out.dbu, pin.bottom * out.dbu,
                                               pin.right * out.dbu, pin.top * out.dbu))
        handle.write("set cell_pins(%s) {%s}\n" % (name, " ".join(sorted(pins))))
    handle.write("\n".join(table) + "\n")
