"""Sequencer bench and reset test in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/mantx_seq.sv"]
BENCH = ["benches/seq/mantx_seq_model.sv", "benches/seq/mantx_seq_tb.sv"]
RESET_TEST = ["benches/seq/mantx_seq_reset_tb.sv"]

# a bench run with fewer checks than this did not exercise the sequencer
LEAST_CHECKS = {"seq_bench": 100000, "seq_reset": 100}

FIGURE = re.compile(r"^([a-z_]+)\s*=\s*(.*)$")
TOOL_ERROR = re.compile(r"^(ERROR|VVP error|.*: error:|internal error)", re.I)


class SeqError(Exception):
    pass


def read_figures(text, names):
    """The named `name = count` lines of a run's output; each must appear once, as a whole number."""
    found = {}
    for line in text.splitlines():
        if TOOL_ERROR.match(line):
            raise SeqError("simulator error: %s" % line.strip())
        m = FIGURE.match(line.strip())
        if not m or m.group(1) not in names:
            continue
        name, value = m.groups()
        if name in found:
            raise SeqError("%s printed twice" % name)
        if not re.fullmatch(r"\d+", value.strip()):
            raise SeqError("%s is not a count: %r" % (name, value))
        found[name] = int(value)
    for name in names:
        if name not in found:
            raise SeqError("%s missing from the run's output" % name)
    return found


def simulate(name, sources, work):
    """Compile sources with Icarus and run them; returns the run's output."""
    image = work / (name + ".vvp")
    compile_cmd = ["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / s) for s in sources]
    r = subprocess.run(compile_cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise SeqError("iverilog failed on %s:\n%s" % (name, r.stderr))
    r = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (work / (name + ".log")).write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise SeqError("vvp failed on %s (exit %d):\n%s" % (name, r.returncode, r.stderr[-2000:]))
    return r.stdout + r.stderr


def run():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq")
    work.mkdir(parents=True, exist_ok=True)
    figures = {}

    # run the self-checking bench
    print("# seq_bench: compiling and running in %s" % work, flush=True)
    out = simulate("seq_bench", RTL + BENCH, work)
    for line in out.splitlines():
        if line.startswith("seq_bench:"):
            print("# " + line, flush=True)
    counts = read_figures(out, ["checks", "failures"])
    if counts["checks"] < LEAST_CHECKS["seq_bench"]:
        raise SeqError("seq_bench made only %d checks" % counts["checks"])
    figures["failures"] = counts["failures"]
    figures["checks"] = counts["checks"]

    # run the reset test
    print("# seq_reset: compiling and running", flush=True)
    out = simulate("seq_reset", RTL + RESET_TEST, work)
    for line in out.splitlines():
        if line.startswith("seq_reset:"):
            print("# " + line, flush=True)
    counts = read_figures(out, ["reset_unknowns"])
    checks = re.search(r"^seq_reset: (\d+) checks$", out, re.M)
    if not checks or int(checks.group(1)) < LEAST_CHECKS["seq_reset"]:
        raise SeqError("seq_reset made too few checks or did not say how many")
    figures["reset_unknowns"] = counts["reset_unknowns"]

    for name, value in figures.items():
        print("%s = %d" % (name, value))


def main():
    try:
        run()
    except (SeqError, OSError, subprocess.TimeoutExpired) as e:
        print("seq: %s" % e, file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
