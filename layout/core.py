#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core.py   drawn leaf cells of the Logta core
# ----------------------------------------------------------------------------
import argparse
import os
import re

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ============================================================================
# Layers and rules
# ============================================================================
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "label": (70, 5), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}

# lengths in um
SD          = 0.29    # source or drain between gates, and at a diffusion end
BREAK       = 0.27    # diffusion to diffusion or tap
TAP_WIDTH   = 0.41
CUT         = 0.17    # licon and mcon
CUT_PITCH   = 0.34    # licon
MCON_PITCH  = 0.36
STRAP       = 0.26    # met1 strap over each contact column
VIA         = 0.15
VIA2        = 0.20
TRACK       = 0.30    # met2 track
TRACK_PITCH = 0.60
TRUNK       = 0.40    # met3 trunk
TRUNK_PITCH = 0.80
IMPLANT     = 0.125   # nsdm and psdm around diffusion
WELL        = 0.18    # nwell around p diffusion and n tap
VT          = 0.18    # lvtn around a gate
ENDCAP      = 0.13
MIN_WIDTH   = 0.42    # narrowest lvt finger with a model
GRID        = 0.005
RAILS       = {"p": "vdd", "n": "vss"}

# gate contact below the diffusion, offsets from its bottom edge
POLY_FOOT   = 0.55
GATE_CUT    = (0.47, 0.30)
GATE_LI     = (0.51, 0.26)
GATE_STRAP  = 0.24
NPC         = (0.57, 0.20)


def nm(value):
    return int(round(value / GRID)) * int(round(GRID * 1000))


# ============================================================================
# Netlist
# ============================================================================
class Device:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.drain, self.gate, self.source, self.body = nets
        self.kind = "p" if "pfet" in model else "n"
        self.lvt = model.endswith("_lvt")
        self.w = float(params["w"])
        self.l = float(params["l"])
        self.nf = int(float(params.get("nf", 1)))


def read_subckt(name):
    with open(os.path.join(ROOT, "circuit", f"{name}.sp")) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    ports, devices, inside = [], {}, False
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            ports = words[2:] if inside else ports
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].upper().startswith("XM"):
            params = dict(word.split("=") for word in words[6:] if "=" in word)
            device = Device(words[0][2:], words[1:5], words[5], params)
            devices[device.name] = device
    return ports, devices


# ============================================================================
# Rows of fingers
# ============================================================================
class Finger:
    def __init__(self, device, width, body):
        self.device = device
        self.w = width
        self.l = device.l
        self.lvt = device.lvt
        if device.name == "dummy":
            self.nets, self.gate = (body, body), body
        else:
            self.nets, self.gate = (device.source, device.drain), device.gate


class Dummy:
    name = "dummy"

    def __init__(self, like):
        self.l, self.lvt, self.kind = like.l, like.lvt, like.kind


def fingers_of(order, aliases, devices, kind, body, count):
    names = order.split()
    real = [index for index, name in enumerate(names) if name not in ("D", "|")]
    fingers = []
    for index, name in enumerate(names):
        if name == "|":
            fingers.append(None)
        elif name == "D":
            nearest = min(real, key=lambda other: abs(other - index))
            like = fingers_of_device(names[nearest], aliases, devices, count)
            fingers.append(Finger(Dummy(like[0]), like[1], body))
        else:
            device, width = fingers_of_device(name, aliases, devices, count)
            if device.kind != kind or device.body != body:
                raise SystemExit(f"core.py: {device.name} is not a {kind}-channel device on {body}")
            fingers.append(Finger(device, width, body))
    return fingers


