#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

GRID = 0.005
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

layout = db.Layout()
layout.dbu = 0.001


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(*LAYERS[name])).insert(box)


def square(cell, name, x, y, width, height=None):
    height = width if height is None else height
    rect(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(*TEXTS[metal])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# CONTACTS AND WIRES

def mcon(cell, x, y, upright=False):
    square(cell, "mcon", x, y, 0.17)
    square(cell, "met1", x, y, *((0.26, 0.32) if upright else (0.32, 0.26)))


def via(cell, x, y, upright=False):
    square(cell, "via", x, y, 0.15)
    square(cell, "met1", x, y, *((0.26, 0.32) if upright else (0.32, 0.26)))
    square(cell, "met2", x, y, 0.26, 0.32)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.2)
    square(cell, "met2", x, y, 0.4)
    square(cell, "met3", x, y, 0.5)


def via3(cell, x, y):
    square(cell, "via3", x, y, 0.2)
    square(cell, "met3", x, y, 0.5)
    square(cell, "met4", x, y, 0.5)


def hwire(cell, metal, x1, x2, y, width=0.26):
    rect(cell, metal, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, metal, x, y1, y2, width=0.26):
    rect(cell, metal, x - width / 2, y1, x + width / 2, y2)


def poly_pad(cell, x, y, width=0.27, metal=True):
    """Poly contact with li and a met1 landing; the li runs along x so that it clears the li above and below."""
    square(cell, "poly", x, y, width, 0.33)
    square(cell, "licon", x, y, 0.17)
    square(cell, "npc", x, y, max(width + 0.1, 0.37), 0.37)
    square(cell, "li", x, y, 0.33, 0.17)
    if metal:
        mcon(cell, x, y)


def sd_contacts(cell, x, y0, width):
    """A column of licons over one source or drain, with its li strip."""
    count = int((width - 0.29) / 0.34 + 1e-9) + 1
    span = count * 0.17 + (count - 1) * 0.17
    first = snap(y0 + (width - span) / 2)
    for k in range(count):
        rect(cell, "licon", x - 0.085, first + 0.34 * k, x + 0.085, first + 0.34 * k + 0.17)
    bottom, top = first - 0.08, first + span + 0.08
    if top - bottom < 0.36:
        bottom, top = (bottom + top) / 2 - 0.18, (bottom + top) / 2 + 0.18
    rect(cell, "li", x - 0.085, bottom, x + 0.085, top)


def row(cell, x0, y0, width, lengths):
    """Diffusion strip from x0 with gates of the given lengths. Returns the centres of the
    sources and drains and of the gates."""
    x, regions, gates = x0, [], []
    for k, length in enumerate([None] + list(lengths)):
        if length is not None:
            gates.append(x + length / 2)
            rect(cell, "poly", x, y0 - 0.13, x + length, y0 + width + 0.13)
            x += length
        regions.append(x + (0.125 if k == 0 else 0.145))
        x += 0.27 if k in (0, len(lengths)) else 0.29
    rect(cell, "diff", x0, y0, x, y0 + width)
    for centre in regions:
        sd_contacts(cell, centre, y0, width)
    return regions, gates


# SENSE AMPLIFIER
# One column of the SA row with BL and BLB entering at the bottom and OUT, OUTB leaving at the
# top. Both pairs are cross-quads: each half of a device sits in one row, and the second row
# holds the mirror image, so both halves of A and B share one centroid. Every row ends in an off
# dummy on the drain that it borders, so every finger sees the same poly on both sides;
# neighbouring columns repeat the same dummies. The rows are centred on the column, and the
# heights follow from the device widths.


def tap_strip(cell, x1, x2, y, inset=0.0):
    """A tap with its li and met1 from x1 to x2. Where the implant ends at x1 and x2, inset keeps
    the tap that far inside it (0.125 um at least, nsd.5a and psd.5a); li and met1 still run
    from x1 to x2."""
    rect(cell, "tap", x1 + inset, y - 0.205, x2 - inset, y + 0.205)
    rect(cell, "li", x1, y - 0.165, x2, y + 0.165)
    x = x1 + inset + 0.17
    while x + 0.17 <= x2 - inset:
        square(cell, "licon", x, y, 0.17)
        square(cell, "mcon", x, y, 0.17)
        x += 0.51
    hwire(cell, "met1", x1, x2, y, 0.5)


def row_length(lengths):
    return 2 * 0.27 + 0.29 * (len(lengths) - 1) + sum(lengths)


