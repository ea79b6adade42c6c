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


def dummy(kind, w, l, x, y, side="bottom"):
    """One finger with gate, drain and source joined on Metal1; returns it and the joint's y."""
    device = Mos(kind, w, l, 1, x, y)
    centre = gates([(device, [0])], side)
    edge = device.y if side == "bottom" else device.top
    for i in (0, 1):
        vertical(1, device.strip(i), centre, edge, 0.16)
    horizontal(1, device.strip(0) - 0.08, device.strip(1) + 0.08, centre, 0.26)
    return device, centre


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
# MN1 has one finger after every eight of MN2, in two rows of 45 fingers.
NR_X, PMIR_X, NREF_X, S_X, NB_X = 119.5, 120.5, 121.5, 122.5, 123.5  # Metal3 risers
for row_y in (2.5, 26.0):
    x, devices, ones, twos = 2.0, [], [], []
    for count in (4, 0, 8, 0, 8, 0, 8, 0, 8, 0, 4):
        if count:
            device = Mos("n", 20 * count, 2, count, x, row_y)
            twos.append(device)
        else:
            device = Mos("n", 20, 2, 1, x, row_y)
            ones.append(device)
        devices.append((device, range(device.ng)))
        x = device.right + 0.6
    bar = gates(devices)
    horizontal(1, devices[-1][0].poly(0)[0], NREF_X, bar, 0.26)
    via(NREF_X, bar, 1, 3)
    nr_y, pmir_y = row_y + 3.0, row_y + 17.0
    for device in ones:
        device.down([0], bar)
        device.up([1], row_y + 21.4)
    for device in twos:
        for i in range(0, device.ng + 1, 2):
            via(device.strip(i), nr_y, 1, 2)
        for i in range(1, device.ng, 2):
            via(device.strip(i), pmir_y, 1, 2)
    horizontal(2, twos[0].strip(0), NR_X, nr_y, 0.5)
    horizontal(2, twos[0].strip(1), PMIR_X, pmir_y, 0.5)
    via(NR_X, nr_y, 2, 3)
    via(PMIR_X, pmir_y, 2, 3)
vertical(3, NR_X, 5.5, 29.0)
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

mp3 = Mos("p", 4, 2, 1, 104.0, 50.0)
mirror = Mos("p", 16, 2, 4, mp3.right + 0.6, 50.0)
mirror_bar = gates([(mp3, [0]), (mirror, range(4))])
# PMOS PCells 0.6 um apart leave a pSD notch under pSD.b, so the gap is filled.
rect(PSD, mp3.x, mp3.y - 0.4, mirror.right, mirror.top + 0.4)
mirror.down([2], mirror_bar)
mirror.up([1, 3], 55.5)
mp3.up([1], 55.5)
mirror.join([0, 4], 51.0)
horizontal(2, mirror.strip(4), NREF_X, 51.0)
via(NREF_X, 51.0, 2, 3)
vertical(3, NREF_X, 1.74, 51.0)
horizontal(1, mirror.poly(3)[1], PMIR_X, mirror_bar, 0.26)
via(PMIR_X, mirror_bar, 1, 3)
vertical(3, PMIR_X, 43.0, mirror_bar)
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
ptap(26.0, 83.0, 50.0)
ptap(76.0, 74.0, WIDTH - 76.8)
for x in (0.4, WIDTH - 0.4):
    via(x, 47.39, 1, 2)
    via(x, 58.39, 1, 2)
    vertical(2, x, 47.39, 58.39)
vertical(1, 26.6, 58.4, 83.4)
vertical(1, WIDTH - 1.2, 58.4, 74.4)

# PORT BUSES
# Metal4 runs east from the left edge, where the ports are labelled.
NB_Y, OUT_Y, FB_Y, VREF_Y, GATE_Y, MIR_Y = 59.5, 70.74, 72.04, 77.7, 79.5, 80.5
vertical(3, NB_X, 52.5, NB_Y)
via(NB_X, NB_Y, 3, 4)
horizontal(4, 20.0, NB_X, NB_Y)
horizontal(4, 0.5, 105.0, FB_Y)
horizontal(4, 0.5, 95.0, VREF_Y)
horizontal(4, 0.5, 38.03, GATE_Y)

