#!/usr/bin/env python3
"""The datasheet page, from one sign-off run's figures and the committed study pages."""

import argparse
import json
import re
import shutil
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import compare_runs  # noqa: E402
import rst  # noqa: E402
from model import mash  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "quollsynth.limits.toml"

# where each row's figure comes from, by the bench that prints it
SOURCES = {
    "loop": "loop bench, schematic",
    "spur": "spur bench, schematic",
    "vco": "vco bench, schematic",
    "divider": "divider bench, schematic",
    "model": "model bench, model from schematic block runs",
    "logic": "logic bench, RTL around the model",
    "flow": "logic flow, routed logic",
}

# qs_core's ports that the IP's user connects; the others run between qs_core and qs_logic
ANALOG_PORTS = [
    ("vdd", "in", "supply, 0.70 V +-5 %, shared by every analog block and the output buffer"),
    ("vss", "in", "ground"),
    ("ref", "in", "250 MHz reference, the same net as the logic's clk_ref"),
    ("clk_out", "out", "synthesizer output, 4.0 to 7.0 GHz, specified into 20 fF"),
]
INTERNAL = {
    "clk_div": ["div"], "early": ["early"], "k": ["k0", "k1", "k2"],
    "band": ["b0", "b1", "b2"], "trim": ["t0", "t1", "t2", "t3", "t4"],
    "en": ["en"], "preset": ["preset"], "pd": ["pd"],
}
BOUNDARY = {"clk_ref", "rst_n", "sel, write", "addr", "wdata", "rdata", "lock", "cal_error"}

# Gate leakage of a thin-oxide MOS capacitor at 0.35 V (design review U4), in A per farad.
PUMP_UNIT = 2.5e-6
PUMP_FIXED_UNITS = 8
TRIM_MIDDLE = 16
T_REF = 4e-9
F_REF = 250e6

PLOTS = "datasheet_plots.json"
LOGIC_LAYOUT = "logic_layout.png"
PHASE_NOISE = "phase_noise_tt.png"


class DatasheetError(ValueError):
    pass


# inputs

def read_limits(path=LIMITS):
    """Corners and rows of the locked file, each row with its corners."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = data.get("corner", [])
    if not corners:
        raise DatasheetError(f"{path} has no corner")
    names = [corner["name"] for corner in corners]
    if not data.get("spec"):
        raise DatasheetError(f"{path} has no row")
    rows = [{**row, "corners": row["corners"] or names}
            for row in compare_runs.read_limits(path)]
    return corners, rows


def read_values(path):
    try:
        return compare_runs.read_values(path)
    except (ValueError, KeyError) as error:
        raise DatasheetError(str(error)) from None


def run_name(path):
    found = re.fullmatch(r"ci_([0-9a-f]{7,40})\.csv", Path(path).name)
    if not found:
        raise DatasheetError(f"{Path(path).name} is not named ci_COMMIT.csv; give --run-name")
    return f"the CI run of {found.group(1)}"


def page_sections(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"missing {path}")
    return rst.sections(path.read_text())


def find_table(sections, title, first_columns, path):
    """The first list-table of a section whose header starts with first_columns."""
    for name, body in sections:
        if name != title:
            continue
        try:
            tables = rst.read_list_tables(body)
        except ValueError as error:
            raise DatasheetError(f"{path}, {title}: {error}") from None
        for header, rows in tables:
            if header[:len(first_columns)] == list(first_columns):
                if not rows:
                    raise DatasheetError(f"{path}, {title}: the table has no row")
                return header, rows
    raise DatasheetError(f"{path} has no table {', '.join(first_columns)} under {title}")


def section_text(sections, title, path):
    for name, body in sections:
        if name == title:
            return "\n".join(body)
    raise DatasheetError(f"{path} has no section {title}")


def run_lines(text, path, title):
    """The paragraphs of a section that name a command it ran, without a leading "Run: "."""
    paragraphs = [" ".join(part.split()) for part in re.split(r"\n\s*\n", text)]
    found = [re.sub(r"^Run: ", "", part) for part in paragraphs if "``python3 benches/" in part]
    if not found:
        raise DatasheetError(f"{path}, {title}: no line names the run")
    return found


def core_ports(path):
    text = Path(path).read_text()
    found = re.search(r"^\.subckt\s+qs_core\s+(.+)$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise DatasheetError(f"{path} defines no qs_core")
    return found.group(1).split()


def diagram(readme):
    text = Path(readme).read_text()
    found = re.search(r"^```\n(.*?)^```", text, re.MULTILINE | re.DOTALL)
    if not found or "qs_vco" not in found.group(1):
        raise DatasheetError(f"{readme} holds no block diagram")
    return found.group(1).rstrip("\n").splitlines()


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "k": 1e3, "M": 1e6, "": 1.0}


def passive(path, name, scale):
    """A nominal value from a cell's line ``name a b {value*scale}``, e.g. {12p*cscale}."""
    text = Path(path).read_text()
    found = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+(?:e[0-9]+)?)([fpnkM]?)\*{scale}\}}",
                      text, re.MULTILINE)
    if not found:
        raise DatasheetError(f"{path} has no {name} scaled by {scale}")
    return float(found.group(1)) * SUFFIXES[found.group(2)]


