# ==============================================================================
# datasheet.py  tables and plots of the datasheet from the runs
# ==============================================================================
"""Fill doc/datasheet.rst.in with tables from the sign-off and record runs,
and draw the datasheet's plots.

Run from the project root: make datasheet (after make signoff and make
datasheet-runs).
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from orgbal.crossings import printed_figures
from orgbal.measure import (MeasureError, ac_curves, noise_figure_db,
                            read_wrdata)

ROOT     = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "doc/datasheet.rst.in"
OUTPUT   = ROOT / "doc/datasheet.rst"
LIMITS   = ROOT / "signoff/orgbal.limits.toml"
CONFIG   = ROOT / "signoff/orgbal.toml"
PENDING  = ROOT / "signoff/pending"

CORNERS  = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CODES    = {0: "none (00)", 1: "PASS (01)", 2: "HIGH (10)", 3: "LOW (11)"}

# Rows that the model can give, by the name that the model bench prints
MODEL_FIGURES = {
    "gain":       "model_gain_min_db",
    "imbalance":  "model_imb_worst_db",
    "phase":      "model_phase_worst_deg",
    "s11":        "model_s11_max_db",
}

# Benches with rows of their own section
LOGIC_BENCHES = ("seq", "flow")

MODEL_PARAMETERS = [
    # printed name          label                                    unit  decimals
    ("gin_ms",              "Input conductance gin",                 "mS", 2),
    ("cin_ff",              "Input capacitance cin",                 "fF", 0),
    ("gm1_ms",              "CG transadmittance gm1, pin-referred",  "mS", 2),
    ("tau1_ps",             "CG delay tau1",                         "ps", 2),
    ("k",                   "Coupling ratio k to M2's gate",         "",   3),
    ("gm2_ms",              "CS transconductance gm2 behind k",      "mS", 2),
    ("tau2_ps",             "CS delay tau2",                         "ps", 2),
    ("goutp_ms",            "OUTP conductance goutp",                "mS", 2),
    ("coutp_ff",            "OUTP capacitance coutp",                "fF", 0),
    ("voutp_v",             "OUTP level voutp",                      "V",  3),
    ("goutn_ms",            "OUTN conductance goutn",                "mS", 2),
    ("coutn_ff",            "OUTN capacitance coutn",                "fF", 0),
    ("voutn_v",             "OUTN level voutn",                      "V",  3),
    ("balance_db",          "Pin-referred balance, unloaded",        "dB", 2),
    ("fit_residual_pct",    "Largest fit residual",                  "%",  2),
    ("reverse_pct",         "Reverse over forward transadmittance",  "%",  2),
    ("gain_transistors_db", "Transistor gain at 2.5 GHz",            "dB", 2),
    ("gain_model_db",       "Model gain at 2.5 GHz",                 "dB", 2),
    ("err_db",              "Model less transistors (err_db)",       "dB", 3),
]


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_values(run):
    """(row, where) -> value from a run's spec/values.csv."""
    path = Path(run) / "spec/values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (run the sign-off or record run first)")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}: value '{record['value']}' of row "
                                     f"{record['row']} cannot be read") from None
            values.setdefault((record["row"], record["where"]), []).append(value)
    return values


def corner_value(values, row, corner):
    """The row's figure at a corner, outside any mismatch sample."""
    found = [value for (name, where), value in values.items()
             if name == row and where.split()[0] == corner and "sample" not in where]
    if len(found) > 1:
        raise DatasheetError(f"row {row} has {len(found)} figures at {corner}")
    return found[0][0] if found else None


def sample_values(values, row):
    """Figures of every sample of a row, in sample order."""
    samples = []
    for (name, where), value in values.items():
        match = re.search(r"sample (\d+)$", where)
        if name == row and match:
            samples.append((int(match.group(1)), value[0]))
    return sorted(samples)