def expand(order, aliases, devices):
    """Write out (GROUP)*K as K copies, NAME* as nf fingers, NAME*/K as nf/K and NAME*K as K."""
    order = re.sub(r"\(([^()]*)\)\*(\d+)", lambda match: " ".join([match.group(1)] * int(match.group(2))), order)
    words = []
    for word in order.split():
        name, star, times = word.partition("*")
        nf = devices[aliases[name]].nf if star else 1
        if times.startswith("/"):
            words += [name] * (nf // int(times[1:]))
        elif star:
            words += [name] * (int(times) if times else nf)
        else:
            words.append(word)
    return " ".join(words)


def fingers_of_device(name, aliases, devices, count):
    device = devices[aliases[name]]
    if count[name] % device.nf:
        raise SystemExit(f"core.py: {device.name} has nf={device.nf}, its rows draw {count[name]}")
    width = round(device.w / count[name] / GRID) * GRID
    if width < MIN_WIDTH:
        raise SystemExit(f"core.py: {device.name} split to {width:.3f} um fingers")
    return device, width


def islands_of(fingers):
    """Share a diffusion between neighbours whose facing terminals agree."""
    islands = [{"tap": True}]
    for index, finger in enumerate(fingers):
        if finger is None:
            islands.append({"tap": True})
            continue
        left, right = finger.nets
        last = islands[-1]
        if (not last.get("tap") and last["w"] == finger.w and last["lvt"] == finger.lvt
                and last["columns"][-1] in finger.nets):
            left = last["columns"][-1]
            right = finger.nets[1] if finger.nets[0] == left else finger.nets[0]
            last["gates"].append((finger.gate, finger.l))
            last["columns"].append(right)
            continue
        following = fingers[index + 1].nets if index + 1 < len(fingers) and fingers[index + 1] else ()
        if left in following and right not in following:
            left, right = right, left
        islands.append({"w": finger.w, "lvt": finger.lvt, "columns": [left, right],
                        "gates": [(finger.gate, finger.l)]})
    islands.append({"tap": True})
    return islands


# ============================================================================
# Drawing
# ============================================================================
class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layers[layer]).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def square(self, layer, x, y, size):
        half = nm(size) // 2
        x, y = nm(x), nm(y)
        self.cell.shapes(self.layers[layer]).insert(db.Box(x - half, y - half, x + half, y + half))

    def label(self, text, x, y):
        self.cell.shapes(self.layers["label"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def column(self, x, bottom, top, margin):
        """Contacts of one diffusion or tap column; returns the met1 foot."""
        count = max(1, int((top - bottom - 2 * margin + CUT) / CUT_PITCH + 1e-6))
        first = nm((bottom + top) / 2 - (count - 1) * CUT_PITCH / 2) / 1000
        for k in range(count):
            self.square("licon", x, first + k * CUT_PITCH, CUT)
        li_bottom = min(bottom, first - CUT / 2 - 0.08)
        li_top = max(top, first + (count - 1) * CUT_PITCH + CUT / 2 + 0.08)
        self.box("li", x - CUT / 2, li_bottom, x + CUT / 2, li_top)
        span_bottom, span_top = max(li_bottom, bottom), min(li_top, top)
        count = max(1, int((span_top - span_bottom - CUT) / MCON_PITCH + 1e-6) + 1)
        first = nm((span_bottom + span_top) / 2 - (count - 1) * MCON_PITCH / 2) / 1000
        for k in range(count):
            self.square("mcon", x, first + k * MCON_PITCH, CUT)
        return first - CUT / 2 - 0.06


def place_row(drawing, row, y0):
    """Draw one row of fingers with its tracks; return its straps and top."""
    kind, body, islands = row["kind"], row["body"], row["islands"]
    devices = [island for island in islands if not island.get("tap")]
    gate_nets, sd_nets = [], []
    for island in devices:
        for net, _ in island["gates"]:
            if net not in gate_nets:
                gate_nets.append(net)
        for net in island["columns"]:
            if net not in sd_nets:
                sd_nets.append(net)
    if body not in sd_nets:
        sd_nets.append(body)
    gate_y = {net: y0 + TRACK / 2 + k * TRACK_PITCH for k, net in enumerate(gate_nets)}
    bottom = y0 + len(gate_nets) * TRACK_PITCH + 0.3
    tallest = max(TAP_WIDTH, max(island["w"] for island in devices))
    top = bottom + tallest
    sd_y = {net: top + 0.5 + TRACK / 2 + k * TRACK_PITCH for k, net in enumerate(sd_nets)}
    straps = []

    # positions along the row
    x = 0.0
    for island in islands:
        island["x"] = x
        if island.get("tap"):
            island["column_x"], island["columns"] = [x + TAP_WIDTH / 2], [body]
            x += TAP_WIDTH
        else:
            island["column_x"], island["gate_x"] = [x + SD / 2], []
            for net, length in island["gates"]:
                island["gate_x"].append((x + SD, x + SD + length, net))
                x += SD + length
                island["column_x"].append(x + SD / 2)
            x += SD
        island["end"] = x
        x += BREAK
    right = x - BREAK

    # diffusion, taps and implants
    inner = "psdm" if kind == "p" else "nsdm"
    outer = "nsdm" if kind == "p" else "psdm"
    for island in islands:
        tap = island.get("tap")
        w = tallest if tap else island["w"]
        drawing.box("tap" if tap else "diff", island["x"], bottom, island["end"], bottom + w)
        left = island["x"] - (IMPLANT if island is islands[0] else BREAK / 2)
        end = island["end"] + (IMPLANT if island is islands[-1] else BREAK / 2)
        drawing.box(outer if tap else inner, left, bottom - IMPLANT, end, top + IMPLANT)
        for cx, net in zip(island["column_x"], island["columns"]):
            foot = drawing.column(cx, bottom, bottom + w, 0.12 if tap else 0.06)
            drawing.box("met1", cx - STRAP / 2, foot, cx + STRAP / 2, sd_y[net] + VIA / 2 + 0.085)
            straps.append((cx, sd_y[net], net))
        if tap:
            continue
        for gx0, gx1, net in island["gate_x"]:
            gx = nm((gx0 + gx1) / 2) / 1000
            drawing.box("poly", gx0, bottom - POLY_FOOT, gx1, bottom + w + ENDCAP)
            drawing.box("licon", gx - CUT / 2, bottom - GATE_CUT[0], gx + CUT / 2, bottom - GATE_CUT[1])
            drawing.box("mcon", gx - CUT / 2, bottom - GATE_CUT[0], gx + CUT / 2, bottom - GATE_CUT[1])
            drawing.box("li", gx - CUT / 2 - 0.08, bottom - GATE_LI[0], gx + CUT / 2 + 0.08, bottom - GATE_LI[1])
            drawing.box("met1", gx - STRAP / 2, gate_y[net] - VIA / 2 - 0.085, gx + STRAP / 2, bottom - GATE_STRAP)
            straps.append((gx, gate_y[net], net))
        if island["lvt"]:
            drawing.box("lvtn", island["gate_x"][0][0] - VT, bottom - VT,
                        island["gate_x"][-1][1] + VT, bottom + w + VT)
    first_gate = devices[0]["gate_x"][0][0]
    last_gate = devices[-1]["gate_x"][-1][1]
    drawing.box("npc", first_gate - 0.1, bottom - NPC[0], last_gate + 0.1, bottom - NPC[1])

    tracks = list(gate_y.items()) + list(sd_y.items())
    row_top = top + 0.5 + len(sd_nets) * TRACK_PITCH
    well = (-WELL, bottom - WELL, right + WELL, top + WELL)
    return {"straps": straps, "tracks": tracks, "top": row_top, "right": right, "well": well}


def draw_cell(name, spec):
    ports, devices = read_subckt(name)
    drawing = Drawing(name)
    orders = []
    for kind, order, *body in spec["rows"]:
        body = body[0] if body else RAILS[kind]
        orders.append((kind, body, expand(order, spec["aliases"], devices)))
    count = {}
    for _, _, order in orders:
        for word in order.split():
            count[word] = count.get(word, 0) + 1
    rows = []
    for kind, body, order in orders:
        fingers = fingers_of(order, spec["aliases"], devices, kind, body, count)
        rows.append({"kind": kind, "body": body, "islands": islands_of(fingers)})
    drawn = {finger for _, _, order in orders for finger in order.split()} - {"D", "|"}
    missing = set(devices) - {spec["aliases"][alias] for alias in drawn}
    if missing:
        raise SystemExit(f"core.py: {name} leaves out {' '.join(sorted(missing))}")

    y = 0.0
    placed = []
    for row in rows:
        placed.append(place_row(drawing, row, y))
        placed[-1]["kind"] = row["kind"] if row["body"] == RAILS[row["kind"]] else row["body"]
        y = placed[-1]["top"] + 0.3

    # a well of its own for each p row on a body other than vdd
    for item in placed:
        if item["kind"] not in RAILS:
            drawing.box("nwell", *item["well"])

    # one n-well over every p row
    wells = [item["well"] for item in placed if item["kind"] == "p"]
    if wells:
        drawing.box("nwell", min(w[0] for w in wells), min(w[1] for w in wells),
                    max(w[2] for w in wells), max(w[3] for w in wells))

    # met2 tracks and met3 trunks
    tracks = [(net, y, item) for item in placed for net, y in item["tracks"]]
    count = {}
    for net, _, _ in tracks:
        count[net] = count.get(net, 0) + 1
    trunk_nets = [net for net in ports] + sorted(net for net in count if count[net] > 1 and net not in ports)
    # Each trunk takes the free slot nearest the median of its net's straps,
    # so that the tracks stay short.
    trunk_x, taken = {}, set()
    for net in trunk_nets:
        xs = sorted(x for item in placed for x, _, n in item["straps"] if n == net)
        wanted = round(xs[len(xs) // 2] / TRUNK_PITCH)
        slot = min((k for k in range(wanted - 400, wanted + 400) if k >= 1 and k not in taken),
                   key=lambda k: abs(k - wanted))
        taken.add(slot)
        trunk_x[net] = slot * TRUNK_PITCH
    for net in ports:
        if net not in count:
            raise SystemExit(f"core.py: port {net} of {name} reaches no device")
    for net, y, item in tracks:
        xs = [x for x, yy, n in item["straps"] if n == net and abs(yy - y) < 1e-6]
        for x in xs:
            drawing.square("via", x, y, VIA)
        if net in trunk_x:
            xs.append(trunk_x[net])
            drawing.square("via2", trunk_x[net], y, VIA2)
        drawing.box("met2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
    for net, x in trunk_x.items():
        ys = [y for n, y, _ in tracks if n == net]
        low, high = min(ys) - 0.25, max(max(ys) + 0.25, min(ys) + 0.75)
        drawing.box("met3", x - TRUNK / 2, low, x + TRUNK / 2, high)
        if net in ports:
            drawing.label(net, x, (low + high) / 2)
    return drawing


# ============================================================================
# ncore
# ============================================================================
# Rows run from vss upwards. Each word is one finger of the aliased device,
# D is a dummy on the row's rail, sized like its nearest finger, and | is a
# body tap. Odd finger counts are mirrored with the two halves of a pair
# exchanged, which keeps their centroids within a quarter finger.
NCORE = {
    "aliases": {
        "qa": "charge_tail_a", "qb": "charge_tail_b", "ta": "tail_a", "tb": "tail_b",
        "sa": "sw_tail_a", "sb": "sw_tail_b",
        "pa": "inp_a", "na": "inn_a", "pb": "inp_b", "nb": "inn_b",
        "cpa": "casn_p_a", "cna": "casn_n_a", "cpb": "casn_p_b", "cnb": "casn_n_b",
        "kpa": "casp_p_a", "kna": "casp_n_a", "kpb": "casp_p_b", "knb": "casp_n_b",
        "wa": "sw_load_a", "wb": "sw_load_b",
        "fna": "load_fix_n_a", "fpa": "load_fix_p_a", "fnb": "load_fix_n_b", "fpb": "load_fix_p_b",
        "mna": "load_cm_n_a", "mpa": "load_cm_p_a", "mnb": "load_cm_n_b", "mpb": "load_cm_p_b",
        "ga": "charge_fix_a", "gb": "charge_fix_b", "ha": "charge_cm_a", "hb": "charge_cm_b",
    },
    "rows": [
        ("n", "D qa qa qa qa qa qa | qa qa qa qa qa qa qa D"),
        ("n", "D qb qb qb qb qb qb | qb qb qb qb qb qb qb D"),
        ("n", "D ta ta tb tb tb tb ta ta | ta ta tb tb tb tb ta D"),
        ("n", "D tb ta ta ta ta tb tb | tb tb ta ta ta ta tb tb D"),
        ("n", "D pa na nb pb pb nb na pa D"),
        ("n", "D cpa cnb cpb cna D sa sb"),
        ("p", "D kpa knb kpb kna D wa wa wb wb"),
        ("p", "D fna fpa fnb fpb fpb fnb | fpa fna fna fpa fnb fpb D"),
        ("p", "D fpb fnb fpa fna fna fpa | fnb fpb fpb fnb fpa fna D"),
        ("p", "D mna mpa mnb mpb mpb mnb mpa | mna mna mpa mnb mpb mpb mnb mpa | mna mna mpa mnb mpb mnb mpa D"),
        ("p", "D mna mpb mnb mpb mna mpa mpa | mna mpb mnb mnb mpb mna mpa | mpa mna mpb mnb mnb mpb mna mpa D"),
        ("p", "D ga ga ga ga ga ha ha ha | ha ha ha ha ha ha ha ha D"),
        ("p", "D hb hb hb hb hb hb hb hb | hb hb hb gb gb gb gb gb D"),
    ],
}

# ============================================================================
# pcore
# ============================================================================
# NMOS rows first, then the booster pairs in their own wells, then the
# rows on vdd. Each cmp unit sits on two mirrored places, so every unit
# has the row's centroid.
PCORE = {
    "aliases": {
        "wa": "sw_tail_a", "wb": "sw_tail_b", "ta": "tail_a", "tb": "tail_b",
        "da": "dum_tail_a", "db": "dum_tail_b", "bn": "btail_n", "bp": "btail_p",
        "pa": "in_p_a", "na": "in_n_a", "pb": "in_p_b", "nb": "in_n_b",
        "kna": "casp_n_a", "kpa": "casp_p_a", "knb": "casp_n_b", "kpb": "casp_p_b",
        "cna": "casn_n_a", "cpa": "casn_p_a", "cnb": "casn_n_b", "cpb": "casn_p_b",
        "fna": "fix_n_a", "fpa": "fix_p_a", "fnb": "fix_n_b", "fpb": "fix_p_b",
        "mna1": "cm_n_a1", "mna2": "cm_n_a2", "mna3": "cm_n_a3",
        "mpa1": "cm_p_a1", "mpa2": "cm_p_a2", "mpa3": "cm_p_a3",
        "mnb1": "cm_n_b1", "mnb2": "cm_n_b2", "mnb3": "cm_n_b3",
        "mpb1": "cm_p_b1", "mpb2": "cm_p_b2", "mpb3": "cm_p_b3",
        "xa": "dum_fix_a", "xb": "dum_fix_b", "ya": "dum_cm_a", "yb": "dum_cm_b",
        "sna": "sw_load_n_a", "spa": "sw_load_p_a", "snb": "sw_load_n_b", "spb": "sw_load_p_b",
        "rn": "bref_n", "en": "bsense_n", "rp": "bref_p", "ep": "bsense_p",
        "gn": "bdio_n", "mn": "bmir_n", "gp": "bdio_p", "mp": "bmir_p",
        "wrn": "bref_sw_n", "whn": "bhold_sw_n", "wrp": "bref_sw_p", "whp": "bhold_sw_p",
        "hn": "gate_hold_n", "hp": "gate_hold_p",
        "qpa": "dum_in_p_a", "qna": "dum_in_n_a", "qpb": "dum_in_p_b", "qnb": "dum_in_n_b",
    },
    "rows": [
        ("n", "D ya*/2 yb*/2 | mna1 mpa1 mnb1 mpb1 mpb2 | mnb2 mpa2 mna2 mna3 mpa3 mnb3 mpb3"
              " | mpb3 mnb3 mpa3 mna3 mna2 mpa2 mnb2 | mpb2 mpb1 mnb1 mpa1 mna1 | yb*/2 ya*/2 D"),
        ("n", "D xa* | fna*/4 | fpa*/4 fpb*/4 | fnb*/4 fnb*/4 | fpb*/4 fpa*/4 | fna*/4 D"),
        ("n", "D fpb*/4 | fnb*/4 fna*/4 | fpa*/4 fpa*/4 | fna*/4 fnb*/4 | fpb*/4 | xb* D"),
        ("n", "D cna cpa cnb cpb cpb cnb cpa cna D | sna* spa* spb* snb* | hn hp"
              " | D mn gn | gp mp D"),
        ("p", "D (rn rn en en)*4 | (en en rn rn)*4 D", "bs_n"),
        ("p", "D (rp rp ep ep)*4 | (ep ep rp rp)*4 D", "bs_p"),
        ("p", "D (kna knb kpa kpb kpb kpa knb kna)*2 | (kna knb kpa kpb kpb kpa knb kna)*2 D"
              " | wrn whn whp wrp | qpa qna qnb qpb"),
        ("p", "D (pa na nb pb pb nb na pa)*2 | (pa na nb pb pb nb na pa)*2 D"),
        ("p", "D (pb nb na pa pa na nb pb)*2 | (pb nb na pa pa na nb pb)*2 D"),
        ("p", "D bn*/2 ta*/2 | tb*/2 bp*/2 D"),
        ("p", "D bp*/2 tb*/2 | ta*/2 bn*/2 D"),
        ("p", "D wa* da*/2 | da*/2 | db*/2 | db*/2 wb* D"),
    ],
}

# ============================================================================
# ncmfb
# ============================================================================
NCMFB = {
    "aliases": {
        "ta": "tail_p_a", "ua": "tail_n_a", "tb": "tail_p_b", "ub": "tail_n_b",
        "q": "charge_tail_b", "sa": "sw_tail_a", "sb": "sw_tail_b",
        "spa": "sense_p_a", "rpa": "ref_p_a", "sna": "sense_n_a", "rna": "ref_n_a",
        "spb": "sense_p_b", "rpb": "ref_p_b", "snb": "sense_n_b", "rnb": "ref_n_b",
        "xa": "diode_a", "xb": "diode_b", "ya": "dummy_a", "yb": "dummy_b",
        "ca": "cas_dio_a", "cb": "cas_dio_b", "ea": "cas_dum_a", "eb": "cas_dum_b",
        "k": "charge_diode_b", "wa": "sw_load_a", "wb": "sw_load_b",
    },
    "rows": [
        ("n", "D q*15 | q*15 D | sa*3 sb*3"),
        ("n", "D ta ua tb ub ub tb ua | ta ta ua tb ub ub tb | ua ta ta ua tb ub D"),
        ("n", "D ub tb ua ta ta ua | tb ub ub tb ua ta ta | ua tb ub ub tb ua ta D"),
        ("n", "D ta ua tb ub ub tb ua | ta ta ua tb ub ub tb | ua ta ta ua tb ub D"),
        ("n", "D ub tb ua ta ta ua | tb ub ub tb ua ta ta | ua tb ub ub tb ua ta D"),
        ("n", "D ta ua tb ub ub tb ua | ta ta ua tb ub ub tb | ua ta ta ua tb ub D"),
        ("n", "D ub tb ua ta ta ua | tb ub ub tb ua ta ta | ua tb ub ub tb ua ta D"),
        ("n", "D spa spa rpa spa spa snb snb rnb snb snb | spb spb rpb spb spb sna sna rna sna sna D"),
        ("n", "D sna sna rna sna sna spb spb rpb spb spb | snb snb rnb snb snb spa spa rpa spa spa D"),
        ("n", "D spa spa rpa spa spa snb snb rnb snb snb | spb spb rpb spb spb sna sna rna sna sna D"),
        ("p", "D k k xa xb xb xa xa xb | xb xa xa xb xb xa k D"),
        ("p", "D k xa xb xb xa xa xb | xb xa xa xb xb xa k k D"),
        ("p", "D k k xa xb xb xa xa xb | xb xa xa xb xb xa k D"),
        ("p", "D (ya ya yb yb yb yb ya ya)*2 | (ya ya yb yb yb yb ya ya)*2 | (ya ya yb yb yb yb ya ya)*2 D"),
        ("p", "D (ya ya yb yb yb yb ya ya)*2 | (ya ya yb yb yb yb ya ya)*2 | (ya ya yb yb yb yb ya ya)*2 D"),
        ("p", "D (ya ya yb yb yb yb ya ya)*2 | (ya ya yb yb yb yb ya ya)*2 | (ya ya yb yb yb yb ya ya)*2 D"),
        ("p", "D ca*3 cb*3 D | D ea*12 eb*12 D | wa*24 wb*24"),
    ],
}

# ============================================================================
# pcmfb
# ============================================================================
# Sense and reference devices share one finger width. The second sense row
# is the first one reversed, so every device is point symmetric about the
# centre of the pair of rows.
PCMFB = {
    "aliases": {
        "wa": "sw_tail_a", "wb": "sw_tail_b", "u": "dum_tail_b",
        "t1a": "tail_1_a", "t2a": "tail_2_a", "t1b": "tail_1_b", "t2b": "tail_2_b",
        "spa": "sense_p_a", "r1a": "ref_1_a", "sna": "sense_n_a", "r2a": "ref_2_a",
        "spb": "sense_p_b", "r1b": "ref_1_b", "snb": "sense_n_b", "r2b": "ref_2_b",
        "ea": "cas_cmp_a", "fa": "cas_dump_a", "eb": "cas_cmp_b", "fb": "cas_dump_b",
        "ca1": "dio_cmp_a1", "ca2": "dio_cmp_a2", "ca3": "dio_cmp_a3", "ca4": "dio_cmp_a4",
        "cb1": "dio_cmp_b1", "cb2": "dio_cmp_b2", "cb3": "dio_cmp_b3", "cb4": "dio_cmp_b4",
        "xa": "dio_dump_a", "xb": "dio_dump_b", "k": "dum_cmp_b",
        "sca": "sw_cmp_a", "sda": "sw_dump_a", "scb": "sw_cmp_b", "sdb": "sw_dump_b",
    },
    "rows": [
        ("n", "D k ca1 xa xa cb1 xb xb | ca2 xa xa cb2 xb xb"
              " | xb xb cb2 xa xa ca2 | xb xb cb1 xa xa ca1 k D"),
        ("n", "D k cb3 xb xb ca3 xa xa | cb4 xb xb ca4 xa xa"
              " | xa xa ca4 xb xb cb4 | xa xa ca3 xb xb cb3 k D"),
        ("n", "D fa ea fa fb eb fb fb eb fb fa ea fa D | sca sda sda sdb sdb scb scb sdb sdb sda sda sca"),
        ("p", "D spa*5 sna*2 spa r1a | r2a r1a*2 r2a sna*4 r2a | spb*5 snb*2 spb r1b | r2b r1b*2 r2b snb*4 r2b D"),
        ("p", "D r2b snb*4 r2b r1b*2 r2b | r1b spb snb*2 spb*5 | r2a sna*4 r2a r1a*2 r2a | r1a spa sna*2 spa*5 D"),
        ("p", "D t1a t2a t2a t1a | t1b t2b t2b t1b | t1a t2a t2b t1b"
              " | t1b t2b t2a t1a | t1b t2b t2b t1b | t1a t2a t2a t1a D | u* | wa* wb*"),
    ],
}

CELLS = {"ncore": NCORE, "pcore": PCORE, "ncmfb": NCMFB, "pcmfb": PCMFB}


# ============================================================================
# Output
# ============================================================================
def write_png(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, 800, 600, 0, 0, 0, db.DBox(), False)


def main():
    parser = argparse.ArgumentParser(description="draw the leaf cells of the Logta core")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "layout"))
    parser.add_argument("--png", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args()
    os.makedirs(args.gds, exist_ok=True)
    for name in args.cells:
        drawing = draw_cell(name, CELLS[name])
        gds = os.path.join(args.gds, f"{name}.gds")
        drawing.layout.write(gds)
        if args.png:
            write_png(gds, os.path.join(args.png, f"layout_{name}.png"))
        box = drawing.cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {gds}")


if __name__ == "__main__":
    main()
