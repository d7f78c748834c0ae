# ==============================================================================
# crossings.py  shortest benches at the crossings of the corners
# ==============================================================================
"""Run the shortest bench of each block at the crossings of process, supply,
temperature and passives that lie outside the four locked corners, and write
doc/crossings.rst.

Run from the project root, outside CI: python3 -m orgbal.crossings
(--reuse writes the record again from the last runs without simulating)
"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/orgbal.toml"
LIMITS = ROOT / "signoff/orgbal.limits.toml"
WORK = ROOT / "build/crossings"
CONFIG_OUT = WORK / "crossings.toml"
RECORD = ROOT / "doc/crossings.rst"

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

CROSSINGS = [
    # name              process  vdd   temp  passives
    ("ss_hot_high",     "ss",    1.62,  85,  "high"),
    ("ss_cold_hv_high", "ss",    1.98, -40,  "high"),
    ("ff_hot_lv_low",   "ff",    1.62,  85,  "low"),
    ("ff_hot_lv_high",  "ff",    1.62,  85,  "high"),
    ("ff_hot_hv_high",  "ff",    1.98,  85,  "high"),
    ("sf_typical",      "sf",    1.80,  27,  None),
    ("fs_typical",      "fs",    1.80,  27,  None),
]

# bench, value of delta_db or None
RUNS = [
    ("ac",     None),
    ("noise",  None),
    ("offset", None),
    ("det",    0),
    ("det",    3),
    ("det",    -3),
    ("system", None),
]

# Figures kept in the record for each bench
FIGURES = {
    "ac":     ["gain_min_db", "imb_worst_db", "phase_worst_deg", "s11_max_db"],
    "noise":  ["nf_db"],
    "offset": ["offset_mv"],
    "det":    ["code", "decide1_mv", "decide2_mv", "cm_mv", "settle_det_ns",
               "settle_att_ns"],
    "system": ["code", "decide1_mv", "decide2_mv", "cm_mv"],
}

CORES = 6


class CrossingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration of one crossing
# ------------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}"
                               for key, item in value.items()) + "}"
    raise CrossingError(f"cannot write {value!r} as TOML")


def table_lines(header, table):
    lines = [header]
    lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return lines + [""]


def crossings_config(project):
    """TOML text of a configuration whose corners are the crossings.

    The library, cells, spice settings and benches are those of
    signoff/orgbal.toml, so each crossing simulates what sign-off simulates,
    drawn blocks included.
    """
    lines = ['kind = "models"', 'kit  = "sky130"', 'name = "crossings"', ""]
    lines += table_lines("[models]", {
        "no_liberty": "crossings run the benches outside the locked corners"})
    for name, process, vdd, temp, passives in CROSSINGS:
        corner = {"name": name, "process": process, "vdd": vdd, "temp": temp}
        if passives:
            corner.update(res=passives, cap=passives)
        lines += table_lines("[[corner]]", corner)
    for key in ("library", "spice"):
        if key in project:
            lines += table_lines(f"[{key}]", project[key])
    for cell in project.get("cell", []):
        lines += table_lines("[[cell]]", cell)
    wanted = {bench for bench, _ in RUNS}
    for bench in project.get("bench", []):
        if bench["name"] in wanted:
            lines += table_lines("[[bench]]", bench)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Limits from the locked rows
# ------------------------------------------------------------------------------

def limits_for(rows, bench, delta_db):
    """Bounds of every locked corner row on this bench (no samples rows)."""
    found = {}
    for row in rows:
        if "samples" in row or row.get("stretch") or "corners" in row:
            continue
        figure_bench, _, figure = row["figure"].partition(".")
        if figure_bench != bench:
            continue
        at = row.get("at", {}).get("delta_db")
        if delta_db is not None and at is not None and at != delta_db:
            continue
        found[figure] = (row["name"], row.get("min"), row.get("max"))
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


def printed_figures(folder):
    """Last value printed under each name in a run's ngspice and post logs."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def run_bench(bench, delta_db, reuse=False):
    """One signoff sim of a bench at every crossing; figures by crossing.

    With reuse the runs and the log of an earlier call are read again.
    """
    tag = bench if delta_db is None else f"{bench}_{delta_db:+d}"
    out = WORK / "runs" / tag
    command = ["signoff", "sim", str(CONFIG_OUT.relative_to(ROOT)), bench,
               "--corner", ",".join(crossing[0] for crossing in CROSSINGS),
               "--samples", "0", "-j", str(CORES),
               "--out", str(out.relative_to(ROOT))]
    if delta_db is not None:
        command += ["--at", f"delta_db={delta_db}"]
    log = WORK / f"{tag}.log"
    if reuse:
        if not log.is_file():
            raise CrossingError(f"{log}: missing, so the runs cannot be reused")
        first, _, rest = log.read_text().partition("\n")
        if not re.fullmatch(r"exit -?\d+", first):
            raise CrossingError(f"{log}: no exit status on its first line")
        done = subprocess.CompletedProcess(command, int(first.split()[1]), rest, "")
    else:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log.write_text(f"exit {done.returncode}\n{done.stdout}")
        log.with_suffix(".err").write_text(done.stderr)
    lines = done.stdout.strip().splitlines()
    view = lines[-1] if lines else ""
    view = view.removeprefix("Not a sign-off. ").split("; runs in")[0]
    view = f"``signoff sim {' '.join(command[2:4])}`` at each crossing. {view}."
    results = {}
    for name, *_ in CROSSINGS:
        folder = out / "spec" / bench / (
            name if delta_db is None else f"{name}_delta_db_{float(delta_db)}")
        figures = printed_figures(folder)
        wanted = FIGURES[bench]
        missing = [figure for figure in wanted if figure not in figures]
        error = None
        if done.returncode != 0:
            error = f"signoff sim exited {done.returncode}"
        elif missing:
            error = "not printed: " + " ".join(missing)
        results[name] = ({figure: figures[figure] for figure in wanted
                          if figure in figures}, error)
    return (bench, delta_db, view, results)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def judge(value, low, high):
    if low is not None and value < low:
        return False
    if high is not None and value > high:
        return False
    return True


