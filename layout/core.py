"""Draws okl_core into build/gds/okl_core.gds (python3 layout/core.py)."""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from okalinksense.netlist import read_subckts  # noqa: E402

NETLIST = ROOT / "design/core.spice"
TOP = "okl_core"
WORK = ROOT / "build/layout"
OUT = ROOT / "build/gds/okl_core.gds"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# gds layers
NWELL, DNWELL = (64, 20), (64, 18)
DIFF, TAP = (65, 20), (65, 44)
NSDM, PSDM = (93, 44), (94, 20)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4 = (70, 44), (71, 20)
MET3PIN = (70, 16)

# placement: max a, min a, shared, min b, max b, left to right, so that each circuit's
# two halves sit about the middle of the row; the b halves mirror the a halves
KIND_ORDER = {"pi": 0, "p": 1, "n": 2, "ni": 3}

UM = 1000                       # dbu per um
DEVICE_GAP = 1.6                # between device boxes in an island
GATE_VIA_X = 0.45               # gate strap left of a device box
TRACK_PITCH, TRACK_W = 1.6, 0.4


def um(x):
    return int(round(x * UM))


def flatten(subckts, name, nets, prefix, devices):
    cell = subckts[name]
    local = dict(zip(cell["ports"], nets))

    def net(n):
        return local.get(n, prefix + n)

    for words in cell["cards"]:
        kind = words[0][0].lower()
        if kind == "c":
            continue
        if kind != "x":
            raise SystemExit(f"layout: unexpected card {' '.join(words)}")
        params = {w.split("=")[0].lower(): w.split("=")[1] for w in words if "=" in w}
        pins = [w for w in words[1:] if "=" not in w]
        model = pins[-1]
        if model in subckts:
            flatten(subckts, model, [net(n) for n in pins[:-1]],
                    prefix + words[0].lower() + ".", devices)
        elif model.startswith("sky130_fd_pr__") and "fet" in model:
            d, g, s, b = (net(n) for n in pins[:4])
            devices[prefix + words[0].upper()] = dict(
                model=model, d=d, g=g, s=s, b=b, w=float(params["w"]),
                l=float(params["l"]), nf=int(params.get("nf", 1)))
        else:
            raise SystemExit(f"layout: no layout rule for {model}")


# device cells from magic's generators

def device_key(dev):
    kind = "pfet" if "pfet" in dev["model"] else "nfet"
    finger = dev["w"] / dev["nf"]
    return f"{kind}_w{finger:g}_l{dev['l']:g}_nf{dev['nf']}".replace(".", "p")


def make_device_cells(devices):
    WORK.mkdir(parents=True, exist_ok=True)
    keys = {}
    for dev in devices.values():
        keys[device_key(dev)] = dev
    script = []
    for key, dev in sorted(keys.items()):
        kind = key.split("_")[0]
        script += [
            f"set p [sky130::sky130_fd_pr__{kind}_01v8_defaults]",
            f"dict set p w {dev['w'] / dev['nf']:g}",
            f"dict set p l {dev['l']:g}",
            f"dict set p nf {dev['nf']}",
            "dict set p guard 0",
            "dict set p topc 0",
            "dict set p botc 1",
            f"set g [magic::gencell_makecell sky130::sky130_fd_pr__{kind}_01v8 {{*}}$p]",
            "load $g",
            f"cellname rename $g {key}",
            f"gds write {WORK / key}.gds",
        ]
    script.append("quit -noprompt")
    tcl = WORK / "devices.tcl"
    tcl.write_text("\n".join(script) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                         cwd=WORK, capture_output=True, text=True, timeout=600)
    for key in keys:
        if not (WORK / f"{key}.gds").exists():
            sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
            raise SystemExit(f"layout: magic did not write {key}.gds")
    return sorted(keys)


class Drawing:
    """Draws into one cell. Flipped, y grows downwards, so that the lower row is drawn
    with y growing away from the channel as the upper row is."""

    def __init__(self, layout, cell, flip=False):
        self.layout, self.cell, self.flip = layout, cell, flip

    def y(self, y):
        return -y if self.flip else y

    def box(self, layer, x1, y1, x2, y2):
        y1, y2 = self.y(y1), self.y(y2)
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)),
                                              um(max(x1, x2)), um(max(y1, y2))))

    def instance(self, cell_index, x, y):
        point = db.Point(um(x), um(self.y(y)))
        trans = db.Trans(db.Trans.M0, point) if self.flip else db.Trans(point)
        self.cell.insert(db.CellInstArray(cell_index, trans))

    def via1(self, x, y):
        # narrow in x so that vias on 0.44 um stripes clear each other
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def tap(self, x1, x2, y, kind):
        # diffusion tap bar 0.5 um tall, contacted every 0.5 um to met1
        self.box(TAP, x1, y, x2, y + 0.5)
        self.box(PSDM if kind == "p" else NSDM, x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.625)
        self.box(LI, x1, y + 0.085, x2, y + 0.415)
        self.box(MET1, x1, y + 0.105, x2, y + 0.395)
        n = int((x2 - x1 - 0.47) / 0.5) + 1
        for i in range(n):
            cx = x1 + 0.235 + i * 0.5
            self.box(LICON, cx - 0.085, y + 0.165, cx + 0.085, y + 0.335)
            self.box(MCON, cx - 0.085, y + 0.165, cx + 0.085, y + 0.335)


