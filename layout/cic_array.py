#!/usr/bin/env python3
# CIC array layout

import argparse
import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

# IHP SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
LABEL_TYPE = 25

GRID = 0.005

# Devices of cic_cell: name, kind, drain, gate, source, body, w, l (um)
# Order sets the placement along the row: vdd PMOS, then NMOS, then the PMOS on the VCIC well. The
# injectors are drawn with the DAC node as source, on the column away from their own gate's column.
CELL_DEVICES = [
    ("Msel_p", "pmos", "sel_b", "sel", "vdd", "vdd", 0.8, 0.13),
    ("Mmux_p1", "pmos", "mux_p_x", "fire_p_msb", "vdd", "vdd", 3.0, 0.13),
    ("Mmux_p2", "pmos", "mux_p_x", "sel_b", "vdd", "vdd", 3.0, 0.13),
    ("Mmux_p3", "pmos", "drive_p_b", "fire_p_bit", "mux_p_x", "vdd", 3.0, 0.13),
    ("Mmux_p4", "pmos", "drive_p_b", "sel", "mux_p_x", "vdd", 3.0, 0.13),
    ("Midle_p1", "pmos", "busy", "drive_p_b", "vdd", "vdd", 1.0, 0.13),
    ("Midle_p2", "pmos", "busy", "drive_n_b", "vdd", "vdd", 1.0, 0.13),
    ("Midle_p3", "pmos", "idle", "busy", "vdd", "vdd", 2.0, 0.13),
    ("Mmux_n1", "pmos", "mux_n_x", "fire_n_msb", "vdd", "vdd", 3.0, 0.13),
    ("Mmux_n2", "pmos", "mux_n_x", "sel_b", "vdd", "vdd", 3.0, 0.13),
    ("Mmux_n3", "pmos", "drive_n_b", "fire_n_bit", "mux_n_x", "vdd", 3.0, 0.13),
    ("Mmux_n4", "pmos", "drive_n_b", "sel", "mux_n_x", "vdd", 3.0, 0.13),
    ("Msel_n", "nmos", "sel_b", "sel", "vss", "vss", 0.4, 0.13),
    ("Mmux_p5", "nmos", "drive_p_b", "fire_p_msb", "mux_p_m", "vss", 2.0, 0.13),
    ("Mmux_p6", "nmos", "mux_p_m", "sel_b", "vss", "vss", 2.0, 0.13),
    ("Mmux_p7", "nmos", "drive_p_b", "fire_p_bit", "mux_p_b", "vss", 2.0, 0.13),
    ("Mmux_p8", "nmos", "mux_p_b", "sel", "vss", "vss", 2.0, 0.13),
    ("Mgate_pn", "nmos", "gate_p", "drive_p_b", "vss", "vss", 4.0, 0.13),
    ("Midle_n1", "nmos", "busy", "drive_p_b", "idle_x", "vss", 1.0, 0.13),
    ("Midle_n2", "nmos", "idle_x", "drive_n_b", "vss", "vss", 1.0, 0.13),
    ("Midle_n3", "nmos", "idle", "busy", "vss", "vss", 1.0, 0.13),
    ("Mreset", "nmos", "reservoir", "idle", "vss", "vss", 2.0, 0.13),
    ("Minject_p", "nmos", "reservoir", "gate_p", "dac_p", "vss", 4.0, 0.5),
    ("Minject_n", "nmos", "reservoir", "gate_n", "dac_n", "vss", 4.0, 0.5),
    ("Mgate_nn", "nmos", "gate_n", "drive_n_b", "vss", "vss", 4.0, 0.13),
    ("Mmux_n5", "nmos", "drive_n_b", "fire_n_msb", "mux_n_m", "vss", 2.0, 0.13),
    ("Mmux_n6", "nmos", "mux_n_m", "sel_b", "vss", "vss", 2.0, 0.13),
    ("Mmux_n7", "nmos", "drive_n_b", "fire_n_bit", "mux_n_b", "vss", 2.0, 0.13),
    ("Mmux_n8", "nmos", "mux_n_b", "sel", "vss", "vss", 2.0, 0.13),
    ("Mgate_pp", "pmos", "gate_p", "drive_p_b", "vcic", "vcic", 6.0, 0.13),
    ("Mgate_np", "pmos", "gate_n", "drive_n_b", "vcic", "vcic", 6.0, 0.13),
]
CELL_CAPACITORS = [("Creservoir", "reservoir", "vss", 3.05, 3.05)]

