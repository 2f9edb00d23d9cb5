"""Device stress: the largest |VGS| and |VDS| of every transistor of the IP over the whole run.

The transistors and their flat nets come from the netlist as simulated (mantx.netlist); their node
voltages from the transient plot of the run's rawfile. The source of a device is its actual source at
each instant: for an NMOS the lower of its two channel terminals, for a PMOS the higher. |VDS| is
|V(d) - V(s)| whichever terminal is the source.

Node voltages are taken as piecewise linear between the simulator's time points. Where V(d) - V(s) changes
sign inside a step (the source moves from one terminal to the other), the crossing instant is added by
linear interpolation, so the maximum of each figure is exact for the piecewise-linear waveforms, not only
at the stored points.

A device whose drain, gate or source net is not in the rawfile is an error (the body is not used by
these figures and is not required); so is a run with fewer resolved transistors than the caller expects.
"""

from dataclasses import dataclass

import numpy as np

from .raw import MeasureError


@dataclass
class DeviceStress:
    name: str
    kind: str
    vgs_max: float
    t_vgs: float
    vds_max: float
    t_vds: float


@dataclass
class StressResult:
    devices: list           # DeviceStress of every transistor, in netlist order
    worst_vgs: DeviceStress
    worst_vds: DeviceStress

    @property
    def vgs_max(self):
        return self.worst_vgs.vgs_max

    @property
    def vds_max(self):
        return self.worst_vds.vds_max


def _insert_crossings(t, x, vectors):
    """Add the instants where x changes sign inside a step; return t and each vector on the new axis."""
    idx = np.nonzero(x[:-1] * x[1:] < 0)[0]
    if len(idx) == 0:
        return t, vectors
    f = x[idx] / (x[idx] - x[idx + 1])
    tc = t[idx] + f * (t[idx + 1] - t[idx])
    new_t = np.insert(t, idx + 1, tc)
    new_v = [np.insert(v, idx + 1, v[idx] + f * (v[idx + 1] - v[idx])) for v in vectors]
    return new_t, new_v


def device_stress(t, vd, vg, vs, kind):
    """(max |VGS|, its time, max |VDS|, its time) of one device from its terminal voltages on time axis t."""
    if kind not in ("n", "p"):
        raise MeasureError("device type %r is neither n nor p" % kind)
    t2, (vd2, vg2, vs2) = _insert_crossings(t, vd - vs, [vd, vg, vs])
    src = np.minimum(vd2, vs2) if kind == "n" else np.maximum(vd2, vs2)
    vgs = np.abs(vg2 - src)
    vds = np.abs(vd2 - vs2)
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(vds))):
        raise MeasureError("nan or inf in terminal voltages")
    kg, kd = int(np.argmax(vgs)), int(np.argmax(vds))
    return float(vgs[kg]), float(t2[kg]), float(vds[kd]), float(t2[kd])


def measure(netlist, plot, min_devices=1):
    """Stress of every transistor of netlist from the transient plot; fails on a missing net or too few devices."""
    if min_devices < 1:
        raise MeasureError("--min-devices must be at least 1")
    t = plot.real("time")
    zero = np.zeros_like(t)
    missing, cache = [], {}

    def node(n):
        if n == "0":
            return zero
        if n not in cache:
            cache[n] = plot.real(n) if plot.has(n) else None
        return cache[n]

    for tr in netlist.transistors:
        for term in ("d", "g", "s"):
            n = getattr(tr, term)
            if node(n) is None:
                missing.append("%s.%s=%s" % (tr.name, term, n))
    if missing:
        raise MeasureError("%d terminal nets not in the rawfile (save them in the deck): %s"
                           % (len(missing), ", ".join(missing[:40]) + (" ..." if len(missing) > 40 else "")))
    if len(netlist.transistors) < min_devices:
        raise MeasureError("only %d transistors resolved, fewer than the %d expected"
                           % (len(netlist.transistors), min_devices))
    devices = []
    for tr in netlist.transistors:
        try:
            vgs, tg, vds, td = device_stress(t, node(tr.d), node(tr.g), node(tr.s), tr.kind)
        except MeasureError as e:
            raise MeasureError("%s: %s" % (tr.name, e))
        devices.append(DeviceStress(tr.name, tr.kind, vgs, tg, vds, td))
    worst_vgs = max(devices, key=lambda d: d.vgs_max)
    worst_vds = max(devices, key=lambda d: d.vds_max)
    return StressResult(devices, worst_vgs, worst_vds)


def report(result):
    """The figure lines and the `# worst` lines of a StressResult."""
    g, d = result.worst_vgs, result.worst_vds
    return ["vgs_max_v = %.4f" % g.vgs_max,
            "vds_max_v = %.4f" % d.vds_max,
            "# worst vgs: %s (%sfet) %.4f V at %.4f ns" % (g.name, g.kind, g.vgs_max, g.t_vgs * 1e9),
            "# worst vds: %s (%sfet) %.4f V at %.4f ns" % (d.name, d.kind, d.vds_max, d.t_vds * 1e9),
            "# stress over %d transistors" % len(result.devices)]


@dataclass
class MimStress:
    name: str
    v_max: float
    t: float


def mim_measure(netlist, plot, min_mims=1):
    """The largest |V(a) - V(b)| across each kit MIM of netlist over the run, worst first; fails on a
    missing net or too few MIMs."""
    if min_mims < 1:
        raise MeasureError("--min-mims must be at least 1")
    if len(netlist.mims) < min_mims:
        raise MeasureError("only %d MIMs resolved, fewer than the %d expected" % (len(netlist.mims), min_mims))
    t = plot.real("time")
    zero = np.zeros_like(t)
    missing = [("%s=%s" % (m.name, n)) for m in netlist.mims for n in (m.a, m.b) if n != "0" and not plot.has(n)]
    if missing:
        raise MeasureError("%d MIM plate nets not in the rawfile: %s"
                           % (len(missing), ", ".join(missing[:20]) + (" ..." if len(missing) > 20 else "")))
    found = []
    for m in netlist.mims:
        va = zero if m.a == "0" else plot.real(m.a)
        vb = zero if m.b == "0" else plot.real(m.b)
        v = np.abs(va - vb)
        if not np.all(np.isfinite(v)):
            raise MeasureError("%s: nan or inf across its plates" % m.name)
        k = int(np.argmax(v))
        found.append(MimStress(m.name, float(v[k]), float(t[k])))
    return sorted(found, key=lambda x: -x.v_max)


def mim_report(found):
    """The figure line and the `# worst` line of mim_measure's result."""
    w = found[0]
    return ["mim_max_v = %.4f" % w.v_max,
            "# worst MIM: %s %.4f V at %.4f ns, over %d MIMs" % (w.name, w.v_max, w.t * 1e9, len(found))]