def sense_amplifier():
    """The SA column cell and its geometry: pitch, height, spine x, rail heights, end caps."""
    size = {name: (parameters["w"], parameters["l"]) for name, _, _, parameters in subcircuit("haust_sa")[1]}
    w_iso, l_iso = size["xiso_bl"]
    w_n, l_n = size["xn_bl"]
    w_p, l_p = size["xp_bl"]
    w_tail, l_tail = size["xtail"]
    w_on, l_out = size["xout_n"]
    w_op, _ = size["xout_p"]
    finger_n, finger_p, finger_tail = snap(w_n / 2), snap(w_p / 2), snap(w_tail / 2)
    for name, check in (("input finger", finger_n >= 1.4), ("load finger", finger_p >= 0.9),
                        ("tail finger", finger_tail >= 0.74), ("matched pairs", size["xn_bl"] == size["xn_blb"] and size["xp_bl"] == size["xp_blb"])):
        if not check:
            sys.exit(f"core.py: the SA's {name} does not fit the drawn tracks: {size}")

    # one SA per array column, 3 um or as wide as the input rows need
    pitch = max(3.0, snap(row_length([l_n] * 4) + 0.39))
    mid = pitch / 2
    spine = {"BL": 0.45, "OUTB": 0.45, "SBL": mid - 0.44, "TAIL": mid, "SBLB": mid + 0.44, "BLB": pitch - 0.45, "OUT": pitch - 0.45}
    cell = layout.create_cell("core_sa")

    # heights, bottom to top
    y_iso = 1.45
    pad_b = y_iso + w_iso + 0.24
    pad_a = pad_b + 0.47
    y1 = pad_a + 0.32
    band_p = y1 + finger_p + 0.32
    y2 = band_p + 0.32
    chain = y2 + finger_p + 0.505
    yp = chain + 0.32
    nwell_top = yp + w_op + 0.18
    yn = nwell_top + 0.34
    rail_gap = (yp + w_op + yn) / 2
    yx = yn + w_on + 0.3
    band_n = yx + finger_n + 0.275
    yy = band_n + 0.275
    pad_yb = yy + finger_n + 0.275
    pad_ya = pad_yb + 0.4
    yt = pad_ya + 0.515
    saet = yt + finger_tail + 0.275
    tap_top = saet + 0.555
    height = tap_top + 0.4

    # WELLS, IMPLANTS, TAPS
    rect(cell, "nwell", 0, 0.12, pitch, nwell_top)
    rect(cell, "nsdm", 0, 0.0, pitch, 0.9)
    rect(cell, "psdm", 0, 0.9, pitch, rail_gap)
    rect(cell, "nsdm", 0, rail_gap, pitch, tap_top - 0.33)
    rect(cell, "psdm", 0, tap_top - 0.33, pitch, height)
    # The implants end at the column's sides, so each tap stops 0.135 um short of them: 0.125 um
    # of implant beyond the row's end taps (nsd.5a, psd.5a), 0.27 um between neighbours' taps.
    tap_strip(cell, 0, pitch, 0.505, inset=0.135)
    tap_strip(cell, 0, pitch, tap_top, inset=0.135)

    # ISOLATION
    island = row_length([l_iso])
    left, gate_left = row(cell, 0.325, y_iso, w_iso, [l_iso])
    right, gate_right = row(cell, pitch - 0.325 - island, y_iso, w_iso, [l_iso])
    for x in (gate_left[0], gate_right[0]):
        rect(cell, "poly", x - l_iso / 2, 1.09, x + l_iso / 2, y_iso)
        poly_pad(cell, x, 1.09)
    hwire(cell, "met1", 0, pitch, 1.09)
    track = y_iso + w_iso / 2
    for x in (left[0], right[1]):
        mcon(cell, x, track, upright=True)
        via(cell, x, track, upright=True)
    mcon(cell, left[1], track)
    hwire(cell, "met1", left[1] - 0.145, spine["SBL"] + 0.16, track)
    via(cell, spine["SBL"], track)
    mcon(cell, right[0], track)
    hwire(cell, "met1", spine["SBLB"] - 0.16, right[0] + 0.145, track)
    via(cell, spine["SBLB"], track)
    vwire(cell, "met2", spine["BL"], 0, track + 0.16)
    vwire(cell, "met2", spine["BLB"], 0, track + 0.16)
    spine_bottom = track - 0.16

    # LOAD PAIR
    # Row 1: dummy, A (gate SBLB), B (gate SBL), dummy; drains SBL left and SBLB right.
    # Row 2 mirrors it. The dummies run through both rows and tie to VDDP in the band between.
    lengths = [l_p] * 4
    x0 = mid - row_length(lengths) / 2
    regions, gates = row(cell, x0, y1, finger_p, lengths)
    row(cell, x0, y2, finger_p, lengths)
    load_gate = gates[0]
    for x in (gates[0], gates[3]):
        rect(cell, "poly", x - l_p / 2, y1 + finger_p, x + l_p / 2, y2)
        poly_pad(cell, x, band_p)
    hwire(cell, "met1", 0, pitch, band_p, 0.32)
    vwire(cell, "li", regions[2], y1 + finger_p / 2, y2 + finger_p / 2, 0.17)
    mcon(cell, regions[2], band_p)

    for y, first, second in ((y1, "SBL", "SBLB"), (y2, "SBLB", "SBL")):
        low, high = y + 0.25, y + finger_p - 0.25
        for x in regions[:2]:
            mcon(cell, x, low)
        for x in regions[3:]:
            mcon(cell, x, high)
        via(cell, spine[first], low)
        via(cell, spine[second], high)
        hwire(cell, "met1", min(regions[0], spine[first]) - 0.16, max(regions[1], spine[first]) + 0.16, low)
        hwire(cell, "met1", min(regions[3], spine[second]) - 0.16, max(regions[4], spine[second]) + 0.16, high)

    # row 1 gates: B to SBL from the lower pad, A to SBLB from the upper one
    rect(cell, "poly", gates[2] - l_p / 2, pad_b, gates[2] + l_p / 2, y1)
    poly_pad(cell, gates[2], pad_b)
    hwire(cell, "met1", spine["SBL"] - 0.16, gates[2] + 0.16, pad_b)
    via(cell, spine["SBL"], pad_b)
    rect(cell, "poly", gates[1] - l_p / 2, pad_a, gates[1] + l_p / 2, y1)
    poly_pad(cell, gates[1], pad_a)
    hwire(cell, "met1", gates[1] - 0.16, spine["SBLB"] + 0.16, pad_a)
    via(cell, spine["SBLB"], pad_a)

    # row 2 gates run on into the output inverters and the lower input row: B and the OUTB
    # inverter on SBL, A and the OUT inverter on SBLB
    for x, pad in ((gates[1], spine["SBL"]), (gates[2], spine["SBLB"])):
        rect(cell, "poly", x - l_out / 2, y2 + finger_p, x + l_out / 2, yx)
        rect(cell, "poly", min(x, pad) - 0.075, chain - 0.165, max(x, pad) + 0.075, chain + 0.165)
        poly_pad(cell, pad, chain)
        via(cell, pad, chain)

    # OUTPUT INVERTERS
    lengths = [l_out] * 2
    x0 = mid - row_length(lengths) / 2
    out_regions, _ = row(cell, x0, yp, w_op, lengths)
    row(cell, x0, yn, w_on, lengths)
    vwire(cell, "li", out_regions[1], y2 + finger_p / 2, yp + w_op / 2, 0.17)
    hwire(cell, "met1", 0, pitch, rail_gap)
    vwire(cell, "li", out_regions[1], rail_gap - 0.085, yn + w_on / 2, 0.17)
    mcon(cell, out_regions[1], rail_gap)
    for x in (out_regions[0], out_regions[2]):
        vwire(cell, "li", x, yp + w_op / 2, yn + w_on / 2, 0.17)
    track = yn + w_on / 2
    mcon(cell, out_regions[0], track)
    mcon(cell, out_regions[2], track)
    hwire(cell, "met1", spine["OUTB"] - 0.16, out_regions[0] + 0.16, track)
    hwire(cell, "met1", out_regions[2] - 0.16, spine["OUT"] + 0.16, track)
    via(cell, spine["OUTB"], track)
    via(cell, spine["OUT"], track)
    vwire(cell, "met2", spine["OUTB"], track - 0.16, height)
    vwire(cell, "met2", spine["OUT"], track - 0.16, height)
    shield_top = track - 0.455

    # INPUT PAIR
    # Row X, next to the inverters: dummy, B (gate SBL), A (gate SBLB), dummy, with the gates
    # fed from the inverters below. Row Y above mirrors it and has its gates contacted above.
    lengths = [l_n] * 4
    x0 = mid - row_length(lengths) / 2
    regions, gates = row(cell, x0, yx, finger_n, lengths)
    row(cell, x0, yy, finger_n, lengths)
    input_gate = gates[0]
    for x in (gates[0], gates[3]):
        rect(cell, "poly", x - l_n / 2, yx + finger_n, x + l_n / 2, yy)
        poly_pad(cell, x, band_n)
    hwire(cell, "met1", 0, pitch, band_n, 0.32)

    # TAIL between the two crossing tracks, so that it couples alike to both latch nodes
    low, mid_track, high = yx + 0.3, yx + finger_n / 2, yx + finger_n - 0.3
    for x in regions[:2]:
        mcon(cell, x, low)
    for x in regions[3:]:
        mcon(cell, x, high)
    hwire(cell, "met1", regions[0] - 0.16, spine["SBLB"] + 0.16, low)
    via(cell, spine["SBLB"], low)
    hwire(cell, "met1", spine["SBL"] - 0.16, regions[4] + 0.16, high)
    via(cell, spine["SBL"], high)
    mcon(cell, regions[2], mid_track)
    via(cell, regions[2], mid_track)

    track = yy + finger_n / 2
    for x in regions[:2] + regions[3:]:
        mcon(cell, x, track)
    hwire(cell, "met1", regions[0] - 0.16, spine["SBL"] + 0.16, track)
    hwire(cell, "met1", spine["SBLB"] - 0.16, regions[4] + 0.16, track)
    via(cell, spine["SBL"], track)
    via(cell, spine["SBLB"], track)
    mcon(cell, regions[2], track, upright=True)
    via(cell, regions[2], track, upright=True)

    # row Y gates: B to SBL from the lower pad, A to SBLB from the upper one
    rect(cell, "poly", gates[2] - l_n / 2, yy + finger_n, gates[2] + l_n / 2, pad_yb)
    poly_pad(cell, gates[2], pad_yb)
    hwire(cell, "met1", spine["SBL"] - 0.16, gates[2] + 0.16, pad_yb)
    via(cell, spine["SBL"], pad_yb)
    rect(cell, "poly", gates[1] - l_n / 2, yy + finger_n, gates[1] + l_n / 2, pad_ya)
    poly_pad(cell, gates[1], pad_ya)
    hwire(cell, "met1", gates[1] - 0.16, spine["SBLB"] + 0.16, pad_ya)
    via(cell, spine["SBLB"], pad_ya)

    # TAIL
    lengths = [l_tail] * 2
    tail, tail_gates = row(cell, mid - row_length(lengths) / 2, yt, finger_tail, lengths)
    rect(cell, "poly", tail_gates[0] - l_tail / 2, yt + finger_tail + 0.08, tail_gates[1] + l_tail / 2, saet + 0.165)
    poly_pad(cell, tail[1], saet)
    hwire(cell, "met1", 0, pitch, saet)
    hwire(cell, "met1", 0, pitch, yt + 0.14)
    mcon(cell, tail[0], yt + 0.14)
    mcon(cell, tail[2], yt + 0.14)
    tail_via = yt + finger_tail - 0.2
    square(cell, "mcon", tail[1], tail_via, 0.17)
    square(cell, "via", tail[1], tail_via, 0.15)
    square(cell, "met1", tail[1], tail_via, 0.32, 0.26)
    square(cell, "met2", tail[1], tail_via, 0.26, 0.32)

    # SPINES
    # VDDP shields fill the gap between the bitline and output tracks, so each latch node sees
    # the same met2 on its outer side and none of the next column's latch nodes.
    for x in (spine["BL"], spine["BLB"]):
        vwire(cell, "met2", x, spine_bottom + 0.74, shield_top)
        via(cell, x, band_p)
    vwire(cell, "met2", spine["SBL"], spine_bottom, pad_ya + 0.16)
    vwire(cell, "met2", spine["SBLB"], spine_bottom, pad_ya + 0.16)
    vwire(cell, "met2", spine["TAIL"], mid_track - 0.16, tail_via + 0.16)

    rails = {"VDDP": [0.505, band_p], "VSS": [rail_gap, band_n, yt + 0.14, tap_top], "ISO": [1.09], "SAET": [saet]}
    caps = [((y1, y2), finger_p, l_p, "VDDP", band_p, load_gate), ((yx, yy), finger_n, l_n, "VSS", band_n, input_gate)]
    return cell, {"pitch": pitch, "height": height, "nwell": nwell_top, "spines": spine, "rails": rails, "caps": caps}