def read_power(path):
    """Power by block from the file of make power, or None where there is none."""
    path = Path(path)
    if not path.exists():
        return None
    data = json.loads(path.read_text())
    for key in ("run", "blocks", "total_mw", "sum_mw"):
        if key not in data:
            raise DatasheetError(f"{path} has no {key}")
    return data


def read_plots(path):
    path = Path(path)
    if not path.exists():
        return {}
    data = json.loads(path.read_text())
    for name, entry in data.items():
        if not {"file", "caption"} <= set(entry):
            raise DatasheetError(f"{path}: plot {name} lacks its file or caption")
    return data


# rows

def margin(row, value):
    """Distance inside the limit, negative outside."""
    distances = []
    if row["max"] is not None:
        distances.append(row["max"] - value)
    if row["min"] is not None:
        distances.append(value - row["min"])
    return min(distances)


def judge_rows(rows, values, corners):
    """Each row's figures by corner, its least margin and its verdict."""
    judged = []
    for row in rows:
        figures, margins, missing, failed = {}, {}, [], []
        for corner in row["corners"]:
            key = (row["name"], corner)
            if key not in values:
                missing.append(corner)
                continue
            value = values[key][0]
            figures[corner] = value
            margins[corner] = margin(row, value)
            if margins[corner] < 0:
                failed.append(corner)
        unknown = {corner for _, corner in values if _ == row["name"]} - set(row["corners"])
        if unknown:
            raise DatasheetError(f"{row['name']} has figures at {', '.join(sorted(unknown))}, "
                                 "which are not its corners")
        if failed:
            verdict = "not met at " + ", ".join(failed)
        elif len(missing) == len(row["corners"]):
            verdict = "not in this run"
        elif missing:
            verdict = "not in this run at " + ", ".join(missing)
        else:
            verdict = "met"
        least = min(margins, key=margins.get) if margins else None
        judged.append({**row, "figures": figures, "margins": margins, "least": least,
                       "verdict": verdict})
    for key in values:
        if key[0] not in {row["name"] for row in rows}:
            raise DatasheetError(f"the run has a row {key[0]} that the specification lacks")
    names = [corner["name"] for corner in corners]
    for row in judged:
        for corner in row["corners"]:
            if corner not in names:
                raise DatasheetError(f"{row['name']} names a corner {corner} that is not defined")
    return judged


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def number(value):
    return "" if value is None else f"{value:.6g}"


def limit_text(row):
    text = compare_runs.limit_text(row)
    return f"{text} {row['unit']}".strip()


def source(row):
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise DatasheetError(f"{row['name']}: no source known for the figure {row['figure']}")
    text = SOURCES[bench]
    if "jitter" in row["name"]:
        text += ", estimate"
    return text


def row_table(judged, corners):
    header = ["row", "measures", "limit"] + corners + ["least margin", "judged", "from"]
    body = []
    for row in judged:
        cells = [f"``{row['name']}``", row["about"], limit_text(row)]
        for corner in corners:
            if corner not in row["corners"]:
                cells.append("")
            elif corner in row["figures"]:
                cells.append(number(row["figures"][corner]))
            else:
                cells.append("not in this run")
        if row["least"] is None:
            cells.append("")
        else:
            cells.append(f"{row['margins'][row['least']]:.4g} ({row['least']})")
        cells += [row["verdict"], source(row)]
        body.append(cells)
    return rst.list_table(header, body)


# page parts

def title(text, mark="-"):
    return [text, mark * len(text), ""]


def paragraph(text):
    return [text, ""]