# Devices whose nets stay as they are in the swapped cell: a series stack that is not symmetric in P and N
UNSWAPPED = {"Midle_n1", "Midle_n2"}

# Devices with an empty column on each side, so that no other column runs beside the DAC column
ISOLATED = {"Minject_p", "Minject_n"}

# Ports of cic_cell that run through every cell of a row, and those that leave each cell on a riser
# Through tracks from the device row down, above the local tracks (near) and below them (far). Empty
# slots (None) keep each long line 0.9 um from the next, which cuts its sidewall capacitance to a third.
# The DAC tracks lie below every local track, so only the injector columns reach them, and have only
# VCIC, which few columns reach, between them.
CELL_NEAR = ["fire_p_msb", None, "vss", None, "fire_n_msb", None, "vdd", None]
CELL_FAR = [None, "dac_p", None, "vcic", None, "dac_n", None, None]
CELL_RISERS = ["fire_p_bit", "fire_n_bit", "sel"]

# Array: group of each cell, grid of cells (row 0 at the top) and group nets
GROUP_NETS = {4: ("fire_p4", "fire_n4", "sel4"), 3: ("fire_p3", "fire_n3", "sel3"),
              2: ("fire_p2", "fire_n2", "sel2"), 1: ("fire_p1", "fire_n1", "sel1"), 0: ("vss", "vss", "vss")}
CELL_GROUP = {**{n: 4 for n in range(8)}, **{n: 3 for n in range(8, 12)}, 12: 2, 13: 2, 14: 1, 15: 0}
ARRAY_GRID = [[8, 0, 1, 9],
              [2, 12, 14, 3],
              [4, 15, 13, 5],
              [10, 6, 7, 11]]
ARRAY_PORTS = ["dac_p", "dac_n", "fire_p5", "fire_n5", "fire_p4", "fire_n4", "fire_p3", "fire_n3", "fire_p2",
               "fire_n2", "fire_p1", "fire_n1", "sel4", "sel3", "sel2", "sel1", "vcic", "vdd", "vss"]

# Straps from the array outwards, left and right. Each DAC node has one strap, on its own side, so
# the two are mirror images; an empty slot (None) keeps the next strap away from it.
SHARED_STRAPS = ["vcic", "vss", "vdd", "fire_p5", "fire_n5", "fire_p4", "fire_n4", "fire_p3", "fire_n3",
                 "fire_p2", "fire_n2", "fire_p1", "fire_n1", "sel4", "sel3", "sel2", "sel1"]
STRAPS = {"left": ["dac_p", None, *SHARED_STRAPS], "right": ["dac_n", None, *SHARED_STRAPS]}

# Dummy loads of cic_array: name, kind, gate, rail, total w, l
DUMMIES = [
    ("Mdummy_fire_p4_n", "nmos", "fire_p4", "vss", 16.0, 0.13),
    ("Mdummy_fire_p4_p", "pmos", "fire_p4", "vdd", 16.0, 0.13),
    ("Mdummy_fire_n4_n", "nmos", "fire_n4", "vss", 16.0, 0.13),
    ("Mdummy_fire_n4_p", "pmos", "fire_n4", "vdd", 16.0, 0.13),
    ("Mdummy_fire_p3_n", "nmos", "fire_p3", "vss", 24.0, 0.13),
    ("Mdummy_fire_p3_p", "pmos", "fire_p3", "vdd", 24.0, 0.13),
    ("Mdummy_fire_n3_n", "nmos", "fire_n3", "vss", 24.0, 0.13),
    ("Mdummy_fire_n3_p", "pmos", "fire_n3", "vdd", 24.0, 0.13),
    ("Mdummy_fire_p2_n", "nmos", "fire_p2", "vss", 28.0, 0.13),
    ("Mdummy_fire_p2_p", "pmos", "fire_p2", "vdd", 28.0, 0.13),
    ("Mdummy_fire_n2_n", "nmos", "fire_n2", "vss", 28.0, 0.13),
    ("Mdummy_fire_n2_p", "pmos", "fire_n2", "vdd", 28.0, 0.13),
    ("Mdummy_fire_p1_n", "nmos", "fire_p1", "vss", 30.0, 0.13),
    ("Mdummy_fire_p1_p", "pmos", "fire_p1", "vdd", 30.0, 0.13),
    ("Mdummy_fire_n1_n", "nmos", "fire_n1", "vss", 30.0, 0.13),
    ("Mdummy_fire_n1_p", "pmos", "fire_n1", "vdd", 30.0, 0.13),
    ("Mdummy_sel3_n", "nmos", "sel3", "vss", 17.6, 0.13),
    ("Mdummy_sel3_p", "pmos", "sel3", "vdd", 27.2, 0.13),
    ("Mdummy_sel2_n", "nmos", "sel2", "vss", 26.4, 0.13),
    ("Mdummy_sel2_p", "pmos", "sel2", "vdd", 40.8, 0.13),
    ("Mdummy_sel1_n", "nmos", "sel1", "vss", 30.8, 0.13),
    ("Mdummy_sel1_p", "pmos", "sel1", "vdd", 47.6, 0.13),
]
ARRAY_CAPACITORS = [("Cs_p", "dac_p", "vss", 20.0, 20.0), ("Cs_n", "dac_n", "vss", 20.0, 20.0)]
DUMMY_FINGER_MAX = 6.0

