"""Receive path: gain, noise and hold."""

import argparse
import os
import sys

import numpy as np

from . import noise, probes
from .post import Out, env_dir, env_float, number
from .raw import MeasureError, Plot, find_plot, read_raw

INPUT_SOURCE = "vecho"
OUTPUT = "rx"
NOISE_RAW = "rxac_noise.raw"

USAGE = """\
Run by signoff from the project's root with SIGNOFF_DIR and SIGNOFF_TEMP set.
  ac     after benches/rxac.sp: rx_gain, |v(rx)/v(out)|, and rx_noise_nv, the noise at rx referred to
         the echo source, from rxac_op.raw, rxac_gain.raw and rxac_noise.raw
  hold   after benches/rxhold.sp: bias_hold_mv, |v(out) - v(vddh)| at the operating point of rxhold.raw
  probes writes the AC probes of rxac's noise run (build/rx_probes.inc)
"""


def _point(plot, freq, what):
    f = np.real(plot.scale)
    if plot.names[0].lower() != "frequency" or len(f) == 0:
        raise MeasureError("%s has no frequency scale" % what)
    k = int(np.argmin(np.abs(f - freq)))
    if abs(f[k] - freq) > noise.FREQ_TOL * freq:
        raise MeasureError("%s has no point at %.6g Hz (nearest %.6g Hz)" % (what, freq, f[k]))
    return k


def _value(plot, name, k=0):
    x = complex(plot.vec(name)[k])
    if not np.isfinite(x.real) or not np.isfinite(x.imag):
        raise MeasureError("%s in plot %r is %r" % (name, plot.plotname, x))
    return x


def operating_point(path):
    """The one operating-point plot of a rawfile, one point of real, finite values."""
    plot = find_plot(read_raw(path), "Operating Point", path)
    if plot.npoints != 1 or plot.is_complex:
        raise MeasureError("%s: operating point has %d points%s" % (path, plot.npoints,
                           ", complex" if plot.is_complex else ""))
    return plot


def gains(path, freq):
    """v(rx)/v(out) and v(rx)/v(echo) at freq, from the AC plot of path."""
    plot = find_plot(read_raw(path), "AC Analysis", path)
    k = _point(plot, freq, "%s AC plot" % path)
    rx, out, echo = (_value(plot, n, k) for n in (OUTPUT, "out", "echo"))
    if echo == 0 or out == 0:
        raise MeasureError("%s: v(echo) or v(out) is zero at %.6g Hz" % (path, freq))
    return rx / out, rx / echo


def _probe_as_output(plot):
    """A probe plot with v(rx) named v(out): mantx.noise reads each probe's transfer as v(out)."""
    names = list(plot.names)
    k = [i for i, n in enumerate(names) if n.lower() in (OUTPUT, "v(%s)" % OUTPUT)]
    if len(k) != 1:
        raise MeasureError("probe plot %r has no v(%s)" % (plot.title, OUTPUT))
    names[k[0]] = "v(out)"
    keep = [i for i, n in enumerate(names) if i == 0 or i == k[0] or n.lower() == "gds"]
    return Plot(plot.title, plot.plotname, plot.flags, [names[i] for i in keep],
                [plot.types[i] for i in keep], [plot.data[i] for i in keep])


def rx_noise(path, freq, temp_c, exclude=()):
    """mantx.noise's estimate of the noise at rx, each negative or nan device through its probe."""
    plots = []
    for p in read_raw(path):
        if p.plotname.lower().startswith("ac analysis"):
            p = _probe_as_output(p)
        plots.append(p)
    return noise.estimate(plots, freq, temp_c, exclude, path)