def image(plots, key, alt):
    entry = plots.get(key)
    if entry is None or not (DOC / entry["file"]).exists():
        return paragraph(f"The plot of {alt} is not made yet (``make datasheet-plots``).")
    return [f".. figure:: {entry['file']}", f"   :alt: {alt}", "", f"   {entry['caption']}", ""]


def overview(readme):
    lines = title("quollsynth datasheet", "=")
    lines += paragraph(
        "quollsynth is a fractional-N frequency synthesizer IP that clocks a system on chip at "
        "4.0 to 7.0 GHz from a 250 MHz reference. It is designed on the ASAP7 FinFET models at "
        "0.7 V and is a pre-layout design: every figure below is from the schematic or from the "
        "edge-by-edge loop model fed by schematic block runs, and nothing is extracted, because "
        "no analog layout is drawn on ASAP7. A three-stage current-starved ring with eight "
        "capacitor bands is steered by a charge pump with a 5-bit current trim and a third-order "
        "passive filter. The feedback divider is a TSPC prescaler and three divide-by-2/3 cells "
        "whose word is loaded at the end of each divide cycle, retimed by the prescaler so that "
        "its output edge does not move with the word. A second-order MASH 1-1 modulator moves "
        "the word for fractional ratios, and the start-up logic picks the band, trims the loop "
        "bandwidth to 4.2 MHz in closed loop and watches lock.")
    lines += title("Block diagram")
    lines += ["::", ""] + [f"   {line}" if line else "" for line in diagram(readme)] + [""]
    return lines


def ports(core, logic_sections, logic_path):
    lines = title("Ports")
    names = core_ports(core)
    analog = {name for name, _, _ in ANALOG_PORTS}
    inside = {net for nets in INTERNAL.values() for net in nets}
    stray = set(names) - analog - inside
    absent = (analog | inside) - set(names)
    if stray or absent:
        raise DatasheetError(f"qs_core's ports changed: {', '.join(sorted(stray | absent))}")
    lines += paragraph(
        "The IP is the analog core (``qs_core``, SPICE) and the start-up logic (``qs_logic``, "
        "SystemVerilog). The analog ports are:")
    lines += rst.list_table(["port", "direction", "function"],
                            [list(port) for port in ANALOG_PORTS])

    header, rows = find_table(logic_sections, "Ports", ["port", "direction", "width"], logic_path)
    user, joined = [], []
    for row in rows:
        name = row[0]
        if name in INTERNAL:
            joined.append(f"``{name}`` to {', '.join(INTERNAL[name])}")
        elif name in BOUNDARY:
            user.append(row)
        else:
            raise DatasheetError(f"{logic_path}: port {name} is neither the user's nor qs_core's")
    lines += paragraph("The digital ports of the IP are those of the logic that the user "
                       "connects (all at 0.7 V):")
    lines += rst.list_table(header, user)
    lines += paragraph("The other ports of the logic connect to the analog core inside the IP: "
                       + ", ".join(joined) + ".")
    return lines


def registers(logic_sections, logic_path):
    lines = title("Registers and modes")
    header, rows = find_table(logic_sections, "Registers", ["address", "name"], logic_path)
    lines += paragraph(
        "The registers are written through a synchronous port on clk_ref. The output frequency "
        "is 500 MHz x (8 + k_int + F / 65536). Integer mode (FREQ mode 0) takes k_int from 0 to "
        "6, 4.0 to 7.0 GHz in 500 MHz steps. The fractional modes take k_int from 1 to 5, and "
        "the modulator moves the divide word by -1 to +2 around it, which covers 4.5 to 7.0 GHz "
        "in steps of 7.63 kHz. Mode 2, the mode to use, adds a pseudo-random dither to the "
        "modulator to remove the plain modulator's fractional lines, and raises the output by "
        f"{mash.dither_offset_hz(F_REF):.0f} Hz. Mode 1 is the plain MASH 1-1. The "
        "fractional_spur row below is that of mode 2, and jitter_fractional is the worse of the "
        "two modes. For example, 5.3 GHz is FRAC = 0x999A followed by FREQ = 0x0012 (mode 2). "
        "A write that gives any other word, or mode 3, is refused and sets STATUS[3].")
    lines += rst.list_table(header, rows)
    return lines