def command_figures(folder):
    """Figures printed by a command bench (command.log)."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise DatasheetError(f"{path}: no figures printed")
    return figures


def bench_folder(runs, bench, point):
    """The run folder of a bench at one corner, from the last run that has it."""
    for run in reversed(runs):
        folder = run / "spec" / bench / point
        if folder.is_dir():
            return folder
    raise DatasheetError(f"no run of bench {bench} at {point} in {', '.join(map(str, runs))}")


def run_figures(folder):
    figures = printed_figures(Path(folder))
    if not figures:
        raise DatasheetError(f"{folder}: no figures in run.log or post.log")
    return figures


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

def number(value):
    return "" if value is None else f"{value:.2f}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        if low == high:
            return f"{CODES.get(int(low), low) if row['figure'].endswith('code') else low}"
        if low == -high:
            return f"within ±{high:g}{unit}"
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return f"at most {high:g}{unit}"


def figure_text(row, value):
    if value is None:
        return ""
    if row["figure"].endswith(".code"):
        return CODES.get(int(value), f"{value:g}")
    return number(value)


def table(header, rows):
    """reStructuredText simple table."""
    columns = list(zip(*([header] + rows)))
    widths = [max(len(cell) for cell in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    # an empty first cell would end the table early in docutils
    body = [line([cell if cell or index else ".." for index, cell in enumerate(cells)])
            for cells in rows]
    return "\n".join([rule, line(header), rule] + body + [rule])


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def rows_of(path):
    with path.open("rb") as handle:
        return tomllib.load(handle).get("spec", [])


def electrical_table(rows, extracted, schematic, model):
    header = ["Row", "Limit", "View", *CORNERS]
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if row.get("samples") or bench in LOGIC_BENCHES or bench == "iip3":
            continue
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        views = [("schematic", [corner_value(schematic, row["name"], c) for c in CORNERS]),
                 ("extracted", [corner_value(extracted, row["name"], c) for c in CORNERS])]
        if row["name"] in MODEL_FIGURES:
            views.append(("model", [model[c].get(MODEL_FIGURES[row["name"]])
                                    for c in CORNERS]))
        for index, (view, values) in enumerate(views):
            corners = row.get("corners", CORNERS)
            cells = [figure_text(row, value) if corner in corners else "n/a"
                     for corner, value in zip(CORNERS, values)]
            lines.append([name if index == 0 else "",
                          limit_text(row) if index == 0 else "", view, *cells])
    return table(header, lines)


def sample_summary(row, samples):
    if not samples:
        return "not run"
    values = [value for _, value in samples]
    if row["figure"].endswith(".code"):
        wanted = row["min"]
        missed = [sample for sample, value in samples if value != wanted]
        text = f"{len(samples) - len(missed)} of {len(samples)}"
        if missed:
            text += " (missed: " + ", ".join(
                f"{sample} {CODES.get(int(value), value).split()[0]}"
                for sample, value in samples if value != wanted) + ")"
        return text
    return f"{min(values):+.2f} to {max(values):+.2f}"


def mismatch_table(rows, extracted, schematic):
    header = ["Row", "Limit", "Samples", "Extracted core", "Schematic"]
    lines = []
    for row in rows:
        if not row.get("samples"):
            continue
        if row.get("statistic") == "3sigma":
            def spread(values):
                found = [value for (name, where), value in values.items()
                         if name == row["name"] and "3sigma" in where]
                if not found:
                    return "not run"
                low, high = min(found[0]), max(found[0])
                return f"{low:+.2f} to {high:+.2f} at 3 sigma"
            lines.append([row["name"], limit_text(row), str(row["samples"]),
                          spread(extracted), spread(schematic)])
            continue
        lines.append([row["name"], limit_text(row), str(row["samples"]),
                      sample_summary(row, sample_values(extracted, row["name"])),
                      sample_summary(row, sample_values(schematic, row["name"]))])
    return table(header, lines)


def model_table(model):
    header = ["Parameter", "Unit", *CORNERS]
    lines = []
    for key, label, unit, decimals in MODEL_PARAMETERS:
        cells = []
        for corner in CORNERS:
            value = model[corner].get(key)
            if value is None:
                raise DatasheetError(f"model bench at {corner} printed no {key}")
            cells.append(f"{value:.{decimals}f}")
        lines.append([label, unit, *cells])
    return table(header, lines)


def deciding_table(system, det):
    header = ["Run", "Decision", *CORNERS]
    lines = []
    for label, source in (("whole circuit, -20 dBm", system),
                          ("det, 63 mV tones, 0 dB", det)):
        for index, key in enumerate(("decide1_mv", "decide2_mv")):
            cells = [f"{source[c][key]:+.2f}" for c in CORNERS]
            lines.append([label if index == 0 else "",
                          f"Decide {index + 1} (mV)", *cells])
    return table(header, lines)


def core_table(core_run):
    report = Path(core_run) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: missing")
    data = json.loads(report.read_text())
    figures = data.get("figures", {})
    checks = data.get("checks", {})
    values = read_values(core_run)
    header = ["Block", "Area (um2)", "Extracted wiring (fF)", "DRC", "LVS"]
    lines = []
    for cell in ("balun_core", "bias_mirror"):
        try:
            lines.append([cell, f"{figures[cell + '.area_um2']:.0f}",
                          f"{figures[cell + '.wiring_fF']:.0f}",
                          checks["drc"]["status"], checks["lvs"]["status"]])
        except KeyError as missing:
            raise DatasheetError(f"{report}: no {missing.args[0]}") from None
    gains = [corner_value(values, "core_gain", corner) for corner in CORNERS]
    if None in gains:
        raise DatasheetError(f"{core_run}: core_gain is missing at a corner")
    gain_line = ", ".join(f"{gain:.2f} dB at {corner}" for gain, corner in zip(gains, CORNERS))
    return table(header, lines), gain_line, data.get("verdict", "")


def logic_table(rows, extracted):
    header = ["Row", "Limit", "Figure"]
    lines = []
    for row in rows:
        if row["figure"].split(".")[0] not in LOGIC_BENCHES:
            continue
        value = corner_value(extracted, row["name"], "tt")
        lines.append([row["name"], limit_text(row),
                      "not run" if value is None else f"{value:.2f}"])
    return table(header, lines)


def flow_table(path):
    """Slack by corner and block size from the flow bench's log."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    text = path.read_text(errors="replace")
    corners = re.findall(r"^flow: (\w+) corner, setup slack ([-0-9.]+) ns, "
                         r"hold slack ([-0-9.]+) ns$", text, re.M)
    size = re.search(r"^flow: (\d+) cells \((\d+) registers\), cell area ([0-9.]+) um2, "
                     r"core ([0-9.]+) um2, die ([0-9.]+) um2$", text, re.M)
    if len(corners) != 2 or not size:
        raise DatasheetError(f"{path}: no slack of two corners or no block size")
    lines = [[f"Setup slack, {corner} (ns)", f"{float(setup):+.2f}"] for corner, setup, _ in corners]
    lines += [[f"Hold slack, {corner} (ns)", f"{float(hold):+.2f}"] for corner, _, hold in corners]
    cells, registers, cell_area, core, die = size.groups()
    lines += [["Cells (flops)", f"{cells} ({registers})"],
              ["Cell area (um2)", f"{float(cell_area):.0f}"],
              ["Core area (um2)", f"{float(core):.0f}"],
              ["Die area (um2)", f"{float(die):.0f}"]]
    return ("The routed block's slack at each corner and its size are given in the\n"
            "table, from the same flow run.\n\n" + table(["Figure", "Value"], lines)
            + "\n\nThe picture shows the routed block (``make flow-picture``).\n\n"
            ".. image:: orgbal_seq.png")