# OTA TAIL M5
tail = Mos("n", 40, 4, 5, 4.0, 61.0)
tail_bar = gates([(tail, range(5))], "top")
tail.down([1, 3, 5], 58.4)
tail.join([0, 2, 4], 65.0)
via(20.0, NB_Y, 3, 4)
vertical(3, 20.0, NB_Y, tail_bar)
via(20.0, tail_bar, 1, 3)

# OTA INPUT PAIR M1 M2
# ABBA on MIR, TAIL, GATE, TAIL, MIR, with a grounded dummy at each end, inside a substrate ring.
ptap(4.0, 70.5, 20.0)
ptap(4.0, 78.3, 20.0)
ptap(4.0, 71.28, 7.02, False)
ptap(23.22, 71.28, 7.02, False)
vertical(1, 3.2, 58.4, 70.89)
horizontal(1, 3.1, 4.4, 70.89)
ota_left, joint = dummy("n", 4, 2, 5.8, 72.8)
horizontal(1, 4.39, ota_left.strip(0), joint, 0.26)
ota_pair = Mos("n", 16, 2, 4, ota_left.right + 0.6, 72.8)
ota_right, joint = dummy("n", 4, 2, ota_pair.right + 0.6, 72.8)
horizontal(1, ota_right.strip(1), 23.61, joint, 0.26)
fb_bar = gates([(ota_pair, [0, 3])])
vref_bar = gates([(ota_pair, [1, 2])], "top")
via(11.0, fb_bar, 1, 4)
via(13.0, vref_bar, 1, 4)
ota_pair.join([0, 4], 73.6)
ota_pair.join([1, 3], 74.8)
ota_pair.join([2], 76.0)
horizontal(2, 13.8, 16.19, 76.0)
TAIL_X = ota_pair.strip(1)
via(TAIL_X, 74.8, 2, 3)
via(TAIL_X, 65.0, 2, 3)
vertical(3, TAIL_X, 65.0, 74.8)

# OTA MIRROR M3 M4
# ABBAABBA on MIR, VIN, GATE, VIN, MIR, VIN, GATE, VIN, MIR.
rect(NWELL, 2.08, 79.75, 25.22, 93.12)
ntap(2.7, 91.5, 21.9)
ota_mirror = Mos("p", 64, 2, 8, 4.0, 82.5)
mir_bar = gates([(ota_mirror, range(8))])
ota_mirror.down([0, 4, 8], mir_bar)
ota_mirror.up([1, 3, 5, 7], 92.0)
ota_mirror.join([2, 6], 86.5)
MIR_X = ota_mirror.strip(4)
via(MIR_X, 73.6, 2, 3)
vertical(3, MIR_X, 73.6, mir_bar)
via(MIR_X, mir_bar, 1, 3)
via(MIR_X, MIR_Y, 3, 4)
via(16.0, 76.0, 2, 3)
vertical(3, 16.0, 76.0, 86.5)
via(16.0, 86.5, 2, 3)
via(16.0, GATE_Y, 3, 4)

# VIN LINK
via(3.1, 55.5, 1, 3)
via(3.1, 92.0, 1, 3)
vertical(3, 3.1, 55.5, 92.0)

# INJECTOR TAILS M10 M11
SA_X, SB_X = 28.0, 48.0
injector_tail = Mos("n", 16, 8, 2, 30.0, 61.0)
injector_bar = gates([(injector_tail, [0, 1])], "top")
injector_tail.down([1], 58.4)
via(injector_tail.strip(0), 63.0, 1, 2)
horizontal(2, SA_X, injector_tail.strip(0), 63.0)
via(injector_tail.strip(2), 63.0, 1, 2)
horizontal(2, injector_tail.strip(2), SB_X, 63.0)
via(38.0, NB_Y, 3, 4)
vertical(3, 38.0, NB_Y, injector_bar)
via(38.0, injector_bar, 1, 3)

