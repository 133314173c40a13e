#!/usr/bin/env python3
"""Types the OpenROAD flow's final gate netlist of lna_ctrl out in SPICE (architecture: Control
logic and power-down; design review F20).

    python3 scripts/ctrl_spice.py [RESULTS_DIR] [OUT]

RESULTS_DIR is the flow's results folder (default build/ctrl/results/sky130hd/lna_ctrl/base),
OUT the SPICE file (default build/ctrl/lna_ctrl.spice). It reads 6_final.v (the cells and their
nets), 6_final.def (the placed cells, for any physical-only cell that has devices, such as a
decap) and 6_final.spef (OpenRCX's wire capacitance), and writes

- `.subckt lna_ctrl band trim0 trim1 pd sw en_b0 en_b1 en_t0 en_t1 pd_b vdd vss`, the ports in
  the architecture's order (trim[0] is trim0, trim[1] trim1);
- one instance per placed cell that has devices, its power pins VPWR and VPB on vdd, VGND and
  VNB on vss (tap and fill cells have none and are left out, and counted in the header);
- each routed net's capacitance from the SPEF (ground and coupling, lumped to vss) as a
  capacitor labelled as a wire load;
- the used cells' .subckt bodies, copied from the kit's cell netlist
  ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice), so that the file
  stands alone, each cell's parallel fingers joined into one instance with m and mult (as the
  drawn core's extraction is joined); the kit's models come from the simulation's own .lib.

The kit's cell netlists give no junction areas, so the cells' drain junctions are missing; their
share is small beside the output loads: on the transistor row (benches/ctrl_drive.sp) at ss_cold,
Magic's extraction of the routed GDS (junctions, no wires) in place of this netlist read the worst
edge 1.440 ns against 1.433 ns (a scratch run, not kept).

Exits non-zero on anything it can't read: a missing file, a Verilog line it doesn't parse, a
port set other than the architecture's, a cell the kit's netlist lacks, an unconnected input,
or a SPEF net whose capacitances don't add up to its total.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PORTS = ["band", "trim0", "trim1", "pd", "sw", "en_b0", "en_b1", "en_t0", "en_t1", "pd_b", "vdd", "vss"]
# the Verilog's port names for the SPICE ports (the trim bus's bits)
VERILOG_PORT = {"trim0": "trim[0]", "trim1": "trim[1]"}
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def fail(msg):
    sys.exit(f"ctrl_spice.py: {msg}")


def read_verilog(path):
    """The module's ports (name -> direction) and its cell instances [(cell, inst, {pin: net})]
    from the flow's structural netlist; every statement must be one of the forms it knows."""
    text = re.sub(r"//[^\n]*", "", path.read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    ident = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
    ports, insts, module = {}, [], None
    for stmt in (s.strip() for s in text.split(";")):
        if not stmt:
            continue
        stmt = " ".join(stmt.split())
        m = re.fullmatch(rf"module ({ident}) \((.*)\)", stmt)
        if m:
            module = m.group(1)
            continue
        if stmt == "endmodule":
            continue
        if stmt.startswith("endmodule"):
            stmt = stmt[len("endmodule"):].strip()
            if not stmt:
                continue
        m = re.fullmatch(rf"(input|output|inout) (?:\[(\d+):(\d+)\] )?({ident})", stmt)
        if m:
            d, hi, lo, name = m.groups()
            if hi is None:
                ports[name] = d
            else:
                for i in range(min(int(hi), int(lo)), max(int(hi), int(lo)) + 1):
                    ports[f"{name}[{i}]"] = d
            continue
        m = re.fullmatch(rf"wire (?:\[\d+:\d+\] )?{ident}", stmt)
        if m:
            continue
        m = re.fullmatch(rf"({ident}) ({ident}) \((.*)\)", stmt)
        if m and m.group(1) not in ("module", "assign"):
            cell, inst, body = m.groups()
            pins = {}
            for conn in (c.strip() for c in body.split(",")):
                cm = re.fullmatch(rf"\.({ident})\(\s*({ident}(?:\[\d+\])?)?\s*\)", conn)
                if not cm:
                    fail(f"{path.name}: connection '{conn}' of {inst} not parsed")
                if cm.group(2) is not None:
                    pins[cm.group(1)] = cm.group(2)
            insts.append((cell, inst, pins))
            continue
        fail(f"{path.name}: statement '{stmt[:80]}' not parsed")
    if module != "lna_ctrl":
        fail(f"{path.name}: module lna_ctrl not found (found {module})")
    return ports, insts


def read_def_components(path):
    """[(inst, master)] of the DEF's COMPONENTS section."""
    comps, inside = [], False
    for line in path.read_text().splitlines():
        s = line.strip()
        if s.startswith("COMPONENTS "):
            inside = True
            continue
        if s.startswith("END COMPONENTS"):
            return comps
        if inside and s.startswith("- "):
            t = s.split()
            comps.append((t[1], t[2]))
    fail(f"{path.name}: no COMPONENTS section")


def read_spef(path):
    """{net: total capacitance in F} from OpenRCX's SPEF, each total checked against its *CAP
    entries (ground and coupling)."""
    lines = path.read_text().splitlines()
    unit = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "F": 1.0}
    c_unit, names, caps = None, {}, {}
    i = 0
    while i < len(lines):
        t = lines[i].split()
        if t[:1] == ["*C_UNIT"]:
            c_unit = float(t[1]) * unit[t[2].upper()]
        elif t[:1] == ["*NAME_MAP"]:
            i += 1
            while i < len(lines) and lines[i].startswith("*") and not lines[i].startswith("*D_NET") \
                    and not lines[i].startswith("*PORTS"):
                m = lines[i].split()
                if len(m) == 2 and m[0][1:].isdigit():
                    names[m[0]] = m[1]
                i += 1
            continue
        elif t[:1] == ["*D_NET"]:
            net = names.get(t[1], t[1])
            total = float(t[2])
            parts, section = 0.0, None
            i += 1
            while i < len(lines) and lines[i].strip() != "*END":
                s = lines[i].split()
                if s and s[0].startswith("*"):
                    section = s[0]
                elif s and section == "*CAP":
                    parts += float(s[-1])
                i += 1
            if abs(parts - total) > 1e-3 * max(total, 1e-9) + 1e-9:
                fail(f"{path.name}: net {net}'s capacitances add to {parts} against its total {total}")
            caps[net] = total
        i += 1
    if c_unit is None:
        fail(f"{path.name}: no *C_UNIT")
    if not caps:
        fail(f"{path.name}: no *D_NET")
    return {n: c * c_unit for n, c in caps.items()}


