import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("cml_div2")
latch = layout.create_cell("cml_div2_latch")

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0), "Metal2": (10, 0),
         "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "prBoundary": (189, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
MIRROR = db.DTrans.M90  # x to -x


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layout.layer(*LAYER[name])).insert(db.DBox(x0, y0, x1, y1))


def both(name, x0, y0, x1, y1):
    rect(top, name, x0, y0, x1, y1)
    rect(top, name, -x1, y0, -x0, y1)


def pcell(cell, name, trans, **params):
    cell.insert(db.DCellInstArray(layout.create_cell(name, "SG13_dev", params).cell_index(), trans))


def via(cell, x, y, bottom, upper, columns=1, rows=1):
    # via_stack takes its counts as numbers. Given as strings, it stops with a TypeError.
    pcell(cell, "via_stack", db.DTrans(x, y), b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows)

    # The stack's pads on the metals in between are under M2.d to M4.d, so larger ones are added.
    width, height = (max(0.44, 0.41 * n - 0.12) for n in (columns, rows))
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
        if metal != "Metal5" or upper != "TopMetal1":
            rect(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def nmos(cell, x, y, width, fingers):
    pcell(cell, "nmos", db.DTrans(x, y), w=width, l="0.13u", ng=str(fingers))
    finger = float(width.rstrip("u")) / fingers
    strips = [x + 0.15 + 0.51 * j for j in range(fingers + 1)]
    gates = [x + 0.405 + 0.51 * i for i in range(fingers)]

    # gate strap above the Activ
    rect(cell, "GatPoly", gates[0] - 0.165, y + finger + 0.18, gates[-1] + 0.165, y + finger + 0.48)
    for gate in gates:
        rect(cell, "Cont", gate - 0.08, y + finger + 0.25, gate + 0.08, y + finger + 0.41)
    rect(cell, "Metal1", gates[0] - 0.13, y + finger + 0.2, gates[-1] + 0.13, y + finger + 0.46)
    return strips, y + finger + 0.33


def bar(cell, strips, y0, y1):
    rect(cell, "Metal2", strips[0] - 0.25, y0, strips[-1] + 0.25, y1)
    for strip in strips:
        via(cell, strip, (y0 + y1) / 2, "Metal1", "Metal2", rows=2)


def riser(cell, x, y0, track, width=0.7, columns=2):
    rect(cell, "Metal2", x - width / 2, y0, x + width / 2, track + 0.15)
    via(cell, x, track, "Metal2", "Metal3", columns=columns)


def drop(cell, x, y1, track):
    rect(cell, "Metal2", x - 0.35, track - 0.15, x + 0.35, y1 + 0.1)
    via(cell, x, track, "Metal2", "Metal3", columns=2)
    via(cell, x, y1, "Metal1", "Metal2", columns=2)


# FLOORPLAN
CLOCK_ROW, DATA_ROW, LOAD_ROW = 0.3, 5.5, 13.7
CLOCK_LOW, CLOCK_HIGH = 3.5, 4.5  # hold gates, track gates
T1, T2, T3, T4 = 12.35, 11.45, 9.65, 8.75  # latch qp, qn, dn, dp
LEFT_EDGE = {"tn": -7.38, "tp": -12.56, "hn": -17.12, "hp": -21.28, "ct": -9.46, "ch": -19.20}

# LATCH: DATA PAIRS
strips, gate = {}, {}
for name, fingers, width in (("tn", 8, "16u"), ("tp", 8, "16u"), ("hn", 6, "12u"), ("hp", 6, "12u")):
    strips[name], gate[name] = nmos(latch, LEFT_EDGE[name], DATA_ROW, width, fingers)
    bar(latch, strips[name][1::2], DATA_ROW + 1.25, DATA_ROW + 1.95)
bar(latch, strips["tp"][0::2] + strips["tn"][0::2], DATA_ROW + 0.05, DATA_ROW + 0.75)  # st
bar(latch, strips["hp"][0::2] + strips["hn"][0::2], DATA_ROW + 0.05, DATA_ROW + 0.75)  # sh

for name, drain_x, drain_track, gate_x, gate_track in (("tn", -6.4, T1, -4.0, T3), ("tp", -11.4, T2, -9.2, T4),
                                                       ("hn", -16.2, T1, -14.6, T2), ("hp", -20.4, T2, -18.8, T1)):
    riser(latch, drain_x, DATA_ROW + 1.25, drain_track)
    via(latch, gate_x, gate[name], "Metal1", "Metal2")
    riser(latch, gate_x, gate[name] - 0.1, gate_track, width=0.3, columns=1)

# LATCH: CLOCK PAIR
for name, tail_x, gate_x, track in (("ct", -8.6, -6.9, CLOCK_HIGH), ("ch", -18.3, -16.6, CLOCK_LOW)):
    strips[name], gate[name] = nmos(latch, LEFT_EDGE[name], CLOCK_ROW, "12u", 6)
    for strip in strips[name][0::2]:
        rect(latch, "Metal1", strip - 0.08, -0.2, strip + 0.08, CLOCK_ROW)  # sources onto the vss strip
    bar(latch, strips[name][1::2], CLOCK_ROW + 1.25, CLOCK_ROW + 1.95)
    rect(latch, "Metal2", tail_x - 0.3, CLOCK_ROW + 1.25, tail_x + 0.3, DATA_ROW + 0.75)
    via(latch, gate_x, gate[name], "Metal1", "Metal2")
    riser(latch, gate_x, gate[name] - 0.1, track)

# LATCH: LOADS
for left, track in ((-11.0, T1), (-14.0, T2)):  # rp, rn
    pcell(latch, "rppd", db.DTrans(left, LOAD_ROW), w="2u", l="3.6u", b="0")
    drop(latch, left + 1.0, LOAD_ROW - 0.28, track)

# MASTER AND SLAVE
top.insert(db.DCellInstArray(latch.cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(latch.cell_index(), db.DTrans(MIRROR)))

# OUTPUT TRACKS
# T3 is placed 1.8 um below T2 rather than 0.9. The ring's inversion puts in beside a Q track in both halves,
# and the wider gap brings its coupling to Q down to that of ip. T3 runs as far as T4, so dn and dp load alike.
for y in (T1, T2):
    both("Metal3", -20.75, y - 0.25, -2.05, y + 0.25)
for y in (T3, T4):
    both("Metal3", -9.75, y - 0.25, -2.05, y + 0.25)

# output crossover
# Q keeps its order across the axis. I carries the ring's one inversion, so ip and in cross on Metal4 and Metal5.
for y, left, right in ((T1, "Metal4", "Metal2"), (T2, "Metal5", "Metal2"), (T3, "Metal2", "Metal5"), (T4, "Metal2", "Metal4")):
    for x, metal in ((-2.4, left), (2.4, right)):
        via(top, x, y, *(("Metal2", "Metal3") if metal == "Metal2" else ("Metal3", metal)), columns=2)
rect(top, "Metal4", -2.75, T1 - 0.25, 0.55, T1 + 0.25)  # ip
rect(top, "Metal4", 0.05, T4 - 0.25, 0.55, T1 + 0.25)
rect(top, "Metal4", 0.05, T4 - 0.25, 2.75, T4 + 0.25)
rect(top, "Metal5", -2.75, T2 - 0.25, -0.05, T2 + 0.25)  # in
rect(top, "Metal5", -0.55, T3 - 0.25, -0.05, T2 + 0.25)
rect(top, "Metal5", -0.55, T3 - 0.25, 2.75, T3 + 0.25)
rect(top, "Metal2", -2.75, T3 - 0.25, -1.6, T3 + 0.25)  # qp
rect(top, "Metal2", -2.2, T3 - 0.25, -1.6, T1 + 0.25)
rect(top, "Metal2", -2.2, T1 - 0.25, 2.75, T1 + 0.25)
rect(top, "Metal2", -2.75, T4 - 0.25, 2.2, T4 + 0.25)  # qn
rect(top, "Metal2", 1.6, T4 - 0.25, 2.2, T2 + 0.25)
rect(top, "Metal2", 1.6, T2 - 0.25, 2.75, T2 + 0.25)

# CLOCK TRACKS
# ckp takes the upper track on the left and the lower one on the right, and ckn the reverse, so the two nets
# are mirror images. Each is fed at one point next to the axis, from its coupling cap's bottom plate.
both("Metal3", -7.35, CLOCK_HIGH - 0.3, -0.9, CLOCK_HIGH + 0.3)
both("Metal3", -17.05, CLOCK_LOW - 0.3, -1.85, CLOCK_LOW + 0.3)
both("Metal5", -1.8, -3.0, -0.8, CLOCK_HIGH + 0.3)
for side in (-1, 1):
    via(top, 1.3 * side, CLOCK_HIGH, "Metal3", "Metal5", columns=2)

# clock crossover
rect(top, "Metal4", -1.65, CLOCK_LOW - 0.3, -0.95, CLOCK_HIGH + 0.3)  # ckp
rect(top, "Metal4", -1.65, CLOCK_LOW - 0.3, 2.55, CLOCK_LOW + 0.3)
via(top, 2.2, CLOCK_LOW, "Metal3", "Metal4", columns=2)
via(top, 1.3, CLOCK_HIGH, "Metal2", "Metal3", columns=2)  # ckn
rect(top, "Metal2", 0.95, CLOCK_LOW - 0.3, 1.65, CLOCK_HIGH + 0.3)
rect(top, "Metal2", -2.55, CLOCK_LOW - 0.3, 1.65, CLOCK_LOW + 0.3)
via(top, -2.2, CLOCK_LOW, "Metal2", "Metal3", columns=2)

# CLOCK COUPLING
for trans in (db.DTrans(-7.6, -9.9), MIRROR * db.DTrans(-7.6, -9.9)):
    pcell(top, "cmim", trans, w="6.3u", l="6.3u")
resistor = db.DTrans(db.DTrans.R90, db.DVector(-1.58, -2.6))  # ckp end under the feed
for trans in (resistor, MIRROR * resistor):
    pcell(top, "rppd", trans, w="0.5u", l="20u", b="0")
for side in (-1, 1):
    via(top, 1.3 * side, -2.35, "Metal1", "Metal5")
both("TopMetal1", -5.45, -13.4, -3.45, -9.9)  # inp, inn

# BIAS
strips["mbias"], gate["mbias"] = nmos(top, -21.6, -6.0, "2u", 2)
diode = strips["mbias"][1]
rect(top, "Metal1", diode - 0.08, -5.0, diode + 0.08, gate["mbias"] + 0.13)
for strip in strips["mbias"][0::2]:
    rect(top, "Metal1", strip - 0.08, -6.6, strip + 0.08, -6.0)
both("Metal1", -22.01, gate["mbias"] - 0.13, -21.71, -2.12)  # resistors' ibias ends
rect(top, "Metal1", -22.01, gate["mbias"] - 0.13, -21.3, gate["mbias"] + 0.13)
for side in (-1, 1):
    via(top, 21.86 * side, -3.5, "Metal1", "Metal2")
both("Metal2", -22.16, -11.9, -21.56, -3.3)
rect(top, "Metal2", -22.16, -11.9, 22.16, -11.3)

# bias decoupling
pcell(top, "cmim", db.DTrans(-45.4, -11.0), w="20u", l="20u")
via(top, -21.86, -9.0, "Metal2", "TopMetal1")
rect(top, "TopMetal1", -27.0, -10.0, -21.0, -8.0)
rect(top, "Metal5", -48.0, -9.0, -46.0, 9.0)  # bottom plate to the ring
for y in (-8.0, -4.0, 0.0, 4.0, 8.0):
    via(top, -47.7, y, "Metal1", "Metal5")

# SUBSTRATE
X0, X1, Y0, Y1 = -48.2, 24.2, -13.4, 20.5
for x, y, width, length in ((X0, Y0, X1 - X0, 1.0), (X0, Y1 - 1.0, X1 - X0, 1.0),                   # ring
                            (X0, Y0 + 1.3, 1.0, Y1 - Y0 - 2.6), (X1 - 1.0, Y0 + 1.3, 1.0, Y1 - Y0 - 2.6),
                            (-24.2, Y0 + 1.3, 1.0, Y1 - Y0 - 2.6),                                   # wall
                            (-22.9, -1.2, 45.8, 1.0), (-22.6, -7.3, 2.6, 0.8)):                      # vss strip, diode tap
    pcell(top, "ptap1", db.DTrans(x, y), w=f"{width:.3f}u", l=f"{length:.3f}u")
    rect(top, "Metal1", x, y, x + width, y + length)

# ring joints
# The pieces meet through 0.3 um of Activ with no contacts, to keep their contact rows apart.
for x in (X0, X1 - 1.0, -24.2):
    for y in (Y0 + 1.0, Y1 - 1.3):
        for name, grow in (("Activ", 0), ("pSD", 0.03), ("Metal1", 0)):
            rect(top, name, x - grow, y, x + 1.0 + grow, y + 0.3)
for x in (-23.2, 22.9):
    for name, grow in (("Activ", 0), ("pSD", 0.03), ("Metal1", 0)):
        rect(top, name, x, -1.2 - grow, x + 0.3, -0.2 + grow)
rect(top, "Metal1", -23.2, -7.3, -22.6, -6.5)

# SUPPLY AND OUTLINE
rect(top, "Metal1", -22.7, LOAD_ROW + 3.73, 22.7, LOAD_ROW + 5.1)  # vdd rail
rect(top, "prBoundary", X0 - 0.03, Y0 - 0.03, X1 + 0.03, Y1 + 0.03)  # ring's pSD included

# PORTS
for name, x, y, text in (("Metal1", 0, LOAD_ROW + 4.4, "vdd"), ("Metal1", 0, -0.7, "vss"),
                         ("TopMetal1", -4.45, -12.5, "inp"), ("TopMetal1", 4.45, -12.5, "inn"),
                         ("Metal2", -15.0, -11.6, "ibias"), ("Metal3", -15.0, T1, "ip"), ("Metal3", -17.5, T2, "in"),
                         ("Metal3", 15.0, T1, "qp"), ("Metal3", 17.5, T2, "qn")):
    number = LAYER[name][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))
    top.shapes(layout.layer(number, 2)).insert(db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))

layout.write(output)
