"""Array mode on the Verilog-A model."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

from . import array, fit, model, waves
from .post import Out, number
from .raw import MeasureError

CHANNELS = 4
PULSES = 64
STEP_S = 10e-9
ARRAY_BURSTS = ("0.2u:0.8u:10n", "0.82u:1.25u:0", "2.9u:3.4u:0")
ARRAY_QUIET = "4:2.95u:3.4u"
FIT_FILES = ("mantx_model.inc", "mantx_driver.osdi", "header.spice")
COSIM = (("mantx_beam_array", "benches/cosim/mantx_beam_array_cosim.sv"),
         ("mantx_beam_burst", "benches/cosim/mantx_beam_burst_cosim.sv"))
RTL = ("rtl/mantx_beam.sv", "rtl/mantx_seq.sv")
SIGNOFF_TIMEOUT_S = 3600

USAGE = """\
Run from the project's root (make array-model), outside CI; the drawn blocks must be in build/layout
(make layout). At one corner, tt unless --corner says otherwise, it:

  1. fits the model with `signoff sim signoff/mantx.toml model --corner CORNER --out OUT/fit`, or takes
     the card, the .osdi and the corner's header from --fit DIR (a signoff run folder, or its
     spec/model/CORNER folder);
  2. compiles the beamformer's d_cosim wrappers into OUT with Icarus;
  3. runs benches/model/array.sp, the array bench's stimulus on the model, and prints skew_ns with the
     array bench's windows (--burst, --quiet, --start);
  4. with --transistors DIR (the array bench's signoff folder holding post.log, or a run folder with
     spec/array/CORNER/post.log), prints the transistors' skew_ns and the difference;
  5. runs benches/model/array_burst.sp, 64 pulses on all four channels with delays 0 to 3 cycles, and
     prints per channel the pulses, the first edge, the worst delays, the skew against the 10 ns steps
     and the receive settling after the burst, and the shared on-chip VDDH's and VL's droop and lift.

Decks, logs and rawfiles stay in OUT (default build/array_model), the printed lines in OUT/run.log. Any
simulation or figure that fails stops the run with the reason on stderr and exit status 1.

  python3 -m mantx.array_model
  python3 -m mantx.array_model --fit build/array_model/fit --transistors build/signoff/mantx/spec/array/tt
"""


class Tee:
    """Standard output copied into a log file."""

    def __init__(self, stream, path):
        self.stream = stream
        self.file = open(path, "w")

    def write(self, text):
        self.stream.write(text)
        self.file.write(text)

    def flush(self):
        self.stream.flush()
        self.file.flush()


class Run:
    """The model decks' corner, as mantx.model's deck and ngspice helpers read it."""

    def __init__(self, root, name, sdir, header):
        self.root = os.path.abspath(root)
        self.name = name
        self.sdir = os.path.abspath(sdir)
        self.cells = set()
        self.lines = corner_lines(header, name)
        values = corner_values(self.lines)
        self.vdd, self.vddh, self.vl = values["vdd"], values["vddh"], values["vl"]

    def corner_lines(self):
        return self.lines


# fit and folders

def corner_lines(header, corner):
    """The .param, .temp and .option lines of a signoff header, which must be the named corner's."""
    try:
        with open(header) as f:
            lines = [ln.rstrip() for ln in f]
    except OSError as e:
        raise MeasureError("cannot read %s: %s" % (header, e))
    if not lines or lines[0].strip() != "* " + corner:
        raise MeasureError("%s is not the header of corner %s (title %r)"
                           % (header, corner, lines[0] if lines else ""))
    kept = [ln for ln in lines if re.match(r"\s*\.(param|temp|option)", ln, re.I)]
    if not any(re.match(r"\s*\.temp", ln, re.I) for ln in kept):
        raise MeasureError("%s has no .temp line" % header)
    return kept


def corner_values(lines):
    """vdd, vddh and vl from a header's .param lines, each checked."""
    values = {}
    for line in lines:
        if re.match(r"\s*\.param", line, re.I):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                values[name.lower()] = value
    out = {}
    for name in ("vdd", "vddh", "vl"):
        if name not in values:
            raise MeasureError("the corner's header sets no .param %s" % name)
        out[name] = number(values[name])
    if not out["vddh"] > out["vl"] > 0 or not out["vdd"] > 0:
        raise MeasureError("rails out of order: vddh %g, vl %g, vdd %g" % (out["vddh"], out["vl"], out["vdd"]))
    return out


