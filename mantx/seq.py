"""Sequencer and beamformer benches and reset tests in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Each design's sources, its two runs and the fewest checks that show a run exercised the design. The
# beamformer's model drives one sequencer model a channel, so it needs that model too.
DESIGNS = {
    "seq": {
        "rtl": ["rtl/mantx_seq.sv"],
        "bench": ["benches/seq/mantx_seq_model.sv", "benches/seq/mantx_seq_tb.sv"],
        "reset_test": ["benches/seq/mantx_seq_reset_tb.sv"],
        "least_checks": {"bench": 100000, "reset": 100},
    },
    "beam": {
        "rtl": ["rtl/mantx_seq.sv", "rtl/mantx_beam.sv"],
        "bench": ["benches/seq/mantx_seq_model.sv", "benches/beam/mantx_beam_model.sv",
                  "benches/beam/mantx_beam_tb.sv"],
        "reset_test": ["benches/beam/mantx_beam_reset_tb.sv"],
        "least_checks": {"bench": 1000000, "reset": 100},
    },
}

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


def echo_progress(out, name):
    """Pass on the run's own progress lines, those that begin with its name."""
    for line in out.splitlines():
        if line.startswith(name + ":"):
            print("# " + line, flush=True)


def run(design="seq"):
    sources = DESIGNS[design]
    bench = "%s_bench" % design
    reset_test = "%s_reset" % design
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / design)
    work.mkdir(parents=True, exist_ok=True)
    figures = {}

    # run the self-checking bench
    print("# %s: compiling and running in %s" % (bench, work), flush=True)
    out = simulate(bench, sources["rtl"] + sources["bench"], work)
    echo_progress(out, bench)
    counts = read_figures(out, ["checks", "failures"])
    if counts["checks"] < sources["least_checks"]["bench"]:
        raise SeqError("%s made only %d checks" % (bench, counts["checks"]))
    figures["failures"] = counts["failures"]
    figures["checks"] = counts["checks"]

    # run the reset test
    print("# %s: compiling and running" % reset_test, flush=True)
    out = simulate(reset_test, sources["rtl"] + sources["reset_test"], work)
    echo_progress(out, reset_test)
    counts = read_figures(out, ["reset_unknowns"])
    checks = re.search(r"^%s: (\d+) checks$" % reset_test, out, re.M)
    if not checks or int(checks.group(1)) < sources["least_checks"]["reset"]:
        raise SeqError("%s made too few checks or did not say how many" % reset_test)
    figures["reset_unknowns"] = counts["reset_unknowns"]

    for name, value in figures.items():
        print("%s = %d" % (name, value))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mantx.seq",
        description="Run a design's self-checking bench and reset test in Icarus and print failures, "
                    "checks and reset_unknowns.")
    parser.add_argument("--design", choices=sorted(DESIGNS), default="seq",
                        help="seq: mantx_seq (default); beam: mantx_beam")
    args = parser.parse_args(argv)
    try:
        run(args.design)
    except (SeqError, OSError, subprocess.TimeoutExpired) as e:
        print("%s: %s" % (args.design, e), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
