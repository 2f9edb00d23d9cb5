"""Driver model: block runs, fits, and the Verilog-A model against the transistors."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

from . import fit, waves
from .post import env, env_float, number
from .raw import MeasureError, transient

SIDES = (("hs", "mp"), ("ls", "mn"))
SETTLE_BAND_V = 1e-3
SETTLE_FINAL_S = 500e-9
NGSPICE_TIMEOUT_S = 1200

USAGE = """\
Run by signoff once per corner from the project's root, as the command bench `model` whose `cell` lists the
driver's blocks. It reads SIGNOFF_HEADER (the kit at this corner, with .param and .temp), SIGNOFF_NETLIST
(the listed blocks as signoff simulates them, drawn blocks extracted), SIGNOFF_DIR (work folder),
SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_VDDH, SIGNOFF_VL and SIGNOFF_VFLOAT, and in this order:

  1. runs benches/model/gates.sp and benches/model/devices.sp on the blocks, and fits each side's lags
     (control to gate, on and off edges), each output device's on-resistance, saturation current with its
     slope, and threshold, and the output capacitance;
  2. compiles model/mantx_driver.va with OpenVAF into SIGNOFF_DIR;
  3. runs the pulse bench's deck (benches/pulse.sp) twice, on the model and on the transistors, measures
     both with the pulse bench's own edge measurement and prints delay_err_pct, the worse edge's
     |model - transistors| / transistors in percent;
  4. runs benches/model/burst.sp (64 pulses, then receive) on the model alone and prints its delays,
     edges and receive settling time.

Every fitted parameter is printed as a figure. stdout holds `name = number` lines and `# ` lines; any
simulation or measurement that fails stops the run with the reason on stderr and exit status 1.
"""


class Corner:
    def __init__(self, root):
        self.root = os.path.abspath(root)
        self.name = env("SIGNOFF_CORNER")
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.sdir = env("SIGNOFF_DIR")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise MeasureError("%s is not a file" % path)
        if not os.path.isdir(self.sdir):
            raise MeasureError("SIGNOFF_DIR %s is not a folder" % self.sdir)
        self.vdd = env_float("SIGNOFF_VDD")
        self.vddh = env_float("SIGNOFF_VDDH")
        self.vl = env_float("SIGNOFF_VL")
        self.vfloat = env_float("SIGNOFF_VFLOAT")
        if not self.vddh > self.vl > 0 or not self.vfloat > 0 or not self.vdd > 0:
            raise MeasureError("rails out of order: vddh %g, vl %g, vfloat %g, vdd %g"
                               % (self.vddh, self.vl, self.vfloat, self.vdd))
        with open(self.netlist) as f:
            self.cells = set(re.findall(r"^\s*\.subckt\s+(\S+)", f.read(), re.M | re.I))

    @property
    def swing(self):
        return self.vddh - self.vl

    def corner_lines(self):
        """The header's .param, .temp and .option lines, without the kit: what a deck of the model alone needs."""
        with open(self.header) as f:
            lines = [ln.rstrip() for ln in f if re.match(r"\s*\.(param|temp|option)", ln, re.I)]
        if not any(re.match(r"\s*\.temp", ln, re.I) for ln in lines):
            raise MeasureError("%s has no .temp line" % self.header)
        return lines


# decks

def deck(corner, template, with_kit, replace=()):
    """A deck from a template: its title, the corner, then its body.

    With the kit, the header and the netlist are included and the template's includes of the listed blocks
    are dropped, as signoff does; without it only the corner's parameters are set and no cell is included.
    Includes under the project are made absolute. replace holds (pattern, text) pairs, each of which must
    match exactly one line.
    """
    path = os.path.join(corner.root, template)
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasureError("cannot read %s: %s" % (path, e))
    if not lines or not lines[0].startswith("*"):
        raise MeasureError("%s does not start with a title line" % template)
    body = []
    for line in lines[1:]:
        m = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if m and not os.path.isabs(m.group(1)) and os.path.exists(os.path.join(corner.root, m.group(1))):
            name = os.path.splitext(os.path.basename(m.group(1)))[0]
            if m.group(1).startswith("cells/") and (with_kit and name in corner.cells or not with_kit):
                continue
            line = ".include " + os.path.join(corner.root, m.group(1))
        body.append(line)
    for pattern, text in replace:
        hits = [k for k, line in enumerate(body) if re.fullmatch(pattern, line.strip())]
        if len(hits) != 1:
            raise MeasureError("%s: %d lines match %r, expected one" % (template, len(hits), pattern))
        body[hits[0]] = text
    if with_kit:
        head = [".include " + corner.header, ".include " + corner.netlist]
    else:
        head = corner.corner_lines()
    return "\n".join([lines[0]] + head + body) + "\n"


