"""Drawn geometry of the RF devices of the four drawn leaves, as the scripts in layout/ draw them."""

import math
from dataclasses import dataclass

# Cut rules of the kit's Magic tech: least drawn area, pitch and cut size of each cut layer
CUT_RULES = {
    "licon": (0.17, 0.34, 0.17),
    "mcon": (0.17, 0.36, 0.17),
    "via1": (0.26, 0.32, 0.15),
    "via2": (0.28, 0.40, 0.20),
    "via3": (0.32, 0.40, 0.20),
}
VIA_FIGURES = {"via1": "rcvia", "via2": "rcvia2", "via3": "rcvia3"}

# widths of the li and metal1 over a source or drain column, and of the metal1 gate bars
LI_COLUMN = 0.17
METAL1_COLUMN = 0.23
METAL1_BAR = 0.30
POLY_BAR = 0.34
# poly from the channel's edge to the near edge of the bar's licon
NECK = 0.19
# the kit's generator contacts a full column over the finger's width less this
FULL_MARGIN = 0.12


def cut_count(layer, length):
    """Cuts in a row along a drawn contact area of this length."""
    least, pitch, _ = CUT_RULES[layer]
    if length < least - 1e-9:
        raise ValueError(f"a {layer} area of {length:.3f} um holds no cut")
    return math.floor((length - least) / pitch + 1e-9) + 1


def cut_span(layer, span):
    """Number of cuts along a drawn area, and the span from the first cut's edge to the last's
    (the generator centres its cuts in the area)."""
    count = cut_count(layer, span[1] - span[0])
    _, pitch, size = CUT_RULES[layer]
    middle = (span[0] + span[1]) / 2
    half = ((count - 1) * pitch + size) / 2
    return count, (middle - half, middle + half)


def finger_pitch(length, fingers):
    """Column pitch as the generator spaces fingers (a short gate is stretched to 0.19 um)."""
    end = 0.095 if fingers > 1 and length < 0.185 else length / 2
    return 2 * (end + 0.145)


def finger_centres(centre, fingers, length):
    pitch = finger_pitch(length, fingers)
    return [centre + (k + 0.5 - fingers / 2) * pitch for k in range(fingers)]


def column_centres(centre, fingers, length, indices):
    pitch = finger_pitch(length, fingers)
    return [centre + (i - fingers / 2) * pitch for i in indices]


def cut_at(layer, x, drawn):
    """The span of the cuts of a drawn square contact of this size centred on x."""
    return cut_span(layer, (x - drawn / 2, x + drawn / 2))[1]


# path elements, each in series with the next

@dataclass(frozen=True)
class Cuts:
    """A number of equal cuts in parallel; figure names the kit's resistance a cut."""
    figure: str
    count: int


@dataclass(frozen=True)
class Wire:
    """A metal run carrying the whole current; sheet may be two layers in parallel ("rm2||rm3")."""
    sheet: str
    length: float
    width: float
    parallel: int = 1


@dataclass(frozen=True)
class Collect:
    """A line that takes its current in evenly along span and gives it out at the exits (spans,
    inside or beyond it); parallel equal copies."""
    sheet: str
    width: float
    span: tuple
    exits: tuple
    parallel: int = 1


@dataclass(frozen=True)
class Parallel:
    """Paths (tuples of elements) side by side."""
    paths: tuple


# devices, in microns: a column's spans from its row's centre along the finger's width, a strap's
# or bar's along the row in the leaf's own coordinates

@dataclass(frozen=True)
class Column:
    """One source or drain column: its diffusion contacts, mcons and via1 as drawn areas, and
    the via2 cuts stacked on it."""
    contacts: tuple
    mcons: tuple
    via1: tuple
    via2: int = 0


@dataclass(frozen=True)
class Terminal:
    net: str
    columns: int
    column: Column
    path: tuple = ()


@dataclass(frozen=True)
class Feed:
    """Both gate bars, each a path from the bar's fingers to the point where they join, then the
    route from there to the net's source (its coupling capacitor's plate). Uncontacted fingers
    take their gate through the poly bar from a neighbour."""
    bars: tuple
    route: tuple = ()
    uncontacted: int = 0


@dataclass(frozen=True)
class Device:
    """A device of the drawn leaves; one without a feed has a DC gate behind its own filter
    resistor, and gets no gate estimate."""
    name: str
    cell: str
    model: str
    fingers: int
    width: float
    length: float
    gate: str
    drain: Terminal
    source: Terminal
    feed: Feed = None


@dataclass(frozen=True)
class Copy:
    """A device drawn with the same columns as another, which takes its figures scaled by finger
    count."""
    name: str
    cell: str
    model: str
    fingers: int
    gate: str
    drain: str
    source: str
    copy_of: str


