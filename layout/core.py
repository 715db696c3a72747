# ----------------------------------------------------------------------------
# core.py  drawing of the amplifier core and its primitives
# ----------------------------------------------------------------------------

import argparse
import functools
import math
from pathlib import Path

import gdstk

# ----------------------------------------------------------------------------
# Kit layers and rules (um)
# ----------------------------------------------------------------------------

LAYER = {
    "dnwell":   (64, 18),
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "poly_res": (66, 13),
    "licon":    (66, 44),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via1":     (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "via4":     (71, 44),
    "met5":     (72, 20),
    "rpm":      (86, 20),
    "capm":     (89, 44),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "npc":      (95, 20),
    "lvtn":     (125, 44),
}
LABEL_PURPOSE = 5

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut above each metal: name, size, space, enclosure by both metals
CUT = {
    "li":   ("mcon", 0.17, 0.19, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085),
    "met3": ("via3", 0.20, 0.20, 0.09),
    "met4": ("via4", 0.80, 0.80, 0.31),
}

GRID         = 0.005
LICON        = 0.17
LICON_SPACE  = 0.17
SD_LENGTH    = 0.29     # contact plus 0.06 to the gate on each side
TAP_WIDTH    = 0.29
IMPLANT      = 0.125    # nsdm and psdm around diffusion and tap
NWELL_OVER   = 0.18     # nwell around pdiff and ntap
LVTN_OVER    = 0.18
ENDCAP       = 0.13
STRAP_GAP    = 0.35     # diffusion edge to source and drain straps

# polarity, low threshold, shortest gate
MOS = {
    "nfet_01v8_lvt": ("n", True,  0.15),
    "nfet_01v8":     ("n", False, 0.15),
    "pfet_01v8_lvt": ("p", True,  0.35),
    "pfet_01v8":     ("p", False, 0.15),
}

# ----------------------------------------------------------------------------
# Gain network
# ----------------------------------------------------------------------------

RES_WIDTH    = 5.73
RES_LENGTH   = 9.31     # 600 Ohm at tt
RES_HEAD     = 2.08     # contact slots 2.0 plus 0.08 of poly
RES_GAP      = 0.48
RES_PITCH    = RES_WIDTH + RES_GAP
RING_GAP     = 0.48     # resistor poly to the substrate ring

# top and bottom terminal of each unit, left to right
UNIT_TOP     = ["VSS", "Z1",  "VCM", "X1", "X2", "X2", "X1", "Z2",  "VCM", "VSS"]
UNIT_BOTTOM  = ["VSS", "RL1", "RL2", "CT", "CT", "CT", "CT", "RL2", "RL1", "VSS"]

# Runs are met4 under met5, risers met1 to met3, so that a riser passes
# under any run. Met5 sits inside the met4 of a run, so that neighbouring
# runs keep the met5 spacing of 1.6. Each RG half and each RL must see
# less than 0.6 Ohm (0.1 % of the unit) of wire from its pins.
ROW_HEIGHTS  = (8.0, 12.0, 8.0, 8.0)   # Z, VCM, X1, X2 over the top heads
RUN_GAP      = 0.6
RUN_INSET    = 0.6
LINK_HEIGHT  = 14.0
SIDE_DROP    = 30.0     # outer runs grow beside the array
SIDE_RISE    = 8.0
SIDE_CLEAR   = 2.0
PIN_LENGTH   = 4.0
HEAD_REACH   = 2.0      # cuts beyond the head strap
CT_DEPTH     = 4.0      # CT strap below the bottom heads
CT_NECK      = 8.0
CT_CLEAR     = 1.3      # CT met4 to other met4 (cap2m.2b 1.2)

CCM_UNITS    = 16
CCM_COLUMNS  = 4
CCM_SIZE     = 35.0
CCM_GAP      = 1.5
CCM_CLEAR    = 4.0      # substrate ring to the bank
CCM_VIA4     = 0.4      # capm2 around via4
STRIP_CLEAR  = 2.0      # capm to the VSS met4 strips
STRIP_WIDTH  = 5.0

LAYER["capm2"] = (97, 44)

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    box = gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype)
    cell.add(box)
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[layer][0], texttype=LABEL_PURPOSE))


def grow(box, amount):
    x0, y0, x1, y1 = box
    return (x0 - amount, y0 - amount, x1 + amount, y1 + amount)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def cuts(cell, layer, size, space, x0, y0, x1, y1):
    pitch = size + space
    columns = math.floor((x1 - x0 - size) / pitch + 1e-6) + 1
    rows = math.floor((y1 - y0 - size) / pitch + 1e-6) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {layer} in {x1 - x0:.3f} x {y1 - y0:.3f}")
    left = math.floor((x0 + (x1 - x0 - columns * pitch + space) / 2) / GRID + 1e-6) * GRID
    bottom = math.floor((y0 + (y1 - y0 - rows * pitch + space) / 2) / GRID + 1e-6) * GRID
    number, datatype = LAYER[layer]
    cut = gdstk.rectangle((snap(left), snap(bottom)), (snap(left + size), snap(bottom + size)),
                          layer=number, datatype=datatype)
    if columns * rows > 1:
        cut.repetition = gdstk.Repetition(columns, rows, spacing=(pitch, pitch))
    cell.add(cut)
    return (left, bottom, left + columns * pitch - space, bottom + rows * pitch - space)


def via_stack(cell, box, bottom, top):
    # Cut arrays keep half a spacing from the edge, so that stacks may abut.
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last + 1]:
        rect(cell, metal, *box)
    for metal in METALS[first:last]:
        name, size, space, enclosure = CUT[metal]
        cuts(cell, name, size, space, *grow(box, -max(enclosure, space / 2)))


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------


def tap_strip(cell, polarity, x0, y0, x1, y1):
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "nsdm" if polarity == "n" else "psdm", *grow((x0, y0, x1, y1), IMPLANT))
    along_x = x1 - x0 >= y1 - y0
    end, side = 0.12, 0.06
    inner = (x0 + end, y0 + side, x1 - end, y1 - side) if along_x else (x0 + side, y0 + end, x1 - side, y1 - end)
    cuts(cell, "licon", LICON, LICON_SPACE, *inner)
    rect(cell, "li", x0, y0, x1, y1)
    cuts(cell, "mcon", 0.17, 0.19, *grow((x0, y0, x1, y1), -0.06))
    return rect(cell, "met1", x0, y0, x1, y1)


def guard_ring(cell, polarity, x0, y0, x1, y1):
    width = TAP_WIDTH
    bottom = tap_strip(cell, polarity, x0 - width, y0 - width, x1 + width, y0)
    top = tap_strip(cell, polarity, x0 - width, y1, x1 + width, y1 + width)
    # side contacts stop short of the corners, which the bottom and top strips own
    left = tap_strip(cell, polarity, x0 - width, y0 + 0.07, x0, y1 - 0.07)
    right = tap_strip(cell, polarity, x1, y0 + 0.07, x1 + width, y1 - 0.07)
    rect(cell, "tap", x0 - width, y0, x0, y1)
    rect(cell, "tap", x1, y0, x1 + width, y1)
    for layer in ("li", "met1"):
        rect(cell, layer, x0 - width, y0, x0, y1)
        rect(cell, layer, x1, y0, x1 + width, y1)
    return {"bottom": bottom, "top": top, "left": (left[0], y0 - width, left[2], y1 + width),
            "right": (right[0], y0 - width, right[2], y1 + width)}


# ----------------------------------------------------------------------------
# MOS devices
# ----------------------------------------------------------------------------


def dimension(value):
    return f"{value:g}".replace(".", "p")


