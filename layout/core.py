# ----------------------------------------------------------------------------
# core.py  drawing of the amplifier core and its primitives
# ----------------------------------------------------------------------------

import argparse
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


def draw_mos(cell, kind, width, length, fingers, strap=0.5):
    # Sources are strapped above the fingers, drains below, and the gates
    # joined by a poly bar under the drain strap.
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
    source = rect(cell, "met1", 0.03, width + STRAP_GAP, right - 0.03, width + STRAP_GAP + strap)
    drain = rect(cell, "met1", 0.03, -STRAP_GAP - strap, right - 0.03, -STRAP_GAP)
    gate_y0 = drain[1] - 0.2 - 0.29

    # source and drain columns, even ones sources
    for column in range(fingers + 1):
        x0 = column * pitch
        lic = cuts(cell, "licon", LICON, LICON_SPACE, x0 + 0.06, 0.06, x0 + 0.23, width - 0.06)
        li = rect(cell, "li", x0 + 0.06, lic[1] - 0.08, x0 + 0.23, lic[3] + 0.08)
        mc = cuts(cell, "mcon", 0.17, 0.19, x0 + 0.06, li[1], x0 + 0.23, li[3])
        if column % 2 == 0:
            rect(cell, "met1", x0 + 0.03, mc[1] - 0.06, x0 + 0.26, source[3])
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

    return {"source": source, "drain": drain, "gate": gate, "diff": diff}


def junctions(width, length, fingers):
    sources, drains = fingers // 2 + 1, (fingers + 1) // 2
    area, perimeter = SD_LENGTH * width, 2 * (SD_LENGTH + width)
    return drains * area, sources * area, drains * perimeter, sources * perimeter


def mos(kind, width, length, fingers):
    cell = gdstk.Cell(f"{kind}_w{dimension(width)}_l{dimension(length)}_f{fingers}")
    return cell, draw_mos(cell, kind, width, length, fingers)


def pmos_own_well(kind, width, length, fingers):
    cell = gdstk.Cell(f"{kind}_w{dimension(width)}_l{dimension(length)}_f{fingers}_own_well")
    pins = draw_mos(cell, kind, width, length, fingers)
    source, diff = pins["source"], pins["diff"]
    tap = tap_strip(cell, "n", diff[0], source[3] + 0.1, diff[2], source[3] + 0.1 + TAP_WIDTH)
    pins["source"] = rect(cell, "met1", source[0], source[1], source[2], tap[3])
    rect(cell, "nwell", diff[0] - NWELL_OVER, diff[1] - NWELL_OVER, diff[2] + NWELL_OVER, tap[3] + NWELL_OVER)
    return cell, pins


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


def main():
    parser = argparse.ArgumentParser(description="Draw the core's cells as GDS.")
    parser.add_argument("--out", type=Path, default=Path("build/gds"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for top_cell in (gain_network()[0], primitives()):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top_cell, *top_cell.dependencies(True))
        path = arguments.out / f"{top_cell.name}.gds"
        library.write_gds(path)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
