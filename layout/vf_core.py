# ------------------------------------------------------------------------------
# vf_core.py
# Device table and row layout of the core
# ------------------------------------------------------------------------------

import math
import sys

import klayout.db as db

# ==============================================================================
# Devices
# ==============================================================================
# One line per schematic instance, nets as in the flattened core (sump.fold
# is net fold of Xsump), and a name such as ref.Um1:8 for eight like units.
# W is the instance's total width (W x m). In a strip row, nf splits it into
# gates on one diffusion; in the reference grid (group ref_grid), nf counts
# the unit sources that it is built from. Groups row.p and row.n are the two
# halves of a mirrored row, listed in the same order. A resistor (res_po) runs
# from its drain end at the bottom to its gate end at the top, and its source
# is the body. A MIM capacitor (mim) has its top plate on the gate and its
# bottom plate on the drain. A tenth column gives a body other than the rail,
# and such a device takes a row, and so a well, of its own.

DEVICES = """
# name              type      W      L      nf  drain        gate    source      group

# summing stages, booster and its load next to the axis to keep gp and gn short
sump.Msnk           nfet      94     6.5    4   inp          vbs     vss         sum_n.p
sump.Mtrm           nfet      16     4      2   inp          trimi   vss         sum_n.p
sump.Mcg            nfet_lvt  100    0.25   10  sump.fold    gcgp    inp         sum_n.p
sump.Mbst           nfet      120    0.15   8   gp           inp     vss         sum_n.p
sump.Msr            nfet      0.42   1      1   sump.st      sump.fold  vss      sum_n.p
sump.Msh            nfet      2      0.5    1   vbf          sump.st vss         sum_n.p
sumn.Msnk           nfet      94     6.5    4   inn          vbs     vss         sum_n.n
sumn.Mtrm           nfet      16     4      2   inn          trimi   vss         sum_n.n
sumn.Mcg            nfet_lvt  100    0.25   10  sumn.fold    gcgn    inn         sum_n.n
sumn.Mbst           nfet      120    0.15   8   gn           inn     vss         sum_n.n
sumn.Msr            nfet      0.42   1      1   sumn.st      sumn.fold vss       sum_n.n
sumn.Msh            nfet      2      0.5    1   vbf          sumn.st vss         sum_n.n
sump.Mfc            pfet_lvt  66     0.5    6   dp           vbfc    sump.fold   sum_p.p
sump.Mbld           pfet      96     1.5    4   gp           iref    vdd         sum_p.p
sump.Msp            pfet      1      2      1   sump.st      iref    vdd         sum_p.p
sumn.Mfc            pfet_lvt  66     0.5    6   dn           vbfc    sumn.fold   sum_p.n
sumn.Mbld           pfet      96     1.5    4   gn           iref    vdd         sum_p.n
sumn.Msp            pfet      1      2      1   sumn.st      iref    vdd         sum_p.n
sump.Mfld           pfet      400    5.5    16  sump.fold    vbf     vdd         sum_f.p
sumn.Mfld           pfet      400    5.5    16  sumn.fold    vbf     vdd         sum_f.n

# fan-out, input device in the middle of each half
fanp.Mb1            nfet      3.6    0.36   1   fanp.s1      dp      vss         fan_b.p
fanp.Mb2            nfet      3.6    0.36   1   fanp.s2      dp      vss         fan_b.p
fanp.Mb3            nfet      3.6    0.36   1   fanp.s3      dp      vss         fan_b.p
fanp.Mb0            nfet      3.6    0.36   1   fanp.s0      dp      vss         fan_b.p
fanp.Mb7            nfet      3.6    0.36   1   fanp.s7      dp      vss         fan_b.p
fanp.Mb4            nfet      3.6    0.36   1   fanp.s4      dp      vss         fan_b.p
fanp.Mb5            nfet      3.6    0.36   1   fanp.s5      dp      vss         fan_b.p
fanp.Mb6            nfet      3.6    0.36   1   fanp.s6      dp      vss         fan_b.p
fann.Mb1            nfet      3.6    0.36   1   fann.s1      dn      vss         fan_b.n
fann.Mb2            nfet      3.6    0.36   1   fann.s2      dn      vss         fan_b.n
fann.Mb3            nfet      3.6    0.36   1   fann.s3      dn      vss         fan_b.n
fann.Mb0            nfet      3.6    0.36   1   fann.s0      dn      vss         fan_b.n
fann.Mb7            nfet      3.6    0.36   1   fann.s7      dn      vss         fan_b.n
fann.Mb4            nfet      3.6    0.36   1   fann.s4      dn      vss         fan_b.n
fann.Mb5            nfet      3.6    0.36   1   fann.s5      dn      vss         fan_b.n
fann.Mb6            nfet      3.6    0.36   1   fann.s6      dn      vss         fan_b.n
fanp.Mc1            nfet_lvt  6      0.5    1   q1p          vcn     fanp.s1     fan_c.p
fanp.Mc2            nfet_lvt  6      0.5    1   q2p          vcn     fanp.s2     fan_c.p
fanp.Mc3            nfet_lvt  6      0.5    1   q3p          vcn     fanp.s3     fan_c.p
fanp.Mc0            nfet_lvt  6      0.5    1   dp           vcn     fanp.s0     fan_c.p
fanp.Mc7            nfet_lvt  6      0.5    1   sense        vcn     fanp.s7     fan_c.p
fanp.Mc4            nfet_lvt  6      0.5    1   q4p          vcn     fanp.s4     fan_c.p
fanp.Mc5            nfet_lvt  6      0.5    1   q5p          vcn     fanp.s5     fan_c.p
fanp.Mc6            nfet_lvt  6      0.5    1   q6p          vcn     fanp.s6     fan_c.p
fann.Mc1            nfet_lvt  6      0.5    1   q1n          vcn     fann.s1     fan_c.n
fann.Mc2            nfet_lvt  6      0.5    1   q2n          vcn     fann.s2     fan_c.n
fann.Mc3            nfet_lvt  6      0.5    1   q3n          vcn     fann.s3     fan_c.n
fann.Mc0            nfet_lvt  6      0.5    1   dn           vcn     fann.s0     fan_c.n
fann.Mc7            nfet_lvt  6      0.5    1   sense        vcn     fann.s7     fan_c.n
fann.Mc4            nfet_lvt  6      0.5    1   q4n          vcn     fann.s4     fan_c.n
fann.Mc5            nfet_lvt  6      0.5    1   q5n          vcn     fann.s5     fan_c.n
fann.Mc6            nfet_lvt  6      0.5    1   q6n          vcn     fann.s6     fan_c.n

# common-mode amplifier, its capacitor and the bias diodes it copies
cmfb.Mcc            nfet      48     20     4   vss          sense   vss         cmfb_n
cmfb.Mtl            nfet      12     1      2   cmfb.tail    vbn     vss         cmfb_n
cmfb.Min1           nfet_lvt  20     0.5    2   cmfb.a       sense   cmfb.tail   cmfb_n
cmfb.Min2           nfet_lvt  20     0.5    2   cmfb.b       vmid    cmfb.tail   cmfb_n
cmfb.Mtd            nfet      16     4      2   trimo        trimo   vss         cmfb_n
ref.Mn              nfet      4      1      1   vbn          vbn     vss         cmfb_n
ref.Spc             nfet      1      1      1   vbpc         vbn     vss         cmfb_n
ref.Mc              nfet      0.42   2      1   vcn          vcn     vss         cmfb_n

# bias sinks of vbs, vbw, vbf and vbfc
ref.Ms              nfet      10.17  6.5    1   vbs          vbs     vss         bias_n
ref.Mw              nfet      40     1      4   vbw          vbw     vss         bias_n
ref.Sf              nfet      40     1      4   vbf          vbw     vss         bias_n
ref.Sr              nfet      20     1      2   vbfc         vbw     vss         bias_n

# common-mode loads and bias sources beside the reference cascodes
cmfb.Mla            pfet_lvt  4      0.5    1   cmfb.a       cmfb.a  vdd         ref_c
cmfb.Mlb            pfet_lvt  4      0.5    1   cmfb.b       cmfb.b  vdd         ref_c
cmfb.Mo             pfet_lvt  4      0.5    1   trimo        cmfb.b  vdd         ref_c
ref.Mpc             pfet_lvt  0.5    1      1   vbpc         vbpc    vdd         ref_c
ref.Un              pfet      24     1.5    4   vbn          iref    vdd         ref_c
ref.Uc              pfet      6      1.5    1   ref.bc1      iref    vdd         ref_c
# Us keeps 11.96 um fingers: the kit bins its models by width, and eight
# 5.98 um fingers copy 7 % more of iref, 6 to 13 uA less trim.
ref.Us              pfet      47.84  2.6    4   ref.bs1      iref    vdd         ref_c
ref.Uw              pfet      24     1.5    4   ref.bw1      iref    vdd         ref_c
ref.Mf              pfet      32     5.5    4   vbf          vbf     vdd         ref_c
ref.Mr              pfet_lvt  14     0.5    2   vbfc         vbfc    ref.rf      ref_c

# bias and sense cascodes
ref.Cm              pfet_lvt  32     0.5    8   iref         vbpc    ref.mc      ref_c
ref.Cc              pfet_lvt  4      0.5    1   vcn          vbpc    ref.bc1     ref_c
ref.Cs              pfet_lvt  16     0.5    4   vbs          vbpc    ref.bs1     ref_c
ref.Cw              pfet_lvt  16     0.5    4   vbw          vbpc    ref.bw1     ref_c
ref.Ccm             pfet_lvt  76     0.5    19  sense        vbpc    ref.scm     ref_c

# comparison cascodes and dummy drains, mirrored like the fan-out
ref.Cp1             pfet_lvt  28     0.5    7   q1p          vbpc    ref.sp1     ref_q.p
ref.Dp1             pfet      20     0.5    5   q1p          vdd     vdd         ref_q.p
ref.Cp2             pfet_lvt  32     0.5    8   q2p          vbpc    ref.sp2     ref_q.p
ref.Dp2             pfet      16     0.5    4   q2p          vdd     vdd         ref_q.p
ref.Cp3             pfet_lvt  36     0.5    9   q3p          vbpc    ref.sp3     ref_q.p
ref.Dp3             pfet      12     0.5    3   q3p          vdd     vdd         ref_q.p
ref.Cp4             pfet_lvt  40     0.5    10  q4p          vbpc    ref.sp4     ref_q.p
ref.Dp4             pfet      8      0.5    2   q4p          vdd     vdd         ref_q.p
ref.Cp5             pfet_lvt  44     0.5    11  q5p          vbpc    ref.sp5     ref_q.p
ref.Dp5             pfet      4      0.5    1   q5p          vdd     vdd         ref_q.p
ref.Cp6             pfet_lvt  48     0.5    12  q6p          vbpc    ref.sp6     ref_q.p
ref.Cn1             pfet_lvt  48     0.5    12  q1n          vbpc    ref.sn1     ref_q.n
ref.Cn2             pfet_lvt  44     0.5    11  q2n          vbpc    ref.sn2     ref_q.n
ref.Dn2             pfet      4      0.5    1   q2n          vdd     vdd         ref_q.n
ref.Cn3             pfet_lvt  40     0.5    10  q3n          vbpc    ref.sn3     ref_q.n
ref.Dn3             pfet      8      0.5    2   q3n          vdd     vdd         ref_q.n
ref.Cn4             pfet_lvt  36     0.5    9   q4n          vbpc    ref.sn4     ref_q.n
ref.Dn4             pfet      12     0.5    3   q4n          vdd     vdd         ref_q.n
ref.Cn5             pfet_lvt  32     0.5    8   q5n          vbpc    ref.sn5     ref_q.n
ref.Dn5             pfet      16     0.5    4   q5n          vdd     vdd         ref_q.n
ref.Cn6             pfet_lvt  28     0.5    7   q6n          vbpc    ref.sn6     ref_q.n
ref.Dn6             pfet      20     0.5    5   q6n          vdd     vdd         ref_q.n

# reference unit sources, the master wider by 0.5 %
ref.Um1:8           pfet      12.16  2.6    1   ref.mc       iref    vdd         ref_grid
ref.Bp1             pfet      48.40  2.6    4   ref.sp1      iref    vdd         ref_grid
ref.Up1_1:3         pfet      12.10  2.6    1   ref.sp1      iref    vdd         ref_grid
ref.Bp2             pfet      48.40  2.6    4   ref.sp2      iref    vdd         ref_grid
ref.Up2_1:4         pfet      12.10  2.6    1   ref.sp2      iref    vdd         ref_grid
ref.Bp3             pfet      48.40  2.6    4   ref.sp3      iref    vdd         ref_grid
ref.Up3_1:5         pfet      12.10  2.6    1   ref.sp3      iref    vdd         ref_grid
ref.Bp4             pfet      48.40  2.6    4   ref.sp4      iref    vdd         ref_grid
ref.Up4_1:6         pfet      12.10  2.6    1   ref.sp4      iref    vdd         ref_grid
ref.Bp5             pfet      48.40  2.6    4   ref.sp5      iref    vdd         ref_grid
ref.Up5_1:7         pfet      12.10  2.6    1   ref.sp5      iref    vdd         ref_grid
ref.Bp6             pfet      48.40  2.6    4   ref.sp6      iref    vdd         ref_grid
ref.Up6_1:8         pfet      12.10  2.6    1   ref.sp6      iref    vdd         ref_grid
ref.Bn1             pfet      48.40  2.6    4   ref.sn1      iref    vdd         ref_grid
ref.Un1_1:8         pfet      12.10  2.6    1   ref.sn1      iref    vdd         ref_grid
ref.Bn2             pfet      48.40  2.6    4   ref.sn2      iref    vdd         ref_grid
ref.Un2_1:7         pfet      12.10  2.6    1   ref.sn2      iref    vdd         ref_grid
ref.Bn3             pfet      48.40  2.6    4   ref.sn3      iref    vdd         ref_grid
ref.Un3_1:6         pfet      12.10  2.6    1   ref.sn3      iref    vdd         ref_grid
ref.Bn4             pfet      48.40  2.6    4   ref.sn4      iref    vdd         ref_grid
ref.Un4_1:5         pfet      12.10  2.6    1   ref.sn4      iref    vdd         ref_grid
ref.Bn5             pfet      48.40  2.6    4   ref.sn5      iref    vdd         ref_grid
ref.Un5_1:4         pfet      12.10  2.6    1   ref.sn5      iref    vdd         ref_grid
ref.Bn6             pfet      48.40  2.6    4   ref.sn6      iref    vdd         ref_grid
ref.Un6_1:3         pfet      12.10  2.6    1   ref.sn6      iref    vdd         ref_grid
ref.Ucm_1:11        pfet      12.10  2.6    1   ref.scm      iref    vdd         ref_grid
ref.Bcm             pfet      96.80  2.6    8   ref.scm      iref    vdd         ref_grid

# poly resistors of the vbs and vbfc generators
ref.Rs              res_po    0.35   35     1   vmid         vbs     vss         passive
ref.Rf              res_po    0.35   50     1   ref.rf       vdd     vss         passive
"""

