# The floorplan of the whole amplifier (architecture: Beyond the specification, the rest of the
# amplifier drawn): every block's drawn GDS placed, none routed, and the lengths of the wires
# between the blocks measured from port to port along each wire's planned path, from which the top
# level's wire loads are estimated. It places; it draws no wire and is no layout of the macro.
#
# usage: make floorplan (klayout -zz -rd root=. -rd out=build/floorplan -r layout/floorplan.py)
# Writes OUT/piano_tank_floorplan.gds (the placed blocks and the coil's outline) and
# OUT/wires.spice (the wire loads, one capacitor a net, in the top level's form); prints the
# table. design/piano_tank.spice carries the same capacitors (tests/test_floorplan.py).
#
# Placement (um, the core's lower left at 0 0, y up): the coil's port 100 um above the core's tank
# and vdd_tank ports at its top edge (the lumped coil, not drawn; its outline is the spiral's planned
# 305 um square); lna_cmos and lna_output on the tank bus above the core, either side of that port,
# lna_output mirrored top to bottom so its tank port faces the core; lna_bias left of the core,
# mirrored left to right so that its ports (on its left edge as drawn) face the core's i_g1 and
# vcas; lna_ctrl above the core beside the enables. The paths: straight Manhattan from port to
# port, but i_fb runs over the top of the core to its right edge and sw round the core's right
# side to its bottom edge, keeping both off the input stage and the tank.
import sys
from pathlib import Path

import pya

root = Path(globals().get("root", "."))
out = Path(globals().get("out", "build/floorplan"))

GAP = 10.0           # um between neighbouring blocks
FF_PER_UM = 0.1      # narrow metal1-metal3 over substrate, area and fringe (architecture: Wire
                     # loads on schematics); the tank's 5 um metal4 bus reads about the same

# block: (GDS, its top cell, orientation); where each goes is worked out below
BLOCKS = {
    "lna_core": ("build/layout/lna_core.gds", "lna_core", "r0"),
    "lna_bias": ("build/layout/lna_bias/lna_bias.gds", "lna_bias", "mirror_x"),
    "lna_cmos": ("build/layout/lna_cmos/lna_cmos.gds", "lna_cmos", "r0"),
    "lna_output": ("build/layout/lna_output/lna_output.gds", "lna_output", "mirror_y"),
    "lna_ctrl": ("build/ctrl/results/sky130hd/lna_ctrl/base/6_final.gds", "lna_ctrl", "r0"),
}
COIL_SIDE = 305.0    # um, the planned spiral's outside (architecture: Later, the on-chip coil)
COIL_RUN = 100.0     # um of the tank bus from the core's port to the coil's


def fail(msg):
    print(f"floorplan.py: {msg}")
    sys.exit(1)


def ports_of(layout, cell):
    """{label: (x, y)} of the texts in the top cell, in um."""
    found = {}
    for li in layout.layer_indexes():
        for s in cell.shapes(li).each():
            if s.is_text():
                found.setdefault(s.text.string, (s.text.x * layout.dbu, s.text.y * layout.dbu))
    return found


TRANS = {"r0": pya.Trans.R0, "mirror_x": pya.Trans.M90, "mirror_y": pya.Trans.M0}

top_layout = pya.Layout()
top_layout.dbu = 0.001
top = top_layout.create_cell("piano_tank_floorplan")
placed = {}   # block: {"box": (x0, y0, x1, y1), "ports": {name: (x, y)}}


SOURCES = {}  # block: (its layout, its top cell, its port labels), each GDS read once


def source(name):
    if name not in SOURCES:
        path, cellname, _ = BLOCKS[name]
        gds = root / path
        if not gds.is_file():
            fail(f"{gds} is missing (make layout, make ctrl)")
        src = pya.Layout()
        src.read(str(gds))
        cell = src.cell(cellname)
        if cell is None:
            fail(f"no cell {cellname} in {gds}")
        SOURCES[name] = (src, cell, ports_of(src, cell))
    return SOURCES[name]


