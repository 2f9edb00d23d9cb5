"""Receive-hold output noise at 1.8 MHz from ngspice's .noise, with each device's contribution.

ngspice has no periodic noise analysis and its devices are silent in transient: the figure is an estimate
from .noise of the output held at VDDH, and is printed as such.

Data interface (what the noise bench writes)
--------------------------------------------
One rawfile, $SIGNOFF_DIR/noise.raw (another name by --raw), holding:

1. One noise plot (Plotname "Noise Spectral Density Curves...", ngspice's noise1): the output spectral
   density `onoise_spectrum` and every device's contribution. Run it with `set sqrnoise` so that the
   values are in V^2/Hz (vector type voltage^2-density) and a negative contribution stays negative;
   without it ngspice writes V/rtHz (type voltage-density), which is squared here, and a negative
   contribution comes out as nan. The plot must have a point within 0.1% of --freq (default 1.8 MHz).
   Device totals are named `onoise.<device>` (MOS: `onoise.m.xdut.xout.xmn.msky130_fd_pr__nfet_g5v0d10v5`)
   or `onoise_<device>` (resistors: `onoise_r.xload.rm`); their parts add one more `.part` or `_part`.
2. For each device whose contribution may be negative or nan, one AC plot (Plotname "AC Analysis") whose
   Title is `probe <device>` (the device name as in its noise vector, without `onoise.`/`onoise_`), with
   two vectors: `v(out)`, the output for a 1 A AC current source across that device's channel (drain to
   source, every other AC source off), and `gds`, the device's channel conductance in S from the operating
   point. A probe of a device that needs none is listed and not used.

A deck fragment that writes this (one probe shown; the probe source `iprobe_mn` is in the netlist with
`dc 0 ac 0` across the device's drain and source; one inside a subcircuit is altered by its flat name,
`alter @i.xdut.iprobe_mn[acmag]=1`):

    .control
    set num_threads=1
    set filetype=binary
    set sqrnoise
    noise v(out) vsig lin 1 1.8meg 1.8meg 1
    setplot noise1
    write noise.raw all
    set appendwrite
    op
    let gds_mn = @m.xdut.xout.xmn.msky130_fd_pr__nfet_g5v0d10v5[gds]
    alter vsig ac=0
    alter iprobe_mn ac=1
    ac lin 1 1.8meg 1.8meg
    let gds = op1.gds_mn
    set curplottitle = "probe m.xdut.xout.xmn.msky130_fd_pr__nfet_g5v0d10v5"
    write noise.raw v(out) gds
    alter iprobe_mn ac=0
    .endc

The last argument of `noise` (points per summary, here 1) makes ngspice keep each device's
contribution; without it the noise plot holds only the spectra, and this fails. `op1` is the plot name
ngspice gave the `op` run; check it with `display` when the deck changes.

Estimate
--------
The output noise is the square root of the sum of the device contributions, in V^2/Hz at the frequency,
less the devices named by --exclude (the sources' and the CMUT model's own noise, where the bench cannot
make them noiseless; every name must be found). The sum of all device totals must equal ngspice's
onoise_spectrum within 0.1% when both are finite, which checks that every contribution was read.

A device whose total or any of its parts is negative or nan is said so, and in its place the estimate
uses its channel thermal noise referred to the output through its own transfer: 4 k T gds |Z|^2, with T
the run's temperature (SIGNOFF_TEMP) and |Z| the magnitude of v(out) of its probe plot. Such a device
with no probe plot, or with a gds or transfer that is nan or negative, is an error.
"""

from dataclasses import dataclass

import numpy as np

from .raw import MeasureError, read_raw

BOLTZMANN = 1.380649e-23
FREQ_TOL = 1e-3
SUM_TOL = 1e-3


@dataclass
class Device:
    name: str
    total: float            # V^2/Hz as ngspice gives it (nan possible)
    parts: dict             # part name -> V^2/Hz
    bad: bool = False       # total or a part negative or nan
    used: float = 0.0       # V^2/Hz counted in the estimate
    excluded: bool = False
    substituted: bool = False
    gds: float = float("nan")
    z: float = float("nan")