# ==============================================================================
# Floorplan
# ==============================================================================
# Rows from the bottom up, each centred on the axis. A mirrored row puts its
# .p half left of the axis and its .n half, reversed, to the right. Fan-out
# halves get a dummy at both ends. The fold sources take the bottom row, so
# that only the fold nodes and vbf run past the summing nodes. The comparison
# cascodes sit right above the fan-out and under the unit grid, mirrored as
# the fan-out is, so that the two nodes of each pair see the same wiring. The
# CMFB and the bias sinks follow the references, and the poly resistors take
# the top row.

ROWS = [
    # name      style      dummies
    ("sum_f",    "mirror",  False),
    ("sum_n",    "mirror",  False),
    ("sum_p",    "mirror",  False),
    ("fan_b",    "mirror",  True),
    ("fan_c",    "mirror",  True),
    ("ref_q",    "mirror",  False),
    ("ref_grid", "grid",    False),
    ("ref_c",    "pack",    False),
    ("cmfb_n",   "pack",    False),
    ("bias_n",   "pack",    False),
    ("passive",  "passive", False),
]

PORTS = ("inp inn iref vmid q1p q2p q3p q4p q5p q6p q1n q2n q3n q4n q5n q6n "
         "gp gcgp gn gcgn trimo trimi vdd vss").split()

