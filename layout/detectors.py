# Detector layout

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
os.environ.setdefault("KLAYOUT_PATH", str(KIT / "libs.tech" / "klayout"))
sys.path.append(os.path.join(os.environ["KLAYOUT_PATH"], "python"))
sys.path.append(os.path.join(os.environ["KLAYOUT_PATH"], "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal3_pin": (30, 2), "metal3_text": (30, 25), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "nwell": (31, 0), "psd": (14, 0),
}

# Dimensions that keep the drawing within the rules (um)
GRID = 0.005
VIA = 0.19
WIRE = 0.2
TRACK_PITCH = 0.42
SPINE_PITCH = 0.5
DEVICE_GAP = 0.6
ROW_MARGIN = 1.2
TAP_HEIGHT = 1.0
TAP_GAP = 0.6
GATE_LINE = 0.6
CHANNEL_MARGIN = 0.4
WELL_CLEARANCE = 2.0

# Placement plan
# Rows run from the bottom of the cell up, each the width of the longest device.
# A device is named by its instance, and ("pair", a, b) draws a and b as two
# halves each in the order dummy a b b a dummy. A row's finger is the widest
# finger it draws before a device is split into fingers. A device of the netlist
# that no row names is put in an extra row of its kind. The hold capacitor lies
# over the top rows, which hold the input pairs and the amplifier.
PLANS = {
    "peak_detector": {
        "rows": [
            {"kind": "nmos", "devices": ["xmn_l1s1", "xmn_l1s2"]},
            {"kind": "nmos", "devices": ["xmn_l1s3", "xmn_l1s4"]},
            {"kind": "nmos", "devices": ["xmn_l1s5", "xmn_l1s6"]},
            {"kind": "nmos", "devices": ["xmn_l2s1", "xmn_l2s2"]},
            {"kind": "nmos", "devices": ["xmn_lim", "xmn_lim2"]},
            {"kind": "nmos", "devices": [
                "xmn_l1en", "xmn_l2en", "xmn_l3en", "xmn_l3en2", "xmn_l3", "xmn_lref",
                "xmn_lnor1", "xmn_lnor2", "xmn_leni", "xmn_bref", "xmn_bout", "xmn_ben",
                "xmn_greplica", "xmn_nbias", "xmn_gtail", "xmn_gfb", "xmn_gin"]},
            {"kind": "resistor", "devices": ["xr_zero"]},
            {"kind": "nmos", "finger": 3.0, "devices": [("pair", "xmn_in1", "xmn_in2"), "xmn_cas1", "xmn_cas2", "xmn_tailn"]},
            {"kind": "nmos", "devices": [
                "xmn_sink2", "xmn_fa2", "xmn_sink", "xmn_leak", "xmn_fb2", "xmn_sink1",
                "xmn_sguard", "xmn_lguard", "xmn_fb", "xmn_fa", "xmn_fzi", "xmn_bsi"]},
            {"kind": "pmos", "bulk": "vdda", "finger": 4.0, "devices": [
                "xmp_load2", "xmp_freeze", "xmp_gsw", "xmp_rlo", "xmp_rup", "xmp_load", "xmp_fx2", "xmp_fx",
                "xmp_sguard", "xmp_lguard", "xmp_greplica2", "xmp_greplica1", "xmp_fzi", "xmp_bsi",
                "xmp_gld2", "xmp_gld", "xmp_l1off", "xmp_l2off", "xmp_l3off", "xmp_l3off2", "xmp_lnor1",
                "xmp_lnor2", "xmp_leni", "xmp_tailp", "xmp_ref", "xmp_nbias"]},
            {"kind": "pmos", "bulk": "tailp", "finger": 4.0, "devices": [("pair", "xmp_in1", "xmp_in2")]},
        ],
        "capacitor": "xc_hold",
    },
    "trough_detector": {
        "rows": [
            {"kind": "pmos", "bulk": "vdda", "devices": ["xmp_l1"]},
            {"kind": "pmos", "bulk": "vdda", "devices": [
                "xmp_l2", "xmp_l3", "xmp_lref", "xmp_g1on", "xmp_g1off", "xmp_g2on", "xmp_g2off",
                "xmp_g3on", "xmp_g3on2", "xmp_g3off", "xmp_g3off2", "xmp_l0i", "xmp_l1i", "xmp_lnor1",
                "xmp_lnor2", "xmp_leni", "xmp_bref", "xmp_bout", "xmp_ben", "xmp_source", "xmp_leak",
                "xmp_sguard", "xmp_lguard", "xmp_bsi", "xmp_greplica", "xmp_gtail", "xmp_nbias",
                "xmp_tailp", "xmp_ref"]},
            {"kind": "pmos", "bulk": "gtail", "devices": ["xmp_gin", "xmp_gfb"]},
            {"kind": "resistor", "devices": ["xr_zero"]},
            {"kind": "nmos", "finger": 4.0, "devices": [("pair", "xmn_in1", "xmn_in2"), "xmn_cas3", "xmn_cas4"]},
            {"kind": "nmos", "devices": [
                "xmn_load", "xmn_fx2", "xmn_fx", "xmn_nbias", "xmn_tailn", "xmn_greplica2",
                "xmn_greplica1", "xmn_bsi", "xmn_l0i", "xmn_l1i", "xmn_lnor1", "xmn_lnor2", "xmn_leni"]},
            {"kind": "nmos", "devices": [
                "xmn_load2", "xmn_freeze", "xmn_gsw", "xmn_lim", "xmn_clamp", "xmn_rlo", "xmn_shift",
                "xmn_shiftbias", "xmn_rup", "xmn_sguard", "xmn_lguard", "xmn_gld2", "xmn_gld"]},
            {"kind": "pmos", "bulk": "vdda", "finger": 4.0, "devices": [
                "xmp_fa2", "xmp_src2", "xmp_fa", "xmp_fb", "xmp_fb2", "xmp_src1"]},
            {"kind": "pmos", "bulk": "tailp", "finger": 4.0, "devices": [
                ("pair", "xmp_in1", "xmp_in2"), "xmp_cas1", "xmp_cas2"]},
        ],
        "capacitor": "xc_hold",
    },
}

# Net roles in the routing channels
# A shielded net runs between ground tracks and a spaced net between empty tracks,
# both next to the devices and with their columns kept apart. A ground track parts a
# victim from any other special net, and switching nets take the far side of the channel.
SHIELDED = ["hold"]
SPACED = ["drain", "gate", "gshift"]
VICTIMS = ["hold", "drain"]
SHIELD_SPACING = 4
SWITCHING = ["boost", "boostb", "freeze", "freezeb", "leak0", "leak1", "leak0b", "leak1b", "leakb", "leaken"]


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"cannot read the value {text}")
    suffix = match[2].lower()
    return float(match[1]) * (scale[suffix[0]] if suffix and suffix[0] in scale else 1.0)