def startup(logic_sections, logic_path, coldstart_path, judged, run, plots):
    lines = title("Start-up sequence")
    header, rows = find_table(logic_sections, "Start-up sequence", ["state", "code"], logic_path)
    lines += paragraph(
        "After reset is released the logic runs the sequence below on its own, and again after "
        "every accepted write to FREQ or FRAC. The lengths are in 250 MHz reference cycles.")
    lines += rst.list_table(header, rows)

    sections = page_sections(coldstart_path)
    text = section_text(sections, "Cold start over the range", coldstart_path)
    found = re.search(r"(\d+) runs, (\d+) missed\. The longest lock was ([0-9.]+) us "
                      r"\(([^)]+)\)\. The bandwidth after trim ran from ([0-9.]+) to "
                      r"([0-9.]+) MHz\.", text)
    if not found:
        raise DatasheetError(f"{coldstart_path}: no summary of the sweep")
    count, missed, longest, where, low, high = found.groups()
    header, rows = find_table(sections, "Cold start over the range", ["corner", "target (GHz)"],
                              coldstart_path)
    if "lock (us)" not in header:
        raise DatasheetError(f"{coldstart_path}: the sweep's table has no lock column")
    at = header.index("lock (us)")
    worst = {}
    for row in rows:
        try:
            worst[row[0]] = max(worst.get(row[0], 0.0), float(row[at]))
        except ValueError:
            raise DatasheetError(f"{coldstart_path}: lock time {row[at]!r} is not a number") from None
    cold = next(row for row in judged if row["name"] == "cold_start")
    figures = listed(f"{number(cold['figures'][c])} us at {c}" for c in cold["figures"])
    lines += paragraph(
        f"From reset to lock takes {figures or 'no figure in this run'} against the "
        f"specification's {cold['max']:g} us (row cold_start, from the model bench in {run}). "
        "The model bench runs the logic's RTL around the loop model, whose block figures it "
        "measures on the schematic at that corner. Over the whole "
        f"range, in the cold-start sweep (``make coldstart``, model, fractional mode from 4.5 to "
        f"7.0 GHz in 50 MHz steps at every corner), {missed} of {count} cold starts missed, the "
        f"longest lock was {longest} us ({where}) and the trimmed bandwidth ran from {low} to "
        f"{high} MHz. The longest lock by corner was "
        + listed(f"{value:.2f} us at {corner}" for corner, value in worst.items()) + ".")
    lines += image(plots, "lock", "the lock transient of the settling run at tt")
    return lines


def specification(judged, corners, run, values_path, plots):
    lines = title("Figures against the specification")
    lines += paragraph(
        f"Every figure of this section is from {run} (``signoff run signoff/quollsynth.toml``, "
        f"whose figures are kept as {Path(values_path).name} under doc/runs). The margin is the distance inside the "
        "limit in the row's unit, at the corner where it is least. The loop bench's phase and "
        "frequency rows come from its settling run, whose ring and divider are behavioural, "
        "fitted to the transistor ring at that corner, and its count, correction and power "
        "rows from a 56-cycle run with the whole loop on transistors. The jitter rows are "
        "estimates from .noise and the ring's impulse sensitivity through the loop model, "
        "because ngspice has no periodic noise analysis.")
    binding = [row for row in judged if not row["stretch"]]
    stretch = [row for row in judged if row["stretch"]]
    lines += title("Binding rows", "~")
    lines += row_table(binding, corners)
    lines += title("Stretch rows", "~")
    lines += paragraph("A stretch row gates nothing.")
    lines += row_table(stretch, corners)

    lines += title("Rows not met", "~")
    unmet = [row for row in judged if row["verdict"] != "met"]
    if not unmet:
        lines += paragraph("Every row is met in this run.")
    else:
        items = []
        for row in unmet:
            kind = "stretch row" if row["stretch"] else "binding row"
            if row["verdict"].startswith("not met"):
                worst = row["least"]
                items.append(f"- ``{row['name']}`` ({kind}) is {row['verdict']}: "
                             f"{number(row['figures'][worst])} {row['unit']} at {worst} "
                             f"against {limit_text(row)}.")
            else:
                items.append(f"- ``{row['name']}`` ({kind}) is {row['verdict']}, so it is "
                             "not shown as met.")
        lines += items + [""]
    lines += paragraph(
        "band_floor, band_ceiling and band_overlap are read where the loop can hold vctrl, "
        "within both the plan's control window (0.20 to 0.50 V) and the pump's own window at "
        "that corner (design review U1). At ss the pump's window ends near 0.445 V, so the top "
        "of band 7 there is read lower than at 0.50 V, where the CI run of e27b7c1 had read "
        "band_ceiling at 7.449 GHz and band_overlap at 41.54 %. At tt and ff the pump's window "
        "holds the whole plan window, and those figures did not move.")
    lines += title("Tuning curves", "~")
    lines += paragraph(
        "Band search keeps, for each target, the band that holds both the target and its trim "
        "point inside the pump's window, so the curves below must overlap inside that window "
        "at every corner.")
    lines += image(plots, "tuning", "tuning curves of the eight bands")
    return lines