def merge_layers(cell, names=("npc", "nsdm", "psdm", "nwell")):
    """Close the gaps between neighbouring implant, npc and well shapes, which are below their
    spacing rules where pads or cells sit side by side."""
    for name in names:
        index = layout.layer(*LAYERS[name])
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        closed = region.sized(140).sized(-140)
        if name == "npc":
            closed = db.Region([region.interacting(db.Region(near)).bbox() for near in region.sized(150).merged().each()])
        layout.clear_layer(index)
        cell.shapes(index).insert(closed)


def implant_enclosure(cell):
    """Stop if a diffusion or tap is less than 0.125 um inside its nsdm or psdm (nsd.5a and
    psd.5a), a rule that the kit's KLayout deck here does not hold."""
    shapes = {name: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged() for name in ("diff", "tap", "nsdm", "psdm")}
    active = shapes["diff"] + shapes["tap"]
    faults = []
    for name, rule in (("nsdm", "nsd.5a"), ("psdm", "psd.5a")):
        implant = shapes[name]
        markers = implant.enclosing_check(active & implant, round(0.125 / layout.dbu))
        places = [f"({pair.bbox().center().x * layout.dbu:.3f}, {pair.bbox().center().y * layout.dbu:.3f})" for pair in markers.each()]
        if places:
            faults.append(f"core.py: {rule}: diffusion or tap under 0.125 um inside {name} at {len(places)} places: {', '.join(places)}")
    if faults:
        sys.exit("\n".join(faults))