# INJECTOR PAIR M8 M9
m8 = Mos("n", 10, 1, 1, 33.5, 71.5)
m9 = Mos("n", 10, 1, 1, 36.5, 71.5)
m8_bar = gates([(m8, [0])])
m9_bar = gates([(m9, [0])])
via(m8.strip(0), MIR_Y, 1, 4)
horizontal(4, MIR_X, m8.strip(0), MIR_Y)
via(m9.strip(1), GATE_Y, 1, 4)
via(m8.strip(1), 76.0, 1, 2)
horizontal(2, SA_X, m8.strip(1), 76.0)
via(m9.strip(0), 74.0, 1, 2)
horizontal(2, m9.strip(0), SB_X, 74.0)
via(m8.poly(0)[0] + 0.5, m8_bar, 1, 4)
via(m9.poly(0)[0] + 0.5, m9_bar, 1, 3)
vertical(3, m9.poly(0)[0] + 0.5, m9_bar, VREF_Y)
via(m9.poly(0)[0] + 0.5, VREF_Y, 3, 4)

# DEGENERATION RESISTOR RD
# One straight 150 um rhigh along the top edge, above the capacitors. Drawn as short segments
# it was extracted as fifteen devices, and the regulator's operating point stopped converging.
RD_Y = 153.75
pcell("rhigh", 151.5, 153.5, 1, w="0.5u", l="150u", b="0")
via(1.22, RD_Y, 1, 2)
via(151.78, RD_Y, 1, 2)
horizontal(2, 1.22, SA_X, RD_Y)
horizontal(2, SB_X, 151.78, RD_Y)
for x, y1, y2 in ((SA_X, 63.0, 76.0), (SB_X, 63.0, 74.0)):
    via(x, y1, 2, 3)
    via(x, y2, 2, 3)
    via(x, RD_Y, 2, 3)
    vertical(3, x, y1, RD_Y)

# OPAMP MIRROR STACKS M3 M4
# Y, Y1, Y2, VSS, X2, X1, X in one active area, all six gates on Y.
Y_X, FB_X, X_X = 86.0, 105.0, 115.0
stacks = Mos("n", 24, 10, 6, 80.0, 61.0)
y_bar = gates([(stacks, range(6))], "top")
stacks.up([0], y_bar)
stacks.down([3], 58.4)
via(stacks.strip(6), 63.0, 1, 2)
horizontal(2, X_X, stacks.strip(6), 63.0)
via(X_X, 63.0, 2, 3)
via(Y_X, y_bar, 1, 3)

# OPAMP SECOND STAGE M6
m6 = Mos("n", 12, 10, 3, 80.0, 68.5)
x_bar = gates([(m6, range(3))])
m6.up([3], 74.4)
horizontal(1, m6.strip(3), X_X + 0.2, x_bar, 0.26)
via(X_X, x_bar, 1, 3)
via(m6.strip(0), 70.0, 1, 4)
horizontal(2, m6.strip(0), OUT_X, 70.0)
via(OUT_X, 70.0, 2, 3)
vertical(4, m6.strip(0), 70.0, OUT_Y)
horizontal(4, m8.poly(0)[0] + 0.5, m6.strip(0), OUT_Y)