# Rule-derived dimensions (um)
DIFFUSION = 0.34      # gate to active end: 0.11 contact space, 0.16 contact, 0.07 enclosure
COLUMN = 0.47         # pitch of Metal2 and Metal4 columns: 0.26 wide, 0.21 apart
TRACK_PITCH = 0.6
BUS_PITCH = 1.2       # channel buses and straps keep 0.9 um and 0.74 um of space
STRAP_PITCH = 1.0
TRACK_WIDTH = 0.3
STRIP = 0.26          # Metal1 over a contact column, Metal2 and Metal4 column width
TAP_HEIGHT = 0.34
EDGE = 1.0            # keeps wells of different nets in abutting cells 1.8 um apart


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    """A gdstk cell with rectangle, via and label helpers on the 5 nm grid."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.19)
        self.rect(METAL1, x - 0.13, y - 0.155, x + 0.13, y + 0.155)
        self.rect(METAL2, x - 0.13, y - 0.155, x + 0.13, y + 0.155)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.19)
        self.rect(METAL2, x - 0.13, y - 0.155, x + 0.13, y + 0.155)
        self.rect(METAL3, x - 0.155, y - TRACK_WIDTH / 2, x + 0.155, y + TRACK_WIDTH / 2)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.19)
        self.rect(METAL3, x - 0.155, y - TRACK_WIDTH / 2, x + 0.155, y + TRACK_WIDTH / 2)
        self.rect(METAL4, x - 0.13, y - 0.155, x + 0.13, y + 0.155)

    def via4(self, x, y):
        self.square(VIA4, x, y, 0.19)
        self.rect(METAL4, x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        self.rect(METAL5, x - 0.155, y - 0.155, x + 0.155, y + 0.155)

    def column(self, layer, x, y0, y1):
        """A vertical wire on Metal2 or Metal4 between two via centres, long enough for the minimum area."""
        low, high = sorted((y0, y1))
        if high - low < 0.3:
            high = low + 0.3
        self.rect(layer, x - STRIP / 2, low - 0.155, x + STRIP / 2, high + 0.155)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_TYPE))


def draw_mos(canvas, x_source, y_top, w, l, contact_gate=True):
    """One finger with its active top at y_top, gate contact above it and the source column at x_source.

    Returns the x of the source, drain and gate columns and the y of the source/drain vias below the active.
    """
    left = x_source - 0.15
    gate = left + DIFFUSION
    x_drain = gate + l + 0.19
    right = gate + l + DIFFUSION
    bottom = y_top - w
    canvas.rect(ACTIV, left, bottom, right, y_top)

    # gate with its contact pad above the active
    canvas.rect(GATPOLY, gate, bottom - 0.18, gate + l, y_top + 0.19)
    contact_left = max(gate + l / 2 - 0.08, x_source + 0.38)
    pad_y = y_top + 0.34
    canvas.rect(GATPOLY, min(gate, contact_left - 0.07), pad_y - 0.15, max(gate + l, contact_left + 0.23), pad_y + 0.15)
    canvas.rect(CONT, contact_left, pad_y - 0.08, contact_left + 0.16, pad_y + 0.08)
    x_gate = x_drain + COLUMN
    canvas.rect(METAL1, contact_left - 0.07, pad_y - 0.15, x_gate + 0.155, pad_y + 0.15)
    if contact_gate:
        canvas.via1(x_gate, pad_y)

    # source and drain contact columns, each dropped to a via below the active
    count = int((w - 0.14 - 0.16) / 0.34 + 1e-6) + 1
    span = (count - 1) * 0.34 + 0.16
    first = snap(y_top - w / 2 - span / 2)
    via_y = bottom - 0.25
    for x in (x_source, x_drain):
        for k in range(count):
            canvas.rect(CONT, x - 0.08, first + k * 0.34, x + 0.08, first + k * 0.34 + 0.16)
        canvas.rect(METAL1, x - STRIP / 2, via_y - 0.155, x + STRIP / 2, first + span + 0.05)
        canvas.via1(x, via_y)
    return {"s": x_source, "d": x_drain, "g": x_gate, "gate_y": pad_y, "via_y": via_y, "left": left, "right": right,
            "next": x_gate + COLUMN}


def finger_columns(x_source, l):
    """Drain and gate columns of a finger whose source column is at x_source, and the next finger's source column."""
    x_drain = x_source + 0.19 + l + 0.19
    x_gate = x_drain + COLUMN
    return x_drain, x_gate, x_gate + COLUMN