def bench_ac(args, out):
    sdir = env_dir()
    temp = env_float("SIGNOFF_TEMP")
    freq = number(args.freq)

    # check that the receiver sits at its working bias
    op = operating_point(os.path.join(sdir, "rxac_op.raw"))
    rx_dc, bias = float(op.real(OUTPUT)[0]), float(op.real("rx_bias")[0])
    out.note("rx at the operating point %.4f V, rx_bias %.4f V" % (rx_dc, bias))
    if min(bias, rx_dc) < args.bias_min:
        raise MeasureError("rx is %.4f V and rx_bias %.4f V, under the receiver's working bias of %.3g V"
                           % (rx_dc, bias, args.bias_min))
    if abs(rx_dc - bias) > args.bias_tolerance:
        raise MeasureError("rx is %.4f V, %.1f mV off rx_bias" % (rx_dc, (rx_dc - bias) * 1e3))

    # gain from out and from the echo; noise at rx
    to_out, to_echo = gains(os.path.join(sdir, "rxac_gain.raw"), freq)
    res = rx_noise(os.path.join(sdir, NOISE_RAW), freq, temp, args.exclude)

    # print the gain, and the noise referred to the echo
    out.note("at %.6g Hz: |v(rx)/v(echo)| %.5f, |v(out)/v(echo)| %.5f" % (freq, abs(to_echo), abs(to_echo / to_out)))
    out.fig("rx_gain", abs(to_out))
    for line in noise.report(res)[:-1]:
        out.say(line.replace("# noise device", "# noise at rx, device"))
    out.note("noise at rx %.4f nV/rtHz" % res.out_nv)
    out.fig("rx_noise_nv", res.out_nv / abs(to_echo))


def near(text):
    parts = text.split(":")
    if len(parts) != 3:
        raise MeasureError("--near is NODE:REFERENCE:TOLERANCE, not %r" % text)
    return parts[0], parts[1], number(parts[2])


def bench_hold(args, out):
    op = operating_point(os.path.join(env_dir(), args.raw))

    # check the states that the inputs force
    for node, ref, tol in (near(n) for n in args.near):
        d = float(op.real(node)[0] - op.real(ref)[0])
        out.note("%s is %.1f mV from %s" % (node, d * 1e3, ref))
        if abs(d) > tol:
            raise MeasureError("%s is %.4f V from %s, more than %.4g V: not the receive hold" % (node, d, ref, tol))

    d = float(op.real("out")[0] - op.real("vddh")[0])
    out.note("out %.6f V, vddh %.6f V" % (op.real("out")[0], op.real("vddh")[0]))
    out.fig("bias_hold_mv", abs(d) * 1e3)


def render_probes(devs, extracted=()):
    """The rxac deck's probe include: one AC probe across each transistor's channel, seen at rx."""
    return probes.render(devs, extracted, INPUT_SOURCE, NOISE_RAW, OUTPUT, "mantx.rx probes")


def bench_probes(args, out):
    devs = probes.transistors(args.root, args.extracted)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as f:
        f.write(render_probes(devs, args.extracted))
    out.note("%d probes written to %s" % (len(devs), args.out))


def parser():
    p = argparse.ArgumentParser(prog="python3 -m mantx.rx", description=__doc__, epilog=USAGE,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("bench", choices=("ac", "hold", "probes"))
    p.add_argument("--freq", default="1.8meg", help="ac: frequency (default 1.8meg)")
    p.add_argument("--exclude", action="append", default=[], help="ac: a device left out of the noise")
    p.add_argument("--bias-min", type=float, default=0.4,
                   help="ac: least rx and rx_bias, the receiver's working bias, in V (default 0.4)")
    p.add_argument("--bias-tolerance", type=float, default=0.05,
                   help="ac: largest |v(rx) - v(rx_bias)| at the operating point, in V (default 0.05)")
    p.add_argument("--raw", default="rxhold.raw", help="hold: the operating point's rawfile")
    p.add_argument("--near", action="append", default=[],
                   help="hold: NODE:REFERENCE:TOLERANCE, a state the inputs force (repeatable)")
    p.add_argument("--out", default=os.path.join("build", "rx_probes.inc"), help="probes: file written")
    p.add_argument("--extracted", action="append", default=[],
                   help="probes: an extracted netlist that takes the place of its cell's schematic")
    p.add_argument("--root", default=".")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    out = Out()
    try:
        if args.bench == "ac":
            bench_ac(args, out)
        elif args.bench == "hold":
            bench_hold(args, out)
        else:
            bench_probes(args, out)
    except (MeasureError, ValueError, OSError) as e:
        print("mantx.rx %s: error: %s" % (args.bench, e), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
