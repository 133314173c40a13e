#!/usr/bin/env python3
"""The control decode's flow bench (architecture: Control logic and power-down; design review F20),
a command bench with no corners: it judges what `make ctrl` left in build/ctrl.

    python3 scripts/ctrl_flow_bench.py [RESULTS_DIR]

RESULTS_DIR is the flow's results folder (default build/ctrl/results/sky130hd/lna_ctrl/base); the
flow's logs and reports are its siblings. It works in $SIGNOFF_DIR (or build/ctrl/bench) and prints
`name = value` figures:

- OpenSTA on the routed netlist (6_final.v) with OpenRCX's parasitics (6_final.spef) and the
  project's SDC (flow/lna_ctrl/constraint.sdc: the 2 ns virtual clock, the 5 % derate early and
  late, the input drivers and the output loads), once for each Liberty view: the flow's slow and
  fast corners (flow/lna_ctrl/config.mk) and the kit's ss view at 1.60 V and 100 C (slow_hot),
  since at 1.60 V the kit's cells are slower cold than hot. For each:
    setup_slack_CORNER_ns   2 ns less the slowest input-to-output delay
    worst_delay_CORNER_ns   that delay
    least_delay_CORNER_ns   the fastest input-to-output delay: the hold slack of a path with no
                            register against the virtual clock
    unconstrained_CORNER    endpoints that the SDC leaves untimed (check_setup)
    drv_CORNER              max slew, capacitance and fanout violations
- drc_violations: the detailed router's violation count at its last iteration (5_2_route.log),
  checked against its report (5_route_drc.rpt)
- antenna_nets, antenna_pins: OpenROAD's check_antennas on 6_final.odb
- magic_drc: Magic's full DRC (the kit's rules) of 6_final.gds, the boxes it flags in the top cell
- lvs_mismatch: Magic's extraction of 6_final.gds against the typed-out netlist
  (build/ctrl/lna_ctrl.spice, less its wire loads) in Netgen with the kit's setup: 0 when the
  circuits match uniquely, else the number of circuits that don't (at least 1)

A missing file, a tool that fails or a report line it can't read makes it exit non-zero.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SDC = ROOT / "flow/lna_ctrl/constraint.sdc"
CONFIG = ROOT / "flow/lna_ctrl/config.mk"
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_HOT = "sky130_fd_sc_hd__ss_100C_1v60.lib"
OUTPUTS = ["sw", "en_b0", "en_b1", "en_t0", "en_t1", "pd_b"]


def fail(msg):
    sys.exit(f"ctrl_flow_bench.py: {msg}")


def need(path):
    if not Path(path).is_file() or Path(path).stat().st_size == 0:
        fail(f"{path} is missing or empty (run make ctrl)")
    return Path(path)


def run(cmd, cwd, log):
    for tool in cmd[:1]:
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (Path(cwd) / log).write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        sys.stderr.write((proc.stdout + proc.stderr)[-3000:])
        fail(f"{' '.join(cmd[:2])} exited with {proc.returncode} (log: {Path(cwd) / log})")
    return proc.stdout + proc.stderr


def corner_libs(pdk):
    """The flow's slow and fast Liberty files, read from its config, and the hot ss view."""
    text = CONFIG.read_text()
    libs = {}
    for corner in ("slow", "fast"):
        m = re.search(rf"^export {corner.upper()}_LIB_FILES\s*=\s*\$\(SC_LIB_DIR\)/(\S+\.lib)\s*$", text, re.M)
        if not m:
            fail(f"{CONFIG.name}: no single {corner.upper()}_LIB_FILES under $(SC_LIB_DIR)")
        libs[corner] = Path(pdk) / LIB_DIR / m.group(1)
    libs["slow_hot"] = Path(pdk) / LIB_DIR / SLOW_HOT
    for lib in libs.values():
        need(lib)
    return libs