def draw_mos(cell, kind, width, length, fingers, strap=0.5, raised=()):
    # Sources are strapped above the fingers, drains below, and the gates
    # joined by a poly bar under the drain strap. Drain columns listed in
    # raised go up instead, under a met2 source strap, to a second drain
    # strap above it, which interleaves two devices that share gate and
    # source.
    polarity, low_vt, shortest = MOS[kind]
    if length < shortest or width < 0.42:
        raise ValueError(f"{kind} has no model at w={width} l={length}")
    pitch = SD_LENGTH + length
    right = fingers * pitch + SD_LENGTH

    # diffusion and implants
    diff = rect(cell, "diff", 0, 0, right, width)
    rect(cell, "nsdm" if polarity == "n" else "psdm", *grow(diff, IMPLANT))
    if low_vt:
        rect(cell, "lvtn", *grow(diff, LVTN_OVER))

    # straps
    source_layer = "met2" if raised else "met1"
    inset = -0.015 if raised else 0.03
    source = rect(cell, source_layer, inset, width + STRAP_GAP, right - inset, width + STRAP_GAP + strap)
    drain = rect(cell, "met1", 0.03, -STRAP_GAP - strap, right - 0.03, -STRAP_GAP)
    gate_y0 = drain[1] - 0.2 - 0.29
    upper = None
    if raised:
        upper = rect(cell, "met1", 0.03, source[3] + 0.4, right - 0.03, source[3] + 0.4 + strap)

    # source and drain columns, even ones sources
    for column in range(fingers + 1):
        x0 = column * pitch
        lic = cuts(cell, "licon", LICON, LICON_SPACE, x0 + 0.06, 0.06, x0 + 0.23, width - 0.06)
        li = rect(cell, "li", x0 + 0.06, lic[1] - 0.08, x0 + 0.23, lic[3] + 0.08)
        mc = cuts(cell, "mcon", 0.17, 0.19, x0 + 0.06, li[1], x0 + 0.23, li[3])
        if column % 2 == 0 and raised:
            rect(cell, "met1", x0 + 0.03, mc[1] - 0.06, x0 + 0.26, source[3])
            pad = rect(cell, "met1", x0 - 0.015, source[1], x0 + 0.305, source[3])
            cuts(cell, "via1", 0.15, 0.17, *grow(pad, -0.085))
        elif column % 2 == 0:
            rect(cell, "met1", x0 + 0.03, mc[1] - 0.06, x0 + 0.26, source[3])
        elif column in raised:
            rect(cell, "met1", x0 + 0.03, mc[1] - 0.06, x0 + 0.26, upper[3])
        else:
            rect(cell, "met1", x0 + 0.03, drain[1], x0 + 0.26, mc[3] + 0.06)

    # gates and their bar
    bar_x0, bar_x1 = SD_LENGTH, SD_LENGTH + (fingers - 1) * pitch + length
    if bar_x1 - bar_x0 < 0.33:
        middle = (bar_x0 + bar_x1) / 2
        bar_x0, bar_x1 = middle - 0.165, middle + 0.165
    bar = rect(cell, "poly", bar_x0, gate_y0 - 0.02, bar_x1, gate_y0 + 0.31)
    for finger in range(fingers):
        x0 = SD_LENGTH + finger * pitch
        rect(cell, "poly", x0, bar[1], x0 + length, width + ENDCAP)
    lic = cuts(cell, "licon", LICON, LICON_SPACE, bar[0] + 0.05, gate_y0 + 0.06, bar[2] - 0.05, gate_y0 + 0.23)
    rect(cell, "npc", *grow(lic, 0.1))
    li = rect(cell, "li", lic[0] - 0.08, lic[1], lic[2] + 0.08, lic[3])
    mc = cuts(cell, "mcon", 0.17, 0.19, li[0], li[1], li[2], li[3])
    gate = rect(cell, "met1", min(mc[0] - 0.06, source[0]), gate_y0, max(mc[2] + 0.06, source[2]), gate_y0 + 0.29)

    pins = {"source": source, "drain": drain, "gate": gate, "diff": diff}
    if upper:
        pins["upper"] = upper
    return pins


def junctions(width, length, fingers):
    sources, drains = fingers // 2 + 1, (fingers + 1) // 2
    area, perimeter = SD_LENGTH * width, 2 * (SD_LENGTH + width)
    return drains * area, sources * area, drains * perimeter, sources * perimeter


@functools.cache
def mos(kind, width, length, fingers):
    cell = gdstk.Cell(f"{kind}_w{dimension(width)}_l{dimension(length)}_f{fingers}")
    return cell, draw_mos(cell, kind, width, length, fingers)


@functools.cache
def pmos_own_well(kind, width, length, fingers):
    cell = gdstk.Cell(f"{kind}_w{dimension(width)}_l{dimension(length)}_f{fingers}_own_well")
    pins = draw_mos(cell, kind, width, length, fingers)
    source, diff = pins["source"], pins["diff"]
    tap = tap_strip(cell, "n", diff[0], source[3] + 0.1, diff[2], source[3] + 0.1 + TAP_WIDTH)
    pins["source"] = rect(cell, "met1", source[0], source[1], source[2], tap[3])
    rect(cell, "nwell", diff[0] - NWELL_OVER, diff[1] - NWELL_OVER, diff[2] + NWELL_OVER, tap[3] + NWELL_OVER)
    return cell, pins


@functools.cache
def nmos_isolated(kind, width, length, fingers, clearance=0.5):
    cell = gdstk.Cell(f"{kind}_w{dimension(width)}_l{dimension(length)}_f{fingers}_isolated")
    pins = draw_mos(cell, kind, width, length, fingers)
    source, diff = pins["source"], pins["diff"]
    tap = tap_strip(cell, "p", diff[0], source[3] + 0.1, diff[2], source[3] + 0.1 + TAP_WIDTH)
    pins["source"] = rect(cell, "met1", source[0], source[1], source[2], tap[3])

    # n-well ring 0.4 outside and 1.03 inside the deep n-well edge
    inner = grow((diff[0] - IMPLANT, pins["gate"][1] - 0.1, diff[2] + IMPLANT, tap[3] + IMPLANT), clearance)
    well = grow(inner, 1.03)
    rect(cell, "dnwell", *well)
    outer = grow(well, 0.4)
    rect(cell, "nwell", outer[0], outer[1], outer[2], inner[1])
    rect(cell, "nwell", outer[0], inner[3], outer[2], outer[3])
    rect(cell, "nwell", outer[0], outer[1], inner[0], outer[3])
    rect(cell, "nwell", inner[2], outer[1], outer[2], outer[3])
    middle = (1.43 - TAP_WIDTH) / 2
    ring = guard_ring(cell, "n", *grow(inner, middle))
    pins["well"] = ring["bottom"]
    return cell, pins


def place(parent, device, x, y):
    cell, pins = device
    parent.add(gdstk.Reference(cell, (snap(x), snap(y))))
    return {name: (box[0] + x, box[1] + y, box[2] + x, box[3] + y) for name, box in pins.items()}


# ----------------------------------------------------------------------------
# Passive units
# ----------------------------------------------------------------------------


@functools.cache
def resistor_unit(length=RES_LENGTH):
    # rpm and psdm reach half the array gap, so that neighbours merge
    cell = gdstk.Cell(f"res_high_po_w{dimension(RES_WIDTH)}_l{dimension(length)}")
    height = 2 * RES_HEAD + length
    rect(cell, "poly", 0, 0, RES_WIDTH, height)
    rect(cell, "poly_res", 0, RES_HEAD, RES_WIDTH, RES_HEAD + length)
    rect(cell, "rpm", -RES_GAP / 2, -0.2, RES_WIDTH + RES_GAP / 2, height + 0.2)
    rect(cell, "psdm", -RES_GAP / 2, -0.11, RES_WIDTH + RES_GAP / 2, height + 0.11)
    rect(cell, "npc", -0.095, -0.095, RES_WIDTH + 0.095, height + 0.095)
    pins = {}
    for name, slot_y0, li_y0, metal_y0 in (("bottom", RES_HEAD - 2.0, 0.0, 0.06),
                                           ("top", height - RES_HEAD, height - RES_HEAD - 0.08, height - 2.105)):
        # eight 0.19 x 2.0 slots at a 0.71 pitch
        for slot in range(8):
            rect(cell, "licon", 0.285 + slot * 0.71, slot_y0, 0.475 + slot * 0.71, slot_y0 + 2.0)
        rect(cell, "li", 0, li_y0, RES_WIDTH, li_y0 + RES_HEAD + 0.08)
        metal = rect(cell, "met1", 0.02, metal_y0, RES_WIDTH - 0.02, metal_y0 + 2.045)
        cuts(cell, "mcon", 0.17, 0.19, *grow(metal, -0.06))
        pins[name] = metal
    return cell, pins