@dataclass
class NoiseResult:
    freq: float
    out_v2: float           # V^2/Hz
    devices: list           # Device, largest counted first
    unused_probes: list
    spectrum_v2: float      # ngspice's onoise_spectrum at freq, V^2/Hz

    @property
    def out_nv(self):
        return float(np.sqrt(self.out_v2) * 1e9)


def _point(plot, freq, what):
    f = plot.scale.real if np.iscomplexobj(plot.scale) else plot.scale
    if plot.names[0].lower() != "frequency" or len(f) == 0:
        raise MeasureError("%s has no frequency scale" % what)
    k = int(np.argmin(np.abs(f - freq)))
    if abs(f[k] - freq) > FREQ_TOL * freq:
        raise MeasureError("%s has no point at %.6g Hz (nearest %.6g Hz)" % (what, freq, f[k]))
    return k


def split_devices(names):
    """Device totals and their parts from the noise plot's vector names.

    A name is a part when removing its last `.xxx` or `_xxx` gives another vector's name; every other name
    starting with `onoise.` or `onoise_` (except onoise_spectrum and onoise_total*) is a device total.
    Returns {device: (total vector name, [part vector names])}.
    """
    pool = [n for n in names if (n.startswith("onoise.") or n.startswith("onoise_"))
            and n != "onoise_spectrum" and not n.startswith("onoise_total")]
    have = set(pool)
    totals, parts = {}, {}
    for n in pool:
        parent = None
        for sep in (".", "_"):
            if sep in n[7:]:
                cand = n[:n.rindex(sep)]
                if cand in have:
                    parent = cand
                    break
        if parent is None:
            totals[n[7:]] = n
        else:
            parts.setdefault(parent, []).append(n)
    return {dev: (vec, parts.get(vec, [])) for dev, vec in totals.items()}