def sta(corner, lib, results, work):
    tcl = work / f"sta_{corner}.tcl"
    tcl.write_text("\n".join([
        f"read_liberty {lib}",
        f"read_verilog {results / '6_final.v'}",
        "link_design lna_ctrl",
        f"read_spef {results / '6_final.spef'}",
        f"read_sdc {SDC}",
        'puts "== check_setup"',
        "check_setup -verbose -unconstrained_endpoints",
        'puts "== drv"',
        "report_check_types -max_slew -max_capacitance -max_fanout -violators",
        'puts "== max"',
        "report_checks -path_delay max -digits 4 -group_path_count 100 -format end",
        'puts "== min"',
        "report_checks -path_delay min -digits 4 -group_path_count 100 -format end",
        'puts "== end"',
        "",
    ]))
    out = run(["sta", "-no_init", "-no_splash", "-exit", tcl.name], work, f"sta_{corner}.log")
    sections = dict(re.findall(r"^== (\w+)\n(.*?)(?=^== )", out, re.S | re.M))
    for s in ("check_setup", "drv", "max", "min"):
        if s not in sections:
            fail(f"sta at {corner}: section {s} missing from its output (log: sta_{corner}.log)")
    if re.search(r"^Error", out, re.M):
        fail(f"sta at {corner} reported an error (log: sta_{corner}.log)")
    m = re.search(r"There are (\d+) unconstrained endpoints", sections["check_setup"])
    unconstrained = int(m.group(1)) if m else 0
    if not m and sections["check_setup"].strip():
        fail(f"sta at {corner}: check_setup printed what this bench doesn't read:\n{sections['check_setup']}")
    drv = 0
    for line in sections["drv"].splitlines():
        t = line.strip()
        if t.endswith("(VIOLATED)"):
            drv += 1
        elif t and not (t in ("max slew", "max capacitance", "max fanout") or t.startswith("Pin ")
                        or set(t) == {"-"}):
            fail(f"sta at {corner}: the slew, capacitance and fanout check printed '{t}', which this bench doesn't read")

    def endpoints(text):
        rows = re.findall(r"^(\S+) \((output|input)\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((MET|VIOLATED)\)",
                          text, re.M)
        return {r[0]: (float(r[2]), float(r[3]), float(r[4])) for r in rows}
    mx, mn = endpoints(sections["max"]), endpoints(sections["min"])
    for ends in (mx, mn):
        if not ends or set(ends) - set(OUTPUTS):
            fail(f"sta at {corner}: timed endpoints {sorted(ends)}, not among {OUTPUTS} (log: sta_{corner}.log)")
    # an output with no timed path is untimed, whatever check_setup says
    unconstrained = max(unconstrained, len(set(OUTPUTS) - set(mx)), len(set(OUTPUTS) - set(mn)))
    setup = min(v[2] for v in mx.values())
    worst = max(v[1] for v in mx.values())
    least = min(v[1] for v in mn.values())
    return {
        f"setup_slack_{corner}_ns": setup,
        f"worst_delay_{corner}_ns": worst,
        f"least_delay_{corner}_ns": least,
        f"unconstrained_{corner}": unconstrained,
        f"drv_{corner}": drv,
    }


def router_drc(results):
    base = results.parent.parent.parent.parent
    log = need(base / "logs" / results.relative_to(base / "results") / "5_2_route.log")
    rpt = base / "reports" / results.relative_to(base / "results") / "5_route_drc.rpt"
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        fail(f"{log}: no 'Number of violations' line")
    n = int(counts[-1])
    if not rpt.is_file():
        fail(f"{rpt} is missing")
    listed = len(re.findall(r"violation type:", rpt.read_text()))
    if listed != n:
        fail(f"the router's log counts {n} violations and its report lists {listed}")
    return n


def antennas(results, work):
    tcl = work / "antenna.tcl"
    tcl.write_text(f"read_db {results / '6_final.odb'}\ncheck_antennas\nputs \"== end\"\n")
    out = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", tcl.name], work, "antenna.log")
    nets = re.search(r"Found (\d+) net violations", out)
    pins = re.search(r"Found (\d+) pin violations", out)
    if not (nets and pins and "== end" in out):
        fail("check_antennas printed no net and pin violation counts (log: antenna.log)")
    return int(nets.group(1)), int(pins.group(1))