def pack_tracks(intervals):
    """Left-edge packing of {net: (x0, x1)} into tracks; returns {net: index}."""
    ends, found = [], {}
    for net, (x0, x1) in sorted(intervals.items(), key=lambda item: item[1]):
        for index, end in enumerate(ends):
            if end + 0.85 < x0:
                ends[index], found[net] = x1, index
                break
        else:
            found[net] = len(ends)
            ends.append(x1)
    return found


class Block:
    """A row of devices above a channel of Metal3 tracks, with taps above the devices.

    Every terminal has a Metal2 column of its own that drops to its net's track. Nets in `through`
    run the full width; nets in `risers` get a Metal4 riser from their track to the block's bottom edge.
    """

    def __init__(self, name, devices, through, risers=(), capacitors=(), width=None, far=()):
        self.canvas = Canvas(name)
        self.name = name
        canvas = self.canvas
        sections = [("vdd", [d for d in devices if d[1] == "pmos" and d[5] == "vdd"]),
                    ("vss", [d for d in devices if d[1] == "nmos"]),
                    ("vcic", [d for d in devices if d[1] == "pmos" and d[5] == "vcic"])]
        sections = [(rail, group) for rail, group in sections if group]
        tallest = max(d[6] for d in devices)

        # place columns: risers, then per section a tap column and the devices
        x = EDGE + 0.2
        self.riser_x = {}
        for net in risers:
            self.riser_x[net] = x
            x += COLUMN
        x += 0.6
        placed, taps = [], []
        for rail, group in sections:
            x += 0.9
            taps.append((rail, x))
            x += COLUMN + 0.15
            for device in group:
                spare = COLUMN if device[0] in ISOLATED else 0
                placed.append((device, x + spare))
                x = finger_columns(x + spare, device[7])[2] + spare
            x += 0.9
        self.width = snap(max(width or 0, x + EDGE))

        # column of every terminal, tap and riser, and the span of each net
        columns = []
        for device, xs in placed:
            name, kind, drain, gate, source, body, w, l = device
            xd, xg, _ = finger_columns(xs, l)
            columns += [(source, xs), (drain, xd), (gate, xg)]
        columns += taps + list(self.riser_x.items())
        mim_x = self.width - EDGE - 0.6 - 4.6
        mim_columns = {}
        for cname, plus, minus, cw, cl in capacitors:
            mim_columns[minus] = mim_x - 0.6 + 0.25
            mim_columns[plus] = mim_x + cw + 0.6 + 0.55
            columns += [(minus, mim_columns[minus]), (plus, mim_columns[plus])]
        intervals = {}
        for net, xc in columns:
            low, high = intervals.get(net, (xc, xc))
            intervals[net] = (min(low, xc), max(high, xc))
        local = {net: span for net, span in intervals.items() if net not in through}
        packed = pack_tracks(local)
        order = list(through)
        through = [net for net in [*through, *far] if net]
        count_local = max(packed.values(), default=-1) + 1
        # Through tracks lie next to the devices, so the columns of the long lines are short; the
        # local tracks lie below them.
        self.track_y = {}
        for index, net in enumerate(reversed(far)):
            if net:
                self.track_y[net] = 0.5 + TRACK_WIDTH / 2 + index * TRACK_PITCH
        bottom = 0.5 + TRACK_WIDTH / 2 + len(far) * TRACK_PITCH
        local_y = {net: bottom + (count_local - 1 - index) * TRACK_PITCH for net, index in packed.items()}
        base = bottom + count_local * TRACK_PITCH
        for index, net in enumerate(reversed(order)):
            if net:
                self.track_y[net] = base + index * TRACK_PITCH
        top_track = base + (len(order) - 1) * TRACK_PITCH
        self.y_top = snap(top_track + tallest + 0.75)
        y_top = self.y_top

        # through tracks
        for net in through:
            y = self.track_y[net]
            canvas.rect(METAL3, 0, y - TRACK_WIDTH / 2, self.width, y + TRACK_WIDTH / 2)

        # local tracks
        for net, (x0, x1) in local.items():
            y = local_y[net]
            canvas.rect(METAL3, x0 - 0.3, y - TRACK_WIDTH / 2, x1 + 0.3, y + TRACK_WIDTH / 2)

        def track(net):
            return self.track_y[net] if net in self.track_y else local_y[net]
        self.track = track

        # devices
        for device, xs in placed:
            name, kind, drain, gate, source, body, w, l = device
            found = draw_mos(canvas, xs, y_top, w, l)
            for net, xc, yc in ((source, found["s"], found["via_y"]), (drain, found["d"], found["via_y"]),
                                (gate, found["g"], found["gate_y"])):
                canvas.column(METAL2, xc, yc, track(net))
                canvas.via2(xc, track(net))

        # implants, wells and taps per section
        tap_y = y_top + 0.75 + TAP_HEIGHT / 2
        for rail, xt in taps:
            members = [(d, xs) for d, xs in placed if (d[1] == "nmos") == (rail == "vss") and
                       (d[1] == "nmos" or d[5] == rail)]
            left = min(xs - 0.15 for d, xs in members)
            right = max(xs + 0.19 + d[7] + DIFFUSION for d, xs in members)
            low = min(y_top - d[6] for d, xs in members)
            tap_left, tap_right = xt - 0.3, right
            canvas.rect(ACTIV, tap_left, tap_y - TAP_HEIGHT / 2, tap_right, tap_y + TAP_HEIGHT / 2)
            canvas.rect(METAL1, tap_left, tap_y - TAP_HEIGHT / 2, tap_right, tap_y + TAP_HEIGHT / 2)
            n = int((tap_right - tap_left - 0.38) / 0.5) + 1
            for k in range(n):
                cx = tap_left + 0.15 + k * 0.5 + 0.08
                canvas.rect(CONT, cx - 0.08, tap_y - 0.08, cx + 0.08, tap_y + 0.08)
            canvas.via1(xt, tap_y)
            canvas.column(METAL2, xt, tap_y, track(rail))
            canvas.via2(xt, track(rail))
            if rail == "vss":
                canvas.rect(PSD, tap_left - 0.1, tap_y - TAP_HEIGHT / 2 - 0.1, tap_right + 0.1, tap_y + TAP_HEIGHT / 2 + 0.1)
            else:
                canvas.rect(PSD, left - 0.3, low - 0.3, right + 0.3, y_top + 0.55)
                canvas.rect(NWELL, min(left, tap_left) - 0.45, low - 0.45, max(right, tap_right) + 0.45,
                            tap_y + TAP_HEIGHT / 2 + 0.35)
        self.height = snap(tap_y + TAP_HEIGHT / 2 + 0.5)

        # risers to the bottom edge
        for net, xr in self.riser_x.items():
            canvas.via3(xr, track(net))
            canvas.rect(METAL4, xr - STRIP / 2, 0, xr + STRIP / 2, track(net) + 0.155)

        # capacitors over the channel
        for cname, plus, minus, cw, cl in capacitors:
            y0 = 0.8
            draw_cmim(canvas, mim_x, y0, cw, cl, mim_columns[plus], mim_columns[minus], track(plus), track(minus))


    def label_ports(self, ports):
        """Port names on Metal3, over each port's track."""
        for net in ports:
            x = self.riser_x.get(net, 0.3)
            self.canvas.label(METAL3, net, x, self.track(net))