@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float = 0.0
    l: float = 0.0
    ng: int = 1


@dataclass
class Circuit:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)


def read_circuit(path, name):
    """The devices of one subcircuit: name, model, nets, w, l and ng."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    circuit, inside = None, False
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0].lower() == ".subckt" and words[1] == name:
            circuit, inside = Circuit(name, [w for w in words[2:] if "=" not in w]), True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            plain = [w for w in words[1:] if "=" not in w]
            values = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
            model = plain[-1]
            if model == "cparasitic":
                continue
            device = Device(words[0], model, plain[:-1])
            device.w = number(values["w"]) * 1e6 if "w" in values else 0.0
            device.l = number(values["l"]) * 1e6 if "l" in values else 0.0
            device.ng = int(values.get("ng", "1"))
            circuit.devices[device.name] = device
    if circuit is None:
        raise SystemExit(f"{path}: no .subckt {name}")
    return circuit


@dataclass
class Terminal:
    net: str
    x: float
    y: float
    row: int


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layer = {key: layout.layer(*number_pair) for key, number_pair in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layer[layer]).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            variant = self.layout.create_cell(name, "SG13_dev", params)
            if variant is None:
                raise SystemExit(f"the kit has no PCell {name}")
            self.pcells[key] = variant
        return self.pcells[key]

    def place(self, variant, x, y, rotation=0):
        """Place a PCell with its bounding box's lower left corner at (x, y)."""
        turn = db.DCplxTrans(1.0, rotation, False, 0, 0)
        box = variant.dbbox().transformed(turn)
        trans = db.DCplxTrans(1.0, rotation, False, snap(x - box.left), snap(y - box.bottom))
        self.cell.insert(db.DCellInstArray(variant.cell_index(), trans))
        return trans

    def shapes_of(self, variant, layer, trans):
        index = self.layout.layer(*LAYERS[layer])
        found = set()
        iterator = variant.begin_shapes_rec(index)
        while not iterator.at_end():
            box = iterator.shape().dbbox().transformed(iterator.dtrans())
            found.add(box.transformed(trans))
            iterator.next()
        return sorted(found, key=lambda b: (b.left, b.bottom))


