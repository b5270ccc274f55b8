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
CELL_DEVICES = [
    ("Msel_p", "pmos", "sel_b", "sel", "vdd", "vdd", 2.0, 0.13),
    ("Msel_n", "nmos", "sel_b", "sel", "vss", "vss", 1.0, 0.13),
    ("Mmux_p1_a", "pmos", "mux_p_x", "sel", "vdd", "vdd", 3.0, 0.13),   # w=6u ng=2 as two fingers
    ("Mmux_p1_b", "pmos", "mux_p_x", "sel", "vdd", "vdd", 3.0, 0.13),
    ("Mmux_p2", "pmos", "drive_p_b", "fire_p_msb", "mux_p_x", "vdd", 3.0, 0.13),
    ("Mmux_p3_a", "pmos", "mux_p_y", "sel_b", "vdd", "vdd", 3.0, 0.13),
    ("Mmux_p3_b", "pmos", "mux_p_y", "sel_b", "vdd", "vdd", 3.0, 0.13),
    ("Mmux_p4", "pmos", "drive_p_b", "fire_p_bit", "mux_p_y", "vdd", 3.0, 0.13),
    ("Mmux_p5", "nmos", "drive_p_b", "fire_p_msb", "mux_p_m", "vss", 3.0, 0.13),
    ("Mmux_p6_a", "nmos", "mux_p_m", "sel_b", "vss", "vss", 3.0, 0.13),
    ("Mmux_p6_b", "nmos", "mux_p_m", "sel_b", "vss", "vss", 3.0, 0.13),
    ("Mmux_p7", "nmos", "drive_p_b", "fire_p_bit", "mux_p_b", "vss", 3.0, 0.13),
    ("Mmux_p8_a", "nmos", "mux_p_b", "sel", "vss", "vss", 3.0, 0.13),
    ("Mmux_p8_b", "nmos", "mux_p_b", "sel", "vss", "vss", 3.0, 0.13),
    ("Mmux_n1_a", "pmos", "mux_n_x", "sel", "vdd", "vdd", 3.0, 0.13),
    ("Mmux_n1_b", "pmos", "mux_n_x", "sel", "vdd", "vdd", 3.0, 0.13),
    ("Mmux_n2", "pmos", "drive_n_b", "fire_n_msb", "mux_n_x", "vdd", 3.0, 0.13),
    ("Mmux_n3_a", "pmos", "mux_n_y", "sel_b", "vdd", "vdd", 3.0, 0.13),
    ("Mmux_n3_b", "pmos", "mux_n_y", "sel_b", "vdd", "vdd", 3.0, 0.13),
    ("Mmux_n4", "pmos", "drive_n_b", "fire_n_bit", "mux_n_y", "vdd", 3.0, 0.13),
    ("Mmux_n5", "nmos", "drive_n_b", "fire_n_msb", "mux_n_m", "vss", 3.0, 0.13),
    ("Mmux_n6_a", "nmos", "mux_n_m", "sel_b", "vss", "vss", 3.0, 0.13),
    ("Mmux_n6_b", "nmos", "mux_n_m", "sel_b", "vss", "vss", 3.0, 0.13),
    ("Mmux_n7", "nmos", "drive_n_b", "fire_n_bit", "mux_n_b", "vss", 3.0, 0.13),
    ("Mmux_n8_a", "nmos", "mux_n_b", "sel", "vss", "vss", 3.0, 0.13),
    ("Mmux_n8_b", "nmos", "mux_n_b", "sel", "vss", "vss", 3.0, 0.13),
    ("Mdrive_pp", "pmos", "drive_p", "drive_p_b", "vdd", "vdd", 4.0, 0.13),
    ("Mdrive_pn", "nmos", "drive_p", "drive_p_b", "vss", "vss", 2.0, 0.13),
    ("Mgate_pa_a", "nmos", "vcic", "drive_p", "gate_p", "vss", 4.0, 0.13),   # w=12u ng=3 as three fingers
    ("Mgate_pa_b", "nmos", "vcic", "drive_p", "gate_p", "vss", 4.0, 0.13),
    ("Mgate_pa_c", "nmos", "vcic", "drive_p", "gate_p", "vss", 4.0, 0.13),
    ("Mgate_pp_a", "pmos", "gate_p", "drive_p_b", "vcic", "vcic", 4.0, 0.13),   # w=8u ng=2 as two fingers
    ("Mgate_pp_b", "pmos", "gate_p", "drive_p_b", "vcic", "vcic", 4.0, 0.13),
    ("Mgate_pn", "nmos", "gate_p", "drive_p_b", "vss", "vss", 4.0, 0.13),
    ("Mdrive_np", "pmos", "drive_n", "drive_n_b", "vdd", "vdd", 4.0, 0.13),
    ("Mdrive_nn", "nmos", "drive_n", "drive_n_b", "vss", "vss", 2.0, 0.13),
    ("Mgate_na_a", "nmos", "vcic", "drive_n", "gate_n", "vss", 4.0, 0.13),   # w=12u ng=3 as three fingers
    ("Mgate_na_b", "nmos", "vcic", "drive_n", "gate_n", "vss", 4.0, 0.13),
    ("Mgate_na_c", "nmos", "vcic", "drive_n", "gate_n", "vss", 4.0, 0.13),
    ("Mgate_np_a", "pmos", "gate_n", "drive_n_b", "vcic", "vcic", 4.0, 0.13),   # w=8u ng=2 as two fingers
    ("Mgate_np_b", "pmos", "gate_n", "drive_n_b", "vcic", "vcic", 4.0, 0.13),
    ("Mgate_nn", "nmos", "gate_n", "drive_n_b", "vss", "vss", 4.0, 0.13),
    ("Midle_p1", "pmos", "idle_x", "gate_p", "vdd", "vdd", 0.5, 0.13),
    ("Midle_p2", "pmos", "idle", "gate_n", "idle_x", "vdd", 0.5, 0.13),
    ("Midle_p3", "pmos", "idle_y", "gate_n", "vdd", "vdd", 0.5, 0.13),
    ("Midle_p4", "pmos", "idle", "gate_p", "idle_y", "vdd", 0.5, 0.13),
    ("Midle_n1", "nmos", "idle", "gate_p", "vss", "vss", 1.0, 0.13),
    ("Midle_n2", "nmos", "idle", "gate_n", "vss", "vss", 1.0, 0.13),
    ("Mreset_p1", "nmos", "reservoir", "drive_p_b", "reset_x1", "vss", 1.0, 0.13),
    ("Mreset_n1", "nmos", "reset_x1", "drive_n_b", "reset_y", "vss", 1.0, 0.13),
    ("Mreset_n2", "nmos", "reservoir", "drive_n_b", "reset_x2", "vss", 1.0, 0.13),
    ("Mreset_p2", "nmos", "reset_x2", "drive_p_b", "reset_y", "vss", 1.0, 0.13),
    ("Mreset_idle", "nmos", "reset_y", "idle", "vss", "vss", 1.0, 0.13),
    ("Minject_p", "nmos", "dac_p", "gate_p", "reservoir", "vss", 4.0, 0.5),
    ("Minject_n", "nmos", "dac_n", "gate_n", "reservoir", "vss", 4.0, 0.5),
]

