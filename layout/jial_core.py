import pya

LIB = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("jial_core")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
PSD = layout.layer(14, 0)
NWELL = layout.layer(31, 0)
THICKOX = layout.layer(44, 0)
METAL_GDS = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}
VIA_GDS = {1: 19, 2: 29, 3: 49, 4: 66}
METAL = {level: layout.layer(number, 0) for level, number in METAL_GDS.items()}
VIA = {level: layout.layer(number, 0) for level, number in VIA_GDS.items()}
TOPVIA = layout.layer(125, 0)


# HELPERS

def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def horizontal(level, x1, x2, y, width=0.3):
    rect(METAL[level], x1, y - width / 2, x2, y + width / 2)


def vertical(level, x, y1, y2, width=0.3):
    rect(METAL[level], x - width / 2, y1, x + width / 2, y2)


def via(x, y, low, high):
    for level in range(low, high + 1):
        rect(METAL[level], x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        if level < high:
            rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pcell(name, x, y, rotation=0, **params):
    declaration = LIB.layout().pcell_declaration(name)
    values = [params.get(parameter.name, parameter.default) for parameter in declaration.get_parameters()]
    cell = layout.add_pcell_variant(LIB, declaration.id(), values)
    top.insert(pya.DCellInstArray(cell, pya.DTrans(rotation, False, x, y)))


class Mos:
    """One nmosHV or pmosHV PCell; x, y is the lower left corner of its active area."""

    def __init__(self, kind, w, l, ng, x, y):
        self.l, self.ng, self.x, self.y = l, ng, x, y
        self.width = round(w / ng, 3)
        self.pitch = l + 0.38
        self.right = x + ng * self.pitch + 0.3
        self.top = y + self.width
        pcell("nmosHV" if kind == "n" else "pmosHV", x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))

    def strip(self, i):
        return self.x + 0.15 + i * self.pitch

    def poly(self, i):
        x1 = self.x + 0.34 + i * self.pitch
        return x1, x1 + self.l

    def join(self, strips, y, width=0.3, level=2):
        xs = [self.strip(i) for i in strips]
        for x in xs:
            via(x, y, 1, level)
        horizontal(level, min(xs) - 0.19, max(xs) + 0.19, y, width)

    def down(self, strips, y, width=0.16):
        for i in strips:
            vertical(1, self.strip(i), y, self.y, width)

    def up(self, strips, y, width=0.16):
        for i in strips:
            vertical(1, self.strip(i), self.top, y, width)


