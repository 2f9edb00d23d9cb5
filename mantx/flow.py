"""Sequencer or beamformer through the kit's stock OpenROAD flow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
SLACK_SCRIPT = FLOW / "slack.tcl"

# each design's configuration and constraints; its work folder is build/flow/NAME
DESIGNS = {
    "seq": {"name": "mantx_seq", "config": FLOW / "config.mk", "sdc": FLOW / "mantx_seq.sdc"},
    "beam": {"name": "mantx_beam", "config": FLOW / "mantx_beam" / "config.mk",
             "sdc": FLOW / "mantx_beam" / "mantx_beam.sdc"},
}
CORNERS = ("slow", "fast")

SLACK_LINE = re.compile(r"^(setup|hold)_slack_(slow|fast)_ns = (\S+)$")
VIOLATIONS_LINE = re.compile(r"Number of violations = (\d+)")


class FlowError(Exception):
    pass


def read_slacks(text):
    """The four slack figures of the slack session's log, by name; each must appear once as a number."""
    slacks = {}
    for line in text.splitlines():
        m = SLACK_LINE.match(line.strip())
        if not m:
            continue
        name = "%s_slack_%s_ns" % (m.group(1), m.group(2))
        if name in slacks:
            raise FlowError("%s printed twice" % name)
        try:
            slacks[name] = float(m.group(3))
        except ValueError:
            raise FlowError("%s is not a number: %r" % (name, m.group(3)))
    for check in ("setup", "hold"):
        for corner in CORNERS:
            name = "%s_slack_%s_ns" % (check, corner)
            if name not in slacks:
                raise FlowError("%s missing from the slack session" % name)
            if slacks[name] != slacks[name] or abs(slacks[name]) > 1e6:
                raise FlowError("%s is not a slack: %g (an unconstrained check?)" % (name, slacks[name]))
    return slacks


def read_violations(text):
    """The detailed router's last count of violations; a log without one is an error."""
    counts = VIOLATIONS_LINE.findall(text)
    if not counts:
        raise FlowError("no violation count in the detailed router's log")
    return int(counts[-1])


def work_folder(design):
    return ROOT / "build" / "flow" / DESIGNS[design]["name"]


def make(design, *args, log):
    """Run the stock flow's Makefile with the design's configuration, output to log."""
    cmd = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
           "DESIGN_CONFIG=%s" % DESIGNS[design]["config"], "WORK_HOME=%s" % work_folder(design),
           "NUM_CORES=2"] + list(args)
    with open(log, "w") as out:
        r = subprocess.run(cmd, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        raise FlowError("make %s failed (see %s):\n%s" % (" ".join(args), log, "\n".join(tail)))


def run(design="seq"):
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    name = DESIGNS[design]["name"]
    work = work_folder(design)

    # Set a short TMPDIR and a real TERM: Yosys's abc hangs without them.
    os.environ["TMPDIR"] = "/tmp"
    os.environ["TERM"] = "xterm"
    os.environ["MANTX_ROOT"] = str(ROOT)
    os.environ["MANTX_SDC"] = str(DESIGNS[design]["sdc"])

    # start from source
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    print("# flow: %s on sky130hd, corners slow and fast, in %s" % (name, work), flush=True)

    # run the flow to the routed, extracted design
    make(design, log=work / "flow.log")
    print("# flow: routed and extracted", flush=True)

    # read slack after routing at each corner
    make(design, "run", "RUN_SCRIPT=%s" % SLACK_SCRIPT, "RUN_LOG_NAME_STEM=slack", log=work / "slack.log")
    slacks = read_slacks((work / "slack.log").read_text())

    # count the router's violations
    route_log = work / "logs" / "sky130hd" / name / "base" / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError("%s is missing" % route_log)
    violations = read_violations(route_log.read_text())

    for name, value in slacks.items():
        print("%s = %.4f" % (name, value))
    print("route_violations = %d" % violations)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mantx.flow",
        description="Route a design with the kit's stock OpenROAD flow in build/flow/NAME and print its "
                    "four slacks and the router's violations.")
    parser.add_argument("--design", choices=sorted(DESIGNS), default="seq",
                        help="seq: mantx_seq (default); beam: mantx_beam, N = 8")
    args = parser.parse_args(argv)
    try:
        run(args.design)
    except FlowError as e:
        print("flow: %s" % e, file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