def full_column(width, via1):
    full = (-(width - FULL_MARGIN) / 2, (width - FULL_MARGIN) / 2)
    return Column(full, full, via1)


def gate_stacks(xs, *layers):
    """Stacks of single cuts at each x, from metal1 up through the given via layers."""
    return tuple(Cuts(VIA_FIGURES[layer], len(xs)) for layer in layers)


def exits_at(xs, layer="via1", drawn=0.26):
    return tuple(cut_at(layer, x, drawn) for x in xs)


# lna_input: M1 row of 68 fingers at y = 0 (dummy, 32 of M1, M1D, 32 of M1, dummy), M2 in two
# halves of 32 at x = -9.3 and 9.3, y = 5.57, and M3 of 64 at y = 12.17

M1_FINGERS = [k for k in range(1, 67) if k not in (33, 34)]
M1_X = dict(enumerate(finger_centres(0.0, 68, 0.15)))
NX_LINKS = [M1_X[k] for k in (9, 25, 42, 58)]
GN_BOTTOM = [*range(2, 31, 2), *range(36, 65, 2)]
GN_TOP = [k for k in GN_BOTTOM if all(abs(M1_X[k] - link) >= 0.8 for link in NX_LINKS)]
M1_SPAN = (M1_X[1], M1_X[66])
GN_TOP_LEFT = [M1_X[k] for k in GN_TOP if M1_X[k] < 0]

M2_HALF = finger_centres(-9.3, 32, 0.15)
M2_NX = column_centres(-9.3, 32, 0.15, range(0, 33, 2))
M2_OUT1 = column_centres(-9.3, 32, 0.15, range(1, 32, 2))
M2_RAIL = (M2_HALF[1], finger_centres(9.3, 32, 0.15)[31])

M3_X = finger_centres(0.0, 64, 0.15)
M3_STACKS = M3_X[1::2]
M3_OUT1 = column_centres(0.0, 64, 0.15, range(1, 64, 2))

# OUT1's metal3 verticals at both row ends, between M2's buses and M3's
OUT1_LEFT = (-16.65, -16.15)
OUT1_RIGHT = (16.15, 16.65)
OUT1_VERTICALS = Wire("rm3", 11.32 - 6.22, 0.5, parallel=2)

# each NX link: a row of seven via2 onto metal3 from M1's strap at y = 1.05, up to M2's at 4.57,
# and seven down
NX_LINK_VIA = 2.68
NX_LINK = (Cuts("rcvia2", 7), Wire("rm3", 4.57 - 1.05, 0.4), Cuts("rcvia2", 7))

STACK = ("via1", "via2", "via3")

M1 = Device(
    "M1", "lna_input", "nfet", 64, 4.0, 0.15, "GN",
    Terminal("nx", 32, Column((-1.785, 1.785), (-1.69, 1.69), (0.92, 1.18)), path=(
        Collect("rm2", 0.5, (-15.36, 15.36), exits_at(NX_LINKS, "via2", NX_LINK_VIA)),
        Parallel((NX_LINK,) * 4),
    )),
    # VSS columns only: the row's strap to the port is Rstack_vss in lna_core
    Terminal("VSS", 34, Column((-1.785, 1.785), (-1.69, 1.69), (-1.5, -0.7))),
    Feed(bars=(
        # bottom bar: a stack under every other finger, straight onto Cn's plate on metal4
        (Collect("rm1", METAL1_BAR, M1_SPAN, exits_at([M1_X[k] for k in GN_BOTTOM])),
         *gate_stacks(GN_BOTTOM, *STACK)),
        # top bar: fewer stacks (none next to an NX link), onto metal4 strips 1 um wide that end
        # at both row ends, and down the row ends' verticals to Cn's plate
        (Collect("rm1", METAL1_BAR, M1_SPAN, exits_at([M1_X[k] for k in GN_TOP])),
         *gate_stacks(GN_TOP, *STACK),
         Collect("rm4", 1.0, (GN_TOP_LEFT[0], GN_TOP_LEFT[-1]), ((-18.3, -17.3),), parallel=2),
         Wire("rm4", 2.27 + 4.4, 1.0, parallel=2)),
    ), uncontacted=4),
)

