#!/usr/bin/env python3
"""Writes circuits/tap_mux.spice, the 7-level pMOS switch tree of the level trim and the range,
with the two rails that hold its wells and gates."""

import pathlib

TAPS = 128
HALF = TAPS // 2
LEVELS = 7                # six SEL levels in each half, then RANGE

# PASS DEVICES
# Every device is pMOS. The upper half (n0..n63) and its RANGE device sit in well0 on rail0, the
# lower half in well1 on rail1, and the lower half's RANGE device in a minimum well on the
# output. Off gates and dummy gates sit at rail0, so no gate or well of the tree is on vdd, on a
# pin or on n0.
PMOS = "sky130_fd_pr__pfet_01v8_lvt"
W_PASS = 1                # conduction at a 125 mV node at 0.6 V, ss, 0 C
L_PASS_TOP = 1.5          # nodes of n0..n31 sit near n0, where an off gate sees only rail0 - n0
L_PASS = 0.5
L_DUMMY = 2
L_RANGE_LOWER = 1.5       # off in range 0 with no body bias: 11 pA at L 0.5, 0.65 pA at L 1.5, ff, 70 C
# The output's own leakage: the n-wells of the lower RANGE device (on tap) and of the assist's
# Smain (on vref) take about 32 fA out at ss, 70 C. The upper RANGE device's drain on the output
# sits in well0 and pushes in about 13 fA per um2 and 6 fA per um of edge, so a 0.92 um drain
# balances them in both ranges.
DRAIN_BALANCE = 0.92

PASS_NOTE = "lvt, the only pMOS flavour here without GIDL at 1.8 V"
TOP_NOTE = "long L: an off gate near the core sees only D0 at 0.6 V, 70 C"
DUMMY_NOTE = "held off, puts the tap diffusions between two gates"

# RAIL FOLLOWERS
# Native followers at a negative VGS set by a sink of four long native units in series, so D
# tracks the natives' threshold over the corners. Their body effect at the rail is part of D.
NATIVE = "sky130_fd_pr__nfet_05v0_nvt"
W_FOLLOW0, L_FOLLOW0 = 40, 1      # D0 0.24 to 0.28 V at ff, 70 C for cores of 0.25 to 0.35 V
W_FOLLOW1, L_FOLLOW1 = 1, 4       # D1 0.08 to 0.12 V at every corner
W_SINK, L_SINK = 0.42, 20         # 9 pA a sink at tt, 25 C
SINK_UNITS = 4

# SELECT INVERTERS
# Two a bit, on rail0, so every gate of the tree swings between 0 and rail0.
NMOS_INV = "sky130_fd_pr__nfet_01v8"
PMOS_INV = "sky130_fd_pr__pfet_01v8_hvt"
W_INV = 0.42
L_INV = 4

# DIFFUSION
END = 0.29      # contacted diffusion beyond one gate
SHARED = 0.28   # contacted diffusion between two gates, half to each


def fmt(value):
    return f"{value:.4g}"


def half(width):
    """One gate's half of a diffusion shared with the next gate."""
    return fmt(width * SHARED / 2), fmt(width + SHARED)


def end(width):
    return fmt(width * END), fmt(2 * (width + END))


def device(name, drain, gate, source, bulk, model, width, length, drain_end=False,
           source_end=False, note="", drain_length=None):
    ad, pd = end(width) if drain_end else half(width)
    if drain_length is not None:
        ad, pd = fmt(width * drain_length), fmt(2 * (width + drain_length))
    as_, ps = end(width) if source_end else half(width)
    line = (f"X{name} {drain} {gate} {source} {bulk} {model} w={width} l={length} "
            f"ad={ad} as={as_} pd={pd} ps={ps}")
    return f"{line}   $ {note}" if note else line


def node(level, index):
    """Node of the tree: level 0 holds the taps, level 7 is the mux output."""
    if level == 0:
        return f"n{index}"
    if level == LEVELS:
        return "tap"
    return f"t{level}_{index}"


def upper(level, child):
    """True where the child's taps lie in the upper half, n0..n63."""
    return child << (level - 1) < HALF


def gates(level):
    """Gates of a pair's lower- and higher-index child.

    At the SEL levels the lower-index child passes on sel = 1, since SEL = s picks the child
    63 - s of its half. At the RANGE level the upper half (n0..n63) passes on range = 0.
    """
    if level == LEVELS:
        return "ranget", "rangeb"
    bit = level - 1
    return f"selb{bit}", f"selt{bit}"


def length(level, child):
    """Long L where every tap below the child lies in n0..n31, and on the upper RANGE device,
    which is off in range 1 while its source sits on n0 at SEL 63."""
    if (child + 1) << (level - 1) <= 32 or (level, child) == (LEVELS, 0):
        return L_PASS_TOP
    return L_PASS