def draw_cmim(canvas, x0, y0, w, l, x_plus, x_minus, y_plus, y_minus):
    """MIM with its Metal5 bottom plate, TopMetal1 top plate and a TopMetal1 strap out to a TopVia1 at x_plus.

    x_plus lies beside the bottom plate on either side; x_minus lies in the bottom plate's margin.
    """
    canvas.rect(MIM, x0, y0, x0 + w, y0 + l)
    canvas.rect(METAL5, x0 - 0.6, y0 - 0.6, x0 + w + 0.6, y0 + l + 0.6)

    # Vmim array as the kit's cmim spaces it
    size, gap, over = 0.42, 0.84, 0.36

    def axis(length):
        count = int((length - 2 * over + gap) / (size + gap) + 1e-6)
        used = count * (size + gap) - gap + 2 * over
        return count, snap((length - used) / 2)

    nx, ox = axis(w)
    ny, oy = axis(l)
    for i in range(nx):
        for j in range(ny):
            vx, vy = x0 + ox + over + i * (size + gap), y0 + oy + over + j * (size + gap)
            canvas.rect(VMIM, vx, vy, vx + size, vy + size)
    top = (x0 + ox + over - 0.42, y0 + oy + over - 0.42,
           x0 + ox + over + (nx - 1) * (size + gap) + size + 0.42, y0 + oy + over + (ny - 1) * (size + gap) + size + 0.42)
    canvas.rect(TOPMETAL1, *top)

    # top plate out to a TopVia1 beside the bottom plate
    yc = (top[1] + top[3]) / 2
    if x_plus > x0:
        canvas.rect(TOPMETAL1, top[2] - 0.1, yc - 0.82, x_plus + 0.82, yc + 0.82)
    else:
        canvas.rect(TOPMETAL1, x_plus - 0.82, yc - 0.82, top[0] + 0.1, yc + 0.82)
    canvas.square(TOPVIA1, x_plus, yc, 0.42)
    canvas.square(METAL5, x_plus, yc, 0.62)
    canvas.via4(x_plus, yc)
    canvas.column(METAL4, x_plus, yc, y_plus)
    canvas.via3(x_plus, y_plus)

    # bottom plate down to its track
    canvas.via4(x_minus, y0 + l / 2)
    canvas.column(METAL4, x_minus, y0 + l / 2, y_minus)
    canvas.via3(x_minus, y_minus)