ROW_WIDTH_MAX = 200.0   # a packed row wraps beyond this
TAP_PITCH     = 20.0    # longest diffusion run between taps; latch-up needs 15 um to a tap
GRID_ROWS     = 5       # unit rows of the reference grid, ring excluded
POWER_NETS    = ("vdd", "vss")
QUIET_NETS    = set("inp inn gp gn dp dn glp gln".split() +
                    [f"q{level}{side}" for level in range(1, 7) for side in "pn"])
QUIET_GAP     = 0.8     # extra room beside a quiet net's strap

# ==============================================================================
# Layers and rules
# ==============================================================================
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met3_label": (70, 5), "met3_pin": (70, 16), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "polyres": (66, 13),
    "rpm": (86, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}

SD       = 0.36    # source or drain stripe between gates
GAP      = 0.70    # between diffusions in a row
TAP_W    = 0.41
CONTACT  = 0.17
LICON_SP = 0.17
MCON_SP  = 0.19
BAR_GAP  = 0.30    # diffusion to gate bar
BAR_H    = 0.33
BAR_MIN  = 0.45
TRACK_W  = 0.30
TRACK_P  = 0.60
COLUMN_W = 0.40
COLUMN_P = 0.80
POWER_W  = 1.20
M1_W     = 0.26
VIA1     = 0.15
VIA2     = 0.20
BAND_GAP = 0.80    # track band to diffusion