def linearity_text(folder):
    """IIP3 of the iip3 bench, by level and fitted."""
    figures = run_figures(folder)
    try:
        lines = [[f"{figures[f'level_{n}_dbm']:+.1f}", f"{figures[f'iip3_{n}_dbm']:+.2f}"]
                 for n in (1, 2, 3)]
        fitted, low, high = (figures["iip3_dbm"], figures["iip3_low_dbm"],
                             figures["iip3_high_dbm"])
        slopes = (figures["im3_slope_low"], figures["im3_slope_high"])
        margin = figures["floor_margin_db"]
    except KeyError as missing:
        raise DatasheetError(f"{folder}: the iip3 bench printed no {missing.args[0]}") from None
    lines.append(["fitted", f"{fitted:+.2f}"])
    return ("The two-tone IIP3 on the extracted core at tt comes from the iip3 bench of\n"
            "the sign-off run, with tones at 2.495 and 2.505 GHz behind the 50 ohm port\n"
            "and IM3 read from OUTP − OUTN. The table gives it at each level of\n"
            "available power per tone, from the worse of the two IM3 products, and\n"
            "fitted from the slope-1 and slope-3 lines.\n\n"
            + table(["Level per tone (dBm)", "IIP3 (dBm)"], lines)
            + f"\n\nThe fitted IIP3 is {low:+.2f} dBm at 2.485 GHz and {high:+.2f} dBm at\n"
            f"2.515 GHz. IM3 rises {slopes[0]:.2f} and {slopes[1]:.2f} dB per dB, and lies at\n"
            f"least {margin:.1f} dB above the numerical floor of the spectrum.")