def end_cap(cell, x, side, geometry):
    """The facing end of each pair row of a neighbouring column, left of x (side -1) or right of
    it (side 1), so that the first and last SA have the surroundings of every other. Drain,
    gate and source of each cap are on one rail."""
    for rows, width, length, rail, band, gate in geometry["caps"]:
        centre = x - gate if side < 0 else x + gate
        regions = (centre - length / 2 - 0.145, centre + length / 2 + 0.145)
        for y in rows:
            rect(cell, "diff", regions[0] - 0.145, y, regions[1] + 0.145, y + width)
            for region in regions:
                sd_contacts(cell, region, y, width)
        rect(cell, "poly", centre - length / 2, rows[0] - 0.13, centre + length / 2, rows[1] + width + 0.13)
        poly_pad(cell, centre, band, metal=False)
        for region in regions:
            vwire(cell, "li", region, rows[0] + width / 2, rows[1] + width / 2, 0.17)
        rect(cell, "li", regions[0] - 0.085, band - 0.085, regions[1] + 0.085, band + 0.085)
        mcon(cell, regions[0], band)
        implant = "psdm" if rail == "VDDP" else "nsdm"
        rect(cell, implant, min(regions[0] - 0.3, x), rows[0] - 0.3, max(regions[1] + 0.3, x), rows[1] + width + 0.3)


# REPLICA CELLS
# Each cell has the six devices of haust_bitcell at its sizes: an nfet strip RBL, PG, Q, PD,
# VSS, PD, QB, PG, BLB and a pfet strip Q, PU, VDD, PU, QB above it, with the inverter gates
# shared by both strips. As in haust_replica, QB and BLB are tied to VDD, so Q rests low and
# the cell pulls RBL whenever its wordline is high. Cells repeat along x in strips.

STRIP_HEIGHT = 4.4


def bitcell_sizes():
    sizes = {}
    for name, nodes, model, parameters in subcircuit("haust_bitcell")[1]:
        sizes[name[1:].split("_")[0]] = (parameters["w"], parameters["l"])
    return sizes