# Placement of cic_cell along its row: fingers of one width in series share their diffusions, and a
# join column ties a net's gate track to its diffusion track. The N side is the mirror image of the P
# side, so its well sections end with their taps, and the reservoir's devices lie between the two on
# the substrate that the sections beside them tie. Each gate driver sits beside the mux that feeds it
# and its NMOS beside its PMOS. The idle pull-up and the reset stack are split into single devices, so
# that every gate on gate_p or drive_p_b lies left of every gate on gate_n or drive_n_b and the two
# sides never share a stretch of track. Only the reset's idle device has no mirror image.
CELL_ROW = [
    ("tap", "vss"),
    ("chain", ["mux_p_b", "Mmux_p8_b", "vss", "Mmux_p8_a", "mux_p_b", "Mmux_p7", "drive_p_b", "Mmux_p5", "mux_p_m",
               "Mmux_p6_a", "vss", "Mmux_p6_b", "mux_p_m"]),
    ("tap", "vdd"),
    ("chain", ["mux_p_y", "Mmux_p3_b", "vdd", "Mmux_p3_a", "mux_p_y", "Mmux_p4", "drive_p_b", "Mmux_p2", "mux_p_x",
               "Mmux_p1_a", "vdd", "Mmux_p1_b", "mux_p_x"]),
    ("join", "drive_p_b"),
    ("chain", ["vdd", "Mdrive_pp", "drive_p"]),
    ("tap", "vss"),
    ("chain", ["drive_p", "Mdrive_pn", "vss"]),
    ("join", "drive_p"),
    ("chain", ["vcic", "Mgate_pa_c", "gate_p", "Mgate_pa_b", "vcic", "Mgate_pa_a", "gate_p", "Mgate_pn", "vss"]),
    ("tap", "vcic"),
    ("chain", ["vcic", "Mgate_pp_a", "gate_p", "Mgate_pp_b", "vcic"]),
    ("join", "gate_p"),
    ("tap", "vss"),
    ("chain", ["vss", "Midle_n1", "idle"]),
    ("join", "idle"),
    ("chain", ["vss", "Mreset_idle", "reset_y", "Mreset_p2", "reset_x2"]),
    ("tap", "vdd"),
    ("chain", ["idle", "Midle_p4", "idle_y"]),
    ("chain", ["vdd", "Midle_p1", "idle_x"]),
    ("well", "vss"),
    ("chain", ["reset_x1", "Mreset_p1", "reservoir"]),
    ("chain", ["dac_p", "Minject_p", "reservoir", "Minject_n", "dac_n"]),
    ("chain", ["reservoir", "Mreset_n2", "reset_x2"]),
    ("well", "vdd"),
    ("chain", ["idle_y", "Midle_p3", "vdd"]),
    ("chain", ["idle_x", "Midle_p2", "idle"]),
    ("tap", "vdd"),
    ("well", "vss"),
    ("chain", ["reset_x1", "Mreset_n1", "reset_y"]),
    ("chain", ["idle", "Midle_n2", "vss"]),
    ("tap", "vss"),
    ("well", "vcic"),
    ("join", "gate_n"),
    ("chain", ["vcic", "Mgate_np_b", "gate_n", "Mgate_np_a", "vcic"]),
    ("tap", "vcic"),
    ("well", "vss"),
    ("chain", ["vss", "Mgate_nn", "gate_n", "Mgate_na_a", "vcic", "Mgate_na_b", "gate_n", "Mgate_na_c", "vcic"]),
    ("join", "drive_n"),
    ("chain", ["vss", "Mdrive_nn", "drive_n"]),
    ("tap", "vss"),
    ("well", "vdd"),
    ("chain", ["drive_n", "Mdrive_np", "vdd"]),
    ("join", "drive_n_b"),
    ("chain", ["mux_n_x", "Mmux_n1_b", "vdd", "Mmux_n1_a", "mux_n_x", "Mmux_n2", "drive_n_b", "Mmux_n4", "mux_n_y",
               "Mmux_n3_a", "vdd", "Mmux_n3_b", "mux_n_y"]),
    ("tap", "vdd"),
    ("well", "vss"),
    ("chain", ["mux_n_m", "Mmux_n6_b", "vss", "Mmux_n6_a", "mux_n_m", "Mmux_n5", "drive_n_b", "Mmux_n7", "mux_n_b",
               "Mmux_n8_a", "vss", "Mmux_n8_b", "mux_n_b"]),
    ("tap", "vss"),
    ("well", "vss"),
    ("chain", ["vss", "Msel_n", "sel_b"]),
    ("join", "sel_b"),
    ("tap", "vdd"),
    ("chain", ["sel_b", "Msel_p", "vdd"]),
]