def spaced(nets):
    """Nets with an empty track slot after each."""
    return [slot for net in nets for slot in (net, None)]


def swap_sides(net):
    """The same net on the other side of the differential cell (dac_p and dac_n, gate_p and gate_n, ...)."""
    return re.sub(r"_([pn])(?=_|$)", lambda found: "_n" if found[1] == "p" else "_p", net) if net else net


def build_cell(name="cic_cell", swapped=False):
    """The cell, or its mirror image in function: every P-side net drawn where the N-side net was."""
    side = swap_sides if swapped else (lambda net: net)
    devices = [(name, kind, side(d), side(g), side(s), body, w, l) if name not in UNSWAPPED else (name, kind, d, g, s, body, w, l)
               for name, kind, d, g, s, body, w, l in CELL_DEVICES]
    capacitors = [(name, side(plus), side(minus), w, l) for name, plus, minus, w, l in CELL_CAPACITORS]
    return Block(name, devices, [side(net) for net in CELL_NEAR], [side(net) for net in CELL_RISERS], capacitors,
                 far=[side(net) for net in CELL_FAR])


def dummy_fingers(kind):
    """Dummy loads of one kind cut into fingers of at most DUMMY_FINGER_MAX; all fingers of one load are in parallel."""
    fingers = []
    for name, dummy_kind, gate, rail, w, l in DUMMIES:
        if dummy_kind != kind:
            continue
        count = math.ceil(w / DUMMY_FINGER_MAX - 1e-9)
        width = snap(w / count)
        if abs(width * count - w) > 0.001 * w:
            sys.exit(f"{name}: {w} um does not split into {count} fingers on the grid")
        fingers += [(f"{name}_{k}", kind, rail, gate, rail, rail, width, l) for k in range(count)]
    return fingers


