#!/usr/bin/env python3
"""Draw adiode_p on sky130 g5v0d10v5 devices into build/gds/adiode_p.gds."""

import argparse
import math
import statistics
from pathlib import Path

import gdstk

NWELL, DNWELL, DIFF, TAP, POLY, LICON = (64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2, VIA2, MET3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
MET3_LABEL, NSDM, PSDM, HVI, HVNTM, NPC = (70, 5), (93, 44), (94, 20), (75, 20), (125, 20), (95, 20)

# every source and drain strip is 0.64 um wide, as the schematic's ad, as, pd and ps assume
STRIP = 0.64
ENDCAP = 0.15
BAR_GAP = 0.3
BAR = 0.35
CUT = 0.17
CUT_PITCH = 0.34
MCON_PITCH = 0.36
VIA1_CUT = 0.15
VIA2_CUT = 0.2
WIRE = 0.3
TRACK_PITCH = 0.9
SPINE = 0.4
SPINE_PITCH = 0.8
DEVICE_GAP = 0.8
TAP_HEIGHT = 0.41
WELL_MARGIN = 1.0
DNWELL_TO_NWELL = 4.5

PORTS = ["VAC", "VOUT", "VDRVP", "VDRVN", "NB", "EN", "BR0", "BR1", "BR2", "BR3", "GATE", "VGH"]

# rows from the bottom: (kind, gate bar below the devices, devices), a device being
# (name, drain, gate, source, w, l, nf)
ROWS = [
    ("n", False, [
        ("XG4N", "GATE", "DR3", "VDRVN", 400, 0.5, 40),
        ("XG3N", "DR3", "DR2", "VDRVN", 60, 0.5, 6),
        ("XG2N", "DR2", "DR1", "VDRVN", 12, 0.5, 2),
    ]),
    ("n", False, [
        ("XG1N", "DR1", "ONB", "VDRVN", 3, 0.5, 1),
        ("XE1N", "ARMB", "SETA", "VDRVN", 1, 0.5, 1),
        ("XE2N", "ARMB", "ARM", "VDRVN", 1, 0.5, 1),
        ("XD1N", "ARM", "ENB", "VDRVN", 1, 0.5, 1),
        ("XD2N", "ARM", "SOFF", "VDRVN", 1, 0.5, 1),
        ("XD3N", "ARM", "ARMB", "VDRVN", 1, 0.5, 1),
        ("XL1N", "VLB", "L", "VDRVN", 1, 0.5, 1),
        ("XLB", "L", "NB", "VDRVN", 2, 1, 1),
        ("XENN", "ENB", "EN", "VDRVN", 1, 0.5, 1),
        ("XGLN", "GL", "GATE", "VDRVN", 1, 0.5, 1),
        ("XA3N", "A2", "ARM", "VDRVN", 4, 0.5, 1),
        ("XA2N", "A1", "EN", "A2", 4, 0.5, 1),
        ("XA1N", "ONB", "C", "A1", 4, 0.5, 1),
        ("XR1N", "SETA", "VLB", "VDRVN", 1, 0.5, 1),
        ("XR2N", "SETA", "C", "VDRVN", 1, 0.5, 1),
        ("XR3N", "SETA", "ENB", "VDRVN", 1, 0.5, 1),
        ("XS1N", "SOFF", "GATE", "VDRVN", 1, 0.5, 1),
        ("XS2N", "SOFF", "C", "VDRVN", 1, 0.5, 1),
        ("XI2N", "C", "XB", "VDRVN", 1, 0.5, 1),
        ("XI1N", "XB", "X", "VDRVN", 4, 1, 2),
        ("XDX", "X", "X", "VDRVN", 2, 1, 1),
        ("XXCLR", "X", "ENB", "VDRVN", 1, 0.5, 1),
        ("XBR1", "G", "NB", "TAIL", 2, 1, 1),
        ("XBR2", "G", "NB", "TAIL", 2, 1, 1),
        ("XFOOT", "TAIL", "EN", "VDRVN", 20, 0.5, 4),
        ("XSWB", "XB", "GL", "KB", 4, 0.5, 1),
        ("XSWON", "XB", "GATE", "KON", 2, 0.5, 1),
        ("XSW0", "KB", "BR0", "K0", 2, 0.5, 1),
        ("XSW1", "KB", "BR1", "K1", 2, 0.5, 1),
        ("XSW2", "KB", "BR2", "K2", 2, 0.5, 1),
        ("XSW3", "KB", "BR3", "K3", 2, 0.5, 1),
    ]),
    # the common-gate pair as two-finger halves in ABBA order between dummies, and the branches and
    # threshold as copies of its 5 um finger
    ("p", True, [
        ("XG1P", "DR1", "ONB", "VDRVP", 6, 0.5, 2),
        ("XE1P", "E1", "SETA", "VDRVP", 2, 0.5, 1),
        ("XE2P", "ARMB", "ARM", "E1", 2, 0.5, 1),
        ("XD1P", "D1", "ENB", "VDRVP", 3, 0.5, 1),
        ("XD2P", "D2", "SOFF", "D1", 3, 0.5, 1),
        ("XD3P", "ARM", "ARMB", "D2", 3, 0.5, 1),
        ("XL1P", "VLB", "L", "VDRVP", 1, 2, 1),
        ("XLOW", "L", "VAC", "LS", 4, 1, 1),
        ("XLSW", "LS", "ENB", "VOUT", 1, 0.5, 1),
        ("XENP", "ENB", "EN", "VDRVP", 1, 0.5, 1),
        ("XGLP", "GL", "GATE", "VDRVP", 2, 0.5, 1),
        ("XA3P", "ONB", "ARM", "VDRVP", 2, 0.5, 1),
        ("XA2P", "ONB", "EN", "VDRVP", 2, 0.5, 1),
        ("XA1P", "ONB", "C", "VDRVP", 2, 0.5, 1),
        ("XR1P", "R1", "VLB", "VDRVP", 3, 0.5, 1),
        ("XR2P", "R2", "C", "R1", 3, 0.5, 1),
        ("XR3P", "SETA", "ENB", "R2", 3, 0.5, 1),
        ("XS1P", "S1", "GATE", "VDRVP", 2, 0.5, 1),
        ("XS2P", "SOFF", "C", "S1", 2, 0.5, 1),
        ("XI2P", "C", "XB", "VOUT", 4, 0.5, 1),
        ("XBSET", "XB", "EN", "VOUT", 1, 0.5, 1),
        ("XI1P", "XB", "G", "VOUT", 60, 0.5, 12),
        ("XPRE", "X", "G", "VOUT", 10, 0.5, 2),
        ("DUMMY1", "VOUT", "VOUT", "VOUT", 5, 0.5, 1),
        ("XREF_1", "G", "G", "VOUT", 10, 0.5, 2),
        ("XSEN_1", "X", "G", "VAC", 10, 0.5, 2),
        ("XSEN_2", "X", "G", "VAC", 10, 0.5, 2),
        ("XREF_2", "G", "G", "VOUT", 10, 0.5, 2),
        ("DUMMY2", "VOUT", "VOUT", "VOUT", 5, 0.5, 1),
        ("XGCLR", "G", "EN", "VOUT", 1, 0.5, 1),
        ("XKON", "KON", "G", "VOUT", 40, 0.5, 8),
        ("XKB", "KB", "G", "VOUT", 30, 0.5, 6),
        ("XK0A", "K0", "G", "VOUT", 5, 0.5, 1),
        ("XK0B", "K0", "G", "VOUT", 5, 0.5, 1),
        ("XK0C", "K0", "G", "VOUT", 5, 0.5, 1),
        ("XK1A", "K1", "G", "VOUT", 5, 0.5, 1),
        ("XK1B", "K1", "G", "VOUT", 5, 0.5, 1),
        ("XK2A", "K2", "G", "VOUT", 5, 0.5, 1),
        ("XK2B", "K2", "G", "VOUT", 5, 0.5, 1),
        ("XK2C", "K2", "G", "VOUT", 5, 0.5, 1),
        ("XK2D", "K2", "G", "VOUT", 5, 0.5, 1),
        ("XK3A", "K3", "G", "VOUT", 5, 0.5, 1),
    ]),
    ("p", False, [
        ("XG2P", "DR2", "DR1", "VDRVP", 24, 0.5, 4),
        ("XG3P", "DR3", "DR2", "VDRVP", 120, 0.5, 12),
    ]),
]

# the last pull-up sits above the deep n-well in an n-well of its own on VGH, which can rise above VDRVP
OWN_WELL_ROW = ("p", False, [("XG4P", "GATE", "DR3", "VGH", 600, 0.5, 60)])

# an nmos of the middle rows starts no further left than the pmos that it works with
UNDER = {
    "XE1N": "XE1P", "XD1N": "XD1P", "XL1N": "XL1P", "XENN": "XENP", "XA3N": "XA3P", "XR1N": "XR1P",
    "XS1N": "XS1P", "XI2N": "XI2P", "XI1N": "XI1P", "XDX": "XPRE", "XBR1": "XREF_1", "XSWB": "XKON",
    "XSW0": "XK0A", "XSW1": "XK1A", "XSW2": "XK2A", "XSW3": "XK3A",
}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column(start, stop, size, pitch):
    """Centres of as many cuts as fit between start and stop, spread evenly."""
    count = max(1, math.floor((stop - start - size) / pitch + 1e-9) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + n * pitch for n in range(count)]


def transistor(cell, x, y, device, flip=False):
    """One multi-finger device with its diffusion's lower left corner at (x, y).

    The gate bar lies above the diffusion, or below it when flipped. Returns the width, the lowest and highest
    y drawn, and the stubs: (net, side, x, y) where a metal1 strap leaves the device for its track, from the
    drain strips and the gate toward the bar's side, from the source strips toward the other.
    """
    name, drain, gate, source, w, length, nf = device
    finger = w / nf
    width = (nf + 1) * STRIP + nf * length
    dummy = drain == gate == source
    near, far = ("bottom", "top") if flip else ("top", "bottom")

    def at(offset):
        return y + finger - offset if flip else y + offset

    box(cell, DIFF, x, y, x + width, y + finger)

    # fingers and their bar
    bar = finger + BAR_GAP
    for n in range(nf):
        left = x + (n + 1) * STRIP + n * length
        box(cell, POLY, left, at(-ENDCAP), left + length, at(bar + BAR))
    box(cell, POLY, x, at(bar), x + width, at(bar + BAR))

    # strips
    stubs = []
    rows = column(0.08, finger - 0.08, CUT, CUT_PITCH)
    li_low, li_high = rows[0] - CUT / 2 - 0.08, rows[-1] + CUT / 2 + 0.08
    mcons = column(li_low, li_high, CUT, MCON_PITCH)
    for n in range(nf + 1):
        centre = x + n * (STRIP + length) + STRIP / 2
        for row in rows:
            square(cell, LICON, centre, at(row), CUT)
        tie = dummy and n == 0
        box(cell, LI, centre - CUT / 2, at(li_low), centre + CUT / 2, at(bar + BAR / 2 + CUT / 2 + 0.08 if tie else li_high))
        for row in mcons:
            square(cell, MCON, centre, at(row), CUT)
        if n % 2 == 1 and not dummy:
            stubs.append((drain, near, centre, at(mcons[0] - CUT / 2 - 0.06)))
        else:
            stubs.append((source, far, centre, at(mcons[-1] + CUT / 2 + 0.06)))

    # gate contacts over the source strips: every one for the gate driver, else the two ends, to keep
    # the comparator's gate nets short
    contact = bar + BAR / 2
    sources = [x + n * (STRIP + length) + STRIP / 2 for n in range(0, nf + 1, 2 if nf > 1 else 1)][: 1 if nf == 1 else None]
    if not name.startswith("XG"):
        sources = sorted({sources[0], sources[-1]})
    for centre in sources:
        square(cell, LICON, centre, at(contact), CUT)
        box(cell, LI, centre - CUT / 2, at(contact - CUT / 2 - 0.08), centre + CUT / 2, at(contact + CUT / 2 + 0.18))
        if not dummy:
            square(cell, MCON, centre, at(contact), CUT)
            box(cell, MET1, centre - WIRE / 2, at(contact - CUT / 2 - 0.06), centre + WIRE / 2, at(contact + CUT / 2 + 0.06))
            stubs.append((gate, near, centre, at(contact - CUT / 2 - 0.06)))
    box(cell, NPC, sources[0] - CUT / 2 - 0.1, at(contact - CUT / 2 - 0.1), sources[-1] + CUT / 2 + 0.1, at(contact + CUT / 2 + 0.1))
    ends = sorted((at(-ENDCAP), at(bar + BAR)))
    return width, ends[0], ends[1], stubs


def tap_strip(cell, kind, left, right, y, net=None):
    """A well tap along y, returned as (net, centre y, left, right)."""
    box(cell, TAP, left, y, right, y + TAP_HEIGHT)
    box(cell, NSDM if kind == "n" else PSDM, left - 0.125, y - 0.125, right + 0.125, y + TAP_HEIGHT + 0.125)
    middle = y + TAP_HEIGHT / 2
    for centre in column(left + 0.12, right - 0.12, CUT, CUT_PITCH):
        square(cell, LICON, centre, middle, CUT)
    box(cell, LI, left + 0.04, middle - CUT / 2, right - 0.04, middle + CUT / 2)
    for centre in column(left + 0.12, right - 0.12, CUT, MCON_PITCH):
        square(cell, MCON, centre, middle, CUT)
    return net or ("VDRVP" if kind == "n" else "VDRVN"), middle, left, right


def pack(spans, straps):
    """Tracks for the nets of one channel side: {net: track index}, counted from the devices.

    Nets with the most straps take the nearest tracks, and nets whose spans do not overlap share one.
    """
    taken, placed = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (-straps[item[0]], item[1])):
        track = 0
        while any(track == other and low < other_high + 1.0 and other_low < high + 1.0 for other, other_low, other_high in taken):
            track += 1
        taken.append((track, low, high))
        placed[net] = track
    return placed