# Nets on the tracks next to the devices, in this order
FAST_NETS = ["drive_p_b", "drive_n_b", "gate_p", "gate_n", "drive_p", "drive_n", "reservoir"]
CELL_CAPACITORS = [("Creservoir", "reservoir", "vss", 3.4, 3.4)]

# Ports of cic_cell that run through every cell of a row, and those that leave each cell on a riser
# Full-width tracks beyond the local ones: gate-only nets above the devices, diffusion nets below
# them, nearest first. Empty slots (None) keep each long line 0.9 um from the next, which cuts its
# sidewall capacitance to a third, and the MSB fire lines, with the most load, 1.5 um from theirs.
# The DAC tracks lie below every local track, so only the injector columns reach them, and have only
# VCIC, which few columns reach, between them. The N-side fire input rises at the right edge, beside
# its mux.
# A second VSS track at the lower edge keeps the array's select and fire buses off the DAC track
# nearest them; without it the bus next to a row coupled about 4 fF into one DAC node only. Two
# empty slots between it and dac_n halve what it adds to the DAC nodes.
CELL_TOP = [None, "fire_p_msb", None, None, "fire_n_msb", None]
CELL_BOTTOM_NEAR = ["vdd", None, "vss", None]
CELL_BOTTOM_FAR = [None, "dac_p", None, "vcic", None, "dac_n", None, None, "vss"]
CELL_RISERS = ["fire_p_bit", "fire_n_bit", "sel"]
CELL_RIGHT_RISERS = ["fire_n_bit"]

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

# Straps with an empty slot on either side: the MSB fire lines, which carry the most load
SPACED_STRAPS = ["fire_p5", "fire_n5"]

# Straps from the array outwards, left and right. Each DAC node has one strap, on its own side, so
# the two are mirror images; an empty slot (None) keeps the next strap away from it.
SHARED_STRAPS = ["vcic", "vss", "vdd", "fire_p5", "fire_n5", "fire_p4", "fire_n4", "fire_p3", "fire_n3",
                 "fire_p2", "fire_n2", "fire_p1", "fire_n1", "sel4", "sel3", "sel2", "sel1"]
STRAPS = {"left": ["dac_p", None, *SHARED_STRAPS], "right": ["dac_n", None, *SHARED_STRAPS]}

# Dummy loads of cic_array: one lumped dummy cell per fire line of groups 4 to 1, with the fingers of
# the cells that the group lacks. Groups 1 and 2 lie below the array, groups 3 and 4 above it.
DUMMY_CELLS = {1: 15, 2: 14, 3: 12, 4: 8}
DUMMY_ROWS_BELOW = [1, 2]
DUMMY_ROWS_ABOVE = [3, 4]

# Capacitors of cic_array: name, plus, minus, w, l, the row whose tracks they join, and their side.
# Each sampling capacitor lies beside its own DAC strap; the VCIC decoupling takes the other rows.
ARRAY_CAPACITORS = [
    ("Cs_p", "dac_p", "vss", 18.2, 18.2, 1, "left"),
    ("Cs_n", "dac_n", "vss", 18.2, 18.2, 2, "right"),
    ("Cdecouple", "vcic", "vss", 26.0, 26.0, 2, "left"),
    ("Cdecouple2", "vcic", "vss", 26.0, 26.0, 1, "right"),
]

# Rule-derived dimensions (um)
DIFFUSION = 0.34      # gate to active end: 0.11 contact space, 0.16 contact, 0.07 enclosure
COLUMN = 0.47         # pitch of Metal2 and Metal4 columns: 0.26 wide, 0.21 apart
TRACK_PITCH = 0.6
LOCAL_PITCH = 1.2     # local tracks with a free slot between them
BUS_PITCH = 1.2       # channel buses and straps keep 0.9 um and 0.74 um of space
STRAP_PITCH = 1.0
RISER_CLEARANCE = 4.2  # from the outer risers of the edge cells to the DAC straps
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