def fingers(device, width, finger):
    """Gates of one drawn device: the netlist's ng, split further to keep each finger within the row's finger."""
    count = device.ng
    while width / count > finger + 1e-9 or round(width / count * 1000) % 5:
        count += 1
    return count


def mos_cell(drawing, device, width, finger):
    kind = "pmos" if "pmos" in device.model else "nmos"
    params = {"model": device.model, "w": f"{width:.3f}u", "l": f"{device.l:.3f}u", "ng": fingers(device, width, finger)}
    return drawing.pcell(kind, params)


def expand_row(row, circuit):
    """The row's units as (device, width, nets, is_dummy) in drawing order."""
    units = []
    for entry in row["devices"]:
        if isinstance(entry, tuple) and entry[0] == "pair":
            first, second = (circuit.devices.get(name) for name in entry[1:])
            if first is None or second is None:
                print(f"  plan: pair {entry[1:]} not in the netlist, skipped")
                continue
            bulk = first.nets[3]
            dummy = Device(first.name + "_dummy", first.model, [bulk] * 4, first.w / 2, first.l, first.ng)
            order = [dummy, first, second, second, first, dummy]
            units += [(unit, unit.w / 2 if unit is not dummy else dummy.w, unit.nets, unit is dummy) for unit in order]
        elif entry in circuit.devices:
            device = circuit.devices[entry]
            units.append((device, device.w, device.nets, False))
        else:
            print(f"  plan: {entry} not in the netlist, skipped")
    return units


def planned_names(rows):
    names = set()
    for row in rows:
        for entry in row["devices"]:
            names.update(entry[1:] if isinstance(entry, tuple) else [entry])
    return names


def complete_plan(plan, circuit):
    """Rows of the plan, plus rows for devices that the plan does not name."""
    rows = [dict(row) for row in plan["rows"]]
    named = planned_names(rows) | {plan["capacitor"]}
    extra = {}
    for device in circuit.devices.values():
        if device.name in named:
            continue
        kind = "nmos" if "nmos" in device.model else "pmos" if "pmos" in device.model else "resistor" if "rhigh" in device.model else None
        if kind is None:
            raise SystemExit(f"{device.name}: no place for a {device.model} in the plan")
        bulk = device.nets[3] if kind == "pmos" else None
        extra.setdefault((kind, bulk), []).append(device.name)
        print(f"  plan: {device.name} is not in the plan, put in an extra {kind} row")
    for (kind, bulk), names in extra.items():
        row = {"kind": kind, "devices": names}
        if bulk:
            row["bulk"] = bulk
        rows.append(row)
    return rows


def row_units(row, circuit):
    if row["kind"] == "resistor":
        return [(circuit.devices[n], circuit.devices[n].w, circuit.devices[n].nets, False)
                for n in row["devices"] if n in circuit.devices]
    return expand_row(row, circuit)