def strip(level):
    """One row of gates in each half: child, gate, parent, gate, child, dummy, child, ...

    A dummy gate sits between the pairs, so every diffusion but the ends of each half's row
    lies between gates. The halves are in separate wells, so no dummy joins them.
    """
    lines = []
    children = TAPS >> (level - 1)
    row_ends = {0, children // 2 - 1, children // 2, children - 1}
    for index in range(children // 2):
        parent = node(level, index)
        first, second = 2 * index, 2 * index + 1
        for child, gate in zip((first, second), gates(level)):
            if level == LEVELS:
                well = "well0" if upper(level, child) else "tap"
            else:
                well = "well0" if upper(level, child) else "well1"
            note = ""
            if (level, child) == (1, 0):
                note = TOP_NOTE
            elif (level, child) == (1, 32):
                note = PASS_NOTE
            elif (level, child) == (LEVELS, 1):
                note = "own minimum well on the output, no body bias in range 1"
            size = L_RANGE_LOWER if (level, child) == (LEVELS, 1) else length(level, child)
            lines.append(device(f"p{level}_{child}", parent, gate, node(level - 1, child),
                                well, PMOS, W_PASS, size,
                                drain_end=level == LEVELS, source_end=child in row_ends,
                                note=note,
                                drain_length=DRAIN_BALANCE if (level, child) == (LEVELS, 0) else None))
        if second not in row_ends:
            well = "well0" if upper(level, second) else "well1"
            note = ""
            if (level, index) == (1, 0):
                note = DUMMY_NOTE
            elif (level, index) == (1, HALF // 2):
                note = "gate on rail0: on rail1 the off margin is D1 and leaks pA at ff, 70 C"
            lines.append(device(f"d{level}_{index}", node(level - 1, second + 1), "rail0",
                                node(level - 1, second), well, PMOS, W_PASS, L_DUMMY, note=note))
    return lines


def inverter(name, output, source_input, first):
    return [
        device(f"{name}n", output, source_input, "vss", "vss", NMOS_INV, W_INV, L_INV, True, True,
               "long L for sub-pA crowbar at 1.8 V, 70 C" if first else ""),
        device(f"{name}p", output, source_input, "rail0", "rail0", PMOS_INV, W_INV, L_INV, True,
               True, "hvt, the kit has no nfet_01v8_hvt" if first else ""),
    ]


def follower(name, gate, rail, width, length, note):
    """Native follower from vdd and its sink of long native units in series, gates on vss."""
    lines = [device(f"{name}", "vdd", gate, rail, "vss", NATIVE, width, length, True, True, note)]
    for unit in range(SINK_UNITS):
        top = rail if unit == 0 else f"{rail}_sink{unit}"
        bottom = "vss" if unit == SINK_UNITS - 1 else f"{rail}_sink{unit + 1}"
        lines.append(device(f"{name}_sink{unit}", top, "vss", bottom, "vss", NATIVE, W_SINK, L_SINK,
                            True, True, "four in series keep the sink near 9 pA at tt" if unit == 0 else ""))
    return lines


def main():
    # The supplies lead the port list. At its end, past the 128 taps, ngspice 45 replaced a
    # node named vdd by the bench's parameter vdd, so the inverters and dummies lost their supply.
    taps = " ".join(f"n{k}" for k in range(TAPS))
    sels = " ".join(f"sel{b}" for b in range(6))
    lines = [
        "* Generated by circuits/tap_mux.py; edit the script, not this file.",
        f".subckt tap_mux vdd vss rail0 well0 rail1 well1 {sels} range tap {taps}",
        "",
        "* RAIL0",
        *follower("follow0", "n0", "rail0", W_FOLLOW0, L_FOLLOW0,
                  "D0 at least 0.2 V at ff, 70 C; clamped by vdd at 0.6 V"),
        "",
        "* RAIL1",
        *follower("follow1", f"n{HALF}", "rail1", W_FOLLOW1, L_FOLLOW1,
                  "D1 near 0.1 V and under half the core at every corner"),
        "",
        "* SELECT INVERTERS",
    ]
    for bit in range(6):
        lines += inverter(f"inv{bit}a", f"selb{bit}", f"sel{bit}", bit == 0)
        lines += inverter(f"inv{bit}b", f"selt{bit}", f"selb{bit}", False)
    lines += inverter("invra", "rangeb", "range", False)
    lines += inverter("invrb", "ranget", "rangeb", False)

    for level in range(1, LEVELS + 1):
        name = "RANGE" if level == LEVELS else f"SEL{level - 1}"
        lines += ["", f"* LEVEL {level} ({name})"]
        lines += strip(level)
    lines += ["", ".ends", ""]
    path = pathlib.Path(__file__).with_suffix(".spice")
    path.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