RES_W     = 0.35   # high-po body, the 0p35 model
RES_HEAD  = 2.30   # poly beyond the body at each end, holding the 2.0 um contact slot
RES_PITCH = 2.20   # keeps each resistor's own 1.27 um implant box 0.84 um from the next
MIM_EDGE  = 1.00   # capm to the element's edge
MIM_PIECE = 25.0   # capm wider than 40 um both ways fails the kit's KLayout deck
MIM_CLEAR = 1.34   # unrelated met3 to capm
VIA3      = 0.20
VIA3_P    = 1.00


# ==============================================================================
# Table parsing
# ==============================================================================
def read_devices():
    devices = []
    for line in DEVICES.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        name, kind, width, length, fingers, drain, gate, source, group = fields[:9]
        body = fields[9] if len(fields) > 9 else body_of(kind)
        copies = [name]
        if ":" in name:
            stem, last = name.split(":")
            base = stem.rstrip("0123456789")
            copies = [f"{base}{index}" for index in range(int(stem[len(base):]), int(last) + 1)]
        for copy in copies:
            devices.append(dict(name=copy, kind=kind, w=float(width), l=float(length),
                                nf=int(fingers), d=drain, g=gate, s=source, b=body, group=group))
    return devices


def strips(device, reverse=False):
    """Columns alternate source and drain, so fingers share diffusion.

    A wide device is cut into diffusions of an even number of fingers, so
    that a tap can stand between them within the latch-up distance."""
    nf, length = device["nf"], device["l"]
    most = max(1, int((TAP_PITCH - SD) // (SD + length)))
    most = most - most % 2 if most > 1 else 1
    out = []
    for first in range(0, nf, most):
        count = min(most, nf - first)
        columns = [device["s"] if index % 2 == 0 else device["d"] for index in range(count + 1)]
        out.append(dict(kind=device["kind"], w=round(device["w"] / nf, 3), l=length,
                        columns=columns[::-1] if reverse else columns, gate=device["g"],
                        body=device["b"]))
    return out[::-1] if reverse else out


def passive(device):
    element = dict(kind=device["kind"], w=device["w"], l=device["l"], columns=[device["d"]],
                   gate=device["g"])
    if device["kind"] == "mim":
        pieces = math.ceil(device["w"] / MIM_PIECE) if min(device["w"], device["l"]) > 40 else 1
        element.update(pieces=pieces, height=device["l"])
    else:
        element.update(height=device["l"] + 2 * RES_HEAD)
    return element


def dummy(like, body):
    return dict(kind=like["kind"], w=like["w"], l=like["l"], columns=[body, body],
                gate=body)


def mirror_net(net):
    """The net of the other half of a mirrored pair, or the net itself."""
    for one, other in (("sump.", "sumn."), ("fanp.", "fann."), ("ref.sp", "ref.sn")):
        if net.startswith(one):
            return other + net[len(one):]
        if net.startswith(other):
            return one + net[len(other):]
    if net[-1:] in ("p", "n") and net[:-1] in ("in", "g", "d", "gcg", "gl") + tuple(f"q{level}" for level in range(1, 7)):
        return net[:-1] + ("n" if net[-1] == "p" else "p")
    return net


def body_of(kind):
    return "vdd" if kind.startswith("pfet") else "vss"


def with_taps(elements, body):
    """Taps at both ends and wherever the diffusion runs on past TAP_PITCH."""
    out = [dict(kind="tap", net=body)]
    run = 0.0
    for element in elements:
        width = element_width(element)
        if run + width > TAP_PITCH and run > 0:
            out.append(dict(kind="tap", net=body))
            run = 0.0
        out.append(element)
        run += width + GAP
    out.append(dict(kind="tap", net=body))
    return out


def element_width(element):
    if element["kind"] == "tap":
        return TAP_W
    if element["kind"] == "res_po":
        return RES_PITCH - GAP
    if element["kind"] == "mim":
        return element["w"] + (element["pieces"] - 1) * MIM_EDGE + 2 * MIM_EDGE
    fingers = len(element["columns"]) - 1
    return len(element["columns"]) * SD + fingers * element["l"]


def row_width(elements):
    return sum(element_width(element) for element in elements) + GAP * (len(elements) - 1)


# ==============================================================================
# Placement styles
# ==============================================================================
def place_mirror(devices, name, dummies):
    left = [part for device in devices if device["group"] == name + ".p"
            for part in strips(device)]
    right = [part for device in devices if device["group"] == name + ".n"
             for part in strips(device, reverse=True)]
    right.reverse()
    body = left[0]["body"]
    if dummies:
        left = [dummy(left[0], body)] + left + [dummy(left[-1], body)]
        right = [dummy(right[0], body)] + right + [dummy(right[-1], body)]
    return [with_taps(left, body)[:-1] + with_taps(right, body)]


def place_pack(devices, name):
    """Table order, wrapped into rows of about equal width."""
    groups = [strips(device) for device in devices if device["group"] == name]
    total = row_width([part for parts in groups for part in parts])
    target = total / math.ceil(total / ROW_WIDTH_MAX)
    rows, current = [], []
    for parts in groups:
        if current and row_width(current + parts) > target + 1.0:
            rows.append(current)
            current = []
        current += parts
    rows.append(current)
    if len({part["body"] for row in rows for part in row}) > 1:
        raise SystemExit(f"{name}: a row shares one well, so its devices share one body")
    return [with_taps(row, row[0]["body"]) for row in rows]


def place_passive(devices, name):
    """Resistors and MIM capacitors, with no diffusion and so no taps.

    Groups name.p and name.n are mirrored as in a mirrored row, and group
    name follows in the middle, in table order."""
    left = [passive(device) for device in devices if device["group"] == name + ".p"]
    middle = [passive(device) for device in devices if device["group"] == name]
    right = [passive(device) for device in devices if device["group"] == name + ".n"][::-1]
    elements = left + middle + right
    return [elements] if elements else []


def place_grid(devices, name):
    """Common-centroid unit grid with a dummy ring.

    Units of one node sit in point-symmetric pairs about the grid centre. A
    node with an odd count puts its last unit opposite that of its partner
    node, and those singles take the most central places. With an odd total
    the unit left over takes the centre, beside a dummy. Adjacent units share
    their source, so every pair of columns is one diffusion, and a node whose
    units have a width of their own fills whole pairs next to the centre."""
    units = []
    for device in devices:
        if device["group"] == name:
            units += [dict(device, w=device["w"] / device["nf"])] * device["nf"]
    unit = units[0]
    width = {}
    for device in units:
        if (device["l"], device["g"], device["s"], device["kind"]) != \
                (unit["l"], unit["g"], unit["s"], unit["kind"]) \
                or width.setdefault(device["d"], device["w"]) != device["w"]:
            raise SystemExit(f"{device['name']} is no unit of {name}")
    count = {}
    for device in units:
        count[device["d"]] = count.get(device["d"], 0) + 1
    widths = [device["w"] for device in units]
    common = max(set(widths), key=widths.count)
    wide = sorted(net for net in count if width[net] != common)
    if any(count[net] % 4 for net in wide):
        raise SystemExit(f"{name}: units of their own width fill twin pairs, so they come in fours")
    lone = len(units) % 2
    rows = GRID_ROWS
    pairs = 1
    while 2 * rows * pairs < len(units) + lone or (2 * rows * pairs - len(units) - lone) % 4 \
            or lone and pairs % 2 == 0:
        pairs += 1
    columns = 2 * pairs
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    middle = ((rows - 1) // 2, (pairs - 1) // 2) if lone else None

    def mirror(cell):
        return (rows - 1 - cell[0], columns - 1 - cell[1])

    def twin(slot):
        return (rows - 1 - slot[0], pairs - 1 - slot[1])

    def distance(cell):
        return math.hypot(cell[0] - centre[0], (cell[1] - centre[1]) * 0.2)

    def slot_distance(slot):
        return math.hypot(slot[0] - centre[0], slot[1] - (pairs - 1) / 2)

    slots = sorted({min(slot, twin(slot)) for slot in
                    ((r, p) for r in range(rows) for p in range(pairs))} - {middle},
                   key=lambda slot: -slot_distance(slot))
    spare = set()
    while len(spare) < 2 * rows * pairs - len(units) - lone:
        r, p = slots.pop(0)
        spare |= {(r, 2 * p), (r, 2 * p + 1), mirror((r, 2 * p)), mirror((r, 2 * p + 1))}

    odd = sorted((net for net in count if count[net] % 2), key=lambda net: (count[net], net))
    partners = []
    while len(odd) > 1:
        net = odd.pop(0)
        match = next((other for other in odd if count[other] == count[net]), odd[0])
        odd.remove(match)
        partners.append((net, match))
    grid = {}
    if lone:
        grid[(middle[0], 2 * middle[1])] = odd[0]
        count[odd[0]] -= 1

    # own-width nodes on whole pairs
    free = sorted((slot for slot in slots if slot != twin(slot)), key=slot_distance)
    for net in wide:
        while count[net]:
            r, p = free.pop(0)
            for cell in ((r, 2 * p), (r, 2 * p + 1)):
                grid[cell] = grid[mirror(cell)] = net
            count[net] -= 4

    cells = [(r, c) for r in range(rows) for c in range(columns)
             if (r, c) not in spare and (r, c) not in grid and (r, c // 2) != middle]
    twins = sorted({min(cell, mirror(cell)) for cell in cells}, key=distance)
    for first, second in partners:
        cell = twins.pop(0)
        grid[cell], grid[mirror(cell)] = first, second
        count[first] -= 1
        count[second] -= 1
    total = dict(count)
    for cell in twins:
        net = max((net for net in count if count[net] > 0),
                  key=lambda net: (count[net] / total[net], net))
        grid[cell] = grid[mirror(cell)] = net
        count[net] -= 2

    cell_strip = dict(kind=unit["kind"], l=unit["l"], gate=unit["g"])
    ring = dict(cell_strip, w=common, columns=[unit["s"]] * 3, gate=unit["s"])
    out = [[ring] * (pairs + 2)]
    for r in range(rows):
        row = [ring]
        for p in range(pairs):
            left, right = grid.get((r, 2 * p)), grid.get((r, 2 * p + 1))
            if (r, 2 * p) in spare:
                row.append(ring)
            elif (r, p) == middle:
                row.append(dict(cell_strip, w=width[left], columns=[left, unit["s"]]))
                row.append(dict(cell_strip, w=common, columns=[unit["s"]] * 2, gate=unit["s"]))
            else:
                if width[left] != width[right]:
                    raise SystemExit(f"{name}: {left} and {right} share a diffusion")
                row.append(dict(cell_strip, w=width[left], columns=[left, unit["s"], right]))
        out.append(row + [ring])
    out.append([ring] * (pairs + 2))
    return [with_taps(row, body_of(unit["kind"])) for row in out]


# ==============================================================================
# Drawing
# ==============================================================================
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("vf_core")
        self.regions = {name: db.Region() for name in LAYERS}
        self.tracks = {}          # (net, y) -> [x points]
        self.keepouts = []        # (x, width, y0, y1, net) that no strap of another net may take

    def box(self, layer, x0, y0, x1, y1):
        grid = 0.005
        snap = [round(value / grid) * grid for value in (x0, y0, x1, y1)]
        self.regions[layer].insert(db.DBox(*snap).to_itype(self.layout.dbu))

    def array(self, layer, xc, y0, y1, size, space):
        """Square cuts centred on xc, evenly filling y0..y1."""
        count = max(1, int((y1 - y0 + space) // (size + space)))
        span = count * size + (count - 1) * space
        start = (y0 + y1 - span) / 2
        for index in range(count):
            y = start + index * (size + space)
            self.box(layer, xc - size / 2, y, xc + size / 2, y + size)
        return start, start + span

    def contact_column(self, xc, y0, y1, net, track_y):
        """Licon, li, mcon and a met1 drop to the net's track below."""
        low, high = self.array("licon", xc, y0, y1, CONTACT, LICON_SP)
        self.box("li", xc - CONTACT / 2, low - 0.08, xc + CONTACT / 2, high + 0.08)
        top = self.array("mcon", xc, low, high, CONTACT, MCON_SP)[1]
        self.box("met1", xc - M1_W / 2, track_y - 0.16, xc + M1_W / 2, top + 0.06)
        self.via1(xc, track_y, net)

    def via1(self, x, y, net):
        self.box("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        self.tracks.setdefault((net, y), []).append(x)

    def draw_row(self, elements, y):
        if not elements:
            return y
        kinds = {element["kind"][:4] for element in elements if element["kind"] != "tap"}
        bare = kinds <= {"res_", "mim"}
        if len(kinds) != 1 and not bare:
            raise SystemExit(f"a row holds one polarity, not {sorted(kinds)}")
        below = sorted({net for element in elements
                        for net in (element.get("columns") or [element.get("net")])})
        above = sorted({element["gate"] for element in elements if element["kind"] != "tap"})
        height = max(element.get("height", element["w"]) for element in elements
                     if element["kind"] != "tap")
        track_below = {net: y + 0.5 + TRACK_P * index for index, net in enumerate(below)}
        y_diff = y + 0.5 + TRACK_P * len(below) + BAND_GAP
        y_gate = y_diff + height + BAR_GAP + BAR_H + BAND_GAP
        if bare:
            # room for the top plate's met3 landing, clear of capm
            y_gate += 0.5
        track_above = {net: y_gate + TRACK_P * index for index, net in enumerate(above)}
        top = y_gate + TRACK_P * len(above) + 0.3

        x = -row_width(elements) / 2
        pmos = kinds == {"pfet"}
        for element in elements:
            width = element_width(element)
            implant = x - GAP / 2, y_diff - 0.3, x + width + GAP / 2, y_diff + height + 0.3
            if element["kind"] == "res_po":
                self.draw_resistor(element, x, y_diff, track_below, track_above)
            elif element["kind"] == "mim":
                self.draw_mim(element, x, y_diff, track_below, track_above)
            elif element["kind"] == "tap":
                self.box("tap", x, y_diff, x + TAP_W, y_diff + height)
                self.box("nsdm" if pmos else "psdm", *implant)
                self.contact_column(x + TAP_W / 2, y_diff + 0.12, y_diff + height - 0.12,
                                    element["net"], track_below[element["net"]])
            else:
                self.draw_strip(element, x, y_diff, track_below, track_above)
                self.box("psdm" if pmos else "nsdm", *implant)
            x += width + GAP
        x_left = -row_width(elements) / 2
        if pmos:
            self.box("nwell", x_left - 0.5, y_diff - 0.5, x_left + row_width(elements) + 0.5,
                     y_diff + height + 0.5)
        return top

    def draw_resistor(self, element, x, y, track_below, track_above):
        """High-po body between two poly heads, each with its 0.19 x 2.0 um slot.

        Magic takes the body as poly under 66/13 and adds back the 0.08 um
        that it gives each contact, so the length is that of the 66/13 box."""
        xc = x + element_width(element) / 2
        top = y + element["height"]
        self.box("poly", xc - RES_W / 2, y, xc + RES_W / 2, top)
        self.box("polyres", xc - RES_W / 2, y + RES_HEAD, xc + RES_W / 2, top - RES_HEAD)
        for layer in ("rpm", "psdm", "npc"):
            self.box(layer, xc - 0.635, y - 0.2, xc + 0.635, top + 0.2)
        ends = ((y + 0.15, element["columns"][0], track_below), (top - 2.15, element["gate"], track_above))
        for low, net, tracks in ends:
            self.box("licon", xc - 0.095, low, xc + 0.095, low + 2.0)
            self.box("li", xc - RES_W / 2, low - 0.08, xc + RES_W / 2, low + 2.08)
            first, last = self.array("mcon", xc, low, low + 2.0, CONTACT, MCON_SP)
            track_y = tracks[net]
            self.box("met1", xc - M1_W / 2, min(first - 0.06, track_y - 0.16),
                     xc + M1_W / 2, max(last + 0.06, track_y + 0.16))
            self.via1(xc, track_y, net)

    def draw_mim(self, element, x, y, track_below, track_above):
        """Capm pieces on one met3 plate, with the met4 top plate over via3.

        The bottom plate drops in met3 to a via2 on its track below, and the
        top plate reaches its track above through a met3 landing that stands
        MIM_CLEAR off the capm. Straps of other nets keep MIM_CLEAR from the
        capm and clear of the drop and the landing. A strap of the bottom
        plate's own net may cross the plate."""
        pieces, height = element["pieces"], element["height"]
        piece = element["w"] / pieces
        left = x + MIM_EDGE
        right = left + element["w"] + (pieces - 1) * MIM_EDGE
        for index in range(pieces):
            x0 = left + index * (piece + MIM_EDGE)
            self.box("capm", x0, y, x0 + piece, y + height)
            across = max(1, int((piece - 0.6 - VIA3) // VIA3_P) + 1)
            along = max(1, int((height - 0.6 - VIA3) // VIA3_P) + 1)
            for i in range(across):
                for j in range(along):
                    vx = x0 + piece / 2 + (i - (across - 1) / 2) * VIA3_P
                    vy = y + height / 2 + (j - (along - 1) / 2) * VIA3_P
                    self.box("via3", vx - VIA3 / 2, vy - VIA3 / 2, vx + VIA3 / 2, vy + VIA3 / 2)
        self.box("met3", left - 0.14, y - 0.14, right + 0.14, y + height + 0.14)
        self.box("met4", left, y, right, y + height)

        bottom, top = element["columns"][0], element["gate"]
        low, high = track_below[bottom], track_above[top]
        xb, xt = left + 0.5, right - 0.5
        if left + right > 0:
            # the landing on the side of the axis, where the top plate's net comes from
            xb, xt = xt, xb
        self.box("met3", xb - 0.3, low - 0.25, xb + 0.3, y)
        self.box("via2", xb - VIA2 / 2, low - VIA2 / 2, xb + VIA2 / 2, low + VIA2 / 2)
        self.tracks.setdefault((bottom, low), []).append(xb)
        self.box("met4", xt - 0.3, y + height - 0.3, xt + 0.3, high + 0.25)
        self.box("via3", xt - VIA3 / 2, high - VIA3 / 2, xt + VIA3 / 2, high + VIA3 / 2)
        self.box("met3", xt - 0.25, high - 0.25, xt + 0.25, high + 0.25)
        self.box("via2", xt - VIA2 / 2, high - VIA2 / 2, xt + VIA2 / 2, high + VIA2 / 2)
        self.tracks.setdefault((top, high), []).append(xt)
        plate = right - left + 0.28
        margin = MIM_CLEAR - 0.3
        self.keepouts += [((left + right) / 2, plate + 2 * (margin - 0.14), y - margin, y + height + margin,
                           bottom), (xb, 0.6, low - 0.25, y, bottom), (xt, 0.5, high - 0.25, high + 0.25, top)]

    def draw_strip(self, element, x, y, track_below, track_above):
        w, l = element["w"], element["l"]
        width = element_width(element)
        self.box("diff", x, y, x + width, y + w)
        if element["kind"].endswith("lvt"):
            self.box("lvtn", x - 0.25, y - 0.25, x + width + 0.25, y + w + 0.25)
        for index, net in enumerate(element["columns"]):
            xc = x + index * (SD + l) + SD / 2
            self.contact_column(xc, y + 0.06, y + w - 0.06, net, track_below[net])
        bar_y = y + w + BAR_GAP
        first, last = x + SD, x + width - SD
        for index in range(len(element["columns"]) - 1):
            x0 = x + SD + index * (SD + l)
            self.box("poly", x0, y - 0.13, x0 + l, bar_y + BAR_H)
        middle = (first + last) / 2
        half = max(last - first, BAR_MIN) / 2
        self.box("poly", middle - half, bar_y, middle + half, bar_y + BAR_H)
        cut_y = bar_y + (BAR_H - CONTACT) / 2
        count = max(1, int((2 * half - 0.2 + LICON_SP) // (CONTACT + LICON_SP)))
        span = count * CONTACT + (count - 1) * LICON_SP
        for index in range(count):
            cx = middle - span / 2 + index * (CONTACT + LICON_SP)
            self.box("licon", cx, cut_y, cx + CONTACT, cut_y + CONTACT)
        self.box("npc", middle - span / 2 - 0.1, cut_y - 0.1, middle + span / 2 + 0.1,
                 cut_y + CONTACT + 0.1)
        self.box("li", middle - half, cut_y, middle + half, cut_y + CONTACT)
        self.box("mcon", middle - CONTACT / 2, cut_y, middle + CONTACT / 2, cut_y + CONTACT)
        gate_y = track_above[element["gate"]]
        self.box("met1", middle - M1_W / 2, cut_y - 0.06, middle + M1_W / 2, gate_y + 0.16)
        self.via1(middle, gate_y, element["gate"])

    def route(self):
        """Met2 tracks per row, met3 straps for nets that leave a track.

        Each strap stands near the middle of its net's connections, on the
        nearest free place of a 0.8 um grid, so that straps stay short. The
        two nets of a mirrored pair are placed one after the other, the
        second on the mirror place if it is free, so that both see the same
        neighbours. Quiet nets keep QUIET_GAP more from other straps."""
        per_net = {}
        for (net, y), xs in self.tracks.items():
            per_net.setdefault(net, []).append((y, xs))
        order = sorted(per_net, key=lambda net: (net not in POWER_NETS, -len(per_net[net]), net))
        columns, taken = {}, list(self.keepouts)

        def free(x, reach, y0, y1, net):
            return all(abs(x - other) >= (reach + other_reach) / 2 + 0.3
                       or y1 + 0.3 < other_y0 or other_y1 + 0.3 < y0 or owner == net
                       for other, other_reach, other_y0, other_y1, owner in taken)

        for net in [net for first in order for net in (first, mirror_net(first))]:
            if net in columns or net not in per_net or len(per_net[net]) < 2 and net not in PORTS:
                continue
            points = sorted(x for y, xs in per_net[net] for x in xs)
            ys = [y for y, xs in per_net[net]]
            y0, y1 = min(ys) - 0.3, max(ys) + 0.3
            width = POWER_W if net in POWER_NETS else COLUMN_W
            reach = width + 2 * QUIET_GAP if net in QUIET_NETS else width
            partner = columns.get(mirror_net(net))
            if partner and free(-partner[0], reach, y0, y1, net):
                x = -partner[0]
            else:
                home = round(points[len(points) // 2] / COLUMN_P)
                outward = 1 if home >= 0 else -1
                for step in range(1000):
                    x = (home + outward * ((step + 1) // 2) * (1 if step % 2 else -1)) * COLUMN_P
                    if free(x, reach, y0, y1, net):
                        break
            taken.append((x, reach, y0, y1, net))
            columns[net] = (x, width, y0, y1)
        for (net, y), xs in self.tracks.items():
            span = list(xs)
            if net in columns:
                x = columns[net][0]
                span.append(x)
                self.box("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
            self.box("met2", min(span) - 0.3, y - TRACK_W / 2, max(span) + 0.3, y + TRACK_W / 2)
        for net, (x, width, y0, y1) in columns.items():
            self.box("met3", x - width / 2, y0, x + width / 2, y1)
            if net in PORTS:
                self.box("met3_pin", x - width / 2, y0, x + width / 2, y0 + 1.0)
                label = db.DText(net, db.DTrans(x, y0 + 0.5))
                self.top.shapes(self.layout.layer(*LAYERS["met3_label"])).insert(label)
        missing = [net for net in PORTS if net not in columns]
        if missing:
            raise SystemExit(f"ports without a net in the table: {missing}")

    def write(self, path):
        closing = {"lvtn": 0.19, "npc": 0.14}
        for name, region in self.regions.items():
            region.merge()
            if name in closing:
                size = int(round(closing[name] / self.layout.dbu))
                region = region.sized(size).sized(-size)
            self.top.shapes(self.layout.layer(*LAYERS[name])).insert(region)
        self.layout.write(path)


# ==============================================================================
# Main
# ==============================================================================
def main():
    devices = read_devices()
    drawing = Drawing()
    y = 0.0
    for name, style, dummies in ROWS:
        if style == "mirror":
            rows = place_mirror(devices, name, dummies)
        elif style == "grid":
            rows = place_grid(devices, name)
        elif style == "passive":
            rows = place_passive(devices, name)
        else:
            rows = place_pack(devices, name)
        for elements in rows:
            y = drawing.draw_row(elements, y)
    drawing.route()
    drawing.write(sys.argv[1])
    box = drawing.top.dbbox()
    print(f"vf_core: {len(devices)} devices, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