def track_order(row, units):
    """Metal3 tracks of the channel above a row: ground tracks around a shielded net, switching nets far from it."""
    names = []
    for _, _, nets, _ in units:
        for net in (nets[:2] if row["kind"] == "resistor" else nets[:3]):
            if net not in names:
                names.append(net)
    if row["kind"] != "resistor" and row["bulk"] not in names:
        names.append(row["bulk"])
    order = sorted(names, key=lambda n: (n in SWITCHING, names.index(n)))
    shielded = [n for n in order if n in SHIELDED]
    spaced = [n for n in order if n in SPACED]
    rest = [n for n in order if n not in SHIELDED + SPACED and not (shielded and n == "vss")]
    special = []
    for net in shielded:
        special += ["vss", net]
    if shielded:
        special.append("vss")
    for net in sorted(spaced, key=lambda n: n in VICTIMS):
        victim = special and (special[-1] in VICTIMS or net in VICTIMS)
        special += ["vss" if victim and special[-1] != "vss" else None, net]
    if spaced:
        special.append(None)
    return special + rest


def place_rows(drawing, rows, circuit):
    """Place every row from the bottom up, with its tap, pads and the channel above it."""
    terminals = []
    y, previous_top, previous_well = 0.0, None, None
    for index, row in enumerate(rows):
        row["bulk"] = row.get("bulk", "vss" if row["kind"] == "nmos" else None)
        units = row_units(row, circuit)
        row["units"] = units
        row["tracks"] = track_order(row, units) if units else []
        if not units:
            continue
        well = row["kind"] == "pmos"
        if previous_well is not None:
            y = max(y, previous_well + WELL_CLEARANCE)
        if well and previous_top is not None:
            y = max(y, previous_top + 1.0)
        row["bottom"] = y
        x = ROW_MARGIN

        if row["kind"] == "resistor":
            device_bottom = y + 0.6
            top = device_bottom
            for device, _, nets, _ in units:
                variant = drawing.pcell("rhigh", {"model": "res_rhigh", "w": f"{device.w:.3f}u", "l": f"{device.l:.3f}u", "b": 0})
                trans = drawing.place(variant, x, device_bottom, 90)
                pads = sorted(drawing.shapes_of(variant, "metal1", trans), key=lambda b: b.center().x)
                for pad, net in zip(pads, nets[:2]):
                    centre = pad.center()
                    drawing.square("via1", centre.x, centre.y, VIA / 2)
                    terminals.append(Terminal(net, snap(centre.x), snap(centre.y), index))
                box = variant.dbbox().transformed(trans)
                top = max(top, box.top)
                x = box.right + DEVICE_GAP
            previous_well = None
        else:
            for device, _, nets, _ in units:
                if nets[3] != row["bulk"]:
                    raise SystemExit(f"{device.name}: bulk {nets[3]} in a row whose well is {row['bulk']}")
            finger = row.get("finger", 1e3)
            variants = [mos_cell(drawing, device, width, finger) for device, width, _, _ in units]
            tallest = max(max(b.top for b in drawing.shapes_of(v, "activ", db.DCplxTrans())) for v in variants)
            device_bottom = y + TAP_HEIGHT + TAP_GAP
            gate_y = snap(device_bottom + tallest + GATE_LINE)
            pending = []
            for (device, width, nets, dummy), variant in zip(units, variants):
                trans = db.DCplxTrans(1.0, 0, False, snap(x), snap(device_bottom))
                drawing.cell.insert(db.DCellInstArray(variant.cell_index(), trans))
                strips = sorted({(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                                 for b in drawing.shapes_of(variant, "metal1", trans)})
                gates = sorted({(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                                for b in drawing.shapes_of(variant, "gatpoly", trans)})
                drain, gate, source = nets[0], nets[1], nets[2]

                # Pad the drains and sources
                for number_strip, (left, bottom, right, top_strip) in enumerate(strips):
                    net = drain if number_strip % 2 == 0 else source
                    centre_x = snap((left + right) / 2)
                    via_y = snap(max(bottom + 0.13, top_strip - 0.15))
                    drawing.box("metal1", centre_x - 0.105, via_y - 0.145, centre_x + 0.105, max(via_y + 0.145, via_y + 0.305))
                    drawing.square("via1", centre_x, via_y, VIA / 2)
                    terminals.append(Terminal(net, centre_x, via_y, index))

                pending += [(gate, left, right, top_gate) for left, bottom, right, top_gate in gates]
                activ = drawing.shapes_of(variant, "activ", trans)
                x = max(b.right for b in activ) + DEVICE_GAP

            # Contact the gates above the Activ, a long gate at the end that faces its net
            for gate, left, right, top_gate in pending:
                centre_x = snap((left + right) / 2)
                others = [t.x for t in terminals if t.row == index and t.net == gate]
                others += [(a + b) / 2 for n, a, b, _ in pending if n == gate and (a, b) != (left, right)]
                if right - left > 1.0 and others:
                    toward = sum(others) / len(others)
                    centre_x = snap(left + 0.25) if toward < centre_x else snap(right - 0.25)
                half = max(0.15, min(right - left, 0.5) / 2)
                drawing.box("gatpoly", centre_x - half, top_gate - 0.05, centre_x + half, gate_y + 0.15)
                drawing.square("cont", centre_x, gate_y, 0.08)
                drawing.square("metal1", centre_x, gate_y, 0.155)
                drawing.square("via1", centre_x, gate_y, VIA / 2)
                terminals.append(Terminal(gate, centre_x, gate_y, index))

            # Tap the row along its length and reach the tap at its left end
            length = snap(x - DEVICE_GAP)
            tap = drawing.pcell("ntap1" if well else "ptap1", {"w": f"{length:.3f}u", "l": f"{TAP_HEIGHT:.3f}u"})
            tap_trans = db.DCplxTrans(1.0, 0, False, 0.0, snap(y))
            drawing.cell.insert(db.DCellInstArray(tap.cell_index(), tap_trans))
            tap_metal = drawing.shapes_of(tap, "metal1", tap_trans)[0]
            tap_x, tap_y = snap(tap_metal.left + 0.3), snap(tap_metal.center().y)
            drawing.square("via1", tap_x, tap_y, VIA / 2)
            terminals.append(Terminal(row["bulk"], tap_x, tap_y, index))
            top = gate_y + 0.155
            if well:
                # Cover the row with one pSD, since the PCells' own pSD leaves gaps under pSD.b
                drawing.box("psd", ROW_MARGIN - 0.18, device_bottom - 0.3, x - DEVICE_GAP + 0.18, device_bottom + tallest + 0.3)
                well_top = snap(device_bottom + tallest + 0.31)
                drawing.box("nwell", -0.4, y - 0.4, x - DEVICE_GAP + 0.6, well_top)
                previous_well = well_top
            else:
                previous_well = None
        row["top"] = top
        right = x if row["kind"] == "resistor" else x - DEVICE_GAP
        print(f"  row {index}: {row['kind']}, {len(units)} units, {right:.2f} um wide, y {row['bottom']:.2f} to {top:.2f}")
        row["channel"] = snap(top + CHANNEL_MARGIN)
        row["track_y"] = [snap(row["channel"] + WIRE / 2 + i * TRACK_PITCH) for i in range(len(row["tracks"]))]
        y = snap(row["channel"] + len(row["tracks"]) * TRACK_PITCH + CHANNEL_MARGIN)
        previous_top = y
    return terminals, y


def allocate_spines(wanted, fixed):
    """Give each net a Metal4 column near its preferred x, with wider gaps around the shielded nets."""
    spines = dict(fixed)

    def clear(net, candidate):
        for other, x in spines.items():
            gap = SPINE_PITCH * (SHIELD_SPACING if {net, other} & set(SHIELDED + SPACED) else 1)
            if abs(candidate - x) < gap - 1e-6:
                return False
        return candidate > 0.5

    for net, preferred in sorted(wanted.items(), key=lambda item: (item[0] not in SHIELDED + SPACED, item[1])):
        slot = snap(round(preferred / SPINE_PITCH) * SPINE_PITCH + SPINE_PITCH / 2)
        step = 0
        while net not in spines:
            for candidate in (snap(slot + step * SPINE_PITCH), snap(slot - step * SPINE_PITCH)):
                if clear(net, candidate):
                    spines[net] = candidate
                    break
            step += 1
    return spines


def draw_detector(name, layout, circuits):
    circuit = read_circuit(circuits / f"{name}.sp", name)
    plan = PLANS[name]
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    rows = complete_plan(plan, circuit)
    print(f"{name}: {len(circuit.devices)} devices from the netlist, {len(rows)} rows")

    # Place the rows, taps and terminal pads
    terminals, rows_top = place_rows(drawing, rows, circuit)
    placed = [row for row in rows if row.get("units")]
    print(f"  placed {len(terminals)} terminals, rows up to y = {rows_top:.2f} um")

    # Lay the hold capacitor over the top rows and bring its top plate out below
    capacitor = circuit.devices[plan["capacitor"]]
    top_net, bottom_net = capacitor.nets[0], capacitor.nets[1]
    variant = drawing.pcell("cmim", {"model": "cap_cmim", "w": f"{capacitor.w:.3f}u", "l": f"{capacitor.l:.3f}u"})
    base = max(0.0, rows_top - variant.dbbox().height())
    cap_trans = drawing.place(variant, 0.0, base)
    plate = drawing.shapes_of(variant, "metal5", cap_trans)[0]
    top_plate = drawing.shapes_of(variant, "topmetal1", cap_trans)[0]
    hold_xs = [t.x for t in terminals if t.net == top_net]
    island_x = snap(min(max(sum(hold_xs) / len(hold_xs), plate.left + 2.0), plate.right - 2.0))
    island_y = snap(plate.bottom - 1.2)
    drawing.box("topmetal1", island_x - 0.82, island_y - 0.82, island_x + 0.82, top_plate.bottom + 1.0)
    drawing.square("topvia1", island_x, island_y, 0.21)
    drawing.square("metal5", island_x, island_y, 0.36)
    drawing.square("via4", island_x, island_y, VIA / 2)
    print(f"  capacitor {capacitor.name} at ({plate.left:.2f}, {plate.bottom:.2f}) to ({plate.right:.2f}, {plate.top:.2f})")

    # Give a Metal4 column to every net that spans rows or reaches the capacitor
    rows_of = {}
    for row in placed:
        for net in set(row["tracks"]) - {None}:
            rows_of.setdefault(net, []).append(row)
    xs_of = {}
    for terminal in terminals:
        xs_of.setdefault(terminal.net, []).append(terminal.x)
    wanted = {net: sorted(xs_of[net])[len(xs_of[net]) // 2] for net in rows_of if len(rows_of[net]) > 1 and net != top_net}
    wanted[bottom_net] = (plate.left + plate.right) / 2
    spines = allocate_spines(wanted, {top_net: island_x})
    if not plate.left + 0.5 < spines[bottom_net] < plate.right - 0.5:
        raise SystemExit(f"the {bottom_net} column missed the capacitor's bottom plate")

    # Draw the straps, tracks and the vias between them
    spine_ys = {net: [] for net in spines}
    spine_ys[top_net].append(island_y)
    for row in placed:
        spans = {}
        first_track = {}
        for net, track_y in zip(row["tracks"], row["track_y"]):
            if net is not None:
                first_track.setdefault(net, track_y)
        for terminal in terminals:
            if terminal.net == "" or rows[terminal.row] is not row:
                continue
            track_y = first_track[terminal.net]
            drawing.box("metal2", terminal.x - WIRE / 2, terminal.y - VIA / 2 - 0.05, terminal.x + WIRE / 2, track_y + VIA / 2 + 0.05)
            drawing.square("via2", terminal.x, track_y, VIA / 2)
            spans.setdefault(terminal.net, []).append(terminal.x)
        extent = {}
        for net in set(row["tracks"]) - {None}:
            xs = list(spans.get(net, []))
            if net in spines and len(rows_of[net]) > 1 or net == top_net:
                xs.append(spines[net])
            if xs:
                extent[net] = (min(xs), max(xs))
        for number_track, (net, track_y) in enumerate(zip(row["tracks"], row["track_y"])):
            if net is None:
                continue
            xs = list(spans.get(net, [])) if track_y == first_track[net] else []
            if net == "vss":
                # Run a ground track between special nets along their common span
                beside = [row["tracks"][i] for i in (number_track - 1, number_track + 1) if 0 <= i < len(row["tracks"])]
                beside = [extent[n] for n in beside if n in extent and n in SHIELDED + SPACED]
                if beside:
                    xs += [max(b[0] for b in beside), min(b[1] for b in beside)] if len(beside) == 2 else list(beside[0])
                    if len(beside) == 2 and xs[-2] > xs[-1]:
                        xs = xs[:-2]
            if net in spines and len(rows_of[net]) > 1 or net == top_net:
                xs.append(spines[net])
                drawing.square("via3", spines[net], track_y, VIA / 2)
                spine_ys[net].append(track_y)
            if not xs:
                continue
            left, right = min(xs) - VIA / 2 - 0.05, max(xs) + VIA / 2 + 0.05
            if right - left < 0.8:
                right = left + 0.8
            drawing.box("metal3", left, track_y - WIRE / 2, right, track_y + WIRE / 2)

    # Drop the bottom plate onto the ground column
    ground_x = spines[bottom_net]
    low, high = min(spine_ys[bottom_net]), max(spine_ys[bottom_net])
    y = max(low, plate.bottom + 1.0)
    count = 0
    while y <= min(high, plate.top - 1.0):
        drawing.square("via4", ground_x, y, VIA / 2)
        y += 2.0
        count += 1
    if not count:
        raise SystemExit("no via reaches the capacitor's bottom plate")

    for net, ys in spine_ys.items():
        if len(ys) > 1:
            drawing.box("metal4", spines[net] - WIRE / 2, min(ys) - VIA / 2 - 0.05, spines[net] + WIRE / 2, max(ys) + VIA / 2 + 0.05)
    drawing.square("metal4", island_x, island_y, 0.15)

    # Label each port on its first track
    for port in circuit.ports:
        for row in placed:
            if port in row["tracks"]:
                track_y = row["track_y"][row["tracks"].index(port)]
                xs = [t.x for t in terminals if t.net == port and rows[t.row] is row]
                x = min(xs) if xs else spines.get(port, 1.0)
                drawing.box("metal3_pin", x - 0.1, track_y - WIRE / 2, x + 0.1, track_y + WIRE / 2)
                cell.shapes(drawing.layer["metal3_text"]).insert(db.DText(port, db.DTrans(db.DVector(x, track_y))))
                break
        else:
            raise SystemExit(f"port {port} has no track")

    box = cell.dbbox()
    print(f"  {name}: {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    return cell


def write_schematic(name, circuits, path):
    """The subcircuit less its estimated wire loads, which the drawn layout replaces."""
    kept = [line for line in (circuits / f"{name}.sp").read_text().splitlines()
            if not re.match(r"\s*x\S+\s.*\bcparasitic\b", line, re.I)]
    path.write_text("\n".join(kept) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Draw the peak and trough detectors.")
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    parser.add_argument("--circuits", default=str(ROOT / "circuits"))
    parser.add_argument("cells", nargs="*", default=list(PLANS))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        layout = db.Layout()
        layout.dbu = 0.001
        draw_detector(name, layout, Path(arguments.circuits))
        path = out / f"{name}.gds"
        layout.write(str(path))
        print(f"{name}: wrote {path}")
        write_schematic(name, Path(arguments.circuits), out / f"{name}.sp")
        print(f"{name}: wrote {out / (name + '.sp')} without wire loads")


if __name__ == "__main__":
    main()