def replica_cell(cell, x, sizes):
    """One cell from x; returns its width."""
    w_pg, l_pg = sizes["pg"]
    w_pd, l_pd = sizes["pd"]
    w_pu, l_pu = sizes["pu"]
    c1 = x + 0.15 + 0.27 + l_pg / 2
    c2 = c1 + l_pg / 2 + 0.4 + l_pd / 2
    c3 = c2 + max(l_pd, l_pu) + 0.29 + 0.15
    q_n, q_p = c1 + l_pg / 2 + 0.145, c2 - l_pu / 2 - 0.145
    qb = c3 + l_pu / 2 + 0.325
    c4 = qb + 0.145 + l_pg / 2
    end = c4 + l_pg / 2 + 0.27
    vss, vdd = (c2 + c3) / 2, c2 + l_pu / 2 + 0.145

    # nfet strip
    rect(cell, "diff", x + 0.15, 0, end, w_pg)
    rect(cell, "diff", c2 - l_pd / 2 - 0.25, 0, c3 + l_pd / 2 + 0.25, w_pd)
    for centre, length, top in ((c1, l_pg, w_pg), (c2, l_pd, w_pd), (c3, l_pd, w_pd), (c4, l_pg, w_pg)):
        rect(cell, "poly", centre - length / 2, -0.13, centre + length / 2, top + 0.13)
    for centre in (x + 0.275, q_n, qb, end - 0.125):
        sd_contacts(cell, centre, 0, w_pg)
    sd_contacts(cell, vss, 0, w_pd)
    rect(cell, "li", qb - 0.085, 0.125, end - 0.04, 0.295)  # QB to BLB, both VDD

    # access gates on the wordline line below
    for centre in (c1, c4):
        rect(cell, "poly", centre - l_pg / 2, -0.3, centre + l_pg / 2, 0)
        poly_pad(cell, centre, -0.3)

    # VSS straight down to the tap, RBL up to its line
    vwire(cell, "li", vss, -0.85, 0.4, 0.17)
    mcon(cell, x + 0.275, 0.21)
    via(cell, x + 0.275, 0.21)

    # pfet strip, gates shared with the pull-downs
    bottom = w_pd + 0.595
    rect(cell, "diff", q_p - 0.125, bottom, qb + 0.125, bottom + w_pu)
    for centre in (c2, c3):
        rect(cell, "poly", centre - l_pu / 2, bottom - 0.13, centre + l_pu / 2, bottom + w_pu + 0.13)
        rect(cell, "poly", centre - l_pd / 2, w_pd, centre + l_pd / 2, bottom)
        wide = max(l_pu, 0.27) / 2
        rect(cell, "poly", centre - wide, w_pd + 0.13, centre + wide, bottom)
    for centre in (q_p, vdd, qb):
        sd_contacts(cell, centre, bottom, w_pu)
    gap = w_pd + 0.275
    vwire(cell, "li", q_n, 0.3, gap + 0.085, 0.17)
    vwire(cell, "li", q_p, gap - 0.085, bottom + 0.2, 0.17)
    rect(cell, "li", min(q_n, q_p) - 0.085, gap - 0.085, max(q_n, q_p) + 0.085, gap + 0.085)
    vwire(cell, "li", qb, 0.3, bottom + 0.2, 0.17)

    # Q to the gates of the second inverter through the gap
    poly_pad(cell, c3, gap)
    mcon(cell, q_n, gap)
    hwire(cell, "met1", q_n - 0.16, c3 + 0.16, gap)

    # QB gate to VDD above the pfet strip
    pad = bottom + w_pu + 0.32
    rect(cell, "poly", c2 - l_pu / 2, bottom + w_pu, c2 + l_pu / 2, pad)
    poly_pad(cell, c2, pad, metal=False)
    rect(cell, "li", c2, pad - 0.085, vdd + 0.085, pad + 0.085)
    vwire(cell, "li", vdd, bottom + 0.2, STRIP_HEIGHT - 1.745, 0.17)
    mcon(cell, vdd, bottom + w_pu / 2)
    mcon(cell, qb, bottom + w_pu / 2)
    return end + 0.15 - x


def replica_strip(cell, x0, y0, count, sizes):
    """count replica cells along x from (x0, y0), all on one wordline. The wordline line runs
    at y0 - 0.3, RBL (met2) at y0 + 0.21, VDD over the pfet strip and on the upper tap, VSS on
    the lower tap. Returns the strip's length."""
    strip = layout.create_cell(f"core_replica_strip_{len(list(layout.each_cell()))}")
    x = 0
    for _ in range(count):
        x += replica_cell(strip, x, sizes)
    length = x
    w_pd, w_pu = sizes["pd"][0], sizes["pu"][0]
    bottom = w_pd + 0.595
    nwell = bottom - 0.18
    tap = STRIP_HEIGHT - 1.745
    rect(strip, "nwell", -0.3, nwell, length + 0.3, tap + 0.385)
    rect(strip, "psdm", -0.3, -1.2, length + 0.3, -0.49)
    rect(strip, "nsdm", -0.3, -0.49, length + 0.3, nwell - 0.05)
    rect(strip, "psdm", -0.3, nwell - 0.05, length + 0.3, tap - 0.33)
    rect(strip, "nsdm", -0.3, tap - 0.33, length + 0.3, tap + 0.385)
    tap_strip(strip, 0, length, -0.85)
    tap_strip(strip, 0, length, tap)
    hwire(strip, "met2", 0, length, 0.21)
    hwire(strip, "met1", 0, length, bottom + w_pu / 2)
    hwire(strip, "met1", 0.3, length - 0.3, -0.3)
    cell.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(db.DVector(x0, y0))))
    return length


# NETLISTS
# Device sizes come from the cells' own netlists, so the drawing follows them.

CELLS = Path(__file__).resolve().parent.parent / "cells"