def place(name, lower_left, insert=True):
    """Place a block with its bounding box's lower left at lower_left; with insert False, only
    where its ports would fall."""
    src, cell, labels = source(name)
    orient = TRANS[BLOCKS[name][2]]
    box = pya.DTrans(orient, pya.DVector(0, 0)) * cell.dbbox()
    t = pya.DTrans(orient, pya.DVector(lower_left[0] - box.left, lower_left[1] - box.bottom))
    if insert:
        target = top_layout.create_cell(name)
        target.copy_tree(cell)
        top.insert(pya.DCellInstArray(target.cell_index(), t))
    b = t * cell.dbbox()
    ports = {k: (t * pya.DPoint(*p)) for k, p in labels.items()}
    where = {"box": (b.left, b.bottom, b.right, b.top), "ports": {k: (p.x, p.y) for k, p in ports.items()}}
    if insert:
        placed[name] = where
    return where


def size(name):
    _, cell, _ = source(name)
    b = pya.DTrans(TRANS[BLOCKS[name][2]], pya.DVector(0, 0)) * cell.dbbox()
    return b.width(), b.height()


def port(block, name):
    p = placed[block]["ports"].get(name)
    if p is None:
        fail(f"{block} has no port label {name}")
    return p


core = place("lna_core", (0.0, 0.0))
cx0, cy0, cx1, cy1 = core["box"]
tank = port("lna_core", "tank")
# lna_bias left of the core, its i_g1 port level with the core's
bw, bh = size("lna_bias")
trial = place("lna_bias", (cx0 - GAP - bw, 0.0), insert=False)
dy = port("lna_core", "i_g1")[1] - trial["ports"]["i_g1"][1]
place("lna_bias", (cx0 - GAP - bw, dy))
# lna_cmos left of the tank port, lna_output right of it, both a GAP above the core
mw, mh = size("lna_cmos")
place("lna_cmos", (tank[0] - GAP - mw, cy1 + GAP))
place("lna_output", (tank[0] + GAP, cy1 + GAP))
# lna_ctrl above the core, right of lna_output, beside the enables
ox1 = placed["lna_output"]["box"][2]
place("lna_ctrl", (ox1 + GAP, cy1 + GAP))
# the coil's outline: its port COIL_RUN above the core's tank port, the square centred on it
coil_port = (tank[0], cy1 + COIL_RUN)
oy1 = max(placed[b]["box"][3] for b in ("lna_cmos", "lna_output", "lna_ctrl"))
if coil_port[1] < oy1 + GAP:
    fail("the coil's port falls among the blocks on the tank bus")
coil_layer = top_layout.layer(235, 4)
top.shapes(coil_layer).insert(pya.DBox(tank[0] - COIL_SIDE / 2, coil_port[1], tank[0] + COIL_SIDE / 2,
                                       coil_port[1] + COIL_SIDE))
top.shapes(top_layout.layer(235, 4)).insert(pya.DText("coil (lumped model, not drawn)",
                                                      pya.DTrans(coil_port[0], coil_port[1] + 20)))


def manhattan(points):
    return sum(abs(a[0] - b[0]) + abs(a[1] - b[1]) for a, b in zip(points, points[1:]))


# The wires between blocks: (capacitor, net, path as points, what it is). A point is a port
# (block, label) or a waypoint (x, y) in um.
right = cx1 + GAP     # the lane down the core's right side
above = cy1 + GAP / 2 # the lane along the core's top edge
below = cy0 - GAP     # the lane along the core's bottom edge


def pt(p):
    return port(*p) if isinstance(p[0], str) else p