class Array:
    """Four rows of four cells, common-centroid by group, dummy banks above and below, Cs at both sides."""

    def __init__(self):
        self.canvas = Canvas("cic_array")
        canvas = self.canvas

        # Cells of the lower half are drawn with every P-side net where the N side is in the upper half,
        # so dac_p and dac_n (and the fire lines) see the same wiring over the array.
        plain = build_cell("cic_cell")
        swapped = build_cell("cic_cell_swapped", swapped=True)
        self.cells = [plain, swapped]
        rename = {"fire_p_msb": "fire_p5", "fire_n_msb": "fire_n5"}
        gate_nets = list(dict.fromkeys(d[2] for d in DUMMIES))
        bank_n = Block("dummy_bank_n", dummy_fingers("nmos"), spaced(["vss", *gate_nets]))
        bank_p = Block("dummy_bank_p", dummy_fingers("pmos"), spaced(["vdd", *gate_nets]))
        self.banks = [bank_n, bank_p]
        width_cell, height_cell = plain.width, plain.height
        row_width = 4 * width_cell

        # vertical plan, bottom up: bank_p, row 3, channel, row 2, row 1, channel, row 0, bank_n
        self.tracks = []     # (net, y) of every Metal3 line that reaches the straps
        self.row_track = {}  # (row, net): y of that row's through track
        self.bus_y = {}      # (row, net): y of the channel bus that the row's risers reach
        tracks = self.tracks
        risers = []          # (net, x, y_edge, row) of every cell riser
        y = 0.0
        bank_p_x = snap((row_width - bank_p.width) / 2)
        self.place(bank_p, bank_p_x, y, False, "bank_p", {})
        y += bank_p.height + 2.5
        rows_y = {}
        for row, mirrored, cell in ((3, True, swapped), (2, False, swapped), (1, True, plain), (0, False, plain)):
            if row == 2 or row == 0:
                channel_rows = (row + 1, row)
                buses = self.channel_nets(channel_rows)
                count = len(buses[0]) + len(buses[1])
                channel_y = y + 0.6
                for index, net in enumerate(buses[0] + buses[1]):
                    # row+1's buses lie next to it, below row's own
                    side = channel_rows[0] if index < len(buses[0]) else channel_rows[1]
                    bus = channel_y + index * BUS_PITCH
                    self.bus_y[side, net] = bus
                    tracks.append((net, bus))
                y = channel_y + (count - 1) * BUS_PITCH + 1.0
            rows_y[row] = y
            for column, number in enumerate(ARRAY_GRID[row]):
                self.place(cell, column * width_cell, y, mirrored, row if column == 0 else None, rename)
                edge = y + cell.height if mirrored else y
                for net, xr in cell.riser_x.items():
                    risers.append((GROUP_NETS[CELL_GROUP[number]][CELL_RISERS.index(net)], column * width_cell + xr, edge, row))
            y += cell.height + (2.5 if row == 1 else 1.5)
        bank_n_x = snap((row_width - bank_n.width) / 2)
        self.place(bank_n, bank_n_x, y, False, "bank_n", {})
        top = y + bank_n.height

        # risers down or up to their bus
        for net, x, edge, row in risers:
            bus = self.bus_y[row, net]
            canvas.rect(METAL4, x - STRIP / 2, min(edge, bus) - 0.155, x + STRIP / 2, max(edge, bus) + 0.155)
            canvas.via3(x, bus)

        # straps at both sides, each tied to every line of its net
        strap_x = {}
        for index, net in enumerate(STRAPS["left"]):
            strap_x.setdefault(net, []).append(-1.0 - index * STRAP_PITCH)
        for index, net in enumerate(STRAPS["right"]):
            strap_x.setdefault(net, []).append(row_width + 1.0 + index * STRAP_PITCH)
        strap_x.pop(None)
        outer_left = min(min(xs) for xs in strap_x.values())
        outer_right = max(max(xs) for xs in strap_x.values())
        spans = {}
        for net, yt in tracks:
            x0 = min(strap_x[net] + [0]) - 0.155
            x1 = max(strap_x[net] + [row_width]) + 0.155
            canvas.rect(METAL3, x0, yt - TRACK_WIDTH / 2, x1, yt + TRACK_WIDTH / 2)
            for xs in strap_x[net]:
                canvas.via3(xs, yt)
            low, high = spans.get(net, (yt, yt))
            spans[net] = (min(low, yt), max(high, yt))
        for net, columns in strap_x.items():
            low, high = spans[net]
            for xs in columns:
                canvas.rect(METAL4, xs - STRIP / 2, low - 0.155, xs + STRIP / 2, high + 0.155)
            canvas.label(METAL4, net, columns[0], (low + high) / 2)

        # sampling capacitors beside the straps, on the dac tracks of row 1 (plain) and row 2 (swapped)
        (name_p, plus_p, minus_p, w_p, l_p), (name_n, plus_n, minus_n, w_n, l_n) = ARRAY_CAPACITORS
        y_p = self.row_track[1, plus_p]
        y_n = self.row_track[2, plus_n]
        vss_p, vss_n = self.row_track[1, "vss"], self.row_track[2, "vss"]
        x_p = outer_left - 3.0 - w_p - 1.15 - 0.82
        x_n = outer_right + 3.0 + 1.15 + 0.82
        for (x0, w, l, plus, yp, yv) in ((x_p, w_p, l_p, plus_p, y_p, vss_p), (x_n, w_n, l_n, plus_n, y_n, vss_n)):
            x_plus, x_minus = (x0 + w + 1.15, x0 - 0.35) if x0 < 0 else (x0 - 1.15, x0 + w + 0.35)
            draw_cmim(canvas, x0, yp + 1.0 - l / 2 - 0.0, w, l, x_plus, x_minus, yp, yv)
            for yt, xt in ((yp, x_plus), (yv, x_minus)):
                xa, xb = (xt - 0.3, 0) if x0 < 0 else (row_width, xt + 0.3)
                canvas.rect(METAL3, xa, yt - TRACK_WIDTH / 2, xb, yt + TRACK_WIDTH / 2)
        self.box = (x_p - 1.0, -0.5, x_n + w_n + 1.0, top + 0.5)

    def channel_nets(self, rows):
        """Group nets that the cells of each of the two rows need in their shared channel."""
        found = []
        for row in rows:
            nets = []
            for number in ARRAY_GRID[row]:
                for net in GROUP_NETS[CELL_GROUP[number]]:
                    if net not in nets:
                        nets.append(net)
            found.append(nets)
        return found

    def place(self, block, x, y, mirrored, key, rename):
        """Place a block with its lower edge at y, and record its through tracks under key (once per row)."""
        origin = (snap(x), snap(y + block.height if mirrored else y))
        self.canvas.cell.add(gdstk.Reference(block.canvas.cell, origin, x_reflection=mirrored))
        if key is None:
            return
        for net, yt in block.track_y.items():
            global_y = snap(y + block.height - yt if mirrored else y + yt)
            self.tracks.append((rename.get(net, net), global_y))
            self.row_track[key, rename.get(net, net)] = global_y