def draw_chain(canvas, x_left, y_top, w, lengths, contacted):
    """Fingers in series on one active strip whose top edge is at y_top and left edge at x_left.

    lengths holds each gate's length. contacted tells, for each diffusion region from the left,
    whether it gets contacts and a Metal1 strip down to a via below the active. Gates get a contact
    pad and a via above the active. Returns the x of every diffusion column and every gate, the y of
    the diffusion vias and gate vias, and the active's right edge.
    """
    bottom = y_top - w
    diffusions, gates = [x_left + 0.15], []
    for l in lengths:
        gates.append(diffusions[-1] + 0.19 + l / 2)
        diffusions.append(diffusions[-1] + 0.38 + l)
    right = diffusions[-1] + 0.15
    canvas.rect(ACTIV, x_left, bottom, right, y_top)

    # gates, each with a contact pad above the active
    pad_y = y_top + 0.34
    for x, l in zip(gates, lengths):
        half = max(l, 0.30) / 2
        canvas.rect(GATPOLY, x - l / 2, bottom - 0.18, x + l / 2, pad_y)
        canvas.rect(GATPOLY, x - half, pad_y - 0.15, x + half, pad_y + 0.15)
        canvas.square(CONT, x, pad_y, 0.16)
        canvas.rect(METAL1, x - 0.15, pad_y - 0.16, x + 0.15, pad_y + 0.16)
        canvas.square(VIA1, x, pad_y, 0.19)
        canvas.rect(METAL2, x - STRIP / 2, pad_y - 0.155, x + STRIP / 2, pad_y + 0.155)

    # contacted diffusions, each dropped to a via below the active
    count = int((w - 0.14 - 0.16) / 0.34 + 1e-6) + 1
    span = (count - 1) * 0.34 + 0.16
    first = snap(y_top - w / 2 - span / 2)
    via_y = bottom - 0.25
    for x, used in zip(diffusions, contacted):
        if not used:
            continue
        for k in range(count):
            canvas.rect(CONT, x - 0.08, first + k * 0.34, x + 0.08, first + k * 0.34 + 0.16)
        # Metal1 only as wide as the contacts keeps neighbouring strips 0.35 um apart, not 0.25 um.
        canvas.rect(METAL1, x - 0.08, via_y - 0.155, x + 0.08, first + span + 0.05)
        canvas.via1(x, via_y)
    return {"diffusions": diffusions, "gates": gates, "via_y": via_y, "pad_y": pad_y, "right": right}


def pack_tracks(intervals, first=(), spaced=False):
    """Packing of {net: (x0, x1)} into tracks, index 0 next to the devices; returns {net: index}.

    The nets in first take the lowest free track in their order, the others follow by left edge.
    With spaced, the others also leave free the tracks on either side of a first net that they would
    run beside for more than 2 um.
    """
    order = [net for net in first if net in intervals]
    order += sorted((net for net in intervals if net not in order), key=lambda net: intervals[net])
    tracks, found = [], {}

    def clear(index, x0, x1):
        spans = tracks[index] if index < len(tracks) else []
        return all(x1 + 0.85 < low or high + 0.85 < x0 for low, high, early in spans)

    def beside(index, x0, x1):
        spans = tracks[index] if 0 <= index < len(tracks) else []
        return any(min(x1, high) - max(x0, low) > 2.0 for low, high, early in spans if early)

    for net in order:
        x0, x1 = intervals[net]
        early = net in first or not spaced
        index = 0
        while not clear(index, x0, x1) or not early and (beside(index - 1, x0, x1) or beside(index + 1, x0, x1)):
            index += 1
        tracks += [[] for _ in range(index + 1 - len(tracks))]
        tracks[index].append((x0, x1, early))
        found[net] = index
    return found


def chain_of(entry, devices):
    """Check a chain [net, device, net, device, ..., net] against the device table; returns its fingers."""
    nets, names = entry[0::2], entry[1::2]
    fingers = [devices[name] for name in names]
    for (left, right), name, finger in zip(zip(nets, nets[1:]), names, fingers):
        kind, drain, gate, source, body, w, l = finger
        if {left, right} != {drain, source} or (w, kind, body) != fingers[0][5:6] + fingers[0][0:1] + fingers[0][4:5]:
            sys.exit(f"{name} ({drain}, {source}, {kind} {w} um) does not fit between {left} and {right} in its chain")
    return nets, names, fingers


