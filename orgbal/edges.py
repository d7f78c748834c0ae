# ==============================================================================
# edges.py  self-test window edges from stepped det pairs
# ==============================================================================
"""Step the det pair across both window edges at every corner, find the tap
ratio at which each decision flips, and write doc/edges.rst.

Run from the project root, outside CI: python3 -m orgbal.edges
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from orgbal.crossings import printed_figures

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = ROOT / "signoff/orgbal.toml"
WORK    = ROOT / "build/edges"
RECORD  = ROOT / "doc/edges.rst"

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
STEPS   = [-2.0, -1.75, -1.5, -1.25, -1.0, 1.0, 1.25, 1.5, 1.75, 2.0]
TONES   = [0.063, 0.1]
EDGE_DB = 1.5
TARGET  = 0.2
CORES   = 7

RUN_NAME = re.compile(r"(?P<corner>\w+?)_delta_db_(?P<delta>-?[0-9.]+)"
                      r"_tone_b_(?P<tone>[0-9.e-]+)$")


class EdgeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Flip of one decision
# ------------------------------------------------------------------------------

def flip(points):
    """Tap ratio (dB) where a decision voltage crosses zero, by linear
    interpolation between the two steps that bracket it.

    points holds (delta_db, mV) pairs in any order. Exactly one sign change
    is allowed, because a second one means the decision is not monotonic and
    no single edge exists.
    """
    ordered = sorted(points)
    if len(ordered) < 2:
        raise EdgeError("fewer than two steps")
    crossings = []
    for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
        if x0 == x1:
            raise EdgeError(f"step {x0:+g} dB appears twice")
        if y0 == 0:
            crossings.append(x0)
        elif (y0 < 0) != (y1 < 0) and y1 != 0:
            crossings.append(x0 + (x1 - x0) * y0 / (y0 - y1))
    if ordered[-1][1] == 0:
        crossings.append(ordered[-1][0])
    if not crossings:
        raise EdgeError("the decision keeps one sign over every step")
    if len(crossings) > 1:
        raise EdgeError("the decision changes sign more than once")
    return crossings[0]


def tap_ratio(figures):
    """OUTP tap over OUTN tap in dB, from the amplitudes that the det bench
    measures at the taps before test mode starts."""
    a, b = figures["tapa_mv"], figures["tapb_mv"]
    if a <= 0 or b <= 0:
        raise EdgeError(f"tap amplitudes {a:g} and {b:g} mV")
    return 20 * math.log10(a / b)


def edge(points, below):
    """Flip of one decision, or the last step as a bound when the decision
    keeps the sign that it has inside the window over every step.

    Returns (ratio_db, beyond): beyond is True where the edge lies past the
    outermost step and ratio_db is that step.
    """
    try:
        return flip(points), False
    except EdgeError as error:
        if "one sign" not in str(error):
            raise
    ordered = sorted(points)
    inside = ordered[0] if below else ordered[-1]
    outside = ordered[-1] if below else ordered[0]
    # inside the window Decide 1 is negative and Decide 2 positive
    if (inside[1] < 0) != below:
        raise EdgeError("the decision is past its edge at every step")
    return outside[0], True


def edges(runs):
    """Upper and lower edge, as tap ratios, from {delta_db: figures} of one
    corner and tone.

    Decide 1 weighs A attenuated against B, so it flips at the upper edge.
    Decide 2 weighs A against B attenuated, so it flips at the lower edge.
    Each edge is (ratio_db, beyond); see edge().
    """
    upper = [(tap_ratio(figures), figures["decide1_mv"])
             for delta, figures in runs.items() if delta > 0]
    lower = [(tap_ratio(figures), figures["decide2_mv"])
             for delta, figures in runs.items() if delta < 0]
    return edge(upper, below=True), edge(lower, below=False)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def command_line(out):
    at = ",".join(f"{step:g}" for step in STEPS)
    tones = ",".join(f"{tone:g}" for tone in TONES)
    return ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "det",
            "--corner", ",".join(CORNERS), "--samples", "0",
            "--at", f"delta_db={at}", "--at", f"tone_b={tones}",
            "-j", str(CORES), "--out", str(out)]


def simulate(out):
    command = command_line(out)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (WORK / "edges.log").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise EdgeError(f"signoff sim exited {done.returncode}")
    return " ".join(command)


def collect(folder):
    """{(corner, tone): {delta_db: figures}} from the det run folders."""
    folder = Path(folder) / "spec/det"
    if not folder.is_dir():
        raise EdgeError(f"{folder}: missing")
    found = {}
    for run in sorted(folder.iterdir()):
        match = RUN_NAME.match(run.name)
        if not match:
            continue
        figures = printed_figures(run)
        for key in ("code", "decide1_mv", "decide2_mv", "tapa_mv", "tapb_mv"):
            if key not in figures:
                raise EdgeError(f"{run}: printed no {key}")
        key = (match["corner"], float(match["tone"]))
        found.setdefault(key, {})[float(match["delta"])] = figures
    for corner in CORNERS:
        for tone in TONES:
            runs = found.get((corner, tone), {})
            missing = [step for step in STEPS if step not in runs]
            if missing:
                raise EdgeError(f"{corner} at {tone * 1000:g} mV: no run at "
                                + ", ".join(f"{step:+g}" for step in missing))
    return found


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def record(found, command):
    lines = [
        ".. " + "=" * 78,
        ".. edges.rst  self-test window edges at every corner",
        ".. " + "=" * 78,
        ".. Generated by python3 -m orgbal.edges (make edges). Do not edit by",
        ".. hand.",
        "",
        "=====================",
        "orgbal window edges",
        "=====================",
        "",
        "The det bench was run without mismatch at every corner with the A tap",
        "stepped against the B tap, whose tone is 63 mV or 100 mV peak, by",
        ", ".join(f"{step:+g}" for step in STEPS) + " dB,",
        f"with ``{command}``. Each edge is the tap ratio (OUTP tap over OUTN",
        "tap, as the bench measures the two tap amplitudes) at which its",
        "decision voltage crosses zero, interpolated between the two steps that",
        "bracket it. The upper edge comes from Decide 1 and the lower edge from",
        "Decide 2. Where a decision does not cross zero over the steps, the",
        "edge lies beyond the outermost step, which is given as a bound. The",
        "tap amplifiers, dividers and detectors are schematics, so the figures",
        "include the amplifiers' compression.",
        "",
        "1 Edges",
        "=======",
        "",
        f"The table gives each edge and its distance from +-{EDGE_DB:g} dB,",
        f"against the design target of {TARGET:g} dB.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - B tone (mV)",
        "     - Upper edge (dB)",
        "     - Lower edge (dB)",
        "     - Worst distance (dB)",
        "     - Target",
    ]
    misses = 0
    for corner in CORNERS:
        for tone in TONES:
            (upper, upper_beyond), (lower, lower_beyond) = edges(found[(corner, tone)])
            worst = max(abs(upper - EDGE_DB), abs(lower + EDGE_DB))
            beyond = upper_beyond or lower_beyond
            met = worst <= TARGET and not beyond
            misses += 0 if met else 1
            lines += [f"   * - {corner}", f"     - {tone * 1000:g}",
                      f"     - {'beyond ' if upper_beyond else ''}{upper:+.3f}",
                      f"     - {'beyond ' if lower_beyond else ''}{lower:+.3f}",
                      f"     - {'over ' if beyond else ''}{worst:.3f}",
                      f"     - {'met' if met else 'missed'}"]
    lines += ["", "2 Codes", "=======", "",
              "The table gives the code returned at each step (1 PASS, 2 HIGH,",
              "3 LOW).", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - B tone (mV)"]
    lines += [f"     - {step:+g} dB" for step in STEPS]
    for corner in CORNERS:
        for tone in TONES:
            runs = found[(corner, tone)]
            lines += [f"   * - {corner}", f"     - {tone * 1000:g}"]
            lines += [f"     - {runs[step]['code']:.0f}" for step in STEPS]
    lines += ["", "3 Summary", "=========", "",
              (f"{misses} corner and tone pairs miss the target." if misses
               else "Every edge lies within the target at every corner."), ""]
    RECORD.write_text("\n".join(lines))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--reuse", metavar="FOLDER",
                        help="read an earlier run instead of simulating")
    arguments = parser.parse_args(argv)
    WORK.mkdir(parents=True, exist_ok=True)
    if arguments.reuse:
        out = Path(arguments.reuse)
        command = " ".join(command_line(out))
    else:
        out = WORK / "runs"
        command = simulate(out.relative_to(ROOT))
    try:
        misses = record(collect(out), command)
    except EdgeError as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    print(f"wrote {RECORD.relative_to(ROOT)}: {misses} pairs miss the target")
    return 0


if __name__ == "__main__":
    sys.exit(main())
