# HOOT ring pair layout

import os
import pya

# Output GDS, set by klayout -zz -r layout/hoot_rings.py -rd out=FILE
OUT = globals().get("out", "build/layout/hoot_rings.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "NWell": (31, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}

# Stage pitch and height, um
PITCH = 7.2
HEIGHT = 18.5
BUFFER_WIDTH = 3.0
SHIELD_GAP = 2.0

# Track centres, um from the stage's vss edge
Y_VSS_VIA = 0.35
Y_VBN = 1.1
Y_HOLD = 4.35
Y_FAST = 7.6
Y_SIGNAL = 8.2
Y_FAST_B = 8.8
Y_RETURN = 13.0
Y_HOLD_B = 14.15
Y_VBP = 16.9
Y_VDD_VIA = 17.8

# Pin positions inside a stage, um
X_IN = 3.85
X_OUT = 4.88
X_FAST = 3.135
X_FAST_B = 2.135
X_HOLD_PIN = 6.555

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, half_width, half_height=None):
    half_height = half_width if half_height is None else half_height
    box(cell, name, x - half_width, y - half_height, x + half_width, y + half_height)


def label(cell, metal, text, x, y, half_width=0.15, half_height=0.15):
    square(cell, metal + ".pin", x, y, half_width, half_height)
    cell.shapes(layer[metal + ".pin"]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def device(cell, kind, w, l, ng, x, y):
    params = {"w": w, "l": l, "ng": str(ng)}
    if kind in ("nmos", "pmos"):
        params["model"] = "sg13_lv_" + kind
    pcell = layout.create_cell(kind, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def tap(cell, kind, width, height, x, y):
    pcell = layout.create_cell(kind, "SG13_dev", {"w": "%gu" % width, "l": "%gu" % height})
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def poly_contact(cell, x, y):
    square(cell, "GatPoly", x, y, 0.15)
    square(cell, "Cont", x, y, 0.08)
    square(cell, "Metal1", x, y, 0.155)


def via1(cell, x, y):
    square(cell, "Metal1", x, y, 0.155)
    square(cell, "Via1", x, y, 0.095)
    square(cell, "Metal2", x, y, 0.25, 0.155)


def via2(cell, x, y):
    square(cell, "Metal2", x, y, 0.25, 0.155)
    square(cell, "Via2", x, y, 0.095)
    square(cell, "Metal3", x, y, 0.155, 0.25)


def via3(cell, x, y):
    square(cell, "Metal3", x, y, 0.155, 0.25)
    square(cell, "Via3", x, y, 0.095)
    square(cell, "Metal4", x, y, 0.25, 0.155)


def stack_m1_m3(cell, x, y):
    via1(cell, x, y)
    via2(cell, x, y)


# vss rail with substrate ties, vdd rail with well ties
def rails(cell, width):
    tap(cell, "ptap1", width, 0.5, 0, 0.1)
    box(cell, "Metal1", 0, 0.05, width, 0.65)
    tap(cell, "ntap1", width, 1.0, 0, HEIGHT - 1.2)
    box(cell, "Metal1", 0, HEIGHT - 1.25, width, HEIGHT - 0.15)
    box(cell, "NWell", -0.1, 8.84, width + 0.1, HEIGHT - 0.1)


def strip(cell, x, y1, y2):
    box(cell, "Metal1", x - 0.08, y1, x + 0.08, y2)


def gate(cell, x1, x2, y1, y2):
    box(cell, "GatPoly", x1, y1, x2, y2)


# One current-starved stage, without labels
def stage_body():
    cell = layout.create_cell("hoot_stage_body")
    rails(cell, PITCH)

    # Place the base and extra NMOS legs on vbn (M4, M3)
    a0 = 1.55
    device(cell, "nmos", "2.15u", "2u", 1, 0.35, a0)
    device(cell, "nmos", "3.9u", "2u", 1, 3.35, a0)
    for x1 in (0.69, 3.69):
        gate(cell, x1, x1 + 2.0, Y_VBN, a0)
    gate(cell, 0.69, 5.69, Y_VBN - 0.15, Y_VBN + 0.15)
    for x in (1.69, 4.69):
        poly_contact(cell, x, Y_VBN)
        via1(cell, x, Y_VBN)
    box(cell, "Metal2", 0, Y_VBN - 0.15, PITCH, Y_VBN + 0.15)
    strip(cell, 0.50, 0.3, a0 + 0.1)
    strip(cell, 3.50, 0.3, a0 + 0.1)

    # Place the fast switch M5, inverter NMOS M2 in two fingers, hold device M9
    b0 = 6.25
    device(cell, "nmos", "1u", "0.13u", 1, 2.73, b0)
    device(cell, "nmos", "2.5u", "0.5u", 2, 3.85, b0)
    device(cell, "nmos", "0.3u", "0.13u", 1, 6.15, b0)

    # Join xn: M4 drain to M5 source
    strip(cell, 2.88, a0 + 2.15 - 0.1, b0 + 0.1)

    # Join sn: M3 drain, M5 drain, M2 sources
    box(cell, "Metal1", 3.31, 5.75, 5.96, 6.05)
    strip(cell, 5.88, a0 + 3.9 - 0.1, 5.8)
    for x in (3.39, 4.00, 5.76):
        strip(cell, x, 6.0, b0 + 0.1)

    # Tie M9 source to the vss rail, drain to the inverter output
    strip(cell, 6.30, 0.3, b0 + 0.1)
    via1(cell, 6.81, 6.40)
    via1(cell, X_OUT, 6.40)
    box(cell, "Metal2", X_OUT, 6.25, 6.81, 6.55)

    # Bring out the fast gate of M5
    gate(cell, 3.07, 3.20, b0 + 1.0, Y_FAST)
    poly_contact(cell, X_FAST, Y_FAST)

    # Bring the clr gate of M9 out on Metal3, over the hold track and the vss rail
    gate(cell, 6.49, 6.62, b0 + 0.3, 7.0)
    poly_contact(cell, X_HOLD_PIN, 7.0)
    stack_m1_m3(cell, X_HOLD_PIN, 7.0)
    box(cell, "Metal3", X_HOLD_PIN - 0.155, Y_VSS_VIA - 0.155, X_HOLD_PIN + 0.155, 7.155)

    # Place the fast_b switch M8, inverter PMOS M1 in two fingers, hold device M10
    c0 = 9.15
    device(cell, "pmos", "2u", "0.13u", 1, 1.73, c0)
    device(cell, "pmos", "5u", "0.5u", 2, 3.85, c0)
    device(cell, "pmos", "0.3u", "0.13u", 1, 6.15, 9.85)

    # Join the inverter gates, contact left of them
    gate(cell, 4.19, 4.69, b0 + 1.25, c0)
    gate(cell, 5.07, 5.57, b0 + 1.25, c0)
    gate(cell, 3.70, 5.57, Y_SIGNAL - 0.15, Y_SIGNAL + 0.15)
    poly_contact(cell, X_IN, Y_SIGNAL)
    via1(cell, X_IN, Y_SIGNAL)

    # Join the inverter drains
    strip(cell, X_OUT, b0 + 1.2, c0 + 0.1)
    via1(cell, X_OUT, Y_SIGNAL)

    # Bring out the fast_b gate of M8
    gate(cell, 2.07, 2.20, Y_FAST_B, c0)
    poly_contact(cell, X_FAST_B, Y_FAST_B)

    # Bring the set_b gate of M10 out on Metal3, over the hold_b track and the vdd rail
    gate(cell, 6.49, 6.62, 9.4, 9.85)
    poly_contact(cell, X_HOLD_PIN, 9.4)
    stack_m1_m3(cell, X_HOLD_PIN, 9.4)
    box(cell, "Metal3", X_HOLD_PIN - 0.155, 9.245, X_HOLD_PIN + 0.155, Y_VDD_VIA + 0.155)

    # Tie M10 source to the vdd rail, drain to the inverter output
    strip(cell, 6.30, 10.1, HEIGHT - 1.0)
    via1(cell, 6.81, 10.0)
    via1(cell, X_OUT, 10.0)
    box(cell, "Metal2", X_OUT, 9.85, 6.81, 10.15)

    # Place the base and extra PMOS legs on vbp (M7, M6 in two fingers)
    d1 = 16.4
    device(cell, "pmos", "4.3u", "1u", 1, 0.35, d1 - 4.3)
    device(cell, "pmos", "7.8u", "1u", 2, 2.40, d1 - 3.9)
    for x1 in (0.69, 2.74, 4.12):
        gate(cell, x1, x1 + 1.0, d1, Y_VBP)
    gate(cell, 0.69, 5.12, Y_VBP - 0.15, Y_VBP + 0.15)
    for x in (1.19, 3.24, 4.62):
        poly_contact(cell, x, Y_VBP)
        via1(cell, x, Y_VBP)
    box(cell, "Metal2", 0, Y_VBP - 0.15, PITCH, Y_VBP + 0.15)
    for x in (0.50, 2.55, 5.31):
        strip(cell, x, d1 - 0.1, HEIGHT - 1.0)

    # Join xp: M7 drain to M8 source
    strip(cell, 1.88, c0 + 2.0 - 0.1, d1 - 4.3 + 0.1)

    # Join sp: M6 drain, M8 drain, M1 sources
    box(cell, "Metal1", 2.31, 11.85, 5.84, 12.15)
    strip(cell, 3.93, 12.0, d1 - 3.9 + 0.1)
    strip(cell, 2.39, c0 + 2.0 - 0.1, 12.0)
    for x in (4.00, 5.76):
        strip(cell, x, c0 + 2.5 - 0.1, 12.0)

    # Merge the PMOS implants into one region
    box(cell, "pSD", 0, c0 - 0.3, PITCH, d1 + 0.3)
    return cell


# hoot_stage on its own: the body with its ports labelled
def stage_cell(body):
    cell = layout.create_cell("hoot_stage")
    cell.insert(pya.DCellInstArray(body.cell_index(), pya.DTrans()))
    label(cell, "Metal2", "in", X_IN, Y_SIGNAL)
    label(cell, "Metal2", "out", X_OUT, Y_SIGNAL)
    label(cell, "Metal2", "vbn", 0.3, Y_VBN)
    label(cell, "Metal2", "vbp", 0.3, Y_VBP)
    label(cell, "Metal1", "fast", X_FAST, Y_FAST)
    label(cell, "Metal1", "fast_b", X_FAST_B, Y_FAST_B)
    label(cell, "Metal3", "clr", X_HOLD_PIN, 3.0)
    label(cell, "Metal3", "set_b", X_HOLD_PIN, 12.0)
    label(cell, "Metal1", "vss", 0.3, 0.35)
    label(cell, "Metal1", "vdd", 0.3, HEIGHT - 0.7)
    return cell


# Tap buffer: two inverters with gates joined as in the stage
def buffer_body():
    cell = layout.create_cell("hoot_buf_body")
    rails(cell, BUFFER_WIDTH)
    for x, wn, wp in ((0.5, "0.5u", "1u"), (1.6, "1u", "2u")):
        device(cell, "nmos", wn, "0.13u", 1, x, 6.25)
        device(cell, "pmos", wp, "0.13u", 1, x, 9.15)
        gate(cell, x + 0.34, x + 0.47, 6.5, 9.3)
        gate(cell, x + 0.05, x + 0.47, Y_SIGNAL - 0.15, Y_SIGNAL + 0.15)
        poly_contact(cell, x + 0.2, Y_SIGNAL)
        strip(cell, x + 0.15, 0.3, 6.35)
        strip(cell, x + 0.15, 10.0, HEIGHT - 1.0)
        strip(cell, x + 0.66, 6.4, 10.0)

    box(cell, "pSD", 0, 8.85, BUFFER_WIDTH, 11.6)

    # Bring out the input and output, join the middle node
    via1(cell, 0.7, Y_SIGNAL)
    box(cell, "Metal1", 1.08, Y_SIGNAL - 0.15, 1.955, Y_SIGNAL + 0.15)
    via1(cell, 2.26, Y_FAST_B)
    return cell


# Tie off a dummy stage: input, fast and clr to vss, fast_b and set_b to vdd
def tie_off(cell, x):
    box(cell, "Metal1", x + X_FAST - 0.1, Y_FAST, x + X_FAST + 0.1, Y_SIGNAL + 0.1)
    box(cell, "Metal1", x + X_FAST - 0.1, Y_SIGNAL - 0.1, x + X_IN, Y_SIGNAL + 0.1)
    via2(cell, x + X_IN, Y_SIGNAL)
    box(cell, "Metal3", x + X_IN - 0.155, Y_VSS_VIA, x + X_IN + 0.155, Y_SIGNAL)
    stack_m1_m3(cell, x + X_IN, Y_VSS_VIA)
    stack_m1_m3(cell, x + X_FAST_B, Y_FAST_B)
    box(cell, "Metal3", x + X_FAST_B - 0.155, Y_FAST_B, x + X_FAST_B + 0.155, Y_VDD_VIA)
    stack_m1_m3(cell, x + X_FAST_B, Y_VDD_VIA)
    stack_m1_m3(cell, x + X_HOLD_PIN, Y_VSS_VIA)
    stack_m1_m3(cell, x + X_HOLD_PIN, Y_VDD_VIA)


# One row: dummy, 17 stages, dummy and the tap buffer, with the ring's lines
def ring_row(body, buffer):
    cell = layout.create_cell("hoot_ring_row")
    for index in range(19):
        cell.insert(pya.DCellInstArray(body.cell_index(), pya.DTrans(pya.DVector(index * PITCH, 0))))
    cell.insert(pya.DCellInstArray(buffer.cell_index(), pya.DTrans(pya.DVector(19 * PITCH, 0))))

    # Run the state and hold lines over the ring stages
    start, end = PITCH, 18 * PITCH
    for y in (Y_HOLD, Y_FAST, Y_FAST_B, Y_HOLD_B):
        box(cell, "Metal2", start, y - 0.15, end, y + 0.15)

    # Tie off the dummies at both row ends
    tie_off(cell, 0)
    tie_off(cell, 18 * PITCH)

    # Connect the ring stages: state lines, hold devices by parity, output to the next input
    for stage in range(17):
        x = (stage + 1) * PITCH
        via1(cell, x + X_FAST, Y_FAST)
        via1(cell, x + X_FAST_B, Y_FAST_B)
        if stage % 2 == 0:
            via2(cell, x + X_HOLD_PIN, Y_HOLD)
            stack_m1_m3(cell, x + X_HOLD_PIN, Y_VDD_VIA)
        else:
            stack_m1_m3(cell, x + X_HOLD_PIN, Y_VSS_VIA)
            via2(cell, x + X_HOLD_PIN, Y_HOLD_B)
        if stage < 16:
            box(cell, "Metal2", x + X_OUT, Y_SIGNAL - 0.15, x + PITCH + X_IN, Y_SIGNAL + 0.15)

    # Close the ring on Metal4, away from the other row, and carry the last output
    # over the right dummy to the tap buffer on the same track
    first, last, tap_in = PITCH + X_IN, 17 * PITCH + X_OUT, 19 * PITCH + 0.7
    for x in (first, last, tap_in):
        via2(cell, x, Y_SIGNAL)
        box(cell, "Metal3", x - 0.155, Y_SIGNAL, x + 0.155, Y_RETURN)
        via3(cell, x, Y_RETURN)
    box(cell, "Metal4", first, Y_RETURN - 0.15, tap_in, Y_RETURN + 0.15)
    return cell


# The pair: ring 1 above, ring 2 mirrored below, grounded shield between
def ring_pair(row):
    cell = layout.create_cell("hoot_rings")
    width = 19 * PITCH + BUFFER_WIDTH
    half_gap = SHIELD_GAP / 2
    cell.insert(pya.DCellInstArray(row.cell_index(), pya.DTrans(pya.DVector(0, half_gap))))
    cell.insert(pya.DCellInstArray(row.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(0, -half_gap))))

    # Draw the shield: substrate ties, Metal1 to Metal4 joining both vss rails
    tap(cell, "ptap1", width, 1.0, 0, -0.5)
    box(cell, "Metal1", 0, -half_gap - 0.4, width, half_gap + 0.4)
    box(cell, "Metal2", 0, -0.5, width, 0.5)
    box(cell, "Metal3", 0, -0.5, width, 0.5)
    box(cell, "Metal4", 0, -0.5, width, 0.5)
    for index in range(int(width / 2.0)):
        x = 1.0 + index * 2.0
        square(cell, "Via1", x, 0, 0.095)
        square(cell, "Via2", x, 0, 0.095)
        square(cell, "Via3", x, 0, 0.095)

    # Join the vdd rails on Metal4 left of the rows
    x = -1.0
    top = half_gap + HEIGHT - 0.7
    box(cell, "Metal1", x - 0.3, top - 0.55, 0, top + 0.55)
    box(cell, "Metal1", x - 0.3, -top - 0.55, 0, -top + 0.55)
    for y in (top, -top):
        stack_m1_m3(cell, x, y)
        via3(cell, x, y)
    box(cell, "Metal4", x - 0.25, -top, x + 0.25, top)

    # Label the ports
    rows = ((1, half_gap, 1), (2, -half_gap, -1))
    for ring, base, sign in rows:
        for name, y in (("vbn", Y_VBN), ("hold", Y_HOLD), ("fast", Y_FAST),
                        ("fast%s_b", Y_FAST_B), ("hold%s_b", Y_HOLD_B), ("vbp", Y_VBP)):
            text = name % ring if "%" in name else name + str(ring)
            x = 0.3 if name in ("vbn", "vbp") else PITCH + 0.3
            label(cell, "Metal2", text, x, base + sign * y)
        label(cell, "Metal2", "r%d" % ring, 19 * PITCH + 2.26, base + sign * Y_FAST_B)
    label(cell, "Metal1", "vdd", 0.3, top)
    label(cell, "Metal1", "vss", 0.3, 0)
    return cell


body = stage_body()
stage_cell(body)
ring_pair(ring_row(body, buffer_body()))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print("wrote", OUT)