class Block:
    """A row of transistor chains between two channels of Metal3 tracks.

    Diffusions drop on Metal2 to the channel below, gates rise on Metal2 to the channel above. A net
    with both kinds of terminal gets a join column between two chains. Entries of the row are
    ("chain", [net, device, net, ...]), ("tap", rail) at the start of a well section, ("well", rail) at
    the start of one whose tap comes last, as a ("tap", rail) of its own, and ("join", net). A section
    on the substrate (vss) may go without a tap, since the sections beside it tie the substrate.
    Local tracks lie next to the devices in both channels, with the nets in fast on the nearest ones.
    Nets in top, bottom_near and bottom_far run the full width of the block beyond the local tracks,
    in that order away from the devices (None leaves a slot empty). A net given twice there gets a
    shield track in the farther slot, joined to its own track at the net's taps. Nets in risers get a
    Metal4 riser to the bottom edge, at the left edge of the block or, for those in right, at its right
    edge.
    """

    def __init__(self, name, devices, row, top, bottom_near, bottom_far, risers=(), capacitors=(), fast=(), right=()):
        self.canvas = Canvas(name)
        canvas = self.canvas
        placed_devices = [name for kind, entry in row if kind == "chain" for name in entry[1::2]]
        if sorted(placed_devices) != sorted(devices):
            sys.exit(f"{name}: the row places {sorted(set(placed_devices) ^ set(devices))} differently from the device table")
        chains = [(chain_of(entry, devices)) for kind, entry in row if kind == "chain"]
        tallest = max(finger[5] for _, _, fingers in chains for finger in fingers)
        terminals = {}
        for nets, names, fingers in chains:
            for name_, finger in zip(names, fingers):
                for net in (finger[1], finger[3]):
                    terminals.setdefault(net, set()).add("d")
                terminals.setdefault(finger[2], set()).add("g")

        self.external = {net for net in [*top, *bottom_near, *bottom_far, *risers, *right] if net}
        self.external |= {net for capacitor in capacitors for net in capacitor[1:3]}

        # place along x: risers, then the row's entries, each on the next free column
        x = EDGE + 0.2
        self.riser_x = {}
        for net in risers:
            self.riser_x[net] = x
            x += COLUMN
        x += 0.8
        placed, joins, columns_top, columns_bottom, taps, sections = [], [], [], [], [], []
        for kind, entry in row:
            if kind == "tap" and taps and taps[-1] == (entry, None):
                # the closing tap of a well section, with the usual space to the next section
                taps[-1] = (entry, x)
                columns_bottom.append((entry, x))
                x += COLUMN + 0.25
            elif kind in ("tap", "well"):
                # Wells on different nets keep 1.8 um of substrate between them, a well and a substrate
                # section only the implant and tie spacings.
                if sections:
                    x += 2.8 if "vss" not in (entry, taps[-1][0]) else 1.0
                taps.append((entry, x if kind == "tap" else None))
                sections.append([])
                if kind == "tap":
                    columns_bottom.append((entry, x))
                    x += COLUMN
            elif kind == "join":
                # A join runs the block's full height, so it keeps a free column on each side.
                x += COLUMN if joins and joins[-1][1] == x - COLUMN else 0
                joins.append((entry, x))
                columns_top.append((entry, x))
                columns_bottom.append((entry, x))
                x += COLUMN
            else:
                nets, names, fingers = chain_of(entry, devices)
                rail = "vss" if fingers[0][0] == "nmos" else fingers[0][4]
                if rail != taps[-1][0]:
                    sys.exit(f"{names[0]}: a chain on the {rail} well in the section tapped to {taps[-1][0]}")
                left = x - 0.15
                placed.append((entry, left))
                sections[-1].append((left, fingers))
                diffusions = [x]
                for finger in fingers:
                    diffusions.append(diffusions[-1] + 0.38 + finger[6])
                for index, (net, xd) in enumerate(zip(nets, diffusions)):
                    if self.contacted(net, index, nets, devices):
                        columns_bottom.append((net, xd))
                for finger, xd in zip(fingers, diffusions):
                    columns_top.append((finger[2], xd + 0.19 + finger[6] / 2))
                x = diffusions[-1] + 0.55
        untapped = {rail for rail, xt in taps if xt is None} - {"vss"}
        if untapped:
            sys.exit(f"{name}: a well section on {sorted(untapped)} has no tap")
        for index, net in enumerate(right):
            self.riser_x[net] = x + 0.25 + index * COLUMN
        x += len(right) * COLUMN
        self.width = snap(x + 1.2 + EDGE)

        # tracks: top channel above the devices, bottom channel below them
        def spans(columns):
            found = {}
            for net, xc in columns:
                low, high = found.get(net, (xc, xc))
                found[net] = (min(low, xc), max(high, xc))
            return found

        # A capacitor lies left of its plus net's diffusions, so that the plus net's track stays short.
        mim_columns = {}
        for cname, plus, minus, cw, cl in capacitors:
            plus_x = [xc for net, xc in columns_bottom if net == plus]
            mim_x = (min(plus_x) + max(plus_x)) / 2 - cw - 1.15 if plus_x else self.width - EDGE - 0.6 - 4.6
            mim_columns[minus] = mim_x - 0.35
            mim_columns[plus] = mim_x + cw + 1.15
            columns_bottom += [(minus, mim_columns[minus]), (plus, mim_columns[plus])]
        columns_top += [(net, xr) for net, xr in self.riser_x.items()]
        through = [net for net in [*top, *bottom_near, *bottom_far] if net]
        # A supply that drives gates (the dummy cells' select devices) gets a local track above the
        # devices and a join column down to its own track below them.
        top_local = {net: span for net, span in spans(columns_top).items() if net not in top}
        bottom_local = {net: span for net, span in spans(columns_bottom).items() if net not in through}
        top_packed, bottom_packed = pack_tracks(top_local, fast, spaced=True), pack_tracks(bottom_local, fast)
        top_count = max(top_packed.values(), default=-1) + 1
        bottom_count = max(bottom_packed.values(), default=-1) + 1

        # bottom channel, from the lower edge up: far through tracks, near through tracks, local tracks
        self.track_y = {}
        self.shield_y = []
        y = 0.2 + TRACK_WIDTH / 2
        for net in [*reversed(bottom_far), *reversed(bottom_near)]:
            if net in self.track_y:
                self.shield_y.append((net, self.track_y[net]))
            if net:
                self.track_y[net] = y
            y += TRACK_PITCH
        local_y = {}
        y += LOCAL_PITCH - TRACK_PITCH
        for net, index in bottom_packed.items():
            local_y["bottom", net] = y + (bottom_count - 1 - index) * LOCAL_PITCH
        y += max(bottom_count - 1, 0) * LOCAL_PITCH
        y_top = snap(y + tallest + 0.75)

        # top channel, from the devices up: local tracks just above the taps, then through tracks
        y = y_top + 0.9 + TRACK_WIDTH / 2
        for net, index in top_packed.items():
            local_y["top", net] = y + index * LOCAL_PITCH
        y += top_count * LOCAL_PITCH
        for net in top:
            if net:
                self.track_y[net] = y
            y += TRACK_PITCH
        self.height = snap(y - TRACK_PITCH + TRACK_WIDTH / 2 + 0.6)

        def track(net, side):
            return local_y[side, net] if (side, net) in local_y else self.track_y[net]
        self.track = track

        # through, shield and local tracks
        for net, yt in [*self.track_y.items(), *self.shield_y]:
            canvas.rect(METAL3, 0, yt - TRACK_WIDTH / 2, self.width, yt + TRACK_WIDTH / 2)
        for side, local in (("top", top_local), ("bottom", bottom_local)):
            for net, (x0, x1) in local.items():
                yt = local_y[side, net]
                canvas.rect(METAL3, x0 - 0.3, yt - TRACK_WIDTH / 2, x1 + 0.3, yt + TRACK_WIDTH / 2)

        # chains with their columns
        for entry, left in placed:
            nets, names, fingers = chain_of(entry, devices)
            contacted = [self.contacted(net, index, nets, devices) for index, net in enumerate(nets)]
            found = draw_chain(canvas, left, y_top, fingers[0][5], [f[6] for f in fingers], contacted)
            for net, xd, used in zip(nets, found["diffusions"], contacted):
                if used:
                    canvas.column(METAL2, xd, found["via_y"], track(net, "bottom"))
                    canvas.via2(xd, track(net, "bottom"))
            for finger, xg in zip(fingers, found["gates"]):
                canvas.column(METAL2, xg, found["pad_y"], track(finger[2], "top"))
                canvas.via2(xg, track(finger[2], "top"))

        # join columns from the top channel to the bottom one
        for net, xc in joins:
            canvas.column(METAL2, xc, track(net, "top"), track(net, "bottom"))
            canvas.via2(xc, track(net, "top"))
            canvas.via2(xc, track(net, "bottom"))

        # taps, implants and wells per section
        tap_y = y_top + 0.75 + TAP_HEIGHT / 2
        for (rail, xt), section in zip(taps, sections):
            if xt is None:
                continue
            left = min(l for l, fingers in section)
            right = max(l + 0.3 + sum(0.38 + f[6] for f in fingers) for l, fingers in section)
            low = min(y_top - fingers[0][5] for l, fingers in section)
            tap_left, tap_right = min(xt - 0.3, left), max(xt + 0.3, right)
            canvas.rect(ACTIV, tap_left, tap_y - TAP_HEIGHT / 2, tap_right, tap_y + TAP_HEIGHT / 2)
            canvas.rect(METAL1, tap_left, tap_y - TAP_HEIGHT / 2, tap_right, tap_y + TAP_HEIGHT / 2)
            n = int((tap_right - tap_left - 0.38) / 0.5) + 1
            for k in range(n):
                cx = tap_left + 0.15 + k * 0.5 + 0.08
                canvas.rect(CONT, cx - 0.08, tap_y - 0.08, cx + 0.08, tap_y + 0.08)
            canvas.via1(xt, tap_y)
            canvas.column(METAL2, xt, tap_y, track(rail, "bottom"))
            canvas.via2(xt, track(rail, "bottom"))
            for net, ys in self.shield_y:
                if net == rail:
                    canvas.column(METAL2, xt, tap_y, ys)
                    canvas.via2(xt, ys)
            if rail == "vss":
                canvas.rect(PSD, tap_left - 0.1, tap_y - TAP_HEIGHT / 2 - 0.1, tap_right + 0.1, tap_y + TAP_HEIGHT / 2 + 0.1)
            else:
                canvas.rect(PSD, left - 0.3, low - 0.3, right + 0.3, y_top + 0.55)
                canvas.rect(NWELL, min(left, tap_left) - 0.45, low - 0.45, max(right, tap_right) + 0.45,
                            tap_y + TAP_HEIGHT / 2 + 0.35)

        # risers from their top track down to the bottom edge
        for net, xr in self.riser_x.items():
            canvas.via3(xr, track(net, "top"))
            canvas.rect(METAL4, xr - STRIP / 2, 0, xr + STRIP / 2, track(net, "top") + 0.155)

        # capacitors over the bottom channel
        for cname, plus, minus, cw, cl in capacitors:
            draw_cmim(canvas, mim_columns[minus] + 0.35, 0.8, cw, cl, mim_columns[plus], mim_columns[minus], track(plus, "bottom"),
                      track(minus, "bottom"))

    def contacted(self, net, index, nets, devices):
        """A diffusion inside a chain that only its two neighbours use, and nothing else, needs no contact."""
        if index in (0, len(nets) - 1) or net in self.external:
            return True
        users = sum(1 for finger in devices.values() for terminal in (finger[1], finger[3]) if terminal == net)
        gates = sum(1 for finger in devices.values() if finger[2] == net)
        return users > 2 or gates > 0

    def label_ports(self, ports):
        """Port names on Metal3, over each port's track."""
        for net in ports:
            self.canvas.label(METAL3, net, self.riser_x.get(net, 0.3), self.track(net, "top"))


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
    # small plates: TopMetal1 at least 1.64 um wide
    centre = ((top[0] + top[2]) / 2, (top[1] + top[3]) / 2)
    half = (max(top[2] - top[0], 1.64) / 2, max(top[3] - top[1], 1.64) / 2)
    top = (centre[0] - half[0], centre[1] - half[1], centre[0] + half[0], centre[1] + half[1])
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
    devices = {name: (kind, side(d), side(g), side(s), body, w, l) for name, kind, d, g, s, body, w, l in CELL_DEVICES}
    row = [(kind, [side(item) if item not in devices else item for item in entry] if kind == "chain" else side(entry))
           for kind, entry in CELL_ROW]
    capacitors = [(name, side(plus), side(minus), w, l) for name, plus, minus, w, l in CELL_CAPACITORS]
    return Block(name, devices, row, [side(net) for net in CELL_TOP], [side(net) for net in CELL_BOTTOM_NEAR],
                 [side(net) for net in CELL_BOTTOM_FAR],
                 [side(net) for net in CELL_RISERS if net not in CELL_RIGHT_RISERS], capacitors,
                 [side(net) for net in FAST_NETS], [side(net) for net in CELL_RIGHT_RISERS])