def wireload(path):
    sections = page_sections(path)
    lines = title("Wire load and layout")
    text = section_text(sections, "Wire load doubled", path)
    header, rows = find_table(sections, "Wire load doubled", ["Row", "Corner", "Limit"], path)
    needed = ["0.15 fF", "0.30 fF", "Move (% of margin)", "At 0.30 fF"]
    if any(column not in header for column in needed):
        raise DatasheetError(f"{path}: the wire-load table lacks {', '.join(needed)}")
    moved, verdicts, order = {}, {}, []
    for row in rows:
        cells = dict(zip(header, row))
        name = cells["Row"]
        if name not in verdicts:
            order.append(name)
            verdicts[name] = []
        at = cells["At 0.30 fF"]
        verdicts[name].append((cells["Corner"], "no figure" if at.startswith("failed") else at))
        try:
            move = float(cells["Move (% of margin)"])
        except ValueError:
            continue
        if name not in moved or move < moved[name][0]:
            moved[name] = (move, cells["Corner"])
    body = []
    for name in order:
        move = (f"{moved[name][0]:+.1f} ({moved[name][1]})" if name in moved
                else "no margin at 0.15 fF")
        states = {}
        for corner, state in verdicts[name]:
            states.setdefault(state, []).append(corner)
        body.append([name, move, ", ".join(f"{state} at {listed(where)}"
                                           for state, where in states.items())])
    runs = run_lines(text, path, "Wire load doubled")
    lines += paragraph(
        "Every local net carries 0.15 fF of wire load in the corners of the specification. The "
        "wire-load study ran every bench that a row reads again with 0.30 fF on every local "
        "net (schematic with estimated wire loads, outside CI). The table gives, for each row, "
        "the largest loss of margin as a percentage of the margin at 0.15 fF (negative is a "
        "loss) and what each corner gave at 0.30 fF. Runs: " + " ".join(runs))
    lines += rst.list_table(["row", "largest move (% of margin)", "at 0.30 fF"], body)
    failures = re.findall(r"^- (.+)$", text.split("Runs that failed:")[-1], re.MULTILINE) \
        if "Runs that failed:" in text else []
    if failures:
        reasons = [failure.split("; see ")[0].rstrip(".") + "." for failure in failures]
        lines += paragraph("A run without a figure failed in the study: " + " ".join(reasons))

    lines += title("Layout tolerance of the ring", "~")
    text = section_text(sections, "Layout tolerance of the ring", path)
    header, rows = find_table(sections, "Layout tolerance of the ring",
                              ["Corner", "``band_floor``"], path)
    nodes_header, nodes = find_table(sections, "Layout tolerance of the ring",
                                     ["Corner", "Node (fF)"], path)
    lines += paragraph(
        "Nothing analog can be extracted here, so the study adds the same capacitance on each "
        "of the ring's three nodes in every band, in percent of the node's capacitance on the "
        "top band at the top of the band window (devices included, measured from the shift that "
        "5 fF more gives), and runs every band again (schematic). The fixed capacitor of each "
        "node is the room that layout may take. The first table gives the added load at which "
        "each band row first fails, the second the node's capacitance and the farads that each "
        "load adds. Past the first failure at ss the top band no longer reaches 7.0 GHz, while "
        "band_floor and band_overlap still hold to +50 %. An extracted ring runs at 0.45 to 0.8 of its schematic "
        "speed on other kits. Run: "
        + " ".join(run_lines(text, path, "Layout tolerance of the ring")))
    lines += rst.list_table(header, rows)
    lines += rst.list_table(nodes_header, nodes)
    return lines