def device_geometry(layout, cell):
    met1, diff = layout.layer(*MET1), layout.layer(*DIFF)
    active = cell.bbox_per_layer(diff)
    shapes = [s.bbox() for s in cell.shapes(met1).each()]
    inside = lambda b: b.bottom >= active.bottom and b.top <= active.top
    stripes = sorted((b for b in shapes if inside(b)), key=lambda b: b.left)
    pads = [b for b in shapes if not inside(b)]
    return dict(
        box=cell.bbox(), stripes=stripes,
        top=[b for b in pads if b.center().y > 0],
        bottom=[b for b in pads if b.center().y < 0])


def island_kind(devices, names):
    bodies = {devices[n]["b"] for n in names}
    kinds = {"pfet" in devices[n]["model"] for n in names}
    if len(bodies) != 1 or len(kinds) != 1:
        raise SystemExit(f"layout: island {names} mixes wells")
    body, pmos = bodies.pop(), kinds.pop()
    if pmos:
        return ("p" if body == "VDD" else "pi"), body
    return ("n" if body == "VSS" else "ni"), body


def side(name, devices):
    # a device of half a or b has a twin of the same name in the other half
    cell, _, local = name.rpartition(".")
    if local[-1:] in ("A", "B"):
        twin = local[:-1] + ("B" if local[-1] == "A" else "A")
        if f"{cell}.{twin}" in devices:
            return cell, local[-1]
    return cell, ""


def group(devices, names):
    islands = {}
    for name in names:
        islands.setdefault(island_kind(devices, [name]), []).append(name)
    keys = sorted(islands, key=lambda k: (KIND_ORDER[k[0]], k[1]))
    return [sorted(islands[k]) for k in keys]


def place(devices):
    halves = {}
    for name in devices:
        halves.setdefault(side(name, devices), []).append(name)
    shared = [n for key, names in halves.items() if key[1] == "" for n in names]
    return [group(devices, halves.get(("xmax", "A"), [])),
            group(devices, halves.get(("xmin", "A"), []))[::-1],
            group(devices, shared),
            group(devices, halves.get(("xmin", "B"), [])),
            group(devices, halves.get(("xmax", "B"), []))[::-1]]


def gap(previous, kind):
    if previous is None:
        return 0.0
    if kind == previous == "ni":
        return 8.0
    if "ni" in (kind, previous):
        return 6.5
    return 1.0 if kind == previous and kind in ("n", "p") else 2.5


def add_dummies(devices, islands):
    # both ends of every island on a supply well, all terminals on the body
    rows = []
    for names in islands:
        kind, body = island_kind(devices, names)
        if kind in ("n", "p"):
            number = sum(1 for n in devices if n.startswith("dummy")) // 2
            for end_side, end in (("left", names[0]), ("right", names[-1])):
                dev = devices[end]
                devices[f"dummy{number}{end_side}"] = dict(
                    model=dev["model"], d=body, g=body, s=body, b=body,
                    w=dev["w"] / dev["nf"], l=dev["l"], nf=1)
            names = [f"dummy{number}left"] + names + [f"dummy{number}right"]
        rows.append(names)
    return rows