@functools.cache
def mim_unit(size=CCM_SIZE):
    # An m3_2 unit is stacked over each m3_1 unit. Met4 is CT, the top plate
    # of the lower unit and the bottom plate of the upper one. Plates reach
    # half the bank gap, so that neighbours merge.
    cell = gdstk.Cell(f"cap_mim_m3_1_m3_2_w{dimension(size)}")
    capm = rect(cell, "capm", 0, 0, size, size)
    bottom = rect(cell, "met3", *grow(capm, CCM_GAP / 2))
    cuts(cell, "via3", 0.2, 0.2, *grow(capm, -0.3))
    middle = rect(cell, "met4", *grow(capm, CCM_GAP / 2))
    capm2 = rect(cell, "capm2", 0, 0, size, size)
    name, cut, space, _ = CUT["met4"]
    cuts(cell, name, cut, space, *grow(capm2, -CCM_VIA4))
    top = rect(cell, "met5", *grow(capm2, CCM_GAP / 2))
    return cell, {"bottom": bottom, "middle": middle, "top": top}


def sheets(cell, box, bottom, top):
    for metal in METALS[METALS.index(bottom):METALS.index(top) + 1]:
        rect(cell, metal, *box)


def run(cell, box, taps):
    # Cuts join the sheets only where current enters or leaves a run. Along
    # a uniform run no current crosses between them, and Magic's resistance
    # extraction takes a stack with cuts all along for one sheet.
    box = rect(cell, "met4", *box)
    plate = rect(cell, "met5", *grow(box, -RUN_INSET))
    name, size, space, enclosure = CUT["met4"]
    for x0, x1 in taps:
        cuts(cell, name, size, space, max(x0, plate[0]) + enclosure, plate[1] + enclosure,
             min(x1, plate[2]) - enclosure, plate[3] - enclosure)
    return box


def riser(cell, box, head, into):
    # Cuts over the head strap alone cost about 0.05 Ohm a level, so they
    # go on a little way along the riser.
    sheets(cell, box, "met1", "met3")
    joint = (box[0], max(box[1], into[1]), box[2], min(box[3], into[3]))
    if box[3] > head[3]:
        reach = (head[0], head[1], head[2], min(head[3] + HEAD_REACH, box[3]))
    else:
        reach = (head[0], max(head[1] - HEAD_REACH, box[1]), head[2], head[3])
    if joint[1] <= reach[1] and joint[3] >= reach[3]:
        via_stack(cell, reach, "met1", "met4")
        return
    if box[3] > head[3]:
        reach = (reach[0], reach[1], reach[2], min(reach[3], joint[1]))
    else:
        reach = (reach[0], max(reach[1], joint[3]), reach[2], reach[3])
    via_stack(cell, reach, "met1", "met3")
    via_stack(cell, joint, "met1", "met4")


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------


def column(index):
    x0 = index * RES_PITCH
    return x0 + 0.02, x0 + RES_WIDTH - 0.02


def units(terminals, net):
    return [index for index, name in enumerate(terminals) if name == net]