def jitter(path, plots):
    sections = page_sections(path)
    lines = title("Jitter by source")
    intro = section_text(sections, "Jitter budget", path)
    runs = re.findall(r"^- ``(.+)``$", intro, re.MULTILINE)
    if not runs:
        raise DatasheetError(f"{path}: no line names the budget's runs")
    lines += paragraph(
        "The jitter budget is an estimate: each source is taken from .noise at a bias point of "
        "the cycle, and the ring's own devices through its impulse sensitivity, then carried "
        "through the trimmed loop's transfer function and integrated from 10 kHz to 100 MHz. "
        "It is evaluated at the small-signal trim point of each corner, so its totals differ "
        "slightly from the jitter rows above, which the model bench takes at the trim that its "
        "own cold starts end with. Runs: " + "; ".join(runs) + ".")
    lines += title("Integer mode at 6.0 GHz (ps rms)", "~")
    header, rows = find_table(sections, "Integer mode at 6.0 GHz", ["source", "tt"], path)
    lines += rst.list_table(header, rows)
    lines += title("Fractional mode at 5.3 GHz (ps rms)", "~")
    lines += paragraph("Mode 1 is the plain MASH 1-1 and mode 2 the dithered modulator. The "
                       "jitter_fractional row takes the worse of the two.")
    header, rows = find_table(sections, "Fractional mode at 5.3 GHz", ["source", "tt mode 1"],
                              path)
    lines += rst.list_table(header, rows)
    lines += title("Fractional spurs (dBc at offset in MHz)", "~")
    lines += paragraph(
        "Set mode 2 for fractional synthesis. Mode 1 is the plain MASH 1-1, whose lines stand "
        "far above -35 dBc at fractions with short patterns (3/8, 1/8, 11/32). Mode 2 is read "
        "over 32768 reference cycles, and each of its entries is the larger of its largest line "
        "and its floor, so the words that show a floor have no line above it. These are loop "
        "model figures from the budget's runs, and the words with lines under 30 kHz are in "
        "the budget page (``make spur-long``).")
    header, rows = find_table(sections, "Fractional spurs", ["word", "tt mode 1"], path)
    lines += rst.list_table(header, rows)
    entry = plots.get("phase_noise")
    if (DOC / PHASE_NOISE).exists():
        typical = [run for run in runs if run.startswith("QS_CORNER=tt ")]
        if not typical:
            raise DatasheetError(f"{path}: no run at tt for the phase noise plot")
        caption = (entry or {}).get(
            "caption", f"Phase noise by source at tt, an estimate from schematic runs "
                       f"(``{typical[0]}``).")
        lines += [f".. figure:: {PHASE_NOISE}", "   :alt: phase noise by source at tt", "",
                  f"   {caption}", ""]
    else:
        lines += paragraph("The phase noise plot of the budget is missing (``make budget``).")
    return lines


POWER_AGREEMENT = 0.01
POWER_BLOCKS = ["qs_bias", "qs_ringbias", "qs_vco", "qs_buffer", "qs_prescaler", "qs_div23",
                "qs_resync", "qs_pfd", "qs_sampler", "qs_pump"]


def power(judged, run, data):
    lines = title("Power by block")
    row = next(row for row in judged if row["name"] == "power")
    total = row["figures"].get("tt")
    total_text = (f"{number(total)} mW at tt" if total is not None else "not in this run")
    lines += paragraph(
        f"The IP draws {total_text} in integer mode at 6.0 GHz against the specification's "
        f"{row['max']:g} mW. The figure is the mean of the main supply over the stepped part of "
        f"the loop bench's transistor run, in {run}. The filter draws nothing, and the logic's "
        "power is not counted in that row.")
    if data is None:
        lines += paragraph(
            "The share of each block is not measured: " + ", ".join(POWER_BLOCKS)
            + " have no figure of their own (``make power`` has not been run).")
        return lines
    blocks = data["blocks"]
    missing = [block for block in POWER_BLOCKS if block not in blocks]
    body = [[name, f"{blocks[name]['mw']:.3f}", f"{100 * blocks[name]['mw'] / data['sum_mw']:.1f}"]
            for name in POWER_BLOCKS if name in blocks]
    body.append(["sum", f"{data['sum_mw']:.3f}", "100.0"])
    lines += paragraph(
        f"Each block's supply current was read on its own in a short transistor run in lock "
        f"at tt, schematic: {data['run']}. That run's main supply gave "
        f"{data['total_mw']:.3f} mW over its own window.")
    if total is not None and abs(data["total_mw"] - total) > POWER_AGREEMENT * total:
        lines += paragraph(
            f"That total differs from the power row of {run} by more than "
            f"{100 * POWER_AGREEMENT:g} %, so the split was made on other circuits than that "
            "run, and the shares below are those of the split's own circuits.")
    lines += rst.list_table(["block", "power (mW)", "share (%)"], body)
    if missing:
        lines += paragraph("Not measured on their own: " + ", ".join(missing) + ".")
    return lines