WIRES = [
    ("Cw_tank_coil", "tank", [port("lna_core", "tank"), coil_port],
     "the core's tank port to the coil's, 5 um of metal4"),
    ("Cw_tank_out", "tank", [port("lna_core", "tank"), (tank[0], port("lna_output", "tank")[1]),
                             port("lna_output", "tank")], "the tank bus to lna_output's gate"),
    ("Cw_tank_cmos", "tank", [port("lna_core", "tank"), (tank[0], port("lna_cmos", "cg")[1]),
                              port("lna_cmos", "cg")], "the tank bus to lna_cmos's gate"),
    ("Cw_i_g1", "i_g1", [port("lna_bias", "i_g1"), port("lna_core", "i_g1")], "lna_bias to the core's replica"),
    ("Cw_vcas", "vcas", [port("lna_bias", "vcas"), (port("lna_core", "vcas")[0], port("lna_bias", "vcas")[1]),
                         port("lna_core", "vcas")], "lna_bias to the core's cascode gate"),
    ("Cw_i_fb", "i_fb", [port("lna_bias", "i_fb"), (port("lna_bias", "i_fb")[0], above), (right, above),
                         (right, port("lna_core", "i_fb")[1]), port("lna_core", "i_fb")],
     "lna_bias over the core's top edge to its right edge (the feedback's reference)"),
    ("Cw_i_out", "i_out", [port("lna_bias", "i_out"), (port("lna_bias", "i_out")[0], above),
                           (port("lna_output", "i_out")[0] + GAP / 2, above),
                           (port("lna_output", "i_out")[0] + GAP / 2, port("lna_output", "i_out")[1]),
                           port("lna_output", "i_out")], "lna_bias to lna_output's sink diode"),
    ("Cw_sw", "sw", [port("lna_ctrl", "sw"), (right, port("lna_ctrl", "sw")[1]), (right, below),
                     (port("lna_core", "sw")[0], below), port("lna_core", "sw")],
     "lna_ctrl round the core's right side to the band switch's gate at its bottom edge"),
    ("Cw_en_b0", "en_b0", [port("lna_ctrl", "en_b0"), port("lna_core", "en_b0")], "lna_ctrl to the core"),
    ("Cw_en_b1", "en_b1", [port("lna_ctrl", "en_b1"), port("lna_core", "en_b1")], "lna_ctrl to the core"),
    ("Cw_en_t0", "en_t0", [port("lna_ctrl", "en_t0"), port("lna_core", "en_t0")], "lna_ctrl to the core"),
    ("Cw_en_t1", "en_t1", [port("lna_ctrl", "en_t1"), port("lna_core", "en_t1")], "lna_ctrl to the core"),
    ("Cw_pd_b", "pd_b", [port("lna_ctrl", "pd_b"), (port("lna_ctrl", "pd_b")[0], above),
                         (port("lna_bias", "pd_b")[0], above), port("lna_bias", "pd_b")],
     "lna_ctrl along the core's top edge to lna_bias's pd gates"),
    ("Cw_pd", "pd", [port("lna_ctrl", "pd"), (port("lna_ctrl", "pd")[0] - GAP / 2, port("lna_ctrl", "pd")[1]),
                     (port("lna_ctrl", "pd")[0] - GAP / 2, above), (port("lna_bias", "pd")[0], above),
                     port("lna_bias", "pd")], "the pd pin at lna_ctrl to lna_bias's pd gates"),
]
# Routes that leave the floorplan: their lengths are the plan's, not measured here
FIXED = [
    ("Cw_out", "out", 200.0, "the output to the mixer's input, outside the IP"),
    ("Cw_ibias", "ibias", 100.0, "the bias monitor to its pad, outside the IP"),
]

out.mkdir(parents=True, exist_ok=True)
lines = ["* generated by layout/floorplan.py (make floorplan) from the drawn blocks' GDS; do not edit",
         f"* wire loads between the blocks: length along the planned path x {FF_PER_UM} fF/um"]
print(f"{'capacitor':<14} {'net':<7} {'length um':>9} {'fF':>6}  path")
for name, net, path, what in WIRES:
    length = manhattan([pt(p) for p in path])
    c = round(length * FF_PER_UM)
    print(f"{name:<14} {net:<7} {length:9.1f} {c:6d}  {what}")
    lines.append(f"* {what}: {length:.0f} um")
    lines.append(f"{name} {net} vss {c}f")
for name, net, length, what in FIXED:
    c = round(length * FF_PER_UM)
    print(f"{name:<14} {net:<7} {length:9.1f} {c:6d}  {what} (planned length)")
    lines.append(f"* {what}: {length:.0f} um, planned")
    lines.append(f"{name} {net} vss {c}f")
(out / "wires.spice").write_text("\n".join(lines) + "\n")
for name in placed:
    x0, y0, x1, y1 = placed[name]["box"]
    print(f"floorplan.py: {name} at ({x0:.1f}, {y0:.1f}), {x1 - x0:.1f} x {y1 - y0:.1f} um")
top_layout.write(str(out / "piano_tank_floorplan.gds"))
print(f"floorplan.py: wrote {out / 'wires.spice'} and {out / 'piano_tank_floorplan.gds'}")