class Row:
    """One row of islands on one side of the channel."""

    def __init__(self, draw, devices, geometry, layout):
        self.draw, self.devices, self.geometry, self.layout = draw, devices, geometry, layout
        self.x, self.previous, self.straps = 0.0, None, []
        self.well = None        # open deep n-well: first device x, island tops, strips

    def start(self, kind):
        if kind != "ni":
            self.close_well()
        return self.x + gap(self.previous, kind)

    def close_well(self):
        if self.well is None:
            return
        draw = self.draw
        # the ring's inner edge 0.4 um from each device, so that each isolated p-well is small
        first, tops, strips = self.well
        x1, y1, x2, y2 = first - 1.43, -1.43, self.x + 1.03, max(tops) + 1.73
        draw.box(DNWELL, x1, y1, x2, y2)
        for bx1, by1, bx2, by2 in ((x1 - 0.4, y1 - 0.4, x2 + 0.4, y1 + 1.03),
                                   (x1 - 0.4, y2 - 1.03, x2 + 0.4, y2 + 0.4),
                                   (x1 - 0.4, y1 - 0.4, x1 + 1.03, y2 + 0.4),
                                   (x2 - 1.03, y1 - 0.4, x2 + 0.4, y2 + 0.4)):
            draw.box(NWELL, bx1, by1, bx2, by2)
        # n-well strips part the isolated p-wells that share this deep n-well
        for sx in strips:
            draw.box(NWELL, sx, y1 - 0.4, sx + 0.84, y2 + 0.4)
        ring_tap_y = y2 - 0.55
        draw.tap(x1 + 0.3, x2 - 0.3, ring_tap_y, "n")
        draw.via1(x2 - 0.5, ring_tap_y + 0.25)
        self.straps.append(("VDD", x2 - 0.5, draw.y(ring_tap_y + 0.25)))
        self.x = x2 + 0.4
        self.previous, self.well = "ni", None

    def island(self, names, left):
        draw, devices = self.draw, self.devices
        kind, body = island_kind(devices, names)
        if kind == "ni" and self.well is not None:
            # the next isolated p-well in the open deep n-well, past an n-well strip
            self.well[2].append(self.x)
            first = self.x + 0.84 + 0.4
        else:
            self.close_well()
            first = left + GATE_VIA_X + 0.4
        x = first
        height = 0.0
        for name in names:
            dev = devices[name]
            key = device_key(dev)
            geo = self.geometry[key]
            box = geo["box"]
            dx, dy = x - box.left / UM, -box.bottom / UM
            draw.instance(self.layout.cell(key).cell_index(), dx, dy)
            height = max(height, box.height() / UM)

            # sources joined on met2 at the stripes' channel ends, drains on met3 at their
            # far ends, one strap each: a strap per stripe coupled source to drain
            sources = [dx + b.center().x / UM for b in geo["stripes"][0::2]]
            drains = [dx + b.center().x / UM for b in geo["stripes"][1::2]]
            low = dy + geo["stripes"][0].bottom / UM + 0.16
            high = dy + geo["stripes"][0].top / UM - 0.16
            if dev["s"] == dev["d"]:
                sources, drains = sources + drains, []
            for cx in sources:
                draw.via1(cx, low)
            draw.box(MET2, min(sources) - 0.13, low - 0.16, max(sources) + 0.13, low + 0.16)
            self.straps.append((dev["s"], sources[0], draw.y(low)))
            if drains and high - low < 0.78:
                # fingers too short for two bars: a strap on each drain stripe
                for cx in drains:
                    draw.via1(cx, low)
                    self.straps.append((dev["d"], cx, draw.y(low)))
            elif drains:
                dxr = dx + box.right / UM + GATE_VIA_X
                for cx in drains:
                    draw.via1(cx, high)
                    draw.via2(cx, high)
                draw.box(MET3, min(drains) - 0.2, high - 0.2, dxr + 0.2, high + 0.2)
                draw.via2(dxr, high)
                self.straps.append((dev["d"], dxr, draw.y(high)))

            # gate pads joined by met1 bars, met2 strap on the left
            gx = dx + box.left / UM - GATE_VIA_X
            ys = []
            for pads in (geo["bottom"], geo["top"]):
                if not pads:
                    continue
                y1 = dy + min(p.bottom for p in pads) / UM
                y2 = dy + max(p.top for p in pads) / UM
                right = dx + max(p.right for p in pads) / UM
                draw.box(MET1, gx - 0.16, y1, right, y2)
                draw.via1(gx, (y1 + y2) / 2)
                ys.append((y1 + y2) / 2)
            draw.box(MET2, gx - 0.1, min(ys), gx + 0.1, max(ys))
            self.straps.append((dev["g"], gx, draw.y(min(ys))))
            x = dx + box.right / UM + DEVICE_GAP
        right = x - DEVICE_GAP + 1.2
        tap_y = height + 0.4
        draw.tap(first + 0.2, right + 0.16, tap_y, "n" if kind[0] == "p" else "p")
        draw.via1(right, tap_y + 0.25)
        self.straps.append((body, right, draw.y(tap_y + 0.25)))
        self.x = right + 0.5
        if kind[0] == "p":
            # the well hugs the devices and the tap: a well on a signal net loads it
            draw.box(NWELL, first, 0.0, right + 0.34, tap_y + 0.68)
        if kind == "ni":
            self.x = right + 0.36
            if self.well is None:
                self.well = (first, [], [])
            self.well[1].append(tap_y)
        else:
            self.previous = kind