def write(cell, path, extra=()):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *extra)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"wrote {path}")


def plot(cell, path):
    """A small PNG of the drawn layers, bottom layers first."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    # pick the layers and colours to show
    shown = [(NWELL, "#d8d8f0"), (ACTIV, "#3c9e3c"), (GATPOLY, "#d03030"), (METAL1, "#3050c0"),
             (METAL2, "#c0a020"), (METAL3, "#a040a0"), (METAL4, "#20a0a0"), (METAL5, "#808080"),
             (MIM, "#404040"), (TOPMETAL1, "#e08020")]
    polygons = cell.get_polygons(depth=None)
    figure, axes = plt.subplots(figsize=(9, 5.4), dpi=110)
    for layer, colour in shown:
        points = [p.points for p in polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(points, facecolors=colour, edgecolors="none", alpha=0.45))
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"cic_array, {x1 - x0:.0f} um x {y1 - y0:.0f} um")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Draw the CIC array and its cell as GDS.")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--png", help="also plot the array to this PNG file")
    args = parser.parse_args()
    out = Path(args.out)

    # write the cell alone, labelled, for its own DRC and LVS
    cell = build_cell()
    cell.label_ports(["dac_p", "dac_n", "fire_p_msb", "fire_n_msb", "fire_p_bit", "fire_n_bit", "sel", "vcic", "vdd", "vss"])
    print(f"cic_cell: {cell.width:.2f} um x {cell.height:.2f} um")
    write(cell.canvas.cell, out / "cic_cell.gds")

    # write the array
    array = Array()
    x0, y0, x1, y1 = array.box
    print(f"cic_array: {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    write(array.canvas.cell, out / "cic_array.gds", [block.canvas.cell for block in array.cells + array.banks])
    if args.png:
        plot(array.canvas.cell, Path(args.png))


if __name__ == "__main__":
    main()