def gates(groups, side="bottom"):
    """Join the listed fingers of one or more devices of a row with a contacted poly bar.

    groups is a list of (device, fingers). Returns the y of the bar's Metal1.
    """
    first = groups[0][0]
    if side == "bottom":
        edge, far, centre = first.y - 0.18, first.y - 1.0, first.y - 0.76
    else:
        edge, far, centre = first.top + 0.18, first.top + 1.0, first.top + 0.76
    spans = []
    for device, fingers in groups:
        for i in fingers:
            left, right = device.poly(i)
            spans.append((left, right))
            rect(POLY, left, edge, right, far)
            count = max(1, min(4, int((device.l - 0.14 + 0.22) / 0.38)))
            start = (left + right) / 2 - (count - 1) * 0.19
            for k in range(count):
                x = start + k * 0.38
                rect(CONT, x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
    x1, x2 = min(span[0] for span in spans), max(span[1] for span in spans)
    rect(POLY, x1, centre - 0.24, x2, centre + 0.24)
    left = min(device.strip(min(fingers)) for device, fingers in groups) - 0.08
    right = max(device.strip(max(fingers) + 1) for device, fingers in groups) + 0.08
    horizontal(1, left, right, centre, 0.26)
    return centre


def dummy_gate(device, finger, side="bottom", outer=True):
    """Gate one finger off: a poly head whose Metal1 runs to the outer strip beside it.

    With outer=False the head stays a Metal1 pad, for a dummy inside the row. Returns the head's y.
    """
    left, right = device.poly(finger)
    if side == "bottom":
        edge, far, centre, active_edge = device.y - 0.18, device.y - 1.0, device.y - 0.76, device.y
    else:
        edge, far, centre, active_edge = device.top + 0.18, device.top + 1.0, device.top + 0.76, device.top
    rect(POLY, left, edge, right, far)
    rect(POLY, left, centre - 0.24, right, centre + 0.24)
    count = max(1, min(4, int((device.l - 0.14 + 0.22) / 0.38)))
    start = (left + right) / 2 - (count - 1) * 0.19
    xs = [start + k * 0.38 for k in range(count)]
    for x in xs:
        rect(CONT, x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
    if not outer:
        horizontal(1, xs[0] - 0.13, xs[-1] + 0.13, centre, 0.26)
    elif finger == 0:
        vertical(1, device.strip(0), centre, active_edge, 0.16)
        horizontal(1, device.strip(0) - 0.08, xs[-1] + 0.13, centre, 0.26)
    else:
        vertical(1, device.strip(device.ng), centre, active_edge, 0.16)
        horizontal(1, xs[0] - 0.13, device.strip(device.ng) + 0.08, centre, 0.26)
    return centre


def ptap(x, y, length, horizontal=True):
    if horizontal:
        pcell("ptap1", x + length, y, 1, w="0.78u", l=f"{length:g}u")
    else:
        pcell("ptap1", x, y, 0, w="0.78u", l=f"{length:g}u")


# ntap1 draws nBuLay around itself, so it is made 1 um wide to meet NBL.a.
def ntap(x, y, length, horizontal=True):
    if horizontal:
        pcell("ntap1", x + length, y, 1, w="1u", l=f"{length:g}u")
    else:
        pcell("ntap1", x, y, 0, w="1u", l=f"{length:g}u")


# Internal nets carry a text with no pin, for the centroid check and for debugging
def text(net, level, x, y):
    top.shapes(layout.layer(METAL_GDS[level], 25)).insert(pya.DText(net, pya.DTrans(x, y)))


def label(net, level, x, y, size=0.3):
    number = METAL_GDS[level]
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(net, pya.DTrans(x, y)))


# BIAS TAP ROWS
WIDTH = 150.0
for y in (0.0, 23.5, 47.0):
    ptap(0, y, WIDTH)
for y1, y2 in ((0.78, 23.5), (24.28, 47.0)):
    ptap(0, y1, y2 - y1, False)
    ptap(WIDTH - 0.78, y1, y2 - y1, False)

# BETA MULTIPLIER ARRAY
# Each row is one active area: dummy, 20 MN2, dummy, 5 MN1, dummy, 20 MN2, dummy. MN1 sits in the
# middle so both devices have the same neighbours and one centroid; the second row is mirrored.
NR_X, PMIR_X, NREF_X, S_X, NB_X = 119.5, 120.5, 121.5, 122.5, 123.5  # Metal3 risers
MN2_FINGERS = list(range(1, 21)) + list(range(28, 48))
MN1_FINGERS = list(range(22, 27))
ROW_DUMMIES = [0, 21, 27, 48]
for row_y, tap_y, mirrored in ((2.3, 23.5, False), (25.8, 47.0, True)):
    row = Mos("n", 20 * 49, 2, 49, 2.0, row_y)
    nets = ["VSS"] + ["NR" if i % 2 else "PMIR" for i in range(1, 22)] + ["VSS", "NREF"] * 3 \
        + ["NR" if i % 2 == 0 else "PMIR" for i in range(28, 49)] + ["VSS"]
    if mirrored:
        nets.reverse()
    bar = gates([(row, MN2_FINGERS + MN1_FINGERS)])
    off_bar = gates([(row, ROW_DUMMIES)], "top")
    for x in (row.strip(0), row.strip(24), row.strip(49)):
        vertical(1, x, off_bar, tap_y + 0.4, 0.26)
    horizontal(1, row.strip(48), NREF_X, bar, 0.26)
    via(NREF_X, bar, 1, 3)
    row.down([i for i, net in enumerate(nets) if net == "NREF"], bar)
    row.up([i for i, net in enumerate(nets) if net == "VSS"], off_bar)
    nr_y, pmir_y = row_y + 3.0, row_y + 17.0
    for i, net in enumerate(nets):
        if net == "NR":
            via(row.strip(i), nr_y, 1, 2)
        elif net == "PMIR":
            via(row.strip(i), pmir_y, 1, 2)
    horizontal(2, row.strip(1), NR_X, nr_y, 0.5)
    horizontal(2, row.strip(2), PMIR_X, pmir_y, 0.5)
    via(NR_X, nr_y, 2, 3)
    via(PMIR_X, pmir_y, 2, 3)
vertical(3, NR_X, 5.3, 28.8)
vertical(3, PMIR_X, 12.0, 43.0)

# SOURCE RESISTOR R1
pcell("rhigh", 146.0, 4.5, 1, w="2u", l="21.6u", b="0")
horizontal(2, NR_X, 124.12, 5.5, 0.5)
via(124.12, 5.5, 1, 2)
vertical(1, 146.28, 0.4, 5.5, 0.26)

# START-UP KICK MKICK AND SHUNT MSD
kick = Mos("n", 0.3, 10, 1, 126.0, 12.0)
kick_bar = gates([(kick, [0])])
kick.up([0, 1], 12.6)
via(kick.strip(0), 12.4, 1, 2)
horizontal(2, PMIR_X, kick.strip(0), 12.4, 0.3)
via(PMIR_X, 12.4, 2, 3)
kick.up([1], 23.9)
via(kick.poly(0)[0] + 0.5, kick_bar, 1, 2)
horizontal(2, S_X, kick.poly(0)[0] + 0.5, kick_bar)
via(S_X, kick_bar, 2, 3)

shunt = Mos("n", 100, 2, 10, 124.0, 25.5)
shunt_bar = gates([(shunt, range(10))], "top")
shunt.down(range(0, 11, 2), 23.9)
shunt.join(range(1, 11, 2), 30.5)
horizontal(2, S_X, shunt.strip(1), 30.5)
via(S_X, 30.5, 2, 3)
via(124.6, shunt_bar, 1, 2)
horizontal(2, NREF_X, 124.6, shunt_bar)
via(NREF_X, shunt_bar, 2, 3)

# NB DIODE MNB AND PB SINK MN3
sink = Mos("n", 16, 4, 2, 126.0, 38.5)
sink_bar = gates([(sink, [0, 1])])
sink.down([2], sink_bar)
sink.up([1], 47.4)
via(127.0, sink_bar, 1, 2)
horizontal(2, NB_X, 127.0, sink_bar)
via(NB_X, sink_bar, 2, 3)

# BIAS PMOS
# The start-up pull-up is MPU1, gated by PD, then MPU2 to MPU8 as one seven-finger stack to S.
ntap(1.6, 55.0, WIDTH - 3.2)
rect(NWELL, 0.9, 48.45, WIDTH - 0.9, 56.62)

mpu1 = Mos("p", 0.3, 10, 1, 2.0, 50.0)
mpu1_bar = gates([(mpu1, [0])])
mpu1.up([0], 55.5)
pullup = Mos("p", 2.1, 10, 7, mpu1.right + 0.6, 50.0)
pullup_bar = gates([(pullup, range(7))])
rect(PSD, mpu1.x, mpu1.y - 0.4, pullup.right, pullup.top + 0.4)
vertical(1, 20.0, 47.4, pullup_bar, 0.26)
mpu1.up([1], 51.0)
pullup.up([0], 51.0)
horizontal(1, mpu1.strip(1) - 0.08, pullup.strip(0) + 0.08, 51.0, 0.26)
# The inner strips of 0.3 um fingers hold too little Metal1 (M1.d), so they are lengthened.
for i in range(1, 7):
    vertical(1, pullup.strip(i), 49.85, 50.45, 0.16)
via(pullup.strip(7), 50.15, 1, 2)
vertical(2, pullup.strip(7), 48.3, 50.15)
horizontal(2, pullup.strip(7), S_X, 48.3)
via(S_X, 48.3, 2, 3)
vertical(3, S_X, kick_bar, 48.3)

# MP1 and MP2 as ABBA between two gated-off dummies, MP3 alone to their left.
mp3 = Mos("p", 4, 2, 1, 100.5, 50.0)
mp3_bar = gates([(mp3, [0])])
mirror = Mos("p", 24, 2, 6, mp3.right + 0.6, 50.0)
mirror_bar = gates([(mirror, range(1, 5))])
for finger in (0, 5):
    dummy_gate(mirror, finger)
# PMOS PCells 0.6 um apart leave a pSD notch under pSD.b, so the gap is filled.
rect(PSD, mp3.x, mp3.y - 0.4, mirror.right, mirror.top + 0.4)
mirror.down([3], mirror_bar)
mirror.up([0, 2, 4, 6], 55.5)
mp3.up([1], 55.5)
mirror.join([1, 5], 51.0)
horizontal(2, mirror.strip(5), NREF_X, 51.0)
via(NREF_X, 51.0, 2, 3)
vertical(3, NREF_X, 1.54, 51.0)
via(mirror.strip(4) - 0.3, mirror_bar, 1, 2)
horizontal(2, mirror.strip(4) - 0.3, PMIR_X, mirror_bar)
via(PMIR_X, mirror_bar, 2, 3)
vertical(3, PMIR_X, 43.0, mirror_bar)
via(mp3.strip(1) - 0.3, mp3_bar, 1, 2)
horizontal(2, mp3.strip(1) - 0.3, mirror.strip(1) + 0.3, mirror_bar)
via(mirror.strip(1) + 0.3, mirror_bar, 1, 2)
via(mp3.strip(0), 52.5, 1, 2)
horizontal(2, mp3.strip(0), NB_X, 52.5)
via(NB_X, 52.5, 2, 3)
vertical(3, NB_X, sink_bar, 52.5)

# PB MIRROR
# MPB, M5, M5 and M7 on PB, VIN, TP, VIN, OUT under one gate bar.
pbrow = Mos("p", 16, 4, 4, 126.0, 50.0)
pbrow_bar = gates([(pbrow, range(4))])
pbrow.down([0], pbrow_bar)
pbrow.up([1, 3], 55.5)
via(sink.strip(0), 45.5, 1, 2)
vertical(2, sink.strip(0), 45.5, pbrow_bar)
via(sink.strip(0), pbrow_bar, 1, 2)
TP_X, OUT_X = pbrow.strip(2), pbrow.strip(4)
via(TP_X, 51.5, 1, 3)
via(OUT_X, 52.0, 1, 3)

# MIDDLE TAP ROWS
# Devices with their gate bar on top drop their VSS strips straight into the row below.
ptap(0, 58.0, WIDTH)
ptap(76.0, 74.0, WIDTH - 76.8)
for x in (0.4, WIDTH - 0.4):
    via(x, 47.39, 1, 2)
    via(x, 58.39, 1, 2)
    vertical(2, x, 47.39, 58.39)
vertical(1, WIDTH - 1.2, 58.4, 74.4)

# PORT BUSES
# Metal4 runs east from the left edge, where the ports are labelled. FB keeps to the top, away
# from OUT, and GATE runs 6 um from VREF.
NB_Y, FB_LOW_Y, OUT_Y, VREF_Y, MIR_Y, GATE_Y, FB_Y = 59.5, 72.04, 73.24, 78.0, 81.0, 84.0, 90.5
FB_DROP_X = 1.5
vertical(3, NB_X, 52.5, NB_Y)
via(NB_X, NB_Y, 3, 4)
horizontal(4, 0.5, NB_X, NB_Y)
horizontal(4, 0.5, 111.29, FB_Y)
horizontal(4, FB_DROP_X, 11.0, FB_LOW_Y)
via(FB_DROP_X, FB_Y, 3, 4)
via(FB_DROP_X, FB_LOW_Y, 3, 4)
vertical(3, FB_DROP_X, FB_LOW_Y, FB_Y)
horizontal(4, 0.5, 111.29, VREF_Y)
horizontal(4, 0.5, 55.53, GATE_Y)

# OTA TAIL M5
tail = Mos("n", 40, 4, 5, 4.0, 61.0)
tail_bar = gates([(tail, range(5))], "top")
tail.down([1, 3, 5], 58.4)
tail.join([0, 2, 4], 65.0)
via(20.0, NB_Y, 3, 4)
vertical(3, 20.0, NB_Y, tail_bar)
via(20.0, tail_bar, 1, 3)

# OTA INPUT PAIR M1 M2
# ABBA on MIR, TAIL, GATE, TAIL, MIR between gated-off end fingers, inside a substrate ring.
ptap(4.0, 70.5, 20.0)
ptap(4.0, 78.3, 20.0)
ptap(4.0, 71.28, 7.02, False)
ptap(23.22, 71.28, 7.02, False)
vertical(1, 3.2, 58.4, 70.89)
horizontal(1, 3.1, 4.4, 70.89)
ota_pair = Mos("n", 24, 2, 6, 6.7, 72.8)
fb_bar = gates([(ota_pair, [1, 4])])
vref_bar = gates([(ota_pair, [2, 3])], "top")
for finger in (0, 5):
    dummy_gate(ota_pair, finger, "top")
horizontal(1, 4.39, ota_pair.strip(0), vref_bar, 0.26)
horizontal(1, ota_pair.strip(6), 23.61, vref_bar, 0.26)
via(11.0, fb_bar, 1, 4)
via(13.0, vref_bar, 1, 4)
vertical(4, 13.0, vref_bar, VREF_Y, 0.38)
ota_pair.join([1, 5], 73.6)
ota_pair.join([2, 4], 74.8)
ota_pair.join([3], 76.0)
horizontal(2, ota_pair.strip(2), ota_pair.strip(4), 76.0)
TAIL_X = ota_pair.strip(4)
via(TAIL_X, 74.8, 2, 3)
via(TAIL_X, 65.0, 2, 3)
vertical(3, TAIL_X, 65.0, 74.8)
text("TAIL", 3, TAIL_X, 68.0)

# OTA MIRROR M3 M4
# ABBAABBA on MIR, VIN, GATE, VIN, MIR, VIN, GATE, VIN, MIR between gated-off end fingers.
rect(NWELL, 2.08, 79.75, 28.1, 93.12)
ntap(2.7, 91.5, 24.5)
ota_mirror = Mos("p", 80, 2, 10, 2.8, 82.5)
mir_bar = gates([(ota_mirror, range(1, 9))])
for finger in (0, 9):
    dummy_gate(ota_mirror, finger)
ota_mirror.down([1, 5, 9], mir_bar)
ota_mirror.up([0, 2, 4, 6, 8, 10], 92.0)
ota_mirror.join([3, 7], 86.5)
MIR_X, GATE_X = ota_mirror.strip(5), ota_pair.strip(3)
via(MIR_X, 73.6, 2, 3)
vertical(3, MIR_X, 73.6, mir_bar)
via(MIR_X, mir_bar, 1, 3)
via(MIR_X, MIR_Y, 3, 4)
via(GATE_X, 76.0, 2, 3)
vertical(3, GATE_X, 76.0, 86.5)
via(GATE_X, 86.5, 2, 3)
via(GATE_X, GATE_Y, 3, 4)
text("MIR", 4, 30.0, MIR_Y)

# VIN LINK
via(3.1, 55.5, 1, 3)
via(3.1, 92.0, 1, 3)
vertical(3, 3.1, 55.5, 92.0)

# INJECTOR TAILS M10 M11
# Two rows under one shared NB bar, SA VSS SB in the first and SB VSS SA in the second, so the
# pair is crossed and each device has one finger of each current direction.
SA_X, SB_X = 75.2, 76.4
tails_low = Mos("n", 16, 8, 4, 40.0, 61.0)
tails_high = Mos("n", 16, 8, 4, 40.0, 66.52)
tails_bar = gates([(tails_low, [1, 2])], "top")
gates([(tails_high, [1, 2])])
for finger in (0, 3):
    dummy_gate(tails_low, finger, "top")
    dummy_gate(tails_high, finger)
tails_low.down([0, 2, 4], 58.4)
tails_high.join([0, 2, 4], 67.3)
for device, y, net_x, riser in ((tails_low, 62.0, 1, SA_X), (tails_low, 64.0, 3, SB_X),
                                (tails_high, 68.5, 3, SA_X), (tails_high, 69.7, 1, SB_X)):
    via(device.strip(net_x), y, 1, 2)
    horizontal(2, device.strip(net_x), riser, y)
    via(riser, y, 2, 3)
via(61.1, tails_bar, 1, 3)
vertical(3, 61.1, NB_Y, tails_bar)
via(61.1, NB_Y, 3, 4)
text("NB", 4, 30.0, NB_Y)

# INJECTOR PAIR M8 M9
# One row of eight: dummy, M8, dummy, M9, M9, dummy, M8, dummy, on VSS SA MIR GATE SB GATE MIR SA VSS.
# Both halves sit on one centroid with mirrored current directions; all dummies are off on VSS.
pair = Mos("n", 40, 1, 8, 51.24, 74.0)
m8_bar = gates([(pair, [1, 6])])
m9_bar = gates([(pair, [3, 4])], "top")
for finger in (0, 7):
    dummy_gate(pair, finger, "top")
for finger in (2, 5):
    dummy_gate(pair, finger, "top", outer=False)
    via(sum(pair.poly(finger)) / 2, m9_bar, 1, 2)
via(pair.strip(0), m9_bar, 1, 2)
via(pair.strip(8), m9_bar, 1, 2)
horizontal(2, pair.strip(0), pair.strip(8), m9_bar)
ptap(pair.x - 1.78, pair.y, 5.0, False)
ptap(pair.right + 1.0, pair.y, 5.0, False)
horizontal(1, pair.x - 1.4, pair.strip(0), 76.5, 0.26)
horizontal(1, pair.strip(8), pair.right + 1.4, 76.5, 0.26)
pair.join([1, 7], 74.8)
pair.join([2, 6], 75.9)
pair.join([3, 5], 77.0)
PAIR_SA_X, PAIR_MIR_X, PAIR_GATE_X, PAIR_SB_X = (pair.strip(i) for i in (1, 2, 3, 4))
via(PAIR_SA_X, 74.8, 2, 3)
vertical(3, PAIR_SA_X, 62.0, 74.8)
via(PAIR_SA_X, 62.0, 2, 3)
via(PAIR_SB_X, 78.1, 1, 3)
vertical(3, PAIR_SB_X, 69.7, 78.1)
via(PAIR_SB_X, 69.7, 2, 3)
via(PAIR_MIR_X, 75.9, 2, 3)
vertical(3, PAIR_MIR_X, 75.9, MIR_Y)
via(PAIR_MIR_X, MIR_Y, 3, 4)
horizontal(4, MIR_X, PAIR_MIR_X, MIR_Y)
via(PAIR_GATE_X, 77.0, 2, 3)
vertical(3, PAIR_GATE_X, 77.0, GATE_Y)
via(PAIR_GATE_X, GATE_Y, 3, 4)
vertical(1, PAIR_SB_X, m9_bar, 80.8, 0.26)
via(PAIR_SB_X, 80.8, 1, 4)
vertical(4, PAIR_SB_X, VREF_Y, 80.8)
OUT_VIA_X = (pair.strip(6) + pair.strip(7)) / 2
via(OUT_VIA_X, m8_bar, 1, 4)

# DEGENERATION RESISTOR RD
# One straight 150 um rhigh along the top edge, above the capacitors. Drawn as short segments
# it was extracted as fifteen devices, and the regulator's operating point stopped converging.
# SA and SB return on Metal2 beside it, each over one half, with a dummy and a tie row above it.
RD_Y, RETURN_Y, RD_DUMMY_Y = 153.75, 152.8, 155.15
pcell("rhigh", 151.5, 153.5, 1, w="0.5u", l="150u", b="0")
pcell("rhigh", 151.5, RD_DUMMY_Y - 0.25, 1, w="0.5u", l="150u", b="0")
ptap(0, 156.2, 152.0)
for x in (1.22, 151.78):
    via(x, RD_Y, 1, 2)
    vertical(2, x, RETURN_Y, RD_Y)
    vertical(1, x, RD_DUMMY_Y, 156.6, 0.26)
horizontal(2, 1.22, SA_X, RETURN_Y)
horizontal(2, SB_X, 151.78, RETURN_Y)
for x, y in ((SA_X, 62.0), (SB_X, 64.0)):
    via(x, RETURN_Y, 2, 3)
    vertical(3, x, y, RETURN_Y)
text("SA", 3, SA_X, 100.0)
text("SB", 3, SB_X, 100.0)

# OPAMP MIRROR STACKS M3 M4
# Two rows of Y, Y1, Y2, VSS, X2, X1, X under one shared Y bar, the upper row mirrored, so the
# three-high stacks are crossed. Y and X leave on Metal3 over the outer fingers, mirrored.
Y_X, X_X = 85.34, 137.24
stacks_low = Mos("n", 12, 10, 6, 80.0, 59.6)
stacks_high = Mos("n", 12, 10, 6, 80.0, 63.12)
y_bar = gates([(stacks_low, range(6))], "top")
gates([(stacks_high, range(6))])
stacks_low.down([3], 58.4)
stacks_high.up([3], 66.0)
via(stacks_low.strip(0), 60.6, 1, 2)
horizontal(2, stacks_low.strip(0), Y_X, 60.6)
via(stacks_low.strip(6), 60.6, 1, 2)
horizontal(2, X_X, stacks_low.strip(6), 60.6)
via(stacks_high.strip(0), 63.67, 1, 2)
horizontal(2, stacks_high.strip(0), X_X, 63.67)
via(stacks_high.strip(6), 64.57, 1, 2)
horizontal(2, Y_X, stacks_high.strip(6), 64.57)
for x, y in ((Y_X, 60.6), (Y_X, 64.57), (X_X, 60.6), (X_X, 63.67)):
    via(x, y, 2, 3)
via(Y_X, y_bar, 1, 3)
ptap(79.0, 65.7, 64.0)
vertical(1, 79.4, 58.4, 66.1, 0.26)

# OPAMP SECOND STAGE M6
# Two three-high stacks back to back, OUT at both ends and VSS in the middle, a copy of M3.
m6 = Mos("n", 12, 10, 6, 80.0, 67.1)
x_bar = gates([(m6, range(6))], "top")
m6.down([3], 66.3)
via(X_X, x_bar, 1, 3)
for i in (0, 6):
    via(m6.strip(i), 68.1, 1, 2)

# WIND-UP CLAMP MCL
# Diode from X to OUT, beside M6. Drains and the gate on X, sources on the OUT line of M6.
clamp = Mos("n", 20, 0.6, 4, 144.0, 67.6)
clamp_bar = gates([(clamp, range(4))])
clamp.down([1, 3], clamp_bar)
for i in (0, 2, 4):
    via(clamp.strip(i), 68.1, 1, 2)
horizontal(2, m6.strip(0), clamp.strip(4), 68.1, 0.38)
via(clamp.strip(1), clamp_bar, 1, 2)
horizontal(2, X_X, clamp.strip(1), clamp_bar)
via(X_X, clamp_bar, 2, 3)

# OPAMP INPUT PAIR M1 M2
# ABBA on Y, TP, X, TP, Y between gated-off end fingers, in its own NWell on TP with a ring.
# Y, TP and X each cross the whole row on Metal2, over the fingers of both inputs alike.
rect(NWELL, 77.38, 75.4, 147.62, 91.72)
ntap(78.0, 76.02, 69.0)
ntap(78.0, 90.1, 69.0)
ntap(78.0, 77.02, 13.08, False)
ntap(146.0, 77.02, 13.08, False)
opamp_pair = Mos("p", 60, 10, 6, 80.0, 78.6)
vref_pair_bar = gates([(opamp_pair, [1, 4])])
fb_pair_bar = gates([(opamp_pair, [2, 3])], "top")
for finger in (0, 5):
    dummy_gate(opamp_pair, finger, "top")
for y, strips in ((80.0, [1, 5]), (83.3, [0, 2, 4, 6]), (86.6, [3])):
    for i in strips:
        via(opamp_pair.strip(i), y, 1, 2)
    horizontal(2, opamp_pair.strip(0), opamp_pair.strip(6), y)
horizontal(2, opamp_pair.strip(6), 146.5, 83.3)
via(146.5, 83.3, 1, 2)
via(Y_X, 80.0, 2, 3)
vertical(3, Y_X, 60.6, 80.0)
via(X_X, 86.6, 2, 3)
vertical(3, X_X, 60.6, 92.5)
via(TP_X, 83.3, 2, 3)
vertical(3, TP_X, 51.5, 83.3)
PAIR_CENTRE_X = opamp_pair.strip(3)
via(PAIR_CENTRE_X, vref_pair_bar, 1, 4)
via(PAIR_CENTRE_X, fb_pair_bar, 1, 4)
vertical(4, PAIR_CENTRE_X, fb_pair_bar, FB_Y)
text("Y", 3, Y_X, 70.0)
text("X", 3, X_X, 75.0)
text("TP", 3, TP_X, 57.0)

# OUT
via(OUT_X, 68.1, 2, 3)
via(OUT_X, OUT_Y, 3, 4)
horizontal(4, OUT_VIA_X, OUT_X, OUT_Y)
text("OUT", 4, 100.0, OUT_Y)

# MILLER CAPACITORS CM1 CM2
# The bottom plates (OUT) meet on Metal5 and the top plates (X) on TopMetal1.
# X reaches the wiring below through a TopVia1 on a Metal5 island just south of the right plate.
pcell("cmim", 26.0, 95.0, w="57u", l="57u")
pcell("cmim", 87.0, 95.0, w="57u", l="57u")
rect(METAL[5], 83.0, 130.0, 87.0, 133.0)
rect(METAL[6], 82.5, 120.0, 87.5, 123.0)
vertical(3, OUT_X, 52.0, 94.7)
via(OUT_X, 94.7, 3, 5)
via(X_X, 92.5, 3, 5)
rect(METAL[5], X_X - 0.5, 92.0, X_X + 0.5, 93.0)
rect(TOPVIA, X_X - 0.21, 92.29, X_X + 0.21, 92.71)
rect(METAL[6], X_X - 1.0, 91.5, X_X + 1.0, 95.5)

# POWER-DOWN BUSES
# PD runs on Metal4 and PDN on Metal5 through the bias area, where neither layer has other use.
PD_Y, PDN_Y, PDN_X = 46.0, 44.5, 42.0
horizontal(4, 0.5, 147.0, PD_Y)
horizontal(5, PDN_X, 144.77, PDN_Y)
via(7.0, mpu1_bar, 1, 4)
vertical(4, 7.0, PD_Y, mpu1_bar)

# POWER-DOWN NMOS
# MSPD, MNPD, MNBPD and the inverter's MNI on S, NREF, NB and PDN, under one PD bar.
switches = []
x = 138.0
for net in ("S", "NREF", "NB", "PDN"):
    switches.append(Mos("n", 1, 0.6, 1, x, 9.0))
    x = switches[-1].right + 0.6
switch_bar = gates([(device, [0]) for device in switches])
horizontal(1, 137.4, switches[0].strip(0), switch_bar, 0.26)
via(137.6, switch_bar, 1, 4)
horizontal(4, 137.6, 147.0, switch_bar)
vertical(4, 147.0, switch_bar, PD_Y)
for device in switches:
    device.up([0], 23.9)
for device, riser, y in zip(switches, (S_X, NREF_X, NB_X), (14.0, 15.5, 17.0)):
    device.up([1], y)
    via(device.strip(1), y, 1, 2)
    horizontal(2, riser, device.strip(1), y)
    via(riser, y, 2, 3)
vertical(3, NB_X, 17.0, 37.74)
inverter_n = switches[3]
inverter_n.up([1], 18.5)
via(inverter_n.strip(1), 18.5, 1, 5)
vertical(5, inverter_n.strip(1), 18.5, PDN_Y)

# POWER-DOWN PMOS
# The inverter's MPI, then MPPD1 and MPPD2 on PMIR and PB, in the free end of the PMOS row.
mpi = Mos("p", 2, 0.5, 1, 88.0, 50.0)
mpi_bar = gates([(mpi, [0])])
horizontal(1, 87.3, mpi.strip(0), mpi_bar, 0.26)
via(87.5, mpi_bar, 1, 4)
vertical(4, 87.5, PD_Y, mpi_bar)
mppd1 = Mos("p", 1, 0.5, 1, 91.0, 50.0)
mppd2 = Mos("p", 1, 0.5, 1, 94.0, 50.0)
mppd_bar = gates([(mppd1, [0]), (mppd2, [0])])
via(93.0, mppd_bar, 1, 5)
vertical(5, 93.0, PDN_Y, mppd_bar)
for device in (mpi, mppd1, mppd2):
    device.up([0], 55.5)
via(mpi.strip(1), 50.5, 1, 5)
vertical(5, mpi.strip(1), PDN_Y, 50.5)
via(mppd1.strip(1), 50.5, 1, 4)
vertical(4, mppd1.strip(1), 50.5, 51.5)
horizontal(4, mppd1.strip(1), PMIR_X, 51.5)
via(PMIR_X, 51.5, 3, 4)
vertical(3, PMIR_X, 49.0, 51.5)
via(mppd2.strip(1), 50.5, 1, 4)
horizontal(4, mppd2.strip(1), sink.strip(0), 50.5)
via(sink.strip(0), 50.5, 2, 4)
vertical(2, sink.strip(0), pbrow_bar, 50.5)

# GATE AND MIR PULL-UPS
# MPG and MPM in their own NWell beside the injector, VIN brought over from the OTA mirror's tap.
rect(NWELL, 38.9, 84.6, 43.9, 92.7)
mpg = Mos("p", 4, 0.5, 1, 40.0, 86.0)
mpm = Mos("p", 1, 0.5, 1, mpg.right + 0.6, 86.0)
rect(PSD, mpg.x, mpg.y - 0.4, mpm.right, mpg.top + 0.4)
pullup_gate_bar = gates([(mpg, [0]), (mpm, [0])])
via(PDN_X, pullup_gate_bar, 1, 5)
vertical(5, PDN_X, PDN_Y, pullup_gate_bar)
ntap(39.6, 91.0, 3.6)
horizontal(1, 26.0, 40.0, 91.5, 0.4)
mpg.up([0], 91.5)
mpm.up([0], 91.5)
via(mpg.strip(1), 88.0, 1, 3)
vertical(3, mpg.strip(1), GATE_Y, 88.0)
via(mpg.strip(1), GATE_Y, 3, 4)
via(mpm.strip(1), 86.5, 1, 3)
vertical(3, mpm.strip(1), MIR_Y, 86.5)
via(mpm.strip(1), MIR_Y, 3, 4)

# One ThickGateOx shape over every device and tap keeps the TGO spacing rules out of play.
rect(THICKOX, -0.5, -0.5, WIDTH + 0.5, 93.7)

# PORTS
label("VSS", 1, 5.0, 0.39)
label("VIN", 3, 3.1, 60.0)
label("FB", 4, 0.8, FB_Y)
label("VREF", 4, 0.8, VREF_Y)
label("GATE", 4, 0.8, GATE_Y)
label("PD", 4, 0.8, PD_Y)
label("NB", 4, 0.8, NB_Y)
text("PMIR", 3, PMIR_X, 30.0)
text("NREF", 3, NREF_X, 30.0)
text("NR", 3, NR_X, 20.0)

layout.write(out)