def dummy_side(line, count):
    """Devices and row entries of one lumped dummy cell, `count` cells' worth of the cell's fingers.

    Each cell's share is its selected mux branch (two 3 um select fingers and one 3 um fire finger on
    either rail), the assist's inverter (one 4 um PMOS and one 2 um NMOS finger), three 4 um assist
    fingers, two 4 um VCIC PMOS fingers, one 4 um pull-down and one injector gate.
    """
    side = line[-2:]
    drive, on, gate, upper, lower = (f"dummy_{net}_{side}" for net in ("drive", "on", "gate", "x", "m"))
    devices = {}

    def finger(name, *terminals):
        devices[name] = terminals
        return name

    # mux chains, two select fingers and one fire finger per cell, sharing their diffusions
    def mux_chain(kind, middle, select_gate, rail):
        chain = [middle]
        for k in range(count):
            select = [finger(f"Mdummy_sel_{side}_{kind[0]}{k}_{half}", kind, middle, select_gate, rail, rail, 3.0, 0.13)
                      for half in "ab"]
            fire = finger(f"Mdummy_mux_{side}_{kind[0]}{k}", kind, drive, line, middle, rail, 3.0, 0.13)
            if k % 2 == 0:
                chain += [select[0], rail, select[1], middle, fire, drive]
            else:
                chain += [fire, middle, select[0], rail, select[1], middle]
        return chain

    # assist inverters, one finger per cell on either rail
    def inverter_chain(kind, rail, w):
        chain = [rail]
        for k in range(count):
            chain += [finger(f"Mdummy_on_{side}_{kind[0]}{k}", kind, on, drive, rail, rail, w, 0.13),
                      on if k % 2 == 0 else rail]
        return chain

    # VCIC PMOS, two fingers per cell
    driver_p = ["vcic"]
    for k in range(count):
        driver_p += [finger(f"Mdummy_gate_{side}_p{k}_a", "pmos", gate, drive, "vcic", "vcic", 4.0, 0.13), gate,
                     finger(f"Mdummy_gate_{side}_p{k}_b", "pmos", gate, drive, "vcic", "vcic", 4.0, 0.13), "vcic"]

    # Pull-downs and assists share one 4 um chain. Two cells' worth runs from VSS over six assist
    # fingers back to VSS, and an odd cell at the end stops on VCIC.
    driver_n = ["vss"]
    for k in range(0, count, 2):
        pair = 2 if k + 1 < count else 1
        driver_n += [finger(f"Mdummy_gate_{side}_n{k}", "nmos", gate, drive, "vss", "vss", 4.0, 0.13), gate]
        for j in range(3 * pair):
            driver_n += [finger(f"Mdummy_assist_{side}{k}_{j}", "nmos", "vcic", on, gate, "vss", 4.0, 0.13),
                         "vcic" if j % 2 == 0 else gate]
        if pair == 2:
            driver_n += [finger(f"Mdummy_gate_{side}_n{k + 1}", "nmos", gate, drive, "vss", "vss", 4.0, 0.13), "vss"]
    inject = ["vss"]
    for k in range(count):
        inject += [finger(f"Mdummy_inject_{side}{k}", "nmos", "vss", gate, "vss", "vss", 4.0, 0.5), "vss"]

    sections = [
        [("tap", "vdd"), ("chain", mux_chain("pmos", upper, "vss", "vdd")), ("join", "vss"),
         ("chain", inverter_chain("pmos", "vdd", 4.0))],
        [("tap", "vcic"), ("chain", driver_p)],
        [("tap", "vss"), ("chain", mux_chain("nmos", lower, "vdd", "vss")), ("join", "vdd"), ("join", drive),
         ("chain", inverter_chain("nmos", "vss", 2.0)), ("join", on), ("chain", driver_n), ("join", gate),
         ("chain", inject)],
    ]
    return devices, sections