def fit_folder(path, corner):
    """The folder holding a model run's card, .osdi and header: PATH or PATH/spec/model/CORNER."""
    for folder in (path, os.path.join(path, "spec", "model", corner)):
        if all(os.path.isfile(os.path.join(folder, f)) for f in FIT_FILES):
            return folder
    raise MeasureError("%s holds no model run of corner %s (%s)" % (path, corner, ", ".join(FIT_FILES)))


def transistor_folder(path, corner):
    """The array bench's folder with its post.log: PATH or PATH/spec/array/CORNER."""
    for folder in (path, os.path.join(path, "spec", "array", corner)):
        if os.path.isfile(os.path.join(folder, "post.log")):
            return folder
    raise MeasureError("%s holds no post.log of the array bench at %s" % (path, corner))


def run_fit(root, out, corner):
    folder = os.path.join(out, "fit")
    log = os.path.join(out, "fit.log")
    command = ["signoff", "sim", "signoff/mantx.toml", "model", "--corner", corner, "--out", folder, "-j", "1"]
    print("# %s: fitting the model: %s (a few minutes; log %s)" % (corner, " ".join(command), log), flush=True)
    try:
        with open(log, "w") as f:
            r = subprocess.run(command, cwd=root, stdout=f, stderr=subprocess.STDOUT, timeout=SIGNOFF_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise MeasureError("signoff sim model: %s" % e)
    if r.returncode != 0:
        raise MeasureError("signoff sim model failed (exit %d); see %s" % (r.returncode, log))
    return fit_folder(folder, corner)


def compile_cosim(root, out):
    for name, wrapper in COSIM:
        target = os.path.join(out, name + ".vvp")
        if os.path.exists(target):
            os.remove(target)
        command = ["iverilog", "-g2012", "-Wall", "-o", target, wrapper] + list(RTL)
        try:
            r = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as e:
            raise MeasureError("iverilog on %s: %s" % (wrapper, e))
        if r.returncode != 0 or not os.path.isfile(target):
            raise MeasureError("iverilog failed on %s (exit %d): %s" % (wrapper, r.returncode, (r.stdout + r.stderr)[-2000:]))
        print("# compiled %s into %s" % (wrapper, os.path.relpath(target, root)), flush=True)


# post.log of the transistors

def read_figures(path):
    """The `name = value` lines of a post.log, values as written."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasureError("cannot read %s: %s" % (path, e))
    figures = {}
    for line in lines:
        m = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if m:
            figures[m.group(1)] = m.group(2)
    return figures


def figure(figures, name, source):
    if name not in figures:
        raise MeasureError("%s prints no %s" % (source, name))
    try:
        value = float(figures[name])
    except ValueError:
        raise MeasureError("%s: %s = %r is not a number" % (source, name, figures[name]))
    if not np.isfinite(value):
        raise MeasureError("%s: %s is %r" % (source, name, value))
    return value


def compare(model_skew, transistor_skew):
    """(model, transistors, model - transistors) in ns, from seconds and ns."""
    if transistor_skew < 0:
        raise MeasureError("the transistors' skew_ns is negative (%g)" % transistor_skew)
    return model_skew * 1e9, transistor_skew, model_skew * 1e9 - transistor_skew


# figures of the runs

def channel_skew(edges, k, reference, step):
    """Largest difference of channel k's edge spacing from channel reference's and the programmed step."""
    mine, theirs = edges[k], edges[reference]
    if len(mine) != len(theirs):
        raise MeasureError("channel %d has %d output edges, channel %d has %d"
                           % (k, len(mine), reference, len(theirs)))
    worst = 0.0
    for a, b in zip(mine, theirs):
        if a.sense != b.sense:
            raise MeasureError("channel %d's edge at %.4f ns is not the same way as channel %d's"
                               % (k, a.t50 * 1e9, reference))
        worst = max(worst, abs(a.t50 - b.t50 - (k - reference) * step))
    return worst


def excursion(t, v, t_from):
    """(droop, lift) of a rail after t_from, from its own value array.BEFORE_S before it."""
    before = float(np.interp(t_from - array.BEFORE_S, t, v))
    _, vw = waves.clip(t, v, t_from, t[-1])
    return before - float(np.min(vw)), float(np.max(vw)) - before


def cosim_paths(text, sdir):
    """The deck with its d_cosim pointed at the wrapper compiled into the run folder."""
    text, hits = re.subn(r"\$ROOT/build/array_model/", os.path.join(sdir, ""), text)
    if hits != 1 or "$ROOT" in text:
        raise MeasureError("the deck must name one d_cosim wrapper under $ROOT/build/array_model/ (found %d)" % hits)
    return text


def array_run(run, out, bursts, quiet, start):
    text = cosim_paths(model.deck(run, "benches/model/array.sp", False), run.sdir)
    model.run_ngspice(run, "model_array", text, ["model_array.raw"])
    plot = model.checked_transient(run, "model_array.raw", model.tran_stop(text))
    edges = {k: array.channel_edges(plot, k, run.vdd, run.vl, run.vddh, start) for k in range(1, CHANNELS + 1)}
    out.note("array stimulus: %s output edges after %.4g ns"
             % (", ".join("channel %d %d" % (k, len(edges[k])) for k in edges), start * 1e9))
    spread, faults = array.skew(edges, bursts, quiet, CHANNELS)
    if faults:
        raise MeasureError("array stimulus on the model: " + "; ".join(faults))
    out.fig("array_delay_max_ns", max(e.delay for k in edges for e in edges[k]) * 1e9)
    out.fig("skew_ns", spread * 1e9)
    return spread


def record_run(run, out, start):
    text = cosim_paths(model.deck(run, "benches/model/array_burst.sp", False), run.sdir)
    model.run_ngspice(run, "model_array_burst", text, ["model_array_burst.raw"])
    plot = model.checked_transient(run, "model_array_burst.raw", model.tran_stop(text))
    t = plot.real("time")
    edges = {k: array.channel_edges(plot, k, run.vdd, run.vl, run.vddh, start) for k in range(1, CHANNELS + 1)}

    # count each channel's pulses
    counts = {}
    for k in edges:
        falls = sum(1 for e in edges[k] if e.sense == "fall")
        rises = sum(1 for e in edges[k] if e.sense == "rise")
        counts[k] = (falls, rises)
        out.fig("record_channel%d_pulses" % k, falls, "%d")
    wrong = [k for k in counts if counts[k] != (PULSES, PULSES)]
    if wrong:
        raise MeasureError("the record needs %d falling and %d rising output edges a channel; found %s"
                           % (PULSES, PULSES, ", ".join("channel %d %d and %d" % ((k,) + counts[k]) for k in wrong)))

    # time the edges and compare the spacing with the steps
    spread, faults = array.skew(edges, [array.Burst(start, t[-1], STEP_S)], None, CHANNELS)
    if faults:
        raise MeasureError("record: " + "; ".join(faults))
    first_control = min(edges[k][0].t_ctrl for k in edges)
    out.note("record: first control edge at %.4f ns, %d output edges a channel" % (first_control * 1e9, 2 * PULSES))
    out.note("record: each channel's skew is its edges' spacing from channel 1's against the programmed 10 ns steps")
    for k in edges:
        dr, df, _, _ = waves.worst_edges(edges[k])
        out.fig("record_channel%d_first_edge_ns" % k, edges[k][0].t50 * 1e9)
        out.fig("record_channel%d_delay_rise_ns" % k, dr.delay * 1e9)
        out.fig("record_channel%d_delay_fall_ns" % k, df.delay * 1e9)
        if k > 1:
            out.fig("record_channel%d_skew_ns" % k, channel_skew(edges, k, 1, STEP_S) * 1e9)
        if max(dr.delay, df.delay) > array.DELAY_LIMIT_S:
            out.note("channel %d: an output edge lags its control by more than %.4g ns"
                     % (k, array.DELAY_LIMIT_S * 1e9))
    out.fig("record_skew_ns", spread * 1e9)

    # judge the shared rails, one on-chip node each, as in benches/array.sp
    for rail in ("vddh", "vl"):
        droop, lift = excursion(t, plot.real(rail), first_control)
        out.fig("record_%s_droop_mv" % rail, droop * 1e3)
        out.fig("record_%s_lift_mv" % rail, lift * 1e3)

    # settle in receive from each channel's last hs_on rise
    for k in edges:
        last = edges[k][-1]
        if last.sense != "rise":
            raise MeasureError("channel %d's last output edge is a %s, not the return to VDDH" % (k, last.sense))
        settle, final = fit.settling_time(t, plot.real("out%d" % k), last.t_ctrl, model.SETTLE_BAND_V,
                                          model.SETTLE_FINAL_S)
        out.note("channel %d: burst ends at %.4f ns; settling to within %.4g mV of %.4f V"
                 % (k, last.t_ctrl * 1e9, model.SETTLE_BAND_V * 1e3, final))
        out.fig("record_channel%d_settle_ns" % k, settle * 1e9)


# command line

def parser():
    p = argparse.ArgumentParser(prog="python3 -m mantx.array_model", description=__doc__, epilog=USAGE,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--corner", default="tt", help="corner (default tt)")
    p.add_argument("--fit", help="reuse this model run instead of fitting anew")
    p.add_argument("--transistors", help="the array bench's signoff folder at the corner, for the comparison")
    p.add_argument("--out", default="build/array_model", help="run folder (default build/array_model)")
    p.add_argument("--root", default=".", help="the project's root (default .)")
    p.add_argument("--start", default="150n", help="output edges after this time (default 150n)")
    p.add_argument("--burst", action="append",
                   help="T0:T1:STEP of the array stimulus, repeated (default the array bench's three)")
    p.add_argument("--quiet", default=ARRAY_QUIET, help="CH:T0:T1 held in receive (default %s)" % ARRAY_QUIET)
    return p


def settings(args):
    """Windows, quiet channel and start time, checked."""
    bursts = [array.burst(b) for b in (args.burst or ARRAY_BURSTS)]
    quiet = array.quiet_window(args.quiet) if args.quiet else None
    if quiet and quiet[0] > CHANNELS:
        raise MeasureError("--quiet names channel %d of %d" % (quiet[0], CHANNELS))
    start = number(args.start)
    if start < 0:
        raise MeasureError("--start must not be negative")
    return bursts, quiet, start


def main(argv=None):
    args = parser().parse_args(argv)
    root = os.path.abspath(args.root)
    out_dir = os.path.join(root, args.out) if not os.path.isabs(args.out) else args.out
    os.makedirs(out_dir, exist_ok=True)
    stdout = sys.stdout
    sys.stdout = Tee(stdout, os.path.join(out_dir, "run.log"))
    began = time.time()
    out = Out()
    try:
        bursts, quiet, start = settings(args)
        transistors = transistor_folder(args.transistors, args.corner) if args.transistors else None

        # fit the model or take a fit
        if args.fit:
            folder = fit_folder(args.fit, args.corner)
            out.note("%s: model taken from %s" % (args.corner, folder))
        else:
            folder = run_fit(root, out_dir, args.corner)
            out.note("%s: model fitted in %s (%.1f min)" % (args.corner, folder, (time.time() - began) / 60))
        for name in FIT_FILES[:2]:
            shutil.copyfile(os.path.join(folder, name), os.path.join(out_dir, name))
        run = Run(root, args.corner, out_dir, os.path.join(folder, "header.spice"))
        out.note("%s: vdd %g V, vddh %g V, vl %g V" % (run.name, run.vdd, run.vddh, run.vl))
        compile_cosim(root, out_dir)

        # run the array stimulus and compare
        mark = time.time()
        skew = array_run(run, out, bursts, quiet, start)
        out.note("array stimulus done in %.0f s" % (time.time() - mark))
        if transistors:
            log = os.path.join(transistors, "post.log")
            _, measured, difference = compare(skew, figure(read_figures(log), "skew_ns", log))
            out.note("transistors: %s" % log)
            out.fig("transistor_skew_ns", measured)
            out.fig("skew_difference_ns", difference)
        else:
            out.note("comparison with the transistors not made: no --transistors folder given")

        # run the long record
        mark = time.time()
        record_run(run, out, start)
        out.note("record done in %.0f s" % (time.time() - mark))
        out.note("%s: finished in %.1f min; run folder %s" % (args.corner, (time.time() - began) / 60, out_dir))
    except (MeasureError, ValueError, OSError) as e:
        print("mantx.array_model: %s" % e, file=sys.stderr)
        sys.stdout.file.write("mantx.array_model: %s\n" % e)
        return 1
    finally:
        sys.stdout.flush()
        if isinstance(sys.stdout, Tee):
            sys.stdout.file.close()
            sys.stdout = stdout
    return 0


if __name__ == "__main__":
    sys.exit(main())