def left_edge(spans, ports):
    # one met3 track per net, packed left edge first
    ends, track = [], {}
    for net in sorted(spans, key=lambda n: spans[n][0]):
        lo, hi = spans[net]
        lo -= 2.0 if net in ports else 0.0
        for i, end in enumerate(ends):
            if end + 0.8 < lo:
                ends[i], track[net] = hi, i
                break
        else:
            ends.append(hi)
            track[net] = len(ends) - 1
    return track, len(ends)


def main():
    subckts = read_subckts(NETLIST)
    ports = subckts[TOP]["ports"]
    devices = {}
    flatten(subckts, TOP, ports, "", devices)

    # each group in two rows: p-channel devices above the channel, n-channel below it
    groups = []
    for islands in place(devices):
        upper = [i for i in islands if island_kind(devices, i)[0][0] == "p"]
        lower = [i for i in islands if island_kind(devices, i)[0][0] == "n"]
        groups.append((add_dummies(devices, upper), add_dummies(devices, lower)))

    keys = make_device_cells(devices)
    layout = db.Layout()
    layout.dbu = 1.0 / UM
    for key in keys:
        layout.read(str(WORK / f"{key}.gds"))
    top = layout.create_cell(TOP)
    geometry = {key: device_geometry(layout, layout.cell(key)) for key in keys}

    # rows drawn about y = 0 first; the channel goes between them afterwards
    upper_cell = layout.create_cell("upper")
    lower_cell = layout.create_cell("lower")
    rows = [Row(Drawing(layout, upper_cell), devices, geometry, layout),
            Row(Drawing(layout, lower_cell, flip=True), devices, geometry, layout)]
    for group_rows in groups:
        starts = [row.start(island_kind(devices, islands[0])[0]) if islands else row.x
                  for row, islands in zip(rows, group_rows)]
        x = max(starts)
        for row, islands in zip(rows, group_rows):
            for number, names in enumerate(islands):
                kind = island_kind(devices, names)[0]
                row.island(names, x if number == 0 else row.start(kind))
    for row in rows:
        row.close_well()

    straps = rows[0].straps + rows[1].straps
    spans = {}
    for net, sx, _ in straps:
        lo, hi = spans.get(net, (sx, sx))
        spans[net] = (min(lo, sx), max(hi, sx))
    for port in ports:
        if port not in spans:
            raise SystemExit(f"layout: port {port} reaches no device")
    track, count = left_edge(spans, ports)

    # upper row where it was drawn, 2.2 um above the first track; lower row 2.2 um below
    # the last
    first = -2.2
    last = first - TRACK_PITCH * (count - 1)
    lower_base = last - 2.2
    draw = Drawing(layout, top)
    top.insert(db.CellInstArray(upper_cell.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(lower_cell.cell_index(), db.Trans(db.Point(0, um(lower_base)))))
    for net, (lo, hi) in spans.items():
        ty = first - TRACK_PITCH * track[net]
        lo_ext = lo - (2.0 if net in ports else 0.0)
        draw.box(MET3, lo_ext - 0.2, ty - TRACK_W / 2, hi + 0.2, ty + TRACK_W / 2)
        if net in ports:
            draw.box(MET3PIN, lo_ext - 0.2, ty - TRACK_W / 2, lo_ext + 1.0, ty + TRACK_W / 2)
            top.shapes(layout.layer(*MET3PIN)).insert(
                db.Text(net, db.Trans(db.Point(um(lo_ext + 0.4), um(ty)))))
    # straps from the upper row on met2, from the lower row on met4, so that the two
    # rows' straps may share an x
    for net, sx, sy in rows[0].straps:
        ty = first - TRACK_PITCH * track[net]
        draw.box(MET2, sx - 0.1, ty, sx + 0.1, sy)
        draw.via2(sx, ty)
    for net, sx, sy in rows[1].straps:
        ty = first - TRACK_PITCH * track[net]
        draw.via2(sx, sy + lower_base)
        draw.box(MET3, sx - 0.2, sy + lower_base - 0.2, sx + 0.2, sy + lower_base + 0.42)
        draw.via3(sx, sy + lower_base)
        draw.box(MET4, sx - 0.15, ty, sx + 0.15, sy + lower_base)
        draw.via3(sx, ty)
    top.flatten(1, True)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    bbox = top.dbbox()
    print(f"layout: {OUT.relative_to(ROOT)} {len(devices)} devices, "
          f"{bbox.width():.1f} x {bbox.height():.1f} um, {count} track rows")


if __name__ == "__main__":
    main()