def spine_places(wanted):
    """An x for each spine, as near its net's terminals as the spine pitch allows."""
    taken, places = [], {}
    for net, x in sorted(wanted.items(), key=lambda item: item[1]):
        slot = round(x / SPINE_PITCH)
        while any(abs(slot - other) < 1 for other in taken):
            slot += 1
        taken.append(slot)
        places[net] = slot * SPINE_PITCH
    return places


def draw():
    cell = gdstk.Cell("adiode_p")
    scratch = gdstk.Cell("scratch")

    # devices along each row, and where their straps leave them
    lefts = {}
    for anchored in (False, True):
        rows = []
        for kind, flip, devices in ROWS + [OWN_WELL_ROW]:
            x, stubs, lows, highs, places = 0.0, [], [], [], []
            for device in devices:
                if anchored and device[0] in UNDER:
                    x = max(x, lefts[UNDER[device[0]]])
                width, low, high, more = transistor(scratch, x, 0.0, device, flip)
                lefts[device[0]] = x
                places.append(x)
                stubs += more
                lows.append(low)
                highs.append(high)
                x += width + DEVICE_GAP
            rows.append({"kind": kind, "flip": flip, "devices": devices, "places": places, "stubs": stubs,
                         "own": devices is OWN_WELL_ROW[2],
                         "width": x - DEVICE_GAP, "finger": max(d[4] / d[6] for d in devices), "low": min(lows), "high": max(highs)})
    right = max(row["width"] for row in rows)

    # spines: every port, and every net on more than one channel side
    sides = {}
    for number, row in enumerate(rows):
        for net, side, x, _ in row["stubs"]:
            sides.setdefault(net, {}).setdefault((number, side), []).append(x)
    wanted = {net: statistics.median(x for xs in found.values() for x in xs) for net, found in sides.items()
              if net in PORTS or len(found) > 1}
    wanted.setdefault("VDRVN", right / 2)
    spine_x = spine_places(wanted)

    # tracks on each side of each row, packed
    for number, row in enumerate(rows):
        for side in ("bottom", "top"):
            here = {net: found[(number, side)] for net, found in sides.items() if (number, side) in found}
            spans = {net: (min(xs + [spine_x.get(net, math.inf)]), max(xs + [spine_x.get(net, -math.inf)])) for net, xs in here.items()}
            straps = {net: len(xs) for net, xs in here.items()}
            row[side] = (spans, pack(spans, straps))

    # vertical placement from the bottom: tap, tracks below, devices, tracks above, and a tap between rows of
    # one kind; the middle rows face each other across the well boundary without taps
    wires, taps, regions = [], [], []
    y = 0.0
    for number, row in enumerate(rows):
        tap_kind = "n" if row["kind"] == "p" else "p"
        if number == 0:
            taps.append(tap_strip(cell, tap_kind, 0, right, y))
            y += TAP_HEIGHT + 0.6
        elif row["own"]:
            # the deep n-well ends 1.0 above the last tap, and the own n-well starts its spacing beyond
            shared_top = y
            y += 1.0 + DNWELL_TO_NWELL + 0.1
            own_bottom = y
        elif rows[number - 1]["kind"] != row["kind"]:
            y += 2 * WELL_MARGIN
            hole_top = y - WELL_MARGIN
        levels = {}
        spans, tracks = row["bottom"]
        count = max(tracks.values()) + 1
        levels["bottom"] = {net: y + 0.3 + (count - 1 - track) * TRACK_PITCH for net, track in tracks.items()}
        row_y = y + 0.3 + count * TRACK_PITCH + 0.25 - row["low"]
        top_spans, top_tracks = row["top"]
        levels["top"] = {net: row_y + row["high"] + 0.6 + track * TRACK_PITCH for net, track in top_tracks.items()}
        for x, device in zip(row["places"], row["devices"]):
            for net, side, x_stub, y_stub in transistor(cell, x, row_y, device, row["flip"])[3]:
                wires.append((net, x_stub, y_stub, levels[side][net]))
        regions.append((row["kind"], row_y, row_y + row["finger"], row["width"]))
        for table, side in ((spans, "bottom"), (top_spans, "top")):
            for net, (low, high) in table.items():
                track = levels[side][net]
                box(cell, MET2, low - 0.2, track - WIRE / 2, high + 0.2, track + WIRE / 2)
                if net in spine_x:
                    square(cell, VIA2, spine_x[net], track, VIA2_CUT)
                    row.setdefault("levels", []).append((net, track))
        y = row_y + row["high"] + 0.6 + (max(top_tracks.values()) + 1) * TRACK_PITCH + 0.3
        if row["own"]:
            taps.append(tap_strip(cell, tap_kind, 0, row["width"], y, "VGH"))
            y += TAP_HEIGHT + 0.6
        elif number + 1 == len(rows) or rows[number + 1]["kind"] == row["kind"]:
            taps.append(tap_strip(cell, tap_kind, 0, right, y))
            y += TAP_HEIGHT + 0.6

    # straps from the devices to their tracks
    for _, x, y0, y1 in wires:
        box(cell, MET1, x - WIRE / 2, y0, x + WIRE / 2, y1 + (0.175 if y1 > y0 else -0.175))
        square(cell, VIA1, x, y1, VIA1_CUT)

    # taps to their spines, and the spines
    levels = {}
    for row in rows:
        for net, track in row.get("levels", []):
            levels.setdefault(net, []).append(track)
    for net, middle, left, stop in taps:
        x = spine_x[net]
        box(cell, MET1, left, middle - WIRE / 2, stop, middle + WIRE / 2)
        square(cell, VIA1, x, middle, VIA1_CUT)
        box(cell, MET2, x - 0.2, middle - 0.2, x + 0.2, middle + 0.2)
        square(cell, VIA2, x, middle, VIA2_CUT)
        levels.setdefault(net, []).append(middle)
    for net, x in spine_x.items():
        low, high = min(levels[net]), max(levels[net])
        high = max(high, low + 1.0)
        box(cell, MET3, x - SPINE / 2, low - 0.25, x + SPINE / 2, high + 0.25)
        if net in PORTS:
            cell.add(gdstk.Label(net, (snap(x), snap((low + high) / 2)), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

    # implants over each row
    for kind, y0, y1, x1 in regions:
        box(cell, NSDM if kind == "n" else PSDM, -0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if kind == "n":
            box(cell, HVNTM, -0.185, y0 - 0.185, x1 + 0.185, y1 + 0.185)

    # wells: one deep n-well; its n-well, on VDRVP, holds the pmos and rings the p-well of the nmos
    hole = (-WELL_MARGIN, -WELL_MARGIN, right + WELL_MARGIN, hole_top)
    deep = (hole[0] - 2.0, hole[1] - 2.0, max(hole[2], max(spine_x.values()) + 1.0) + 2.0, shared_top + 1.0)
    box(cell, DNWELL, *deep)
    outer = (deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4)
    box(cell, NWELL, outer[0], outer[1], hole[0], outer[3])
    box(cell, NWELL, hole[2], outer[1], outer[2], outer[3])
    box(cell, NWELL, outer[0], outer[1], outer[2], hole[1])
    box(cell, NWELL, outer[0], hole[3], outer[2], outer[3])
    box(cell, HVI, outer[0] - 0.6, outer[1] - 0.6, outer[2] + 0.6, outer[3] + 0.6)

    # the pull-up's own n-well, DNWELL_TO_NWELL clear of the deep n-well
    own = (-WELL_MARGIN, own_bottom, rows[-1]["width"] + WELL_MARGIN, y)
    box(cell, NWELL, *own)
    box(cell, HVI, own[0] - 0.6, own[1] - 0.6, own[2] + 0.6, own[3] + 0.6)
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/adiode_p.gds")
    args = parser.parse_args()
    library = gdstk.Library("adiode_p", unit=1e-6, precision=1e-9)
    library.add(draw())
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
