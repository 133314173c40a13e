# The XOR of two GDS files of one cell, layer by layer, flattened, on one thread: the check that a
# change to a layout script moved no shape (architecture: Beyond the specification, the rest of
# the amplifier drawn). Prints each layer's count of differing polygons and the total; exits 1
# when the total is not zero, or when a cell or file is missing.
# usage: make layout-xor XOR_REF=old.gds (klayout -zz -rd a=OLD -rd b=NEW -rd cell=TOP -r layout/xor.py)
import sys

import pya

a = globals().get("a")
b = globals().get("b")
cell = globals().get("cell")
if not (a and b and cell):
    print("xor.py: give -rd a=OLD.gds -rd b=NEW.gds -rd cell=TOP")
    sys.exit(2)


def region_by_layer(path):
    layout = pya.Layout()
    layout.read(path)
    top = layout.cell(cell)
    if top is None:
        print(f"xor.py: no cell {cell} in {path}")
        sys.exit(2)
    out = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        r = pya.Region(top.begin_shapes_rec(li))
        r.merge()
        out[(info.layer, info.datatype)] = r
    # the layout is returned too: a region read from it is only valid while the layout lives
    return out, layout


ra, lay_a = region_by_layer(a)
rb, lay_b = region_by_layer(b)
dbu_a, dbu_b = lay_a.dbu, lay_b.dbu
if abs(dbu_a - dbu_b) > 1e-12:
    print(f"xor.py: database units differ ({dbu_a} against {dbu_b})")
    sys.exit(1)
total = 0
for key in sorted(set(ra) | set(rb)):
    x = ra.get(key, pya.Region()) ^ rb.get(key, pya.Region())
    n = x.count()
    total += n
    if n:
        print(f"xor.py: layer {key[0]}/{key[1]}: {n} differing polygon(s), area {x.area() * dbu_a * dbu_a:.4f} um2")
print(f"xor.py: {cell}: {len(set(ra) | set(rb))} layers compared, {total} differing polygon(s) between {a} and {b}")
sys.exit(1 if total else 0)