def read_kit(path):
    """{cell: (pins, body lines)} of the kit's cell netlist, continuation lines joined."""
    cells, cur = {}, None
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    for line in joined:
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            cells[cur] = (t[2:], [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur is not None and not t[0].startswith("*"):
            cells[cur][1].append(line)
    return cells


def devices(cell, kit, seen=()):
    """The number of devices in a cell, through the cells it instantiates."""
    n = 0
    for line in kit[cell][1]:
        model = [w for w in line.split()[1:] if "=" not in w][-1]
        if model in kit:
            if model in seen:
                fail(f"cell {model} instantiates itself")
            n += devices(model, kit, seen + (cell,))
        else:
            n += 1
    return n


def used_cells(cells, kit):
    """The cells and every cell they instantiate, in a fixed order."""
    out = []
    def visit(c):
        if c in out:
            return
        for line in kit[c][1]:
            model = [w for w in line.split()[1:] if "=" not in w][-1]
            if model in kit:
                visit(model)
        out.append(c)
    for c in sorted(cells):
        visit(c)
    return out


def join_parallel(body, kit):
    """A cell body with its parallel fingers joined: transistors of one model, w and l whose gate,
    bulk and pair of drain and source nets are the same become one instance with m = N (the
    count) and mult = N, as the drawn core's extraction is joined (scripts/merge_fingers.py):
    the same circuit in fewer instances, so that the amplifier's transients don't pay for every
    finger of the output buffers. Other lines are kept as they are."""
    groups, order = {}, []
    for line in body:
        t = line.split()
        params = [w for w in t[1:] if "=" in w]
        nets = [w for w in t[1:] if "=" not in w]
        model = nets[-1] if nets else ""
        if model in kit or len(nets) != 5 or any(p.split("=")[0].lower() in ("m", "mult") for p in params):
            order.append(("line", line))
            continue
        d, g, src, b = nets[:4]
        key = (model, g, b, tuple(sorted((d, src))), tuple(sorted(params)))
        if key not in groups:
            groups[key] = [t[0], d, g, src, b, model, params, 0]
            order.append(("group", key))
        groups[key][7] += 1
    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        name, d, g, src, b, model, params, n = groups[item]
        extra = [f"mult={n} m={n}"] if n > 1 else []
        out.append(" ".join([name, d, g, src, b, model, *params, *extra]))
    return out


def spice_net(name):
    """A SPICE node name for a Verilog net: escapes dropped, bus bits as name + bit."""
    name = name.lstrip("\\")
    m = re.fullmatch(r"(.*)\[(\d+)\]", name)
    if m:
        name = m.group(1) + m.group(2)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$#.]*", name):
        name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def main():
    results = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/ctrl/results/sky130hd/lna_ctrl/base"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build/ctrl/lna_ctrl.spice"
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    kit_path = Path(pdk) / KIT_NETLIST
    for p in [results / "6_final.v", results / "6_final.def", results / "6_final.spef", kit_path]:
        if not p.is_file():
            fail(f"{p} is missing")
    ports, insts = read_verilog(results / "6_final.v")
    comps = read_def_components(results / "6_final.def")
    caps = read_spef(results / "6_final.spef")
    kit = read_kit(kit_path)

    want = {VERILOG_PORT.get(p, p) for p in PORTS[:-2]}
    if set(ports) != want:
        fail(f"6_final.v's ports {sorted(ports)} are not the architecture's {sorted(want)}")
    # Verilog net -> SPICE node; the ports first, so that no inner net takes a port's name
    node = {VERILOG_PORT.get(p, p): p for p in PORTS[:-2]}
    used_nodes = set(node.values()) | {"vdd", "vss"}

    def node_of(net):
        if net not in node:
            n = spice_net(net)
            if n in used_nodes:
                fail(f"net {net} would take node name {n}, which is in use")
            node[net] = n
            used_nodes.add(n)
        return node[net]

    lines, cells = [], set()
    logic = {inst for _, inst, _ in insts}
    for cell, inst, pins in insts:
        if cell not in kit:
            fail(f"cell {cell} of {inst} is not in the kit's cell netlist")
        kpins, _ = kit[cell]
        conns = []
        for p in kpins:
            if p in POWER:
                conns.append(POWER[p])
            elif p in pins:
                conns.append(node_of(pins[p]))
            else:
                fail(f"pin {p} of {inst} ({cell}) is not connected")
        for p in pins:
            if p not in kpins:
                fail(f"6_final.v connects {inst}.{p}, which {cell} does not have")
        if devices(cell, kit) == 0:
            fail(f"{inst} ({cell}) has signal pins but no devices")
        lines.append(f"X{spice_net(inst)} {' '.join(conns)} {cell}")
        cells.add(cell)
    # physical-only cells (no signal pin, left out of 6_final.v): those with devices, such as
    # decaps, go in with their power pins; taps and fill have none
    skipped = {}
    for inst, master in comps:
        if inst in logic:
            continue
        if master not in kit:
            fail(f"cell {master} of {inst} is not in the kit's cell netlist")
        kpins, _ = kit[master]
        if devices(master, kit) == 0:
            skipped[master] = skipped.get(master, 0) + 1
            continue
        if any(p not in POWER for p in kpins):
            fail(f"{inst} ({master}) has signal pins but is not in 6_final.v")
        lines.append(f"X{spice_net(inst)} {' '.join(POWER[p] for p in kpins)} {master}")
        cells.add(master)
    for net in caps:
        if net not in node:
            fail(f"SPEF net {net} is not a net of 6_final.v")
    wires = [f"Cw_{node[n]} {node[n]} vss {caps[n] * 1e15:.4g}f" for n in sorted(caps, key=lambda n: node[n])]

    head = [
        "* generated by scripts/ctrl_spice.py (make ctrl) from the flow's final netlist "
        "(6_final.v, 6_final.def, 6_final.spef); do not edit",
        "* lna_ctrl: the control decode of band, trim and pd (architecture: Control logic and power-down),",
        "* rtl/lna_ctrl.sv taken through the stock OpenROAD flow on sky130hd (scripts/ctrl_flow.sh,",
        "* flow/lna_ctrl), typed out from the kit's cells. sw = en_b0 = pd_b & !band, en_b1 = pd_b & band,",
        "* en_t0 = pd_b & trim0, en_t1 = pd_b & trim1, pd_b = !pd.",
        f"* {len(lines)} cells with devices; left out, as they hold none: "
        + (", ".join(f"{n} {m}" for m, n in sorted(skipped.items())) or "none") + ".",
        "* The kit's cell netlists give no junction areas (ad, as, pd, ps), so the cells' drain",
        "* junctions are missing here; the wire loads are OpenRCX's (the kit's typical rules).",
        f".subckt lna_ctrl {' '.join(PORTS)}",
        *lines,
        "* wire loads: each routed net's capacitance from OpenRCX (ground and coupling, lumped to vss)",
        *wires,
        ".ends lna_ctrl",
        "",
        f"* the kit's cells used above, copied from $PDK_ROOT/{KIT_NETLIST}, parallel fingers joined",
    ]
    for c in used_cells(cells, kit):
        kpins, body = kit[c]
        joined = join_parallel(body, kit)
        head.append(f".subckt {c} {' '.join(kpins)}")
        if len(joined) < len(body):
            head.append(f"* {len(body)} transistors of the kit's netlist, parallel fingers joined into {len(joined)} instances")
        head.extend(joined)
        head.append(".ends")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(head) + "\n")
    print(f"ctrl_spice.py: wrote {out} ({len(lines)} cells, {len(wires)} wire loads, "
          f"{len(used_cells(cells, kit))} cell bodies)")


if __name__ == "__main__":
    main()