def estimate(plots, freq, temp_c, exclude=(), path="noise.raw"):
    """Output noise and each device's part from the plots of the noise rawfile (see the module docstring)."""
    noise = [p for p in plots if p.plotname.lower().startswith("noise spectral density")]
    if len(noise) != 1:
        raise MeasureError("%s: expected one noise spectral density plot, found %d (plots: %s)"
                           % (path, len(noise), ", ".join(p.plotname for p in plots)))
    nplot = noise[0]
    k = _point(nplot, freq, "%s noise plot" % path)
    names = [n.lower() for n in nplot.names]
    types = {n.lower(): t.lower() for n, t in zip(nplot.names, nplot.types)}
    if "onoise_spectrum" not in names:
        raise MeasureError("%s: noise plot has no onoise_spectrum" % path)
    kinds = set(types[n] for n in names[1:])
    if kinds == {"voltage^2-density"}:
        square = False
    elif kinds == {"voltage-density"}:
        square = True
    else:
        raise MeasureError("%s: noise vectors are of types %s; expected voltage^2-density (set sqrnoise) "
                           "or voltage-density throughout" % (path, sorted(kinds)))

    def value(vec):
        x = float(np.real(nplot.vec(vec)[k]))
        return x * x if square and np.isfinite(x) else x

    spectrum = value("onoise_spectrum")
    groups = split_devices(names)
    if not groups:
        raise MeasureError("%s: noise plot has no device contribution" % path)
    devices = {}
    for dev, (vec, parts) in groups.items():
        d = Device(dev, value(vec), {p[len(vec) + 1:]: value(p) for p in parts})
        allv = [d.total] + list(d.parts.values())
        d.bad = any((not np.isfinite(x)) or x < 0 for x in allv)
        devices[dev] = d
    totals = np.array([d.total for d in devices.values()])
    if np.all(np.isfinite(totals)) and np.isfinite(spectrum):
        if abs(totals.sum() - spectrum) > SUM_TOL * max(abs(spectrum), 1e-300):
            raise MeasureError("%s: device totals add to %.6g V^2/Hz but onoise_spectrum is %.6g V^2/Hz; "
                               "the contributions were not all read" % (path, totals.sum(), spectrum))
    for name in exclude:
        key = name.lower()
        if key not in devices:
            raise MeasureError("%s: excluded device %r has no noise vector (devices: %s)"
                               % (path, name, ", ".join(sorted(devices))))
        devices[key].excluded = True

    probes = {}
    for p in plots:
        if p.plotname.lower().startswith("ac analysis"):
            title = p.title.strip().lower()
            if not title.startswith("probe "):
                raise MeasureError("%s: AC plot titled %r is not a probe (title must be 'probe DEVICE')"
                                   % (path, p.title))
            dev = title[len("probe "):].strip()
            if dev in probes:
                raise MeasureError("%s: two probe plots for %s" % (path, dev))
            probes[dev] = p
    used_probes = set()
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    for d in devices.values():
        if d.excluded:
            continue
        if not d.bad:
            d.used = d.total
            continue
        p = probes.get(d.name)
        if p is None:
            raise MeasureError("%s: device %s has a negative or nan noise contribution and no probe plot "
                               "(AC plot titled 'probe %s')" % (path, d.name, d.name))
        used_probes.add(d.name)
        kp = _point(p, freq, "probe plot of %s" % d.name)
        z = abs(complex(p.vec("out")[kp]))
        g = np.real(p.vec("gds")[kp])
        if not (np.isfinite(z) and np.isfinite(g) and g >= 0):
            raise MeasureError("%s: probe of %s has gds %r S and |Z| %r ohm" % (path, d.name, g, z))
        d.gds, d.z = float(g), float(z)
        d.used = kt4 * d.gds * d.z ** 2
        d.substituted = True
    unused = sorted(set(probes) - used_probes)
    missing = [u for u in unused if u not in devices]
    if missing:
        raise MeasureError("%s: probe plots name devices with no noise vector: %s" % (path, ", ".join(missing)))
    counted = [d for d in devices.values() if not d.excluded]
    out_v2 = float(sum(d.used for d in counted))
    if not np.isfinite(out_v2) or out_v2 < 0:
        raise MeasureError("%s: output noise came out as %r V^2/Hz" % (path, out_v2))
    order = sorted(devices.values(), key=lambda d: (d.excluded, -d.used))
    return NoiseResult(float(np.real(nplot.scale[k])), out_v2, order, unused, spectrum)


def measure(path, freq=1.8e6, temp_c=27.0, exclude=()):
    """Read the noise rawfile at path and estimate the output noise."""
    return estimate(read_raw(path), freq, temp_c, exclude, path)


def report(result):
    """The `out_nv` figure line and the per-device `#` lines."""
    nv = lambda v2: np.sqrt(v2) * 1e9 if v2 >= 0 else float("nan")
    lines = ["# noise at %.6g Hz: an estimate from .noise (ngspice has no periodic noise analysis)" % result.freq]
    for d in result.devices:
        if d.excluded:
            lines.append("# noise device %s: %.4g V^2/Hz, excluded" % (d.name, d.total))
        elif d.substituted:
            lines.append("# noise device %s: ngspice gives %s (total %.4g V^2/Hz); replaced by its channel "
                         "thermal noise 4kT*gds*|Z|^2 with gds %.4g S, |Z| %.4g ohm: %.4f nV/rtHz"
                         % (d.name, "nan" if not np.isfinite(d.total) or any(not np.isfinite(x) for x in
                            d.parts.values()) else "a negative part or total", d.total, d.gds, d.z,
                            nv(d.used)))
        else:
            lines.append("# noise device %s: %.4f nV/rtHz" % (d.name, nv(d.used)))
    for u in result.unused_probes:
        lines.append("# noise probe of %s not needed (its contribution is positive)" % u)
    lines.append("# ngspice onoise_spectrum (all devices, nothing replaced): %.4g V^2/Hz" % result.spectrum_v2)
    lines.append("out_nv = %.4f" % result.out_nv)
    return lines