M2 = Device(
    "M2", "lna_input", "nfet", 64, 4.0, 0.15, "VCAS",
    # OUT1 columns keep 1.87 um of contacts and one mcon; each half's metal3 bus runs to its
    # row end's vertical, and the verticals join M3's bus, where OUT1 is taken
    Terminal("OUT1", 32, Column((-0.765, 1.105), (0.5, 0.8), (0.52, 0.78), via2=1), path=(
        Collect("rm3", 0.34, (M2_OUT1[0], M2_OUT1[-1]), (OUT1_LEFT,), parallel=2),
        OUT1_VERTICALS,
    )),
    Terminal("nx", 34, Column((-1.785, 1.785), (-1.69, 1.69), (-1.13, -0.87)), path=(
        Collect("rm2", 0.5, (M2_NX[0], M2_NX[-1]), exits_at(NX_LINKS[:2], "via2", NX_LINK_VIA), parallel=2),
    )),
    Feed(bars=(
        # bottom bar: via1 on every other finger onto a metal2 rail 0.36 um wide, joined at the
        # left end, then up the join to the via arrays
        (Collect("rm1", METAL1_BAR, (M2_HALF[0], M2_HALF[-1]), exits_at(M2_HALF[1::2]), parallel=2),
         Cuts("rcvia", 32),
         Collect("rm2", 0.36, M2_RAIL, ((-19.5, -19.1),)),
         Wire("rm2", 6.2 - 3.3, 0.4)),
        (Collect("rm1", METAL1_BAR, (M2_HALF[0], M2_HALF[-1]), exits_at(M2_HALF[1::2]), parallel=2),
         Cuts("rcvia", 32),
         Collect("rm2", 0.36, M2_RAIL, ((-19.5, -19.1),))),
    ), route=(
        # via2 and via3 arrays onto metal4, 15.6 um to x = -34.3, down 2.6 um to the band that
        # gathers Ccas's top-plate strips
        Cuts("rcvia2", 8), Cuts("rcvia3", 8),
        Wire("rm4", 34.6 - 19.0, 0.6), Wire("rm4", 7.6 - 5.0, 0.6),
        Collect("rm4", 0.7, (-85.565, -37.895), ((-34.6, -34.0),)),
    )),
)

M3 = Device(
    "M3", "lna_input", "pfet", 64, 4.0, 0.15, "GP",
    # OUT1 columns keep 1.19 um of contacts and one mcon, onto a metal3 bus joined at both ends
    Terminal("OUT1", 32, Column((-1.105, 0.085), (-1.0, -0.7), (-0.98, -0.72), via2=1), path=(
        Collect("rm3", 0.34, (M3_OUT1[0], M3_OUT1[-1]), (OUT1_LEFT, OUT1_RIGHT)),
    )),
    # VDD columns are fully contacted but their li reaches mcons over the upper 2.09 um only
    Terminal("VDD", 33, Column((-1.785, 1.785), (-0.4, 1.69), (0.7, 1.5))),
    Feed(bars=(
        # top bar straight onto Cp's plate
        (Collect("rm1", METAL1_BAR, (M3_X[0], M3_X[-1]), exits_at(M3_STACKS)),
         *gate_stacks(M3_STACKS, *STACK)),
        # bottom bar onto a metal4 strip 0.8 um wide, up both row ends' verticals to the plate
        (Collect("rm1", METAL1_BAR, (M3_X[0], M3_X[-1]), exits_at(M3_STACKS)),
         *gate_stacks(M3_STACKS, *STACK),
         Collect("rm4", 0.8, (M3_STACKS[0], M3_STACKS[-1]), ((-18.3, -17.3), (17.3, 18.3))),
         Wire("rm4", 16.6 - 9.9, 1.0, parallel=2)),
    )),
)

# lna_feedback: SF1 of 12 fingers at (43.0, 41.5), its sink in five rows of twelve at x = 46.5

SF1_X = finger_centres(43.0, 12, 0.15)
SF1_SOURCE = column_centres(43.0, 12, 0.15, range(1, 12, 2))
SF1_BAR = (Collect("rm1", METAL1_BAR, (SF1_X[0], SF1_X[-1]), exits_at([40.9])),
           Cuts("rcvia", 1), Cuts("rcvia2", 1))
SINK1_SOURCE = column_centres(46.5, 12, 1.0, range(1, 12, 2))
SOURCE_VIA2 = (cut_at("via2", 47.92, 0.32),)

SF1 = Device(
    "SF1", "lna_feedback", "nfet", 12, 5.0, 0.15, "gate",
    Terminal("VDD", 7, full_column(5.0, (1.08, 1.92))),
    Terminal("source", 6, full_column(5.0, (-1.92, -1.08)), path=(
        # metal2 strap 1.2 um wide to the via2 beyond its right end, then 2.4 um of the metal3
        # spine down to RF's end
        Collect("rm2", 1.2, (SF1_SOURCE[0], SF1_SOURCE[-1]), SOURCE_VIA2),
        Cuts("rcvia2", 1),
        Wire("rm3", 40.0 - 37.6, 0.8),
    )),
    Feed(bars=(
        SF1_BAR,
        # the bottom bar reaches the top one's via3 on a metal3 join
        SF1_BAR + (Wire("rm3", 44.27 - 38.73, 0.4),),
    ), route=(
        # via3 onto metal4, across RG to Cs's plate
        Cuts("rcvia3", 1), Wire("rm4", 41.2 - 24.285, 0.6),
    )),
)