def conditions(corners):
    lines = title("Conditions")
    body = [[corner["name"], corner["process"], f"{corner['vdd']:.3f}", f"{corner['temp']:g}",
             f"{corner['params']['rscale']:g}", f"{corner['params']['cscale']:g}",
             f"{corner['params']['cwire'] * 1e15:g}"] for corner in corners]
    lines += paragraph("Every figure is at one of the specification's corners:")
    lines += rst.list_table(["corner", "models", "supply (V)", "temperature (C)",
                             "resistors x", "capacitors x", "wire load (fF)"], body)
    lines += paragraph(
        "Resistors and capacitors are ideal, with the corner's spread. The supply is an ideal "
        "source with no ripple, and no net couples onto another except through the devices. "
        "Each local net carries the corner's wire load and each device its junction geometry. "
        "The reference reaches ``ref`` through 200 ohm and two inverters on their own supply, "
        "and ``clk_out`` drives 20 fF. The mismatch rows (band_floor, band_ceiling and "
        "reference_spur) give the worst of eight fixed seeds with 15 mV sigma threshold "
        "offset on every device. The modulator runs as its RTL in d_cosim in the transistor "
        "run. The logic's own timing is judged by its OpenROAD flow.")
    return lines


def read_moscap(path):
    """Gate leakage per fF of each corner over the flavours: least, worst and its flavour."""
    if not Path(path).is_file():
        raise DatasheetError(f"no MOS capacitor figures at {path} (make moscap)")
    data = json.loads(Path(path).read_text())
    corners = []
    for name in dict.fromkeys(entry["corner"] for entry in data["corners"]):
        entries = [entry for entry in data["corners"] if entry["corner"] == name]
        worst = max(entries, key=lambda entry: entry["leakage_pa_per_ff"])
        corners.append({"corner": name, "worst": worst["leakage_pa_per_ff"],
                        "flavour": worst["flavour"],
                        "least": min(entry["leakage_pa_per_ff"] for entry in entries)})
    if not corners:
        raise DatasheetError(f"{path} holds no corner")
    return {"run": data["run"], "bias_v": data["corners"][0]["bias_v"], "corners": corners}


def exclusions(wireload_path, filter_path, ringbias_path, plots, moscap_path):
    lines = title("What the figures exclude")
    sections = page_sections(wireload_path)
    text = section_text(sections, "Coupling and supply ripple", wireload_path)
    header, rows = find_table(sections, "Coupling and supply ripple", ["Case", "tt (dBc)"],
                              wireload_path)
    lines += paragraph(
        "Nothing is extracted, because no analog layout is drawn on ASAP7, so every figure "
        "lacks the layout's parasitics beyond the estimated wire load (see the ring's layout "
        "tolerance above).")
    lines += paragraph(
        "The reference spur row leaves out supply ripple and coupling (design review T3). The "
        "wire-load study estimates what they add at the 6.0 GHz lock point, as a narrowband FM "
        "sideband from the ripple that a transient gives on the victim node and the ring's gain "
        "to that node (estimate from schematic runs). A layout must keep the coupling onto "
        "the ring's bias line and vctrl, and the ripple on the ring's supply, below these. "
        "Run: " + " ".join(run_lines(text, wireload_path, "Coupling and supply ripple")))
    lines += rst.list_table(header, rows)

    c1 = passive(filter_path, "C1", "cscale")
    cfilt = passive(ringbias_path, "Cfilt", "cscale")
    rfilt = passive(ringbias_path, "Rfilt", "rscale")
    icp = (PUMP_FIXED_UNITS + TRIM_MIDDLE) * PUMP_UNIT
    leakage = read_moscap(moscap_path)
    lines += paragraph(
        f"The capacitors are ideal in every figure. C1 of the loop filter ({c1 * 1e12:.0f} pF) "
        f"and Cfilt of the ring's bias line ({cfilt * 1e12:.0f} pF behind "
        f"{rfilt / 1e6:.0f} Mohm) must be metal capacitors (MOM or MIM), because a thin-oxide "
        "MOS capacitor leaks through its gate (design review U4). Over the kit's thin-oxide "
        f"flavours at {leakage['bias_v']:g} V the gate leaks as below ({leakage['run']}). "
        "Drawn as MOS capacitors of their nominal values in the leakiest flavour, Cfilt would "
        "drop the bias line across Rfilt and C1 would draw a current that the pump must make "
        "up each reference cycle, a static phase offset at the pump's middle code "
        f"({icp * 1e6:.0f} uA).")
    body = []
    for corner in leakage["corners"]:
        density = corner["worst"] * 1e-12 / 1e-15
        line_leak, loop_leak = density * cfilt, density * c1
        body.append([corner["corner"], f"{corner['least']:.2f} to {corner['worst']:.2f}",
                     corner["flavour"], f"{line_leak * 1e9:.0f}",
                     f"{line_leak * rfilt * 1e3:.0f}", f"{loop_leak * 1e6:.2f}",
                     f"{loop_leak / icp * T_REF * 1e12:.0f}"])
    lines += rst.list_table(["corner", "gate leakage (pA/fF)", "leakiest", "Cfilt leakage (nA)",
                             "drop across Rfilt (mV)", "C1 leakage (uA)",
                             "static phase offset (ps)"], body)
    lines += paragraph(
        "The jitter figures are estimates, because ngspice has no periodic noise analysis and "
        "its devices are silent in a transient.")
    if (DOC / LOGIC_LAYOUT).exists():
        caption = (plots.get("logic_layout") or {}).get(
            "caption", "The routed logic (the logic's OpenROAD flow).")
        lines += [f".. figure:: {LOGIC_LAYOUT}", "   :alt: routed logic", "",
                  f"   {caption}", ""]
    else:
        lines += paragraph("The plot of the routed logic is not there yet, because the "
                           "logic's flow is not built.")
    return lines