def magic_drc(results, work, pdk):
    magicrc = need(Path(pdk) / "sky130A/libs.tech/magic/sky130A.magicrc")
    drc_dir = work / "drc"
    drc_dir.mkdir(exist_ok=True)
    (drc_dir / "drc.tcl").write_text("\n".join([
        f"gds read {results / '6_final.gds'}",
        "load lna_ctrl",
        "select top cell",
        "drc euclidean on",
        "drc style drc(full)",
        "drc check",
        "drc catchup",
        "set n 0",
        "foreach {why boxes} [drc listall why] {",
        '  puts "ctrl_flow_bench: drc [llength $boxes] : $why"',
        "  incr n [llength $boxes]",
        "}",
        'puts "ctrl_flow_bench: drc total $n"',
        "quit -noprompt",
        "",
    ]))
    out = run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "drc.tcl"], drc_dir, "magic.log")
    total = re.search(r"^ctrl_flow_bench: drc total (\d+)$", out, re.M)
    if not total:
        fail("Magic's DRC printed no total (log: drc/magic.log)")
    for line in re.findall(r"^ctrl_flow_bench: drc (\d+ : .*)$", out, re.M):
        print(f"ctrl_flow_bench: Magic DRC: {line}", file=sys.stderr)
    return int(total.group(1))


def lvs(results, netlist, work, pdk):
    magicrc = need(Path(pdk) / "sky130A/libs.tech/magic/sky130A.magicrc")
    setup = need(Path(pdk) / "sky130A/libs.tech/netgen/sky130A_setup.tcl")
    lvs_dir = work / "lvs"
    lvs_dir.mkdir(exist_ok=True)
    (lvs_dir / "extract.tcl").write_text("\n".join([
        "gds flatglob *__fill_*",
        "gds flatglob *__tapvpwrvgnd_*",
        f"gds read {results / '6_final.gds'}",
        "load lna_ctrl",
        "select top cell",
        "extract no all",
        "extract do local",
        "extract all",
        "ext2spice lvs",
        "ext2spice -o lna_ctrl.layout.spice",
        'puts "ctrl_flow_bench: extracted"',
        "quit -noprompt",
        "",
    ]))
    out = run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "extract.tcl"], lvs_dir, "magic.log")
    if "ctrl_flow_bench: extracted" not in out:
        fail("Magic did not finish the extraction (log: lvs/magic.log)")
    need(lvs_dir / "lna_ctrl.layout.spice")
    # the typed-out netlist less its wire loads, its ports and supplies named as the layout's labels
    rename = {"trim0": "trim[0]", "trim1": "trim[1]", "vdd": "VDD", "vss": "VSS"}
    ref, inside = [], False
    for line in netlist.read_text().splitlines():
        if line.startswith(".subckt lna_ctrl "):
            inside = True
        if inside and line.startswith("Cw_"):
            continue
        if inside and not line.startswith("*"):
            line = " ".join(rename.get(w, w) for w in line.split())
        if line.startswith(".ends lna_ctrl"):
            inside = False
        ref.append(line)
    (lvs_dir / "lna_ctrl.schematic.spice").write_text("\n".join(ref) + "\n")
    out = run(["netgen", "-batch", "lvs", "lna_ctrl.layout.spice lna_ctrl", "lna_ctrl.schematic.spice lna_ctrl",
               str(setup), "comp.out"], lvs_dir, "netgen.log")
    comp = need(lvs_dir / "comp.out").read_text()
    final = re.search(r"Final result:\s*\n?\s*(.*)", comp)
    if not final:
        fail("Netgen wrote no final result (lvs/comp.out)")
    bad = len(re.findall(r"Netlists do not match", comp)) + len(re.findall(r"[Pp]roperty errors were found", comp))
    if final.group(1).strip() != "Circuits match uniquely.":
        bad = max(bad, 1)
    return bad


def main():
    results = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/ctrl/results/sky130hd/lna_ctrl/base"
    results = results.resolve()
    pdk = os.environ.get("PDK_ROOT") or fail("PDK_ROOT is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/ctrl/bench").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for f in ("6_final.v", "6_final.spef", "6_final.odb", "6_final.gds", "6_final.def"):
        need(results / f)
    need(SDC)
    netlist = need(ROOT / "build/ctrl/lna_ctrl.spice")
    figures = {}
    for corner, lib in corner_libs(pdk).items():
        figures.update(sta(corner, lib, results, work))
    figures["drc_violations"] = router_drc(results)
    figures["antenna_nets"], figures["antenna_pins"] = antennas(results, work)
    figures["magic_drc"] = magic_drc(results, work, pdk)
    figures["lvs_mismatch"] = lvs(results, netlist, work, pdk)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
