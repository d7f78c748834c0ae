# ==============================================================================
# seqbench.py  seq bench command around the sequencer testbenches
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL  = ROOT / "rtl" / "orgbal_seq.sv"

# Testbench, the count that it prints, and the figure name
TESTBENCHES = [
    ("orgbal_seq_tb",       "failures"),
    ("orgbal_seq_reset_tb", "unknown_outputs"),
]


class SeqBenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

def read_count(text, name, label="log"):
    """Return the count that a testbench log prints once as 'name = N'."""
    prefix = re.compile(rf"^\s*{re.escape(name)}\s*=")
    exact  = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\d+)\s*$")
    lines  = [line for line in text.splitlines() if prefix.match(line)]
    if not lines:
        raise SeqBenchError(f"{label}: no '{name} = N' line")
    if len(lines) > 1:
        raise SeqBenchError(f"{label}: {len(lines)} '{name}' lines, expected one")
    found = exact.match(lines[0])
    if not found:
        raise SeqBenchError(f"{label}: unreadable line '{lines[0].strip()}'")
    return int(found.group(1))


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def tool(variable, default):
    command = os.environ.get(variable, default)
    if shutil.which(command) is None:
        raise SeqBenchError(f"{command} not found ({variable})")
    return command


def run_testbench(top, folder, iverilog, vvp):
    source = ROOT / "tb" / f"{top}.sv"
    image  = folder / f"{top}.vvp"
    log    = folder / f"{top}.log"
    for path in (RTL, source):
        if not path.is_file():
            raise SeqBenchError(f"{path}: missing")

    image.unlink(missing_ok=True)
    build = subprocess.run([iverilog, "-g2012", "-o", str(image), str(RTL), str(source)],
                           capture_output=True, text=True)
    (folder / f"{top}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise SeqBenchError(f"{top}: iverilog exited with {build.returncode}\n"
                            f"{build.stderr.strip()}")

    # The testbenches end on their own cycle-count watchdogs
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SeqBenchError(f"{top}: vvp exited with {run.returncode}, see {log}")
    return run.stdout


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv:
        print("usage: python3 -m orgbal.seqbench", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq")

    try:
        folder.mkdir(parents=True, exist_ok=True)
        iverilog = tool("IVERILOG", "iverilog")
        vvp      = tool("VVP", "vvp")
        figures  = []
        for top, name in TESTBENCHES:
            text = run_testbench(top, folder, iverilog, vvp)
            figures.append((name, read_count(text, name, top)))
    except (SeqBenchError, OSError) as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