# OPAMP INPUT PAIR M1 M2
# ABBA on Y, TP, X, TP, Y in its own NWell on TP, with dummies on TP and an NWell ring.
rect(NWELL, 77.38, 75.4, 147.62, 91.72)
ntap(78.0, 76.02, 69.0)
ntap(78.0, 90.1, 69.0)
ntap(78.0, 77.02, 13.08, False)
ntap(146.0, 77.02, 13.08, False)
opamp_left, joint = dummy("p", 10, 10, 80.5, 78.6)
horizontal(1, 78.5, opamp_left.strip(0), joint, 0.26)
opamp_pair = Mos("p", 40, 10, 4, opamp_left.right + 0.6, 78.6)
opamp_right, joint = dummy("p", 10, 10, opamp_pair.right + 0.6, 78.6)
horizontal(1, opamp_right.strip(1), 146.5, joint, 0.26)
rect(PSD, opamp_left.x, 78.2, opamp_right.right, 89.0)
vref_pair_bar = gates([(opamp_pair, [0, 3])])
fb_pair_bar = gates([(opamp_pair, [1, 2])], "top")
opamp_pair.join([0, 4], 80.0)
opamp_pair.join([1, 3], 83.0)
opamp_pair.join([2], 86.0)
horizontal(2, Y_X, opamp_pair.strip(0), 80.0)
via(Y_X, 80.0, 2, 3)
vertical(3, Y_X, y_bar, 80.0)
horizontal(2, opamp_pair.strip(3), 146.5, 83.0)
via(146.5, 83.0, 1, 2)
via(TP_X, 83.0, 2, 3)
vertical(3, TP_X, 51.5, 83.0)
horizontal(2, opamp_pair.strip(2), X_X + 0.19, 86.0)
via(X_X, 86.0, 2, 3)
via(95.0, vref_pair_bar, 1, 4)
via(FB_X, FB_Y, 3, 4)
vertical(3, FB_X, FB_Y, fb_pair_bar)
via(FB_X, fb_pair_bar, 1, 3)

# MILLER CAPACITORS CM1 CM2
# The bottom plates (OUT) meet on Metal5 and the top plates (X) on TopMetal1.
# X reaches the wiring below through a TopVia1 on a Metal5 island just south of the right plate.
pcell("cmim", 26.0, 95.0, w="57u", l="57u")
pcell("cmim", 87.0, 95.0, w="57u", l="57u")
rect(METAL[5], 83.0, 130.0, 87.0, 133.0)
rect(METAL[6], 82.5, 120.0, 87.5, 123.0)
vertical(3, OUT_X, 52.0, 94.7)
via(OUT_X, 94.7, 3, 5)
vertical(3, X_X, 63.0, 92.5)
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
horizontal(1, 24.0, 40.0, 91.5, 0.4)
mpg.up([0], 91.5)
mpm.up([0], 91.5)
via(mpg.strip(1), 88.0, 1, 3)
vertical(3, mpg.strip(1), GATE_Y, 88.0)
via(mpg.strip(1), GATE_Y, 3, 4)
horizontal(4, 38.0, mpg.strip(1), GATE_Y)
via(mpm.strip(1), 86.5, 1, 3)
vertical(3, mpm.strip(1), MIR_Y, 86.5)
via(mpm.strip(1), MIR_Y, 3, 4)
horizontal(4, m8.strip(0), mpm.strip(1), MIR_Y)

# WIND-UP CLAMP MCL
# Diode from X to OUT. Drains and the gate on X, sources drop to the OUT line on Metal2 below.
clamp = Mos("n", 20, 0.6, 8, 119.0, 70.2)
clamp_bar = gates([(clamp, range(8))])
clamp.down([0], clamp_bar)
clamp.join(range(0, 9, 2), 71.5)
for strip in range(1, 8, 2):
    via(clamp.strip(strip), 70.0, 1, 2)
clamp.down(range(1, 8, 2), 70.0)
horizontal(2, X_X, clamp.strip(0), 71.5)
via(X_X, 71.5, 2, 3)

# One ThickGateOx shape over every device and tap keeps the TGO spacing rules out of play.
rect(THICKOX, -0.5, -0.5, WIDTH + 0.5, 93.7)

# PORTS
label("VSS", 1, 5.0, 0.39)
label("VIN", 3, 3.1, 60.0)
label("FB", 4, 0.8, FB_Y)
label("VREF", 4, 0.8, VREF_Y)
label("GATE", 4, 0.8, GATE_Y)
label("PD", 4, 0.8, PD_Y)

layout.write(out)