SF1_SINK = Device(
    "SF1 sink", "lna_feedback", "nfet", 60, 2.0, 1.0, "VNSINK",
    Terminal("source", 30, full_column(2.0, (0.28, 0.72)), path=(
        # each row's metal2 strap to its via2 on the spine, and the spine up to SF1's via2
        Collect("rm2", 0.5, (SINK1_SOURCE[0], SINK1_SOURCE[-1]), SOURCE_VIA2, parallel=5),
        Cuts("rcvia2", 5),
        Collect("rm3", 0.8, (15.4, 33.0), ((39.9, 40.1),)),
    )),
    Terminal("VSS", 35, full_column(2.0, (-0.72, -0.28))),
)

# lna_buffer: SF2 of 24 fingers at (0, 30), its sink in five rows of forty at x = 52

SF2_X = finger_centres(0.0, 24, 0.15)
SF2_RFOUT = column_centres(0.0, 24, 0.15, range(1, 24, 2))
SF2_BAR = (Collect("rm1", METAL1_BAR, (SF2_X[0], SF2_X[-1]), exits_at([-3.0, 3.0])),
           *gate_stacks([-3.0, 3.0], *STACK))
SINK2_COLUMNS = column_centres(52.0, 40, 1.0, range(0, 41, 2))
SINK2_STRIPES = [SINK2_COLUMNS[0] + 3.2 + 6.45 * k for k in (0, 2, 4, 6)]

SF2 = Device(
    "SF2", "lna_buffer", "nfet", 24, 5.0, 0.15, "gate",
    Terminal("VDD", 13, full_column(5.0, (-2.1, -0.5))),
    Terminal("RFOUT", 12, full_column(5.0, (0.5, 2.1)), path=(
        # strap on metal2 and metal3 to its right end, the trunk down, via3 onto the RFOUT plate
        Collect("rm2||rm3", 1.8, (SF2_RFOUT[0], SF2_RFOUT[-1]), ((6.6, 12.5),)),
        Wire("rm3", 28.4 - 20.6, 2.0),
        Cuts("rcvia3", 40),
    )),
    Feed(bars=(
        SF2_BAR,
        SF2_BAR + (Wire("rm4", 32.81 - 27.19, 1.0, parallel=2),),
    ), route=(
        # both metal4 verticals from Cb's plate up to the bottom bar
        Wire("rm4", 27.19 - 13.955, 1.0, parallel=2),
    )),
)

SF2_SINK = Device(
    "SF2 sink", "lna_buffer", "nfet", 200, 2.0, 1.0, "nsg",
    Terminal("RFOUT", 105, full_column(2.0, (0.23, 0.67)), path=(
        # each row's metal2 strap to four metal3 stripes, up the stripes, via3 onto the RFOUT
        # plate, and along the plate to SF2's trunk
        Collect("rm2", 0.7, (SINK2_COLUMNS[0], SINK2_COLUMNS[-1]),
                tuple((x - 0.5, x + 0.5) for x in SINK2_STRIPES), parallel=5),
        Cuts("rcvia2", 40),
        Collect("rm3", 1.2, (-7.14, 7.14), ((16.4, 20.6),), parallel=4),
        Cuts("rcvia3", 80),
        Collect("rm4", 5.0, (SINK2_STRIPES[0], SINK2_STRIPES[-1]), ((10.5, 12.5),)),
    )),
    Terminal("VSS", 100, full_column(2.0, (-0.67, -0.23))),
)

DEVICES = (M1, M2, M3, SF1, SF1_SINK, SF2, SF2_SINK)

# The replica draws its columns by the same calls as the stack, and the bias diode M1D with its
# cascode M2D sits in the stack's rows, so they take the stack's figures and the mirror and the
# replica loop see the stack's own drops. M1D's drain column (nine licons, one mcon) and M2D's
# generator columns differ from the stack's, which is left out: both carry DC only.
COPIES = (
    Copy("M1D", "lna_input", "nfet", 2, "IBN", "nxd", "VSS", "M1"),
    Copy("M2D", "lna_input", "nfet", 2, "VCAS", "IBN", "nxd", "M2"),
    Copy("M1R", "lna_replica", "nfet", 8, "VBN", "nxr", "VSS", "M1"),
    Copy("M2R", "lna_replica", "nfet", 8, "VCAS", "VREP", "nxr", "M2"),
    Copy("M3R", "lna_replica", "pfet", 8, "VBP", "VREP", "VDD", "M3"),
)

CELLS = ("lna_input", "lna_feedback", "lna_buffer", "lna_replica")