def record(runs, rows):
    lines = [
        ".. " + "=" * 78,
        ".. crossings.rst  benches at the crossings of the corners",
        ".. " + "=" * 78,
        ".. Generated by python3 -m orgbal.crossings (make crossings). Do not",
        ".. edit by hand.",
        "",
        "================",
        "orgbal crossings",
        "================",
        "",
        "The shortest bench of each block was run once with signoff sim at each",
        "crossing of process, supply, temperature and passives below, with no",
        "mismatch. Each figure is held to the bounds of the locked corner row on",
        "the same figure. A failure is printed as FAIL and stays in the record.",
        "Blocks that signoff/orgbal.toml gives a layout are simulated from their",
        "extracted netlists, and the line above each table names the blocks",
        "simulated from their schematics.",
        "",
        "1 Crossings",
        "===========",
        "",
        "The table below gives the crossings.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process",
        "     - Supply (V)",
        "     - Temperature (C)",
        "     - Resistors and capacitors",
    ]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += [f"   * - {name}", f"     - {process}", f"     - {vdd}",
                  f"     - {temp}", f"     - {passives or 'typical'}"]
    lines += ["", "2 Figures", "=========", ""]

    failures = 0
    for number, (bench, delta_db, view, results) in enumerate(runs, start=1):
        label = bench if delta_db is None else f"{bench} at {delta_db:+d} dB"
        title = f"2.{number} {label}"
        bounds = limits_for(rows, bench, delta_db)
        figures = FIGURES[bench]
        lines += [title, "-" * len(title), "",
                  f"The {label} figures at each crossing follow. {view}",
                  "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Crossing"]
        for figure in figures:
            row = bounds.get(figure, ("", None, None))
            limit = []
            if row[1] is not None:
                limit.append(f"at least {row[1]:g}")
            if row[2] is not None:
                limit.append(f"at most {row[2]:g}")
            lines.append(f"     - {figure}" + (f" ({row[0]}: {', '.join(limit)})"
                                               if row[0] else ""))
        lines.append("     - Verdict")
        for name, *_ in CROSSINGS:
            values, error = results[name]
            cells = []
            bad = []
            for figure in figures:
                if figure not in values:
                    cells.append("none")
                    continue
                value = values[figure]
                cells.append(f"{value:.4g}")
                row, low, high = bounds.get(figure, ("", None, None))
                if row and not judge(value, low, high):
                    bad.append(figure)
            verdict = ("FAIL (" + error + ")" if error
                       else "FAIL (" + ", ".join(bad) + ")" if bad else "met")
            failures += 1 if error or bad else 0
            lines.append(f"   * - {name}")
            lines += [f"     - {cell}" for cell in cells]
            lines.append(f"     - {verdict}")
        lines.append("")
    lines += ["3 Summary", "=========", "",
              (f"{failures} bench runs fail at the crossings." if failures
               else "Every figure held to a row is met at every crossing."),
              ""]
    RECORD.write_text("\n".join(lines))
    return failures


def main(argv=None):
    reuse = "--reuse" in (sys.argv[1:] if argv is None else argv)
    project = tomllib.loads(CONFIG.read_text())
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    WORK.mkdir(parents=True, exist_ok=True)
    CONFIG_OUT.write_text(crossings_config(project))
    runs = []
    for bench, delta_db in RUNS:
        runs.append(run_bench(bench, delta_db, reuse))
        print(f"{bench} {'' if delta_db is None else delta_db} done",
              flush=True)
    failures = record(runs, rows)
    print(f"wrote {RECORD.relative_to(ROOT)}: {failures} failing runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