def pending_list():
    """signoff/pending as a list, one item a row."""
    items = []
    for line in PENDING.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        items.append(f"- ``{key}``: {reason.strip()}")
    return "\n".join(items) if items else "Nothing is pending."


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plots(extracted_run, sweep_run, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "figure.dpi": 100, "savefig.dpi": 100})
    spec = Path(extracted_run) / "spec"
    styles = dict(tt="-", ss_hot="--", ss_cold="-.", ff_cold=":")
    written = []

    # Gain and S11, imbalance and phase
    curves = {corner: ac_curves(spec / "ac" / corner, whole_sweep=True) for corner in CORNERS}
    panels = [(("gain_db", "Differential gain (dB)", 12), ("s11_db", "S11 (dB)", -7),
               "plot_gain_s11.png"),
              (("imbalance_db", "Imbalance (dB)", None), ("phase_error", "Phase error (deg)", None),
               "plot_balance.png")]
    for left_panel, right_panel, name in panels:
        figure, axes = plt.subplots(1, 2, figsize=(7.5, 2.8))
        for axis, (key, label, limit) in zip(axes, (left_panel, right_panel)):
            for corner, curve in curves.items():
                axis.plot(curve["frequency"] / 1e9, curve[key], styles[corner], label=corner)
            if limit is not None:
                axis.axhline(limit, color="grey", linewidth=0.8)
            axis.axvspan(2.3, 2.7, color="0.93")
            axis.set_xlabel("Frequency (GHz)")
            axis.set_ylabel(label)
            axis.grid(True, linewidth=0.3)
        axes[0].legend(loc="best", ncol=2)
        written.append(save(figure, folder / name))

    # Noise figure
    figure, axis = plt.subplots(figsize=(3.8, 2.8))
    for corner in CORNERS:
        frequency, (inoise, _) = read_wrdata(spec / "noise" / corner / "noise.txt",
                                             "frequency", 1, count=2)
        axis.plot(frequency / 1e9, noise_figure_db(inoise ** 2, 50.0), styles[corner],
                  marker="o", markersize=3, label=corner)
    axis.axhline(6, color="grey", linewidth=0.8)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="best", ncol=2)
    written.append(save(figure, folder / "plot_nf.png"))

    # Deciding voltage against the output step
    figure, axis = plt.subplots(figsize=(3.8, 2.8))
    sweep = sweep_points(sweep_run)
    for corner, points in sweep.items():
        steps = [step for step, _ in points]
        axis.plot(steps, [figures["decide1_mv"] for _, figures in points],
                  styles[corner], marker="o", markersize=3, label=f"Decide 1, {corner}")
        axis.plot(steps, [figures["decide2_mv"] for _, figures in points],
                  styles[corner], marker="s", markersize=3, label=f"Decide 2, {corner}")
    axis.axhline(0, color="grey", linewidth=0.8)
    for edge in (-1.5, 1.5):
        axis.axvline(edge, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("OUTP side over OUTN side, delta_db (dB)")
    axis.set_ylabel("Comparator input (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="best", fontsize=6)
    written.append(save(figure, folder / "plot_deciding.png"))
    return written, sweep


def sweep_points(sweep_run):
    folder = Path(sweep_run) / "spec/det"
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: missing (make datasheet-runs)")
    sweep = {}
    for run in sorted(folder.iterdir()):
        match = re.fullmatch(r"(\w+?)_delta_db_(-?[0-9.]+)", run.name)
        if not match:
            continue
        figures = run_figures(run)
        for key in ("decide1_mv", "decide2_mv", "code"):
            if key not in figures:
                raise DatasheetError(f"{run}: printed no {key}")
        sweep.setdefault(match.group(1), []).append((float(match.group(2)), figures))
    if not sweep:
        raise DatasheetError(f"{folder}: no delta_db runs")
    return {corner: sorted(points, key=lambda point: point[0])
            for corner, points in sweep.items()}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    import matplotlib.pyplot as plt
    plt.close(figure)
    return path


def sweep_table(sweep):
    steps = sorted({step for points in sweep.values() for step, _ in points})
    header = ["delta_db (dB)"] + [f"{corner} code" for corner in sweep]
    lines = []
    for step in steps:
        cells = [f"{step:+g}"]
        for corner, points in sweep.items():
            found = [figures for value, figures in points if value == step]
            cells.append(CODES[int(found[0]["code"])] if found else "not run")
        lines.append(cells)
    return table(header, lines)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--extracted", action="append",
                        help="sign-off run folder; give it again for runs of single benches, "
                             "which then take precedence (default build/signoff/orgbal)")
    parser.add_argument("--core", default="build/signoff/orgbal_core")
    parser.add_argument("--schematic", default="build/datasheet/schematic")
    parser.add_argument("--schematic-model", default="build/datasheet/schematic_model")
    parser.add_argument("--schematic-mismatch", default="build/datasheet/schematic_mismatch")
    parser.add_argument("--sweep", default="build/datasheet/det_sweep")
    parser.add_argument("--plots", action="store_true")
    options = parser.parse_args(argv)

    try:
        rows = rows_of(LIMITS) + rows_of(CONFIG)
        runs = [Path(run) for run in (options.extracted or ["build/signoff/orgbal"])]
        extracted = {}
        for run in runs:
            extracted.update(read_values(run))
        schematic = read_values(options.schematic)
        schematic.update(read_values(options.schematic_model))
        schematic.update(read_values(options.schematic_mismatch))
        model = {corner: command_figures(bench_folder(runs, "model", corner)) for corner in CORNERS}
        system = {corner: run_figures(bench_folder(runs, "system", corner)) for corner in CORNERS}
        det = {corner: run_figures(bench_folder(runs, "det", f"{corner}_delta_db_0"))
               for corner in CORNERS}
        flow_log = bench_folder(runs, "flow", "tt") / "command.log"
        core, core_gain, core_verdict = core_table(options.core)

        written = []
        sweep = sweep_points(options.sweep)
        if options.plots:
            written, sweep = plots(bench_folder(runs, "ac", "tt").parent.parent.parent,
                                   options.sweep, ROOT / "doc")

        fields = {
            "electrical": electrical_table(rows, extracted, schematic, model),
            "mismatch":   mismatch_table(rows, extracted, schematic),
            "model":      model_table(model),
            "deciding":   deciding_table(system, det),
            "sweep":      sweep_table(sweep),
            "layout":     core,
            "core_gain":  core_gain,
            "core_verdict": core_verdict,
            "logic":      logic_table(rows, extracted),
            "flow":       flow_table(flow_log),
            "linearity":  linearity_text(bench_folder(runs, "iip3", "tt")),
            "pending":    pending_list(),
        }
        text = TEMPLATE.read_text()
        for name, value in fields.items():
            text = text.replace(f"@{name}@", value)
        left = re.findall(r"@\w+@", text)
        if left:
            raise DatasheetError(f"{TEMPLATE.name}: unknown fields {' '.join(sorted(set(left)))}")
    except (DatasheetError, MeasureError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    OUTPUT.write_text(text)
    for path in [OUTPUT, *written]:
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