def gain_network():
    top_cell = gdstk.Cell("gain_network")
    unit = resistor_unit(RES_LENGTH)
    heads = [place(top_cell, unit, index * RES_PITCH, 0) for index in range(len(UNIT_TOP))]
    high, low = heads[0]["top"], heads[0]["bottom"]
    last = len(UNIT_TOP) - 1

    def span(indices, y0, y1):
        return (column(min(indices))[0], y0, column(max(indices))[1], y1)

    def head(index, side):
        return heads[index][side]

    def columns(indices):
        return [column(index) for index in indices]

    top = {net: units(UNIT_TOP, net) for net in ("Z1", "Z2", "X1", "X2", "VCM")}
    bottom = {net: units(UNIT_BOTTOM, net) for net in ("CT", "RL1", "RL2")}

    # ------------------------------------------------------------------ bank outline
    # The bank sets the cell's width, and the pins sit at its outer edges.
    pitch = CCM_SIZE + CCM_GAP
    bank_width = CCM_COLUMNS * pitch - CCM_GAP
    bank_x0 = (column(0)[0] + column(last)[1]) / 2 - bank_width / 2
    bank_x1 = bank_x0 + bank_width
    left, right = bank_x0 - STRIP_CLEAR - STRIP_WIDTH, bank_x1 + STRIP_CLEAR + STRIP_WIDTH

    # ------------------------------------------------------------------ top runs
    # Z1 and Z2 take the row over the heads, VCM the next, then X1 and X2
    # one row each.
    def band(row, x0, x1, taps):
        y0 = high[1] + sum(ROW_HEIGHTS[:row]) + row * RUN_GAP
        return run(top_cell, (x0, y0, x1, y0 + ROW_HEIGHTS[row]), taps)

    ends = [(left, left + PIN_LENGTH), (right - PIN_LENGTH, right)]
    runs = {
        "Z1":  band(0, left, column(max(top["Z1"]))[1], columns(top["Z1"])),
        "Z2":  band(0, column(min(top["Z2"]))[0], right, columns(top["Z2"])),
        "VCM": band(1, left, right, columns(top["VCM"]) + ends),
        "X1":  band(2, left, column(max(top["X1"]))[1], columns(top["X1"])),
        "X2":  band(3, column(min(top["X2"]))[0], right, columns(top["X2"])),
    }
    for net, indices in top.items():
        for index in indices:
            riser(top_cell, span([index], high[1], runs[net][3]), span([index], high[1], high[3]), runs[net])

    # ------------------------------------------------------------------ bottom runs
    # RL2 runs over the CT strap, RL1 below it, and CT leaves under both.
    # The RL1 risers widen under the dummies, whose heads reach the ring on
    # met1 alone.
    rl2 = run(top_cell, span(bottom["RL2"], low[3] - LINK_HEIGHT, low[3]), columns(bottom["RL2"]))
    aprons = [span(sorted({index, 0 if index < last / 2 else last}), 0, 0) for index in bottom["RL1"]]
    rl1 = run(top_cell, span(range(len(UNIT_BOTTOM)), rl2[1] - RUN_GAP - LINK_HEIGHT, rl2[1] - RUN_GAP),
              [(apron[0], apron[2]) for apron in aprons])
    for index in bottom["RL2"]:
        riser(top_cell, span([index], rl2[1], low[3]), span([index], low[1], low[3]), rl2)
    for index, apron in zip(bottom["RL1"], aprons):
        sheets(top_cell, (apron[0], rl1[1], apron[2], low[1] - 0.3), "met1", "met4")
        via_stack(top_cell, (apron[0], rl1[1], apron[2], rl1[3]), "met1", "met4")
        sheets(top_cell, span([index], rl1[3], low[3]), "met1", "met4")
        via_stack(top_cell, span([index], low[1] - HEAD_REACH, low[3]), "met1", "met4")
    ct = span(bottom["CT"], low[3] - CT_DEPTH, low[3])
    sheets(top_cell, ct, "met1", "met3")
    for index in bottom["CT"]:
        via_stack(top_cell, span([index], low[1], low[3]), "met1", "met3")
    middle = centre(ct)[0]
    ct_pad = (middle - CT_NECK / 2, rl1[1] - CT_CLEAR - 3.0, middle + CT_NECK / 2, rl1[1] - CT_CLEAR)
    sheets(top_cell, (ct_pad[0], ct_pad[1], ct_pad[2], ct[1]), "met1", "met3")
    via_stack(top_cell, ct_pad, "met1", "met4")

    # ------------------------------------------------------------------ substrate ring
    inner = (-RING_GAP, ct_pad[1] - 0.5, column(last)[1] + 0.02 + RING_GAP, runs["X2"][3] + 0.5)
    ring = guard_ring(top_cell, "p", *inner)
    rect(top_cell, "psdm", *grow((inner[0] - TAP_WIDTH, inner[1] - TAP_WIDTH, inner[2] + TAP_WIDTH,
                                  inner[3] + TAP_WIDTH), IMPLANT))
    # dummies at both ends to the ring
    for side in ("top", "bottom"):
        rect(top_cell, "met1", ring["left"][0], head(0, side)[1], head(0, side)[2], head(0, side)[3])
        rect(top_cell, "met1", head(last, side)[0], head(last, side)[1], ring["right"][2], head(last, side)[3])

    # ------------------------------------------------------------------ side runs
    # Beside the array the outer runs grow, away from the other rows.
    outer_left = ring["left"][0] - IMPLANT - SIDE_CLEAR
    outer_right = ring["right"][2] + IMPLANT + SIDE_CLEAR
    sides = {
        "Z1": (left, runs["Z1"][1] - SIDE_DROP, outer_left, runs["Z1"][3]),
        "Z2": (outer_right, runs["Z2"][1] - SIDE_DROP, right, runs["Z2"][3]),
        "X1": (left, runs["X1"][1], outer_left, runs["X2"][3] + SIDE_RISE),
        "X2": (outer_right, runs["X1"][1], right, runs["X2"][3] + SIDE_RISE),
    }
    pins = {}
    for net, box in sides.items():
        x0 = left if net in ("X1", "Z1") else right - PIN_LENGTH
        run(top_cell, box, [(x0, x0 + PIN_LENGTH)])
        pins[net] = ("met4", (x0, box[1], x0 + PIN_LENGTH, box[3]))
    vcm = runs["VCM"]
    pins["VCM_left"] = ("met4", (left, vcm[1], left + PIN_LENGTH, vcm[3]))
    pins["VCM_right"] = ("met4", (right - PIN_LENGTH, vcm[1], right, vcm[3]))

    # ------------------------------------------------------------------ CCM bank
    bank_y1 = min(ring["bottom"][1], sides["Z1"][1]) - CCM_CLEAR
    bank_y0 = bank_y1 - (CCM_UNITS // CCM_COLUMNS) * pitch + CCM_GAP
    capacitor = mim_unit(CCM_SIZE)
    for index in range(CCM_UNITS):
        place(top_cell, capacitor, bank_x0 + (index % CCM_COLUMNS) * pitch,
              bank_y1 - CCM_SIZE - (index // CCM_COLUMNS) * pitch)

    # one met4 link from CT to the plates, where a series resistor can go
    rect(top_cell, "met4", ct_pad[0], bank_y1, ct_pad[2], ct_pad[3])

    # Met3 and met5 are VSS. The met4 strips at both sides take met5 down
    # to met3 clear of the CT plate, and are the VSS pins.
    strips = []
    for x0, x1 in ((left, left + STRIP_WIDTH), (right - STRIP_WIDTH, right)):
        strip = (x0, bank_y0 - CCM_GAP / 2, x1, bank_y1 + CCM_GAP / 2)
        via_stack(top_cell, strip, "met3", "met4")
        name, size, space, enclosure = CUT["met4"]
        cuts(top_cell, name, size, space, *grow(strip, -enclosure))
        strips.append(strip)
    rect(top_cell, "met3", left, strips[0][1], right, strips[0][3])
    rect(top_cell, "met5", left, strips[0][1], right, strips[0][3])
    pins["VSS_left"] = ("met4", strips[0])
    pins["VSS_right"] = ("met4", strips[1])

    # bottom plate up to the ring
    bottom_plate = rect(top_cell, "met3", bank_x0 - CCM_GAP / 2, bank_y1, bank_x1 + CCM_GAP / 2,
                        ring["bottom"][1] - 0.5)
    tie = rect(top_cell, "met1", inner[0], bottom_plate[3] - 2.0, inner[2], ring["bottom"][3])
    via_stack(top_cell, (tie[0], tie[1], tie[2], bottom_plate[3]), "met1", "met3")

    # ------------------------------------------------------------------ labels
    # inner nets too, for benches that probe them
    for name, (layer, box) in pins.items():
        label(top_cell, layer, name.split("_")[0], *centre(box))
    label(top_cell, "met1", "CT", *centre(ct))
    label(top_cell, "met4", "RL1", *centre(rl1))
    label(top_cell, "met4", "RL2", *centre(rl2))
    return top_cell, {name: (layer, tuple(snap(value) for value in box)) for name, (layer, box) in pins.items()}


def primitives():
    top_cell = gdstk.Cell("primitives")
    devices = [
        ("1", mos("nfet_01v8_lvt", 2.0, 0.5, 4), False),
        ("2", mos("pfet_01v8_lvt", 2.0, 0.5, 4), True),
        ("3", nmos_isolated("nfet_01v8", 2.0, 0.5, 2), False),
        ("4", pmos_own_well("pfet_01v8", 2.0, 0.5, 2), False),
    ]
    x = 0.0
    placed = []
    for suffix, device, body_ring in devices:
        cell, pins = device
        (x0, y0), (x1, y1) = cell.bounding_box()
        margin = 0.5 + TAP_WIDTH + NWELL_OVER if body_ring else 0.0
        moved = place(top_cell, device, x + margin - x0, -y0)
        box = (x + margin, 0.0, x + margin + x1 - x0, y1 - y0)
        if body_ring:
            # n-tap body ring, its n-well over the device
            clear = grow(box, 0.5)
            moved["body"] = guard_ring(top_cell, "n", *clear)["bottom"]
            rect(top_cell, "nwell", *grow(clear, TAP_WIDTH + NWELL_OVER))
        placed.append((suffix, moved))
        x = box[2] + margin + 6.0
    for suffix, pins in placed:
        for name, port in (("source", "S"), ("drain", "D"), ("gate", "G"), ("body", "B"), ("well", "W")):
            if name in pins:
                label(top_cell, "met1", port + suffix, *centre(pins[name]))

    # substrate ring around all
    (x0, y0), (x1, y1) = top_cell.bounding_box()
    ring = guard_ring(top_cell, "p", *grow((x0, y0, x1, y1), 1.0))
    label(top_cell, "met1", "VSS", *centre(ring["left"]))
    return top_cell


# ----------------------------------------------------------------------------
# Conveyor
# ----------------------------------------------------------------------------

RISER_WIDTH  = 0.4
TRACK_PITCH  = 1.0
SPINE_WIDTH  = 0.8
SPINE_SPACE  = 1.0
ROUTE_SPACE  = 0.3
DEVICE_GAP   = 1.5
GROUP_GAP    = 3.0
ISOLATED_GAP = 6.0
CHANNEL_EDGE = 0.8
RISER_SPAN   = 20.0     # strap length served by one riser

# wide nets: track and spine width
WIDE = {"VDD": 2.0, "VSS": 2.0, "X": 0.8, "XS": 0.5, "Z": 0.8}

PORTS = ["Y", "XS", "X", "Z", "IB", "VCM", "EN", "VDD", "VSS"]

# pin side: up into the channel above, down into the one below
SIDE = {"source": "up", "upper": "up", "left": "up", "right": "up", "top": "down", "drain": "down",
        "gate": "down", "well": "down", "bottom": "down"}


@functools.cache
def resistor_bar(width, length):
    # res_high_po drawn along x, one contact slot at each head
    cell = gdstk.Cell(f"res_high_po_w{dimension(width)}_l{dimension(length)}")
    total = 2 * RES_HEAD + length
    rect(cell, "poly", 0, 0, total, width)
    rect(cell, "poly_res", RES_HEAD, 0, RES_HEAD + length, width)
    # rpm is 1.27 wide at least, so a narrow bar carries it wider
    flank = max(0.2, (1.27 - width) / 2)
    rect(cell, "rpm", -0.2, -flank, total + 0.2, width + flank)
    rect(cell, "psdm", -0.11, -flank + 0.09, total + 0.11, width + flank - 0.09)
    rect(cell, "npc", -0.095, -0.095, total + 0.095, width + 0.095)
    pins = {}
    middle = width / 2
    for name, x0 in (("left", 0.08), ("right", total - 2.08)):
        rect(cell, "licon", x0, middle - 0.095, x0 + 2.0, middle + 0.095)
        li = rect(cell, "li", x0 - 0.08, middle - 0.17, x0 + 2.08, middle + 0.17)
        cuts(cell, "mcon", 0.17, 0.19, li[0] + 0.06, li[1], li[2] - 0.06, li[3])
        pins[name] = rect(cell, "met1", li[0] + 0.03, middle - 0.25, li[2] - 0.03, middle + 0.25)
    return cell, pins


@functools.cache
def cap_device(size):
    # Both plates leave downward on met2: the bottom plate through a strip at
    # its lower edge, the top plate on a met4 neck over that edge to a pad
    # clear of the plate. Nothing crosses the unit above.
    cell = gdstk.Cell(f"cap_mim_m3_1_w{dimension(size)}")
    capm = rect(cell, "capm", 0, 0, size, size)
    plate = rect(cell, "met3", *grow(capm, 0.75))
    cuts(cell, "via3", 0.2, 0.2, *grow(capm, -0.3))
    top_plate = rect(cell, "met4", *grow(capm, -0.195))
    middle = (plate[0] + plate[2]) / 2
    rect(cell, "met3", plate[0], plate[1] - 0.8, middle - 2.0, plate[1])
    bottom = rect(cell, "met2", plate[0] + 0.5, plate[1] - 0.7, middle - 2.5, plate[1] - 0.3)
    cuts(cell, "via2", 0.2, 0.2, bottom[0] + 0.1, bottom[1] + 0.085, bottom[2] - 0.1, bottom[3] - 0.085)
    rect(cell, "met4", middle - 1.0, plate[1] - 3.2, middle + 1.0, top_plate[1] + 1.0)
    landing = (middle - 1.0, plate[1] - 3.2, middle + 1.0, plate[1] - 2.4)
    rect(cell, "met3", *landing)
    cuts(cell, "via3", 0.2, 0.2, *grow(landing, -0.1))
    top = rect(cell, "met2", *landing)
    cuts(cell, "via2", 0.2, 0.2, *grow(landing, -0.1))
    return cell, {"top": top, "bottom": bottom}


@functools.cache
def mos_cell(kind, width, length, fingers, raised=()):
    name = f"{kind}_w{dimension(width)}_l{dimension(length)}_f{fingers}"
    if raised:
        name += "_split"
    cell = gdstk.Cell(name)
    return cell, draw_mos(cell, kind, width, length, fingers, raised=raised)


def via(cell, cut, x, y):
    # one cut with its landing pads, centred on (x, y)
    size, below, above = {"via1": (0.15, "met1", "met2"), "via2": (0.2, "met2", "met3"),
                          "via3": (0.2, "met3", "met4")}[cut]
    rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    pad = size / 2 + 0.09
    rect(cell, below, x - pad, y - pad, x + pad, y + pad)
    rect(cell, above, x - pad, y - pad, x + pad, y + pad)


class Channel:
    # horizontal met3 tracks, one for each net, fed by met2 risers

    def __init__(self):
        self.nets = []
        self.sides = {}
        self.top = self.bottom = 0.0

    def add(self, net, side):
        if net not in self.nets:
            self.nets.append(net)
        self.sides.setdefault(net, set()).add(side)

    def order(self):
        # Nets fed only from the row above sit at the top and nets fed only
        # from below at the bottom, so that their risers never cross.
        rank = lambda net: 1 if len(self.sides[net]) > 1 else (0 if "above" in self.sides[net] else 2)
        self.nets.sort(key=lambda net: (rank(net), net))

    def height(self):
        return 2 * CHANNEL_EDGE + sum(TRACK_PITCH - 0.5 + WIDE.get(net, 0.5) for net in self.nets)

    def place(self, top):
        self.top = top
        self.track = {}
        y = top - CHANNEL_EDGE
        for net in self.nets:
            width = WIDE.get(net, 0.5)
            self.track[net] = (y - width, y)
            y -= width + TRACK_PITCH - 0.5
        self.bottom = y - CHANNEL_EDGE + (TRACK_PITCH - 0.5)
        return self.bottom


def conveyor_rows():
    # (group well, [(instance, device, {pin: net})]); n wells name their body.
    # The rows follow the signal path downward: the output-gate nodes under
    # their capacitors, the floating devices, the folds, the pairs between
    # them and the X and Z devices next to the lower edge, where X, XS, Y
    # and Z leave. The fold and mirror nodes set the loop's second poles,
    # so their rows sit next to each other. The bias is last. Devices drawn
    # with more fingers than the netlist gives them (XMB8, XMB10, XMB12,
    # XMB14, XMB15, the floating PMOS and the Z copies) keep their total
    # width, and none of them is mirrored from a device of another finger
    # width, because the kit's models are binned by the finger's width.
    nch, pch = "nfet_01v8_lvt", "pfet_01v8_lvt"
    snch, spch = "nfet_01v8", "pfet_01v8"
    std = lambda d, s, g: {"drain": d, "source": s, "gate": g}
    split = lambda d, u, s, g: {"drain": d, "upper": u, "source": s, "gate": g}
    xz_pattern = lambda fingers: tuple(c for c in range(1, fingers + 1, 2) if (c // 2) % 2 == 0)
    rows = [
        # compensation and cascode gate decoupling
        [(("cap", ""), [
            ("XCZP",  cap_device(22.4), {"top": "vzp", "bottom": "VDD"}),
            ("XCDP",  cap_device(22.4), {"top": "vcp", "bottom": "VDD"}),
            ("XCAB1", cap_device(15.8), {"top": "b1",  "bottom": "a1"}),
            ("XCAG",  cap_device(12.2), {"top": "a2",  "bottom": "VDD"}),
            ("XCAB",  cap_device(54.8), {"top": "b2",  "bottom": "a2"}),
            ("XCBG",  cap_device(12.2), {"top": "b2",  "bottom": "VSS"}),
            ("XCDN",  cap_device(22.4), {"top": "vcn", "bottom": "VSS"}),
            ("XCZN",  cap_device(22.4), {"top": "vzn", "bottom": "VSS"}),
        ])],
        # floating PMOS, each in the well of its source
        [(("n", "sp1"), [("XMSP2", mos_cell(pch, 8.0, 0.5, 4), std("vabp", "sp1", "vabp"))]),
         (("n", "a1"),  [("XMFP1", mos_cell(pch, 8.0, 0.5, 4), std("b1", "a1", "vabp"))]),
         (("n", "a2"),  [("XMFP2", mos_cell(pch, 8.0, 0.5, 4), std("b2", "a2", "vabp"))]),
         # power-down switches and the EN inverter, beside the nodes they hold
         (("n", "VDD"), [
            ("XMIP",  mos_cell(spch, 0.84, 0.5, 2), std("enb", "VDD", "EN")),
            ("XSA2",  mos_cell(spch, 0.42, 0.5, 2), std("a2", "VDD", "EN")),
            ("XSABP", mos_cell(spch, 0.42, 0.5, 2), std("vabp", "VDD", "EN")),
            ("XSSP1", mos_cell(spch, 0.42, 0.5, 2), std("sp1", "VDD", "EN")),
        ])],
        # floating NMOS in isolated p-wells on their sources
        [(("iso", ""), [
            ("XMSN2", nmos_isolated(nch, 3.2, 0.5, 2), {"drain": "vabn", "source": "sn1", "gate": "vabn", "well": "VDD"}),
            ("XMFN1", nmos_isolated(nch, 3.2, 0.5, 2), {"drain": "a1", "source": "b1", "gate": "vabn", "well": "VDD"}),
            ("XMFN2", nmos_isolated(nch, 3.2, 0.5, 2), {"drain": "a2", "source": "b2", "gate": "vabn", "well": "VDD"}),
        ]),
         (("p", "VSS"), [
            ("XMIN",  mos_cell(snch, 0.42, 0.5, 2), std("enb", "VSS", "EN")),
            ("XSB2",  mos_cell(snch, 0.42, 0.5, 2), std("b2", "VSS", "enb")),
            ("XSB1",  mos_cell(snch, 0.42, 0.5, 2), std("b1", "VSS", "enb")),
            ("XSABN", mos_cell(snch, 0.42, 0.5, 2), std("vabn", "VSS", "enb")),
            ("XSSN1", mos_cell(snch, 0.42, 0.5, 2), std("sn1", "VSS", "enb")),
        ])],
        # N folds and the tail sinks
        [(("p", "VSS"), [
            ("XMB8",  mos_cell(nch, 1.6, 0.35, 2),   std("vcn", "cnr", "vcn")),
            ("XMN7",  mos_cell(nch, 6.4, 0.35, 2),   std("b1", "gl", "vcn")),
            ("XMN8",  mos_cell(nch, 6.4, 0.35, 2),   std("b2", "gr", "vcn")),
            ("XMN5",  mos_cell(nch, 7.0, 1, 2),     std("gl", "VSS", "b1")),
            ("XMN6",  mos_cell(nch, 7.0, 1, 2),     std("gr", "VSS", "b1")),
            ("XMNT",  mos_cell(nch, 8.0, 1, 18),    std("tn", "VSS", "sw")),
            ("XMND",  mos_cell(nch, 8.0, 1, 26),    std("sw", "VSS", "sw")),
            ("XMNC",  mos_cell(nch, 8.0, 1, 3),     std("cp", "VSS", "sw")),
        ])],
        # P folds, tail and current return
        [(("n", "VDD"), [
            ("XMB6",  mos_cell(pch, 11.0, 0.35, 1),   std("vcp", "cpr", "vcp")),
            ("XMP7",  mos_cell(pch, 11.0, 0.35, 4),   std("a1", "fl", "vcp")),
            ("XMP8",  mos_cell(pch, 11.0, 0.35, 4),   std("a2", "fr", "vcp")),
            ("XMP5",  mos_cell(pch, 10.0, 1, 2),     std("fl", "VDD", "vbpf")),
            ("XMP6",  mos_cell(pch, 10.0, 1, 2),     std("fr", "VDD", "vbpf")),
            ("XMPCL", mos_cell(pch, 12.0, 1, 6),     std("fl", "VDD", "cp")),
            ("XMPD",  mos_cell(pch, 12.0, 1, 2),     std("cp", "VDD", "cp")),
            ("XMPCR", mos_cell(pch, 12.0, 1, 6),     std("fr", "VDD", "cp")),
            ("XMPT",  mos_cell(pch, 12.0, 1, 32),    std("tp", "VDD", "vbp")),
        ])],
        # P input pair quad and the tail switch
        [(("n", "tp"), [
            ("XMP1A", mos_cell(pch, 13.0, 0.35, 9),  std("gr", "tp", "Y")),
            ("XMP2A", mos_cell(pch, 13.0, 0.35, 9),  std("gl", "tp", "XS")),
            ("XMSW",  mos_cell(pch, 13.0, 0.35, 18), std("sw", "tp", "VCM")),
        ])],
        [(("n", "tp"), [
            ("XMP2B", mos_cell(pch, 13.0, 0.35, 9),  std("gl", "tp", "XS")),
            ("XMP1B", mos_cell(pch, 13.0, 0.35, 9),  std("gr", "tp", "Y")),
        ])],
        # N input pair quad
        [(("p", "VSS"), [
            ("XMN1A", mos_cell(nch, 5.0, 0.25, 6), std("fr", "tn", "Y")),
            ("XMN2A", mos_cell(nch, 5.0, 0.25, 6), std("fl", "tn", "XS")),
        ])],
        [(("p", "VSS"), [
            ("XMN2B", mos_cell(nch, 5.0, 0.25, 6), std("fl", "tn", "XS")),
            ("XMN1B", mos_cell(nch, 5.0, 0.25, 6), std("fr", "tn", "Y")),
        ])],
        # N output devices, X and Z interleaved, with the Z cascode
        [(("p", "VSS"), [
            ("XMSN1", mos_cell(nch, 4.688, 1, 2),   std("sn1", "VSS", "sn1")),
            ("XMXZN", mos_cell(nch, 4.063, 1, 62, xz_pattern(62)), split("X", "zn", "VSS", "b2")),
            ("XMZNC", mos_cell(nch, 6.45, 0.5, 31), std("Z", "zn", "vzn")),
            ("XMB12", mos_cell(nch, 3.225, 0.5, 2), std("vzn", "znr", "vzn")),
        ])],
        # P output devices, X and Z interleaved, with the Z cascode
        [(("n", "VDD"), [
            ("XMSP1", mos_cell(pch, 16.305, 1, 2),   std("sp1", "VDD", "sp1")),
            ("XMXZP", mos_cell(pch, 14.13, 1, 62, xz_pattern(62)), split("X", "zp", "VDD", "a2")),
            ("XMZPC", mos_cell(pch, 19.35, 0.5, 31), std("Z", "zp", "vzp")),
            ("XMB10", mos_cell(pch, 9.675, 0.5, 2),  std("vzp", "zpr", "vzp")),
        ])],
        # bias
        [(("n", "VDD"), [
            ("XMB2",  mos_cell(pch, 12.0, 1, 1),    std("vbp", "VDD", "vbp")),
            ("XMB7",  mos_cell(pch, 12.0, 1, 1),    std("vcn", "VDD", "vbp")),
            ("XMB11", mos_cell(pch, 12.0, 1, 1),    std("vzn", "VDD", "vbp")),
            ("XMSN3", mos_cell(pch, 12.0, 1, 2),   std("vabn", "VDD", "vbp")),
            ("XMB4",  mos_cell(pch, 5.0, 1, 1),    std("vbpf", "VDD", "vbpf")),
            ("XSBP",  mos_cell(spch, 0.42, 0.5, 2), std("vbp", "VDD", "EN")),
            ("XSBPF", mos_cell(spch, 0.42, 0.5, 2), std("vbpf", "VDD", "EN")),
            ("XSCP",  mos_cell(spch, 0.42, 0.5, 2), std("vcp", "VDD", "EN")),
            ("XSZP",  mos_cell(spch, 0.42, 0.5, 2), std("vzp", "VDD", "EN")),
            ("XSPD",  mos_cell(spch, 0.42, 0.5, 2), std("cp", "VDD", "EN")),
        ])],
        [(("p", "VSS"), [
            ("XMB0",  mos_cell(nch, 3.5, 1, 1),  std("IB", "VSS", "IB")),
            ("XMB1",  mos_cell(nch, 3.5, 1, 1),  std("vbp", "VSS", "IB")),
            ("XMB3",  mos_cell(nch, 3.5, 1, 1),  std("vbpf", "VSS", "IB")),
            ("XMB5",  mos_cell(nch, 3.5, 1, 1),  std("vcp", "VSS", "IB")),
            ("XMB9",  mos_cell(nch, 3.5, 1, 1),  std("vzp", "VSS", "IB")),
            ("XMSP3", mos_cell(nch, 3.5, 1, 2),   std("vabp", "VSS", "IB")),
            ("XMB14", mos_cell(nch, 12.5, 1, 16), std("znr", "VSS", "znr")),
            ("XMB15", mos_cell(nch, 12.5, 1, 16), std("cnr", "VSS", "cnr")),
            ("XSIB",  mos_cell(snch, 0.42, 0.5, 2), std("IB", "VSS", "enb")),
            ("XSCN",  mos_cell(snch, 0.42, 0.5, 2), std("vcn", "VSS", "enb")),
            ("XSZN",  mos_cell(snch, 0.42, 0.5, 2), std("vzn", "VSS", "enb")),
            ("XSSW",  mos_cell(snch, 0.42, 0.5, 2), std("sw", "VSS", "enb")),
        ])],
        # bias resistors
        [(("p", "VSS"), [
            ("XRCN", resistor_bar(0.35, 50), {"left": "cnr", "right": "VSS"}),
            ("XRCP", resistor_bar(0.35, 32), {"left": "VDD", "right": "cpr"}),
        ])],
        [(("p", "VSS"), [
            ("XRZN", resistor_bar(0.35, 42), {"left": "znr", "right": "VSS"}),
            ("XRZP", resistor_bar(0.35, 37), {"left": "VDD", "right": "zpr"}),
        ])],
    ]
    return rows


def free_slot(taken, x0, x1, y0, y1, net, width):
    # A riser of the same net over the strap is shared where it clears the
    # others. Positions on a riser pitch from the strap's left end come
    # next, nearest the middle first, so that a short strap still takes two.
    middle = (x0 + x1) / 2
    shared = [snap((other[0] + other[2]) / 2) for other, other_net in taken
              if other_net == net and x0 <= (other[0] + other[2]) / 2 <= x1]
    pitch = width + ROUTE_SPACE + 0.05
    grid = [x0 + width / 2 + k * pitch for k in range(int((x1 - x0 - width) / pitch + 1e-6) + 1)]
    fine = [x0 + width / 2 + k * 0.05 for k in range(int((x1 - x0 - width) / 0.05 + 1e-6) + 1)]
    for x in shared + sorted(grid, key=lambda v: abs(v - middle)) + fine:
        x = snap(x)
        box = (x - width / 2, min(y0, y1) - 0.2, x + width / 2, max(y0, y1) + 0.2)
        if all(other_net == net and snap((other[0] + other[2]) / 2) == x or box[2] + ROUTE_SPACE <= other[0] or other[2] + ROUTE_SPACE <= box[0]
               or box[3] + ROUTE_SPACE <= other[1] or other[3] + ROUTE_SPACE <= box[1]
               for other, other_net in taken):
            return x, box
    near = [(tuple(round(v, 2) for v in other), other_net) for other, other_net in taken
            if other[0] < x1 + 1 and other[2] > x0 - 1]
    raise ValueError(f"no riser room for {net} in {x0:.2f}..{x1:.2f}, y {y0:.2f}..{y1:.2f}: {near}")


def on_met2(pins, pin):
    return pin in ("top", "bottom") or (pin == "source" and "upper" in pins)


def conveyor():
    cell = gdstk.Cell("conveyor")
    rows = conveyor_rows()

    # ------------------------------------------------------------------ placement along each row
    placed, width = [], 0.0
    for groups in rows:
        x, entries = 0.0, []
        for well, devices in groups:
            gap = ISOLATED_GAP if well[0] == "iso" else DEVICE_GAP
            members = []
            for name, device, nets in devices:
                (bx0, by0), (bx1, by1) = device[0].bounding_box()
                members.append((name, device, nets, x - bx0, by0, by1))
                width = max(width, x + bx1 - bx0)
                x += bx1 - bx0 + gap
            entries.append((well, members))
            x += GROUP_GAP - gap
        low = min(member[4] for _, members in entries for member in members)
        high = max(member[5] for _, members in entries for member in members)
        placed.append((entries, low, high))

    # ------------------------------------------------------------------ channels
    channels = [Channel() for _ in range(len(rows) + 1)]
    for index, (entries, _, _) in enumerate(placed):
        for well, members in entries:
            if well[0] in ("n", "p"):
                channels[index].add(well[1], "below")
                channels[index + 1].add(well[1], "above")
            for _, _, nets, _, _, _ in members:
                for pin, net in nets.items():
                    if SIDE[pin] == "up":
                        channels[index].add(net, "below")
                    else:
                        channels[index + 1].add(net, "above")
    for channel in channels:
        channel.order()

    # rows stacked downward, each with room for its taps
    margin = 0.5 + TAP_WIDTH + 1.3
    y, baselines = 0.0, []
    for index, (entries, low, high) in enumerate(placed):
        y = channels[index].place(y)
        baselines.append(y - margin - high)
        y = baselines[-1] + low - margin
    channels[-1].place(y)

    # ------------------------------------------------------------------ devices, wells and taps
    wanted = []

    def serve(channel, net, box, met2):
        count = max(1, round((box[2] - box[0]) / RISER_SPAN))
        span = (box[2] - box[0]) / count
        for part in range(count):
            wanted.append((channel, net, box[0] + part * span, box[0] + (part + 1) * span, box, met2))

    for index, (entries, low, high) in enumerate(placed):
        baseline = baselines[index]
        for well, members in entries:
            diffs = []
            for name, device, nets, x0, _, _ in members:
                pins = place(cell, device, x0, baseline)
                diffs.append(pins.get("diff") or pins.get("left") or pins.get("bottom"))
                if "right" in pins:
                    diffs.append(pins["right"])
                for pin, net in nets.items():
                    serve(index if SIDE[pin] == "up" else index + 1, net, pins[pin], on_met2(pins, pin))
            # body taps above and below every group, within latch-up reach
            x0g, x1g = min(b[0] for b in diffs), max(b[2] for b in diffs)
            top, bottom = baseline + high + 0.5, baseline + low - 0.5
            if well[0] in ("n", "p"):
                body = well[1]
                upper = tap_strip(cell, well[0], x0g, top, x1g, top + TAP_WIDTH)
                lower = tap_strip(cell, well[0], x0g, bottom - TAP_WIDTH, x1g, bottom)
                serve(index, body, upper, False)
                serve(index + 1, body, lower, False)
            if well[0] == "n":
                rect(cell, "nwell", x0g - NWELL_OVER, lower[1] - NWELL_OVER, x1g + NWELL_OVER, upper[3] + NWELL_OVER)

    # ------------------------------------------------------------------ risers
    taken = {index: [] for index in range(len(channels))}
    reach = {}
    wanted.sort(key=lambda item: item[3] - item[2])
    for channel, net, x0, x1, box, met2 in wanted:
        track = channels[channel].track[net]
        up = track[0] > box[3]
        strap_y = (box[1] + box[3]) / 2
        end_y = track[1] if up else track[0]
        x, keep = free_slot(taken[channel], x0 + 0.1, x1 - 0.1, strap_y, end_y, net, RISER_WIDTH)
        taken[channel].append((keep, net))
        rect(cell, "met2", x - RISER_WIDTH / 2, min(strap_y, end_y), x + RISER_WIDTH / 2, max(strap_y, end_y))
        if not met2:
            via(cell, "via1", x, strap_y)
        via(cell, "via2", x, (track[0] + track[1]) / 2)
        low_x, high_x = reach.get((channel, net), (x, x))
        reach[(channel, net)] = (min(low_x, x), max(high_x, x))

    # ------------------------------------------------------------------ spines
    # A net that meets in more than one channel, or leaves the cell, gets a
    # met4 spine over the rows, placed as near the middle of its risers as
    # the other spines allow, so that its tracks stay short. Ports run down
    # to the lower edge, and no spine crosses the capacitor row.
    used = {}
    for (channel, net) in reach:
        used.setdefault(net, []).append(channel)
    spined = [net for net in used if len(used[net]) > 1 or net in PORTS]
    bottom_y = channels[-1].bottom - 1.5 - TAP_WIDTH - 2.0
    extent = {}
    for net in spined:
        ys = [y for channel in used[net] for y in channels[channel].track[net]]
        extent[net] = (bottom_y if net in PORTS else min(ys), max(ys))
    spine_x, placed_spines = {}, []
    for net in sorted(spined, key=lambda n: extent[n][0] - extent[n][1]):
        half = max(SPINE_WIDTH, WIDE.get(net, 0.5)) / 2
        middles = sorted((low + high) / 2 for (channel, name), (low, high) in reach.items() if name == net)
        wanted_x = middles[len(middles) // 2]
        y0, y1 = extent[net]
        for step in range(4000):
            x = snap(wanted_x + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
            if x - half < 0.5 or x + half > width - 0.5:
                continue
            if all(x + half + SPINE_SPACE <= other_x0 or other_x1 + SPINE_SPACE <= x - half
                   or y1 + 1.0 <= other_y0 or other_y1 + 1.0 <= y0
                   for other_x0, other_y0, other_x1, other_y1 in placed_spines):
                break
        else:
            raise ValueError(f"no room for the {net} spine")
        spine_x[net] = x
        placed_spines.append((x - half, y0, x + half, y1))

    for (channel, net), (low_x, high_x) in reach.items():
        track = channels[channel].track[net]
        x0, x1 = low_x - 0.3, high_x + 0.3
        if net in spine_x:
            x0, x1 = min(x0, spine_x[net] - 0.3), max(x1, spine_x[net] + 0.3)
            via(cell, "via3", spine_x[net], (track[0] + track[1]) / 2)
        rect(cell, "met3", x0, track[0], x1, track[1])

    # ------------------------------------------------------------------ guard ring and spines
    inner = (-1.5, channels[-1].bottom - 1.5, width + 1.5, 1.5)
    ring = guard_ring(cell, "p", *inner)
    exit_y = ring["bottom"][1] - 2.0
    ports = {}
    for net, x in spine_x.items():
        half = max(SPINE_WIDTH, WIDE.get(net, 0.5)) / 2
        y0, y1 = extent[net]
        ports[net] = rect(cell, "met4", x - half, exit_y if net in PORTS else y0, x + half, y1)
        label(cell, "met4", net, x, y1 - 0.5)

    # ring to VSS where its spine crosses the bottom edge
    x = spine_x["VSS"]
    edge = ring["bottom"]
    middle = (edge[1] + edge[3]) / 2
    for cut in ("via1", "via2", "via3"):
        via(cell, cut, x, middle)
    rect(cell, "met2", x - 0.5, middle - 0.5, x + 0.5, middle + 0.5)
    rect(cell, "met3", x - 0.5, middle - 0.5, x + 0.5, middle + 0.5)
    return cell, ports


# ----------------------------------------------------------------------------
# Amplifier core
# ----------------------------------------------------------------------------

BUS_WIDTH    = 1.0
BUS_PITCH    = 3.0
DROP_WIDTH   = 1.0
DROP_PITCH   = 3.5
CORE_GAP     = 12.0     # conveyor to gain network, beside the drops


def mirrored(box, axis):
    return (2 * axis - box[2], box[1], 2 * axis - box[0], box[3])


def amplifier_core():
    cell = gdstk.Cell("amplifier_core")
    conveyor_cell, spines = conveyor()
    network_cell, pins = gain_network()
    (cx0, cy0), (cx1, _) = conveyor_cell.bounding_box()
    (gx0, gy0), (gx1, gy1) = network_cell.bounding_box()

    # ------------------------------------------------------------------ placement
    # Conveyor 1 keeps its spines on its right, toward the array, and
    # conveyor 2 is its mirror image on the other side.
    drops = 5
    side_room = CORE_GAP + drops * DROP_PITCH
    network_x = cx1 + side_room - gx0
    network_y = cy0 + 40.0 - gy0
    axis = network_x + (gx0 + gx1) / 2
    cell.add(gdstk.Reference(conveyor_cell, (0, 0)))
    cell.add(gdstk.Reference(network_cell, (network_x, network_y)))
    cell.add(gdstk.Reference(conveyor_cell, (2 * axis, 0), rotation=math.pi, x_reflection=True))

    shift = lambda box: (box[0] + network_x, box[1] + network_y, box[2] + network_x, box[3] + network_y)
    pin = {name: shift(box) for name, (layer, box) in pins.items()}
    sides = {
        "left":  {"spines": spines, "x": network_x + gx0, "sign": -1, "suffix": "1"},
        "right": {"spines": {net: mirrored(box, axis) for net, box in spines.items()},
                  "x": network_x + gx1, "sign": 1, "suffix": "2"},
    }

    # ------------------------------------------------------------------ bus under the conveyors
    # Each net runs on met3 below the conveyors. Drops on met4 beside the
    # array climb to its pins, which they reach on met3. X and XS land on
    # the X pin apart, so that XS senses X at the resistor heads.
    bus_top = min(box[1] for box in spines.values()) - 1.0
    order = ["VDD", "VSS", "VCM", "X1", "XS1", "Z1", "X2", "XS2", "Z2", "EN"]
    bus_y = {net: bus_top - index * BUS_PITCH for index, net in enumerate(order)}

    def bus(net, x0, x1):
        y = bus_y[net]
        return rect(cell, "met3", min(x0, x1) - 1.0, y - BUS_WIDTH, max(x0, x1) + 1.0, y)

    def down_to_bus(spine, net):
        x = (spine[0] + spine[2]) / 2
        half = (spine[2] - spine[0]) / 2
        rect(cell, "met4", x - half, bus_y[net] - BUS_WIDTH, x + half, spine[1] + 0.5)
        via(cell, "via3", x, bus_y[net] - BUS_WIDTH / 2)
        return x

    def drop(net, x, pin_box, part, plated=False):
        # met4 from the bus up beside the array, then met3 into the pin
        y0, y1 = pin_box[1], pin_box[3]
        if part == "upper":
            y0 = (y0 + y1) / 2 + 0.4
        elif part == "lower":
            y1 = (y0 + y1) / 2 - 0.4
        rect(cell, "met4", x - DROP_WIDTH / 2, bus_y[net] - BUS_WIDTH, x + DROP_WIDTH / 2, y1)
        via(cell, "via3", x, bus_y[net] - BUS_WIDTH / 2)
        near = pin_box[2] if x < pin_box[0] else pin_box[0]
        rect(cell, "met3", min(x - DROP_WIDTH / 2, near), y0, max(x + DROP_WIDTH / 2, near), y1)
        cuts(cell, "via3", 0.2, 0.2, *grow((x - DROP_WIDTH / 2, y0, x + DROP_WIDTH / 2, y1), -0.1))
        if not plated:
            inside = (pin_box[0], y0, pin_box[2], y1)
            cuts(cell, "via3", 0.2, 0.2, *grow(inside, -0.1))
            rect(cell, "met3", *inside)

    labels = {}
    for name, side in sides.items():
        s = side["spines"]
        suffix = side["suffix"]
        lanes = iter(side["x"] + side["sign"] * (CORE_GAP / 2 + k * DROP_PITCH) for k in range(drops))
        for net, target, part in (("X", "X" + suffix, "upper"), ("XS", "X" + suffix, "lower"),
                                  ("Z", "Z" + suffix, None)):
            key = net + suffix
            x_spine = down_to_bus(s[net], key)
            x_drop = next(lanes)
            labels[key] = bus(key, x_spine, x_drop)
            drop(key, x_drop, pin[target], part)
        for net in ("VCM", "VSS"):
            down_to_bus(s[net], net)
            x_drop = next(lanes)
            target = pin[f"{net}_{name}"]
            if net == "VSS":
                # the VSS strips carry met3 already, so a short tab joins them
                middle = (target[1] + target[3]) / 2
                target = (target[0], middle - 4.0, target[2], middle + 4.0)
            drop(net, x_drop, target, None, plated=net == "VSS")
        down_to_bus(s["VDD"], "VDD")
        down_to_bus(s["EN"], "EN")

    # power, VCM and EN runs span both conveyors
    for net in ("VDD", "VSS", "VCM", "EN"):
        xs = [(sides[n]["spines"][net][0] + sides[n]["spines"][net][2]) / 2 for n in sides]
        labels[net] = bus(net, min(xs), max(xs))

    # ------------------------------------------------------------------ ports
    names = {"X1": "X1", "X2": "X2", "Z1": "OUTP", "Z2": "OUTN", "VDD": "VDD", "VSS": "VSS", "VCM": "VCM", "EN": "EN"}
    for key, port in names.items():
        label(cell, "met3", port, *centre(labels[key]))
    for name, side in sides.items():
        for net in ("Y", "IB"):
            spine = side["spines"][net]
            patch = rect(cell, "met4", spine[0], spine[1], spine[2], spine[1] + 2.0)
            label(cell, "met4", net + side["suffix"], *centre(patch))
    return cell


def main():
    parser = argparse.ArgumentParser(description="Draw the core's cells as GDS.")
    parser.add_argument("--out", type=Path, default=Path("build/gds"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for top_cell in (gain_network()[0], primitives(), amplifier_core()):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top_cell, *top_cell.dependencies(True))
        path = arguments.out / f"{top_cell.name}.gds"
        library.write_gds(path)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