def run_ngspice(corner, name, text, outputs):
    """Write SIGNOFF_DIR/NAME.sp, run it, and check that it ran clean and wrote each of outputs afresh."""
    deck_path = os.path.join(corner.sdir, name + ".sp")
    log_path = os.path.join(corner.sdir, name + ".log")
    with open(deck_path, "w") as f:
        f.write(text)
    for out in outputs:
        p = os.path.join(corner.sdir, out)
        if os.path.exists(p):
            os.remove(p)
    print("# %s: running %s.sp" % (corner.name, name), flush=True)
    try:
        with open(log_path, "w") as f:
            r = subprocess.run(["ngspice", "-b", deck_path], cwd=corner.sdir, stdout=f, stderr=subprocess.STDOUT,
                               timeout=NGSPICE_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise MeasureError("ngspice on %s: %s" % (deck_path, e))
    with open(log_path, errors="replace") as f:
        log = f.read()
    bad = [ln for ln in log.splitlines() if re.match(r"\s*(error|fatal)", ln, re.I)
           or "timestep too small" in ln.lower()]
    missing = [o for o in outputs if not os.path.isfile(os.path.join(corner.sdir, o))]
    if r.returncode != 0 or bad or missing:
        raise MeasureError("ngspice failed on %s (exit %d%s%s); see %s"
                           % (deck_path, r.returncode, "; " + bad[0].strip() if bad else "",
                              "; missing " + ", ".join(missing) if missing else "", log_path))
    return log


def tran_stop(text):
    m = re.search(r"^\s*tran\s+\S+\s+(\S+)", text, re.M | re.I)
    if not m:
        raise MeasureError("deck has no tran line")
    return number(m.group(1))


def checked_transient(corner, raw, stop):
    plot = transient(os.path.join(corner.sdir, raw))
    t = plot.real("time")
    if t[-1] < stop * (1 - 1e-6):
        raise MeasureError("%s ends at %.4f ns, before the run's stop at %.4f ns" % (raw, t[-1] * 1e9, stop * 1e9))
    return plot


def read_columns(path, columns):
    """A wrdata file of one sweep: its scale and columns, checked for size and finite values."""
    try:
        with open(path) as f:
            head = f.readline().split()
            rows = [[float(x) for x in ln.split()] for ln in f if ln.strip()]
    except (OSError, ValueError) as e:
        raise MeasureError("cannot read %s: %s" % (path, e))
    data = np.array(rows)
    if len(head) != columns or data.ndim != 2 or data.shape[1] != columns or len(data) < 1:
        raise MeasureError("%s: expected %d columns, found %r" % (path, columns, head))
    if not np.all(np.isfinite(data)):
        raise MeasureError("%s holds nan or inf" % path)
    return data.T


# block runs and fits

def fit_gates(corner, t_start, edges):
    """Lags of each side: control 50% to the output gate, on and off, from the driver with its output held."""
    text = deck(corner, "benches/model/gates.sp", True)
    run_ngspice(corner, "model_gates", text, ["gates.raw"])
    plot = checked_transient(corner, "gates.raw", tran_stop(text))
    t = plot.real("time")
    vddh, vl = plot.real("vddh"), plot.real("vl")
    states = {
        "hs": (plot.real("hs_on"), (vddh - plot.real("xdut.gp")) / (vddh - plot.real("vfh"))),
        "ls": (plot.real("ls_on"), (plot.real("xdut.gn") - vl) / (plot.real("vfl") - vl)),
    }
    lags = {}
    for side, (control, state) in states.items():
        for sense in ("on", "off"):
            lags[side, sense] = fit.gate_lag(t, control, state, corner.vdd / 2, sense, t_start, edges)
    return lags


def fit_devices(corner):
    """On-resistance, saturation current and threshold of each output device, the output capacitance and the
    keeper's resistance."""
    text = deck(corner, "benches/model/devices.sp", True)
    files = ["model_%s_%s.txt" % (dev, sweep) for dev in ("mp", "mn") for sweep in ("vds", "vgs")]
    run_ngspice(corner, "model_devices", text, files + ["model_cout.txt", "model_keep.txt"])
    devices = {}
    for dev in ("mp", "mn"):
        # read the drain current out of the holding source: negative for either device
        v, i = read_columns(os.path.join(corner.sdir, "model_%s_vds.txt" % dev), 2)
        current = np.abs(i)
        if np.median(np.sign(-i[1:])) <= 0:
            raise MeasureError("%s: the VDS sweep's current has the wrong sign" % dev)
        ron = fit.ron_fit(v, current)
        # fit the saturation line where the device slews the output from the far rail to 50%
        isat, slope = fit.saturation_fit(v, current, corner.swing / 2, corner.swing)
        vg, ig = read_columns(os.path.join(corner.sdir, "model_%s_vgs.txt" % dev), 2)
        vth = fit.vth_fit(vg, np.abs(ig), corner.vfloat / 2, corner.vfloat)
        devices[dev] = {"ron": ron, "isat": isat, "lambda": slope, "vth": vth}
    frequency, _, imaginary = read_columns(os.path.join(corner.sdir, "model_cout.txt"), 3)
    cout = -imaginary[0] / (2 * np.pi * frequency[0])
    if not 0 < cout < 100e-12:
        raise MeasureError("output capacitance %.4g F is not a capacitance of the output stage" % cout)
    volts, amps = read_columns(os.path.join(corner.sdir, "model_keep.txt"), 2)
    if not (len(volts) == 1 and abs(amps[0]) > 0):
        raise MeasureError("the keeper run gave no current at its one point")
    devices["keep"] = {"r": float(volts[0] / abs(amps[0]))}
    if not 1e4 < devices["keep"]["r"] < 1e9:
        raise MeasureError("keeper resistance %.4g ohm is not a keeper's" % devices["keep"]["r"])
    return devices, cout


def compile_model(corner):
    source = os.path.join(corner.root, "model", "mantx_driver.va")
    target = os.path.join(corner.sdir, "mantx_driver.osdi")
    if os.path.exists(target):
        os.remove(target)
    print("# %s: compiling %s with OpenVAF" % (corner.name, os.path.relpath(source, corner.root)), flush=True)
    try:
        r = subprocess.run(["openvaf", source, "-o", target], cwd=corner.sdir, capture_output=True, text=True,
                           timeout=300)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise MeasureError("openvaf: %s" % e)
    if r.returncode != 0 or not os.path.isfile(target):
        raise MeasureError("openvaf failed on %s (exit %d): %s" % (source, r.returncode, (r.stdout + r.stderr)[-2000:]))
    return target


def model_card(corner, lags, devices, cout):
    """The .model card of the fitted driver; every value is a fit of this corner's block runs."""
    values = [("vctrl", corner.vdd / 2), ("vswing", corner.vfloat)]
    for side, dev in SIDES:
        for sense in ("on", "off"):
            values.append(("%s_dead_%s" % (side, sense), lags[side, sense].dead))
            values.append(("%s_tau_%s" % (side, sense), lags[side, sense].tau))
        for key in ("isat", "lambda", "ron", "vth"):
            values.append(("%s_%s" % (dev, key), devices[dev][key]))
    values.append(("cout", cout))
    values.append(("rkeep", devices["keep"]["r"]))
    lines = [".model mantx_model mantx_driver"] + ["+ %s=%.6g" % kv for kv in values]
    return "\n".join(lines) + "\n"


# model and transistor runs

def pulse_run(corner, tag, on_model, start, edges):
    """The pulse bench's deck on the model or on the transistors; its delays and edges, worst of each."""
    raw = "%s_pulse.raw" % tag
    replace = [(r"write\s+pulse\.raw\s.*", "write %s hs_on ls_on out" % raw)]
    if on_model:
        # The model has no receive port: the bench's receiver (kit devices) goes with the transistors.
        replace += [(r"Xdut\s.*\bmantx_driver", "Ndut hs_on ls_on keep out vddh vl 0 mantx_model\n.include mantx_model.inc"),
                    (r"Xreceiver\s.*\bbench_receiver", "* the bench's receiver is left out: the model has no rx port"),
                    (r"\.include\s+\S*/benches/rx\.inc", "* benches/rx.inc is left out with it"),
                    (r"\.control", ".control\npre_osdi mantx_driver.osdi")]
    text = deck(corner, "benches/pulse.sp", not on_model, replace)
    run_ngspice(corner, "%s_pulse" % tag, text, [raw])
    plot = checked_transient(corner, raw, tran_stop(text))
    return edge_figures(plot, corner, start, edges)


def edge_figures(plot, corner, start, edges):
    t = plot.real("time")
    found = waves.output_edges(t, plot.real("hs_on"), plot.real("ls_on"), plot.real("out"), corner.vdd,
                               corner.vl, corner.vddh, start, edges)
    dr, df, er, ef = waves.worst_edges(found)
    return {"delay_rise": dr.delay, "delay_fall": df.delay, "rise": er.edge, "fall": ef.edge}, plot


def burst_run(corner, start, edges):
    """64 pulses and the receive hold after them, on the model alone."""
    text = deck(corner, "benches/model/burst.sp", False)
    run_ngspice(corner, "model_burst", text, ["burst.raw"])
    plot = checked_transient(corner, "burst.raw", tran_stop(text))
    figures, _ = edge_figures(plot, corner, start, edges)
    t = plot.real("time")
    hs_rise, _ = waves.crossings(t, plot.real("hs_on"), corner.vdd / 2, "rise")
    if len(hs_rise) == 0:
        raise MeasureError("burst: hs_on never rises")
    # Settling: from the last hs_on rise (the end of the burst) to the last time the output is more than
    # 1 mV from its final value, the mean of the run's last 500 ns.
    settle, final = fit.settling_time(t, plot.real("out"), hs_rise[-1], SETTLE_BAND_V, SETTLE_FINAL_S)
    figures["settle"] = settle
    return figures, final


# report

def fig(name, value, fmt="%.4f"):
    if not np.isfinite(value):
        raise MeasureError("figure %s came out as %r" % (name, value))
    print(("%s = " + fmt) % (name, value), flush=True)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m mantx.model", description=__doc__, epilog=USAGE,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--start", default="100n", help="edges are measured after this time (default 100n)")
    ap.add_argument("--edges", type=int, required=True, help="rising edges of each control in the pulse deck")
    ap.add_argument("--gate-edges", type=int, required=True, help="edges of each control and sense in gates.sp")
    ap.add_argument("--burst-edges", type=int, required=True, help="rising edges of each control in burst.sp")
    ap.add_argument("--root", default=".", help="the project's root (default .)")
    args = ap.parse_args(argv)
    try:
        corner = Corner(args.root)
        start = number(args.start)

        # fit the blocks
        lags = fit_gates(corner, start, args.gate_edges)
        devices, cout = fit_devices(corner)
        for side, dev in SIDES:
            for sense in ("on", "off"):
                lag = lags[side, sense]
                fig("%s_gate_%s_ns" % (side, sense), lag.delay * 1e9)
                fig("%s_dead_%s_ns" % (side, sense), lag.dead * 1e9)
                fig("%s_tau_%s_ns" % (side, sense), lag.tau * 1e9)
            fig("%s_isat_ma" % dev, devices[dev]["isat"] * 1e3)
            fig("%s_lambda_per_v" % dev, devices[dev]["lambda"])
            fig("%s_ron_ohm" % dev, devices[dev]["ron"], "%.3f")
            fig("%s_vth_v" % dev, devices[dev]["vth"])
        fig("cout_pf", cout * 1e12)
        fig("rkeep_mohm", devices["keep"]["r"] * 1e-6)

        # compile and run the model, then the transistors, on the pulse deck
        compile_model(corner)
        with open(os.path.join(corner.sdir, "mantx_model.inc"), "w") as f:
            f.write(model_card(corner, lags, devices, cout))
        model, _ = pulse_run(corner, "model", True, start, args.edges)
        transistor, _ = pulse_run(corner, "transistor", False, start, args.edges)
        for key in ("delay_rise", "delay_fall", "rise", "fall"):
            fig("model_%s_ns" % key, model[key] * 1e9)
            fig("transistor_%s_ns" % key, transistor[key] * 1e9)
        err, edge = fit.delay_error_pct({"rise": model["delay_rise"], "fall": model["delay_fall"]},
                                        {"rise": transistor["delay_rise"], "fall": transistor["delay_fall"]})
        print("# worse edge: %s" % edge, flush=True)
        fig("delay_err_pct", err, "%.3f")

        # run the burst on the model
        burst, final = burst_run(corner, start, args.burst_edges)
        print("# burst: output settles toward %.4f V in receive" % final, flush=True)
        for key in ("delay_rise", "delay_fall", "rise", "fall", "settle"):
            fig("burst_%s_ns" % key, burst[key] * 1e9)
    except MeasureError as e:
        print("mantx.model: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
