#!/usr/bin/env python3
"""The stock OpenROAD flow on qs_logic, then sign-off timing one corner at a time."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# every path below counts from the project root, so a copied project writes into its own build
WORK = Path("build/flow")
CONFIG = Path("../../flow/config.mk")
CONSTRAINTS = Path("flow/constraints.sdc")
RESULTS = WORK / "results/asap7/qs_logic/base"
REPORTS = WORK / "reports/asap7/qs_logic/base"
LOGS = WORK / "logs/asap7/qs_logic/base"
THREADS = 2

CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

# M1 to M7 drawing layers of the kit's GDS and their colours in the layout picture
DRAWN = {(19, 0): 0x808080, (20, 0): 0x3060ff, (30, 0): 0xff4040, (40, 0): 0x30c030,
         (50, 0): 0xffa000, (60, 0): 0xc040ff, (70, 0): 0x00d0d0}

TIMING_SCRIPT = """\
foreach library {{{libraries}}} {{ read_liberty $library }}
read_db {database}
read_sdc {constraints}
set_propagated_clock [all_clocks]
read_spef {parasitics}
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -sort_by_slack -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -sort_by_slack -group_path_count 3 -format full_clock_expanded
"""


class FlowError(Exception):
    pass


# report parsing

def time_unit_ns(text):
    """Nanoseconds in one of OpenSTA's time units, from report_units."""
    found = re.findall(r"^\s*time\s+1(ps|ns)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("no single time unit in report_units")
    return {"ps": 1e-3, "ns": 1.0}[found[0]]


def worst_slacks(text):
    """(setup, hold) worst slack in ns from one corner's timing log."""
    unit = time_unit_ns(text)
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"no single 'worst slack {kind}' line")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst slack {kind} is not a number: {found[0]}") from None
        if value != value or abs(value) == float("inf"):
            raise FlowError(f"worst slack {kind} is {found[0]}, so nothing was timed")
        slacks[kind] = value * unit
    return slacks["max"], slacks["min"]


def worst_over_corners(per_corner):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if not per_corner:
        raise FlowError("no corner was timed")
    setup = min(values[0] for values in per_corner.values())
    hold = min(values[1] for values in per_corner.values())
    return setup, hold


def route_markers(report):
    """Violations in the detailed router's DRC report."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowError(f"unexpected line in the router's DRC report: {line!r}")
    return count


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    return value


def layout_violations(drc_report, route_metrics):
    """Router markers plus antenna violations after routing. The marker count in the report and
    the router's own metric must agree."""
    markers = route_markers(drc_report)
    logged = metric(route_metrics, "detailedroute__route__drc_errors")
    if logged != markers:
        raise FlowError(f"router DRC report has {markers} markers, its metric {logged}")
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets")
    if antenna < 0:
        raise FlowError("antenna check did not run after routing")
    return markers, int(antenna)


# steps

def run(command, log, cwd=None):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{' '.join(map(str, command))} failed, see {log}:\n" + "\n".join(tail))


def flow_make(*targets):
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the stock flow")
    return ["make", "-f", str(Path(home, "Makefile")), f"DESIGN_CONFIG={CONFIG}", "WORK_HOME=.",
            f"NUM_CORES={THREADS}", *targets]


def library_lists():
    names = [f"print-{variable}" for variable in CORNERS.values()]
    text = subprocess.run(flow_make(*names), cwd=WORK, capture_output=True, text=True,
                          check=True).stdout
    libraries = {}
    for corner, variable in CORNERS.items():
        found = re.findall(rf"^{variable}: (.+)$", text, re.MULTILINE)
        if len(found) != 1 or not found[0].split():
            raise FlowError(f"{variable} not set by the flow")
        libraries[corner] = found[0].split()
        for library in libraries[corner]:
            if not Path(library).is_file():
                raise FlowError(f"library missing: {library}")
    return libraries


def time_corner(corner, libraries):
    for needed in (RESULTS / "6_final.odb", RESULTS / "6_final.spef"):
        if not needed.is_file():
            raise FlowError(f"{needed} missing")
    script = WORK / f"timing_{corner}.tcl"
    log = WORK / f"timing_{corner}.log"
    script.write_text(TIMING_SCRIPT.format(libraries=" ".join(libraries),
                                           database=RESULTS / "6_final.odb",
                                           constraints=CONSTRAINTS,
                                           parasitics=RESULTS / "6_final.spef"))
    run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(THREADS), str(script)], log)
    return worst_slacks(log.read_text())


def design_figures():
    metrics = json.loads((LOGS / "6_report.json").read_text())
    cells = metric(metrics, "finish__design__instance__count__stdcell")
    area = metric(metrics, "finish__design__instance__area__stdcell")
    return int(cells), area


def render(gds, png, size=900):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ["FLOW_HOME"], "platforms/asap7/KLayout/asap7.lyp")))
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    for layer in view.each_layer():
        colour = DRAWN.get((layer.source_layer, layer.source_datatype))
        layer.visible = colour is not None
        if colour is not None:
            layer.fill_color = colour
            layer.frame_color = colour
            layer.dither_pattern = 2
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), size, size)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--image", type=Path,
                        help="only render the routed GDS of the last run into this PNG "
                             "(needs klayout's Python module, as in $PYTHON_EXE)")
    args = parser.parse_args()
    os.chdir(ROOT)

    if args.image:
        gds = RESULTS / "6_final.gds"
        if not gds.is_file():
            raise FlowError(f"{gds} missing, run the flow first")
        render(gds, args.image)
        return

    start = time.monotonic()
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    run(flow_make(), WORK / "flow.log", cwd=WORK)

    libraries = library_lists()
    per_corner = {corner: time_corner(corner, libraries[corner]) for corner in CORNERS}
    setup, hold = worst_over_corners(per_corner)

    drc_report = REPORTS / "5_route_drc.rpt"
    route_metrics = LOGS / "5_2_route.json"
    for needed in (drc_report, route_metrics):
        if not needed.is_file():
            raise FlowError(f"{needed} missing")
    markers, antenna = layout_violations(drc_report.read_text(),
                                         json.loads(route_metrics.read_text()))
    cells, area = design_figures()

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {"setup_slack_ns": f"{setup:.4f}", "hold_slack_ns": f"{hold:.4f}",
               "violations": markers + antenna}
    for corner, (corner_setup, corner_hold) in per_corner.items():
        figures[f"setup_slack_{corner}_ns"] = f"{corner_setup:.4f}"
        figures[f"hold_slack_{corner}_ns"] = f"{corner_hold:.4f}"
    figures.update(route_markers=markers, antenna_nets=antenna, cells=cells,
                   area_um2=f"{area:.2f}", cpu_s=f"{usage.ru_utime + usage.ru_stime:.0f}",
                   wall_s=f"{time.monotonic() - start:.0f}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