def value(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def subcircuit(name):
    """The subcircuit's ports and its elements as (name, nodes, model, parameters)."""
    ports, elements, inside = None, [], False
    for path in CELLS.glob("haust_*.spice"):
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt" and words[1] == name:
                ports, inside = words[2:], True
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "xX":
                parameters = dict(word.split("=") for word in words if "=" in word)
                nodes = [word for word in words[1:] if "=" not in word]
                elements.append((words[0], nodes[:-1], nodes[-1], {k: value(v) for k, v in parameters.items()}))
        if ports is not None:
            return ports, elements
    sys.exit(f"core.py: subcircuit {name} not found in cells/")


def flatten(name, prefix="", nets=None):
    """Transistors and capacitors of a subcircuit, its own subcircuits expanded."""
    ports, elements = subcircuit(name)
    nets = nets or {}
    found = []
    for element, nodes, model, parameters in elements:
        mapped = [nets.get(node, node if node in ports or not prefix else prefix + node) for node in nodes]
        if model.startswith("sky130_fd_pr__"):
            found.append((prefix + element, mapped, model, parameters))
        else:
            child_ports, _ = subcircuit(model)
            found += flatten(model, prefix + element + "_", dict(zip(child_ports, mapped)))
    return found


# LOGIC BLOCK
# The sense-enable driver is drawn from its netlist: nfets in a row under a channel, pfets in
# a row over it, every terminal taken straight to its net's track in the channel. nfet
# terminals sit on even columns and pfet terminals on odd ones, so the stubs never meet.

COLUMN = 0.34
FINGER = {"n": 2.3, "p": 3.0}


def transistors(elements):
    """(name, kind, drain, gate, source, width, length, fingers) of each transistor."""
    found = []
    for name, nodes, model, parameters in elements:
        if "fet" not in model:
            continue
        kind = "p" if "pfet" in model else "n"
        width, length = parameters["w"], parameters["l"]
        fingers = max(1, -int(-width // FINGER[kind]))
        found.append((name, kind, nodes[0], nodes[1], nodes[2], width, length, fingers))
    return found


def device(cell, kind, x, edge, drain, gate, source, width, length, fingers):
    """One transistor with its fingers from column x; edge is the diffusion's channel side.
    Returns the terminals as (x, net, y of the contact, is a gate) and the next free column."""
    step = 2 * COLUMN * max(1, -int(-(length / 2 + 0.145) // (2 * COLUMN)))
    finger = snap(width / fingers)
    outward = -1 if kind == "n" else 1
    inner = edge + outward * finger
    last = x + 2 * step * fingers
    rect(cell, "diff", x - 0.125, min(edge, inner), last + 0.125, max(edge, inner))
    terminals = []
    for k in range(2 * fingers + 1):
        centre = x + k * step
        if k % 2:
            rect(cell, "poly", centre - length / 2, min(edge, inner) - 0.13, centre + length / 2, max(edge, inner) + 0.13)
            pad = edge - outward * (0.275 if kind == "n" else 0.32)
            rect(cell, "poly", centre - length / 2, min(edge, pad), centre + length / 2, max(edge, pad))
            poly_pad(cell, centre, pad)
            terminals.append((centre, gate, pad, True))
        else:
            net = source if k % 4 == 0 else drain
            sd_contacts(cell, centre, min(edge, inner), finger)
            terminals.append((centre, net, edge + outward * 0.25, False))
    return terminals, last + 2 * COLUMN


def logic_block(cell, x0, y0, tiers, external, reach):
    """Tiers of nfet row, channel and pfet row, stacked upwards from (x0, y0). Nets in external
    run on to x = reach[net]. Returns {net: [track heights]} and the block's right edge and top."""
    tracks, right, y = {}, x0, y0
    for devices in tiers:
        nfets = [d for d in devices if d[1] == "n"]
        pfets = [d for d in devices if d[1] == "p"]
        height_n = max([snap(d[5] / d[7]) for d in nfets] + [0.42])
        height_p = max([snap(d[5] / d[7]) for d in pfets] + [0.42])

        # channel tracks in order of appearance
        nets = []
        for rail, group in (("VSS", nfets), ("VDDP", pfets)):
            for d in group:
                for net in (d[4], d[3], d[2]):
                    if net != rail and net not in nets:
                        nets.append(net)
        tap_n = y + 0.3
        top_n = snap(tap_n + 0.5 + height_n)
        level = {net: top_n + 0.76 + 0.46 * k for k, net in enumerate(nets)}
        bottom_p = snap(top_n + 0.76 + 0.46 * (len(nets) - 1) + 0.8)
        tap_p = snap(bottom_p + height_p + 0.5)

        # rows
        stubs, end = [], x0
        for rail, group, edge, start, tap in (("VSS", nfets, top_n, x0, tap_n), ("VDDP", pfets, bottom_p, x0 + COLUMN, tap_p)):
            x = start
            for name, kind, drain, gate, source, width, length, fingers in group:
                terminals, x = device(cell, kind, x, edge, drain, gate, source, width, length, fingers)
                for xt, net, yt, is_gate in terminals:
                    if net == rail and is_gate:
                        sys.exit(f"core.py: {name} has its gate on {rail}")
                    elif net == rail:
                        vwire(cell, "li", xt, min(yt, tap), max(yt, tap), 0.17)
                    else:
                        stubs.append((xt, net, yt))
            end = max(end, x)
        right = max(right, end)

        # wells, implants, taps
        rect(cell, "psdm", x0 - 0.6, tap_n - 0.5, end + 0.3, tap_n + 0.33)
        rect(cell, "nsdm", x0 - 0.6, tap_n + 0.33, end + 0.3, top_n + 0.4)
        rect(cell, "nwell", x0 - 0.8, bottom_p - 0.7, end + 0.5, tap_p + 0.39)
        rect(cell, "psdm", x0 - 0.6, bottom_p - 0.4, end + 0.3, tap_p - 0.33)
        rect(cell, "nsdm", x0 - 0.6, tap_p - 0.33, end + 0.3, tap_p + 0.5)
        # the implants end with the strips: taps 0.13 um inside them (nsd.5a, psd.5a)
        tap_strip(cell, x0 - 0.6, end + 0.3, tap_n, inset=0.13)
        tap_strip(cell, x0 - 0.6, end + 0.3, tap_p, inset=0.13)
        for net, at in (("VSS", tap_n), ("VDDP", tap_p)):
            hwire(cell, "met1", reach[net] - 0.2, x0 - 0.6, at, 0.5)
            tracks.setdefault(net, []).append(at)

        # stubs and tracks
        placed = {}
        for xt, net, yt in stubs:
            square(cell, "mcon", xt, yt, 0.17)
            via(cell, xt, yt, upright=True)
            vwire(cell, "met2", xt, min(yt, level[net]) - 0.13, max(yt, level[net]) + 0.13, 0.14)
            via(cell, xt, level[net])
            placed.setdefault(net, []).append(xt)
        for net, xs in placed.items():
            xs.sort()
            far = reach[net] - 0.2 if net in external else xs[0]
            hwire(cell, "met1", min(xs[0] - 0.16, far), max(xs[-1] + 0.16, far), level[net])
            for a, b in zip(xs, xs[1:]):
                if b - a < 0.6:
                    rect(cell, "met2", a, level[net] - 0.16, b, level[net] + 0.16)
            tracks.setdefault(net, []).append(level[net])
        y = tap_p + 0.6
    return tracks, right, y


# CORE

def stack(cell, x, y, low, high):
    """Vias from metal low up to metal high at (x, y), for low and high in 1 to 4."""
    for level in range(low, high):
        if level == 1:
            via(cell, x, y, upright=True)
        elif level == 2:
            via2(cell, x, y)
        else:
            via3(cell, x, y)


def mim(cell, x, y, width, length):
    """MIM capacitor with capm from (x, y); its top plate is covered by met4."""
    rect(cell, "capm", x, y, x + width, y + length)
    rect(cell, "met4", x, y, x + width, y + length)
    count_x = int((width - 0.48) / 0.4) + 1
    count_y = int((length - 0.48) / 0.4) + 1
    x0 = x + (width - (count_x - 1) * 0.4) / 2
    y0 = y + (length - (count_y - 1) * 0.4) / 2
    for i in range(count_x):
        for j in range(count_y):
            square(cell, "via3", x0 + 0.4 * i, y0 + 0.4 * j, 0.2)


# inner nets that benches probe, labelled beside the ports
PROBED = {"RBL", "SAE", "SAET", "ISO", "DETA", "DETB"}


def draw(path):
    top = layout.create_cell("haust_core")
    ports = subcircuit("haust_core")[0]
    sizes = bitcell_sizes()
    replica = subcircuit("haust_replica")[1]
    capacitors = {nodes[0]: (parameters["w"], parameters["l"]) for _, nodes, model, parameters in replica if "cap_mim" in model}

    # REPLICA BLOCK
    # Four strips of four cells: RWLF, RWL, then eight cells off as load, wordlines on VSS.
    left = 4.0
    strips = [1.2 + STRIP_HEIGHT * k for k in range(4)]
    for y in strips:
        length = replica_strip(top, left, y, 4, sizes)
    right = left + length
    tap_low, tap_high = -0.85, STRIP_HEIGHT - 1.745
    vdd_line = sizes["pd"][0] + 0.595 + sizes["pu"][0] / 2

    vwire(top, "met2", right + 0.5, strips[0] + 0.05, strips[3] + 0.37)
    for y in strips:
        hwire(top, "met2", right - 0.2, right + 0.63, y + 0.21)
    vwire(top, "met2", left - 0.6, strips[0] + tap_low - 0.25, strips[3] - 0.1)
    for y in [s + tap_low for s in strips] + [strips[2] - 0.3, strips[3] - 0.3]:
        hwire(top, "met1", left - 0.8, left + 0.4, y, 0.26)
        via(top, left - 0.6, y, upright=True)
    vwire(top, "met2", left - 1.2, strips[0] + vdd_line - 0.2, strips[3] + tap_high + 0.2)
    for y in strips:
        for level in (vdd_line, tap_high):
            hwire(top, "met1", left - 1.4, left + 0.3, y + level, 0.26)
            via(top, left - 1.2, y + level, upright=True)
    label(top, "met2", "VDD", left - 1.2, strips[1])

    # MIM capacitors over the replica cells, on one VSS bottom plate
    order = [net for net in ("RWLF", "RWL", "RBL") if net in capacitors]
    x, plate_bottom = left - 0.2, strips[0] + 0.3
    caps = {}
    for net in order:
        width, length = capacitors[net]
        mim(top, x, plate_bottom + 0.14, width, length)
        caps[net] = (x, plate_bottom + 0.14, width, length)
        x += width + 0.84
    plate_right = x - 0.84 + 0.14
    plate_top = plate_bottom + 0.28 + max(capacitors[net][1] for net in order)
    rect(top, "met3", left - 0.9, plate_bottom, plate_right, plate_top)
    via2(top, left - 0.6, plate_bottom + 1.0)

    # RWLF port on the first strip's wordline
    hwire(top, "met1", 1.0, left + 0.4, strips[0] - 0.3)
    label(top, "met1", "RWLF", 1.2, strips[0] - 0.3)
    if "RWLF" in caps:
        x, y, width, length = caps["RWLF"]
        hwire(top, "met4", 1.3, x + 0.5, y + length / 2, 0.6)
        vwire(top, "met4", 1.5, strips[0] - 0.5, y + length / 2 + 0.3, 0.6)
        stack(top, 1.5, strips[0] - 0.3, 1, 4)

    # LOGIC BLOCK
    sa, geometry = sense_amplifier()
    pitch, spines, height = geometry["pitch"], geometry["spines"], geometry["height"]
    devices = transistors([e for e in replica if e[0] == "xpre"]) + transistors(flatten("haust_saedrv"))

    # RBL and DETA devices first, next to the bus, then the SAE groups, then the rest, so that
    # the nets of the sense-enable path have the shortest tracks
    def rank(device):
        return 0 if {"RBL", "DETA", "DETB"} & set(device[2:5]) else 1 if "_x" in device[0] else 2
    devices.sort(key=rank)
    tiers, current, lengths = [], [], {"n": 0, "p": 0}
    for d in devices:
        step = 2 * COLUMN * max(1, -int(-(d[6] / 2 + 0.145) // (2 * COLUMN)))
        size = 2 * step * d[7] + 2 * COLUMN
        if lengths[d[1]] + size > 16 * pitch and current:
            tiers.append(current)
            current, lengths = [], {"n": 0, "p": 0}
        current.append(d)
        lengths[d[1]] += size
    tiers.append(current)
    seen = {}
    for k, tier in enumerate(tiers):
        for d in tier:
            for net in d[2:5]:
                seen.setdefault(net, set()).add(k)
    external = {net for net, where in seen.items() if len(where) > 1}
    external |= {"RBL", "RWL", "WLEN", "WE", "STOP", "DETA", "DETB", "SAE", "SAET", "ISO", "VSS", "VDDP"} & set(seen)
    front = ["RWL", "RBL", "WLEN", "WE", "STOP", "DETA", "DETB", "SAE"]
    back = ["VSS", "VDDP", "SAET", "ISO"]
    # The SA nets take the columns next to the SA row, so their rails cross no other net's vias.
    columns = [n for n in front if n in external] + sorted(external - set(front) - set(back)) + back
    bus = {net: max(right, plate_right) + 1.6 + 0.8 * k for k, net in enumerate(columns)}
    start = bus[columns[-1]] + 1.4

    # SENSE AMPLIFIERS
    for column in range(16):
        top.insert(db.DCellInstArray(sa.cell_index(), db.DTrans(db.DVector(start + column * pitch, 0))))
        x = start + column * pitch
        label(top, "met2", f"BL{column}", x + spines["BL"], 0.1)
        label(top, "met2", f"BLB{column}", x + spines["BLB"], 0.1)
    end = start + 16 * pitch
    for x in (start - 1.6, end):
        rect(top, "nwell", x, 0.12, x + 1.6, geometry["nwell"])
    end_cap(top, start, -1, geometry)
    end_cap(top, end, 1, geometry)
    for y in (geometry["rails"]["VDDP"][1], geometry["rails"]["VSS"][1]):
        hwire(top, "met1", end, end + 1.4, y, 0.32)
    for net, heights in geometry["rails"].items():
        for y in heights:
            hwire(top, "met1", bus[net] - 0.2, start, y, 0.26)
            stack(top, bus[net], y, 1, 3)

    # logic block over the sense amplifiers
    base = height + 0.6
    tracks, _, logic_top = logic_block(top, start, base, tiers, external, bus)
    for net, heights in tracks.items():
        if net in bus:
            for y in heights:
                stack(top, bus[net], y, 1, 3)

    # replica connections to the bus
    hwire(top, "met2", right + 0.5, bus["RBL"] + 0.2, strips[0] + 0.21)
    via2(top, bus["RBL"], strips[0] + 0.21)
    hwire(top, "met1", right - 0.3, bus["RWL"] + 0.2, strips[1] - 0.3)
    stack(top, bus["RWL"], strips[1] - 0.3, 1, 3)
    hwire(top, "met1", right, bus["VSS"] + 0.2, strips[0] + tap_low, 0.5)
    stack(top, bus["VSS"], strips[0] + tap_low, 1, 3)
    x, y, width, length = caps["RBL"]
    hwire(top, "met4", x + width - 0.5, bus["RBL"] + 0.3, y + length / 2, 0.6)
    via3(top, bus["RBL"], y + length / 2)
    if "RWL" in caps:
        x, y, width, length = caps["RWL"]
        vwire(top, "met4", x + width / 2, y + length - 0.5, plate_top + 0.8, 0.6)
        hwire(top, "met4", x + width / 2 - 0.3, bus["RWL"] + 0.3, plate_top + 0.8, 0.6)
        via3(top, bus["RWL"], plate_top + 0.8)

    # bus columns
    for net, x in bus.items():
        ys = list(tracks.get(net, []))
        ys += geometry["rails"].get(net, [])
        ys += {"RBL": [strips[0] + 0.21, caps["RBL"][1] + caps["RBL"][3] / 2], "RWL": [strips[1] - 0.3] + [plate_top + 0.8] * ("RWL" in caps),
               "VSS": [strips[0] + tap_low]}.get(net, [])
        vwire(top, "met3", x, min(ys) - 0.2, max(ys) + 0.2, 0.4)
        if net in ports or net in PROBED:
            label(top, "met3", net, x, max(ys))

    # SA outputs up to the top edge on met4
    for column in range(16):
        for net, name in (("OUT", "SAO"), ("OUTB", "SAOB")):
            x = start + column * pitch + spines[net]
            stack(top, x, height - 0.25, 2, 4)
            vwire(top, "met4", x, height - 0.45, logic_top, 0.3)
            label(top, "met4", f"{name}{column}", x, logic_top - 0.2)

    top.flatten(-1, True)
    merge_layers(top)
    implant_enclosure(top)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/haust_core.gds")