def build(values_path, run=None, doc=DOC, limits=LIMITS, root=ROOT, command=None):
    corners, rows = read_limits(limits)
    names = [corner["name"] for corner in corners]
    values = read_values(values_path)
    run = run or run_name(values_path)
    judged = judge_rows(rows, values, corners)
    plots = read_plots(doc / PLOTS)
    logic_path = doc / "logic.rst"
    logic_sections = page_sections(logic_path)

    lines = [f".. Generated by {command or 'benches/datasheet.py'} (make datasheet) from "
             f"{Path(values_path).name} and the committed pages. Do not edit.", ""]
    lines += overview(root / "README.md")
    lines += ports(root / "circuits" / "qs_core.sp", logic_sections, logic_path)
    lines += registers(logic_sections, logic_path)
    lines += startup(logic_sections, logic_path, doc / "coldstart.rst", judged, run, plots)
    lines += specification(judged, names, run, values_path, plots)
    lines += wireload(doc / "wireload.rst")
    lines += jitter(doc / "budget.rst", plots)
    lines += power(judged, run, read_power(doc / "runs" / "power_tt.json"))
    lines += conditions(corners)
    lines += exclusions(doc / "wireload.rst", root / "circuits" / "qs_filter.sp",
                        root / "circuits" / "qs_ringbias.sp", plots,
                        doc / "runs" / "moscap.json")
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


def html(page, out, doc=DOC):
    """The page as HTML beside copies of its images; False when docutils is missing."""
    try:
        import docutils.core
    except ImportError:
        return False
    out.mkdir(parents=True, exist_ok=True)
    for name in re.findall(r"^\.\. (?:figure|image):: (\S+)$", page.read_text(), re.MULTILINE):
        shutil.copy(doc / name, out / name)
    docutils.core.publish_file(source_path=str(page), destination_path=str(out / "datasheet.html"),
                               writer_name="html5", settings_overrides={"report_level": 2,
                                                                        "halt_level": 2})
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, required=True, help="a sign-off run's values.csv")
    parser.add_argument("--run-name", help="the run, when the file is not named ci_COMMIT.csv")
    parser.add_argument("--out", type=Path, required=True, help="page to write")
    parser.add_argument("--html", type=Path, help="folder for the HTML page")
    args = parser.parse_args(argv)
    try:
        text = build(args.values, args.run_name)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    if args.html:
        if html(args.out, args.html):
            print(f"datasheet: {args.out} and {args.html / 'datasheet.html'}")
        else:
            print(f"datasheet: docutils is not importable, so {args.out} is written and no HTML")
    return 0


if __name__ == "__main__":
    sys.exit(main())