def dummy_block(group):
    """Both dummy cells of one group in one row, the P line's from the left edge and the N line's mirrored."""
    devices_p, sections_p = dummy_side(GROUP_NETS[group][0], DUMMY_CELLS[group])
    devices_n, sections_n = dummy_side(GROUP_NETS[group][1], DUMMY_CELLS[group])
    row = [entry for section in sections_p for entry in section]

    # mirror the N line's entries, with each well section still starting at its tap
    for tap, *body in reversed(sections_n):
        row.append(tap)
        row += [(kind, list(reversed(entry)) if kind == "chain" else entry) for kind, entry in reversed(body)]
    return Block(f"dummy_cells_{group}", {**devices_p, **devices_n}, row,
                 [GROUP_NETS[group][0], None, GROUP_NETS[group][1], None], ["vdd", None, "vss", None],
                 [None, "vcic", None])


class Array:
    """Four rows of four cells, common-centroid by group, dummy cells above and below, Cs at both sides."""

    def __init__(self):
        self.canvas = Canvas("cic_array")
        canvas = self.canvas

        # Cells of the lower half are drawn with every P-side net where the N side is in the upper half,
        # so dac_p and dac_n (and the fire lines) see the same wiring over the array.
        plain = build_cell("cic_cell")
        swapped = build_cell("cic_cell_swapped", swapped=True)
        self.cells = [plain, swapped]
        rename = {"fire_p_msb": "fire_p5", "fire_n_msb": "fire_n5"}
        self.banks = {group: dummy_block(group) for group in DUMMY_CELLS}
        width_cell, height_cell = plain.width, plain.height
        row_width = 4 * width_cell

        # vertical plan, bottom up: dummy cells, row 3, channel, row 2, row 1, channel, row 0, dummy cells
        self.tracks = []     # (net, y) of every Metal3 line that reaches the straps
        self.row_track = {}  # (row, net): y of that row's through track
        self.bus_y = {}      # (row, net): y of the channel bus that the row's risers reach
        tracks = self.tracks
        risers = []          # (net, x, y_edge, row) of every cell riser
        y = 0.0
        for group in DUMMY_ROWS_BELOW:
            y = self.place_bank(group, row_width, y)
        rows_y = {}
        for row, mirrored, cell in ((3, True, swapped), (2, False, swapped), (1, True, plain), (0, False, plain)):
            if row == 2 or row == 0:
                channel_rows = (row + 1, row)
                buses = self.channel_nets(channel_rows)
                count = len(buses[0]) + len(buses[1])
                channel_y = y + 0.6
                # Row+1's buses lie next to it, below row's own, and each row's buses run outward from its
                # edge in the order of its list. A riser's run over the channel couples to the DAC track
                # nearest its row's edge, dac_n in the plain rows and dac_p in the swapped ones, so a
                # group's risers should cross about as much of the channel in both halves.
                for index, net in enumerate(buses[0] + buses[1][::-1]):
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
        y += 1.0
        for group in DUMMY_ROWS_ABOVE:
            y = self.place_bank(group, row_width, y)
        top = y - 2.5

        # risers down or up to their bus
        for net, x, edge, row in risers:
            bus = self.bus_y[row, net]
            canvas.rect(METAL4, x - STRIP / 2, min(edge, bus) - 0.155, x + STRIP / 2, max(edge, bus) + 0.155)
            canvas.via3(x, bus)

        # straps at both sides, each tied to every line of its net
        # The edge cells' select and fire risers run beside the DAC straps for a row's height or more,
        # so the straps keep the same clearance from them on both sides. The right riser sits further
        # in, so that side's gap is narrower.
        left_gap = snap(RISER_CLEARANCE - min(plain.riser_x.values()))
        right_gap = snap(RISER_CLEARANCE - (width_cell - max(plain.riser_x.values())))
        print(f"strap gaps: {left_gap:.2f} um left, {right_gap:.2f} um right")
        strap_x = {}
        slots = {side: [slot for net in nets for slot in ([None, net, None] if net in SPACED_STRAPS else [net])]
                 for side, nets in STRAPS.items()}
        for index, net in enumerate(slots["left"]):
            strap_x.setdefault(net, []).append(-left_gap - index * STRAP_PITCH)
        for index, net in enumerate(slots["right"]):
            strap_x.setdefault(net, []).append(row_width + right_gap + index * STRAP_PITCH)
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
        missing = set(ARRAY_PORTS) - set(strap_x) or set(ARRAY_PORTS) - set(spans)
        if missing:
            sys.exit(f"cic_array: no labelled strap for the ports {sorted(missing)}")
        for net, columns in strap_x.items():
            low, high = spans[net]
            low, high = min(low, high - 0.3), max(high, low + 0.3)
            for xs in columns:
                canvas.rect(METAL4, xs - STRIP / 2, low - 0.155, xs + STRIP / 2, high + 0.155)
            canvas.label(METAL4, net, columns[0], (low + high) / 2)

        # capacitors beside the straps, each on the tracks of one row
        left_edge, right_edge = 0, 0
        for name, plus, minus, w, l, row, side in ARRAY_CAPACITORS:
            y_plus, y_minus = self.row_track[row, plus], self.row_track[row, minus]
            if side == "left":
                x0 = outer_left - 3.0 - 0.82 - 1.15 - w
                x_plus, x_minus = x0 + w + 1.15, x0 - 0.35
            else:
                x0 = outer_right + 3.0 + 0.82 + 1.15
                x_plus, x_minus = x0 - 1.15, x0 + w + 0.35
            draw_cmim(canvas, x0, y_plus + 1.0 - l / 2, w, l, x_plus, x_minus, y_plus, y_minus)
            for yt, xt in ((y_plus, x_plus), (y_minus, x_minus)):
                xa, xb = (xt - 0.3, 0) if side == "left" else (row_width, xt + 0.3)
                canvas.rect(METAL3, xa, yt - TRACK_WIDTH / 2, xb, yt + TRACK_WIDTH / 2)
            left_edge, right_edge = min(left_edge, x0 - 1.0), max(right_edge, x0 + w + 1.0)
        self.box = (left_edge, -0.5, right_edge, top + 0.5)

    def place_bank(self, group, row_width, y):
        """Place one group's dummy cells centred on the rows, and return the y above them."""
        bank = self.banks[group]
        if bank.width > row_width:
            sys.exit(f"dummy cells of group {group}: {bank.width:.2f} um wider than the rows ({row_width:.2f} um)")
        self.place(bank, snap((row_width - bank.width) / 2), y, False, f"dummy{group}", {})
        return y + bank.height + 2.5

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
        for net, yt in block.shield_y:
            self.tracks.append((net, snap(y + block.height - yt if mirrored else y + yt)))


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
    write(array.canvas.cell, out / "cic_array.gds", [block.canvas.cell for block in array.cells + list(array.banks.values())])
    if args.png:
        plot(array.canvas.cell, Path(args.png))


if __name__ == "__main__":
    main()
