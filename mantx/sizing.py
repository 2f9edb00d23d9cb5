"""Latch-flip sizing of the translators and the floating level shifters."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from mantx.post import env, env_float
from mantx.raw import MeasureError

# Specification's ranges of the rails (3.3 V +-5 %, 1.8 V +-5 %) and the worst crossings (R4).
VL_RANGE = (3.135, 3.465)
SWING_RANGE = (3.135, 3.465)
CORE_RANGE = (1.71, 1.89)
SHIFT_CROSS = {"vl": 3.135, "swing": 3.465}      # the shifters: least Vin against the widest swing
XLAT_CROSS = {"vdd": 1.71, "vl": 3.465}          # the translator: least core against the highest VL

SWEEP_MAX = 3.6     # |VGS| sweep end (V), the row's gate limit
SWEEP_STEP = 0.01   # V
VDS_LIN = 0.05      # |VDS| of the threshold sweep (V)
TRIP_HALF = 0.1     # half-width of the reset check's fit window around its gate drive (V)


class SizingError(MeasureError):
    """A cell that can't be read, a simulation that failed, or a parameter that can't be extracted."""


# --------------------------------------------------------------------------------------------------
# Equations (architecture, "Latch-flip sizing"). Thresholds are magnitudes; VDDH - VSSH is the
# floating swing; M5 is the latch PMOS that holds the pulled node, M6 the one that turns on.
# --------------------------------------------------------------------------------------------------

def eq1_least(kp5, vth5, vth6, kp3, vth3, vddh_vssh):
    """Least (W/L)3/(W/L)5: M3 saturated (gate at VSSH, source at VDDH - Vth6) against M5 in triode
    (VSG = VDDH - VSSH, VSD = Vth6); the VSD^2/2 term of M5 is left out, as in the equation, which
    overstates M5 and so errs on the safe side.

        (W/L)3/(W/L)5 = 2 Kp5 (VDDH - VSSH - Vth5) Vth6 / [Kp3 (VDDH - Vth6 - VSSH - Vth3)^2]   (1)

    Returns inf when M3 has no overdrive at the flip point (no size flips the latch)."""
    ov3 = vddh_vssh - vth6 - vth3
    if ov3 <= 0:
        return math.inf
    return 2 * kp5 * (vddh_vssh - vth5) * vth6 / (kp3 * ov3 ** 2)


def eq2_least(kp5, vth5, vth6, kp1, vth1, vddh_vssh, vin):
    """Least (W/L)1/(W/L)5: M1 saturated (gate at Vin) against M5 in triode (VSD = Vth6).

        (W/L)1/(W/L)5 = 2 Kp5 (VDDH - VSSH - Vth5) Vth6 / [Kp1 (Vin - Vth1)^2]                   (2)

    Returns inf when M1 has no overdrive."""
    ov1 = vin - vth1
    if ov1 <= 0:
        return math.inf
    return 2 * kp5 * (vddh_vssh - vth5) * vth6 / (kp1 * ov1 ** 2)


def reset_margin(kp6, wl6, vth6, kp8, wl8, vth8, vddh, vssh, vt):
    """Reset check: with the pulled node at the trip voltage VT (gates of M6 and M8), the rising node
    (still near VSSH) must be pulled up by M6 against the weak reset NMOS M8, both saturated:

        margin = Kp6 (W/L)6 (VDDH - VT - Vth6)^2 / [Kp8 (W/L)8 (VT - VSSH - Vth8)^2]

    0 when M6 is off at VT (the latch does not flip); inf when M8 is off there."""
    ov6 = vddh - vt - vth6
    ov8 = vt - vssh - vth8
    if ov6 <= 0:
        return 0.0
    if ov8 <= 0:
        return math.inf
    return kp6 * wl6 * ov6 ** 2 / (kp8 * wl8 * ov8 ** 2)


def margin(drawn, least):
    """Ratio as drawn over its least value; 0 when no size suffices (least = inf)."""
    if not (least > 0):
        raise SizingError(f"least ratio {least} is not positive")
    return 0.0 if math.isinf(least) else drawn / least


# --------------------------------------------------------------------------------------------------
# Cell files
# --------------------------------------------------------------------------------------------------

_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
_FET = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")
SIZE_KEYS = ("w", "l", "ad", "as", "pd", "ps")


@dataclass(frozen=True)
class Fet:
    """One drawn kit transistor of a cell: instance name, model, nodes d g s b, instance parameters."""
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    params: tuple   # ((key, value), ...) as drawn

    @property
    def pol(self):
        return _FET.match(self.model).group(1)

    def p(self, key):
        return dict(self.params)[key]

    @property
    def wl(self):
        """Drawn W/L (times m or mult when drawn)."""
        d = dict(self.params)
        return d["w"] * d.get("m", 1.0) * d.get("mult", 1.0) / d["l"]


def _number(text, where):
    t = text[1:-1].strip() if text.startswith("{") and text.endswith("}") else text
    if not _NUM.match(t):
        raise SizingError(f"{where}: '{text}' is not a plain number")
    return float(t)


def read_cell(path, cell):
    """Ports and kit transistors (by lower-case instance name) of subcircuit `cell` in `path`.

    Strict: a missing file or subcircuit, an instance line that does not parse, a transistor without
    four nodes or without w, l, ad, as, pd, ps, or a repeated name is an error."""
    try:
        with open(path) as f:
            raw = f.read().splitlines()
    except OSError as e:
        raise SizingError(f"can't read cell file {path}: {e}") from e
    lines = []   # (line number, text) with continuations joined and comments dropped
    for n, text in enumerate(raw, 1):
        text = re.split(r"\s[$;]", " " + text, maxsplit=1)[0][1:].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise SizingError(f"{path}:{n}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((n, text))
    ports, fets, inside, closed = None, {}, False, False
    for n, text in lines:
        where = f"{path}:{n}"
        toks = re.sub(r"\s*=\s*", "=", text.lower()).split()
        if toks[0] == ".subckt":
            if inside:
                raise SizingError(f"{where}: .subckt inside .subckt {cell}")
            if len(toks) > 1 and toks[1] == cell.lower():
                if ports is not None:
                    raise SizingError(f"{where}: second .subckt {cell}")
                ports = [t for t in toks[2:] if "=" not in t]
                inside = True
            continue
        if toks[0] == ".ends":
            if inside:
                inside, closed = False, True
            continue
        if not inside or not toks[0].startswith("x"):
            continue
        pos = [t for t in toks if "=" not in t]
        kv = [t for t in toks if "=" in t]
        if toks[:len(pos)] != pos or len(pos) < 3:
            raise SizingError(f"{where}: instance line does not parse: {text}")
        name, nodes, model = pos[0], pos[1:-1], pos[-1]
        if not _FET.match(model):
            continue
        if len(nodes) != 4:
            raise SizingError(f"{where}: {name} has {len(nodes)} nodes, a transistor has 4 (d g s b)")
        params = {}
        for t in kv:
            k, _, v = t.partition("=")
            if not k or not v:
                raise SizingError(f"{where}: {name}: parameter '{t}' does not parse")
            params[k] = _number(v, f"{where}: {name} {k}")
        missing = [k for k in SIZE_KEYS if k not in params]
        if missing:
            raise SizingError(f"{where}: {name} has no {', '.join(missing)}")
        if params["w"] <= 0 or params["l"] <= 0:
            raise SizingError(f"{where}: {name} has a non-positive w or l")
        if name in fets:
            raise SizingError(f"{where}: {name} appears twice")
        fets[name] = Fet(name, model, *nodes, tuple(sorted(params.items())))
    if ports is None:
        raise SizingError(f"{path}: no .subckt {cell}")
    if inside or not closed:
        raise SizingError(f"{path}: .subckt {cell} has no .ends")
    return ports, fets


def _need(fets, names, path):
    miss = [n for n in names if n not in fets]
    if miss:
        raise SizingError(f"{path}: no transistor {', '.join(n.upper() for n in miss)}")
    return [fets[n] for n in names]


def _expect(cond, path, what):
    if not cond:
        raise SizingError(f"{path}: {what}")


@dataclass
class Side:
    """One flip of a shifter: pd pulls the node `pulled` down through pr against hold (the latch PMOS
    on that node); on (the other latch PMOS) turns on and pulls the rising node up against rst."""
    label: str
    pd: Fet
    pr: Fet
    hold: Fet
    on: Fet
    rst: Fet
    pr_body_top: bool   # pr's n-well at the top rail (else at its own source)


@dataclass
class Shifter:
    prefix: str
    path: str
    top: str            # port names of the rails
    bot: str
    vss: str
    sides: tuple
    hold_pd: Fet = None     # the off side's hold pull-down MH, beside M2, where the cell has a hold port


def read_shifter(prefix, path, cell):
    """A floating shifter `a ab q qb TOP BOT vss [hold]` with XM1..XM8 connected as in the architecture,
    and XMH beside XM2 where it has a hold port."""
    ports, fets = read_cell(path, cell)
    _expect(len(ports) in (7, 8), path,
            f".subckt {cell} has {len(ports)} ports, expected a ab q qb top bot vss [hold]")
    sh = _shifter(prefix, path, cell, ports[:7], _need(fets, [f"xm{i}" for i in range(1, 9)], path))
    if len(ports) == 8:
        sh.hold_pd = _hold_pd(_need(fets, ["xmh"], path)[0], sh, ports[7], path)
    return sh


def _hold_pd(f, sh, hold, path):
    """Check that MH pulls M2's drain to vss from the hold port, as M2 does from ab."""
    m2 = sh.sides[1].pd
    _expect(f.pol == "n" and f.g == hold and f.d == m2.d and f.s == sh.vss and f.b == sh.vss, path,
            f"{f.name.upper()} must have gate {hold}, drain at {m2.name.upper()}'s drain, source and body {sh.vss}")
    return f


def _merged(fets, role, pol, gate, channel, path, cell):
    """One device of a role in an extraction: every transistor of polarity pol, gate `gate` and channel
    nets `channel` (either way round), its fingers merged into one of the summed width and junctions.
    Shorted dummies never match. Its drain is channel[0], its source channel[1]."""
    found = [f for f in fets.values() if f.pol == pol and f.g == gate and {f.d, f.s} == set(channel)]
    if not found:
        raise SizingError(f"{path}: no {pol}fet in {cell} with gate {gate} between {channel[0]} and {channel[1]} "
                          f"({role.upper()})")
    lengths = {f.p("l") for f in found}
    bodies = {f.b for f in found}
    if len(lengths) != 1 or len(bodies) != 1:
        raise SizingError(f"{path}: {role.upper()}'s fingers in {cell} differ in length or body")
    total = {k: sum(f.p(k) * dict(f.params).get("m", 1.0) for f in found) for k in ("w", "ad", "as", "pd", "ps")}
    total["l"] = lengths.pop()
    return Fet(role, found[0].model, channel[0], gate, channel[1], bodies.pop(), tuple(sorted(total.items())))


def read_drawn_shifter(prefix, path, cell):
    """The shifter of a drawn core `a ab DRV TOP BOT vss [hold]` from its extraction: XM1..XM8, and MH
    where there is a hold port, found by their connections (latch nodes q and qb by name), whatever the
    extractor named them."""
    ports, fets = read_cell(path, cell)
    _expect(len(ports) in (6, 7), path, f".subckt {cell} has {len(ports)} ports, expected a ab drv top bot vss [hold]")
    a, ab, _, top, bot, vss = ports[:6]
    q, qb = "q", "qb"
    pull = {}
    for side, gate in (("l", a), ("r", ab)):
        ends = {n for f in fets.values() if f.pol == "n" and f.g == gate for n in (f.d, f.s)} - {vss}
        _expect(len(ends) == 1, path, f"{cell}: the pull-down gated by {gate} has no single drain ({sorted(ends)})")
        pull[side] = ends.pop()
    roles = [("xm1", "n", a, (pull["l"], vss)), ("xm2", "n", ab, (pull["r"], vss)),
             ("xm3", "p", bot, (pull["l"], q)), ("xm4", "p", bot, (pull["r"], qb)),
             ("xm5", "p", qb, (q, top)), ("xm6", "p", q, (qb, top)),
             ("xm7", "n", qb, (q, bot)), ("xm8", "n", q, (qb, bot))]
    m = [_merged(fets, role, pol, gate, channel, path, cell) for role, pol, gate, channel in roles]
    sh = _shifter(prefix, path, cell, [a, ab, q, qb, top, bot, vss], m)
    if len(ports) == 7:
        sh.hold_pd = _hold_pd(_merged(fets, "xmh", "n", ports[6], (pull["r"], vss), path, cell), sh, ports[6], path)
    return sh


def _shifter(prefix, path, cell, ports, devices):
    a, ab, _, _, top, bot, vss = ports
    m = dict(zip(range(1, 9), devices))
    for i in (1, 2, 7, 8):
        _expect(m[i].pol == "n", path, f"XM{i} must be an nfet")
    for i in (3, 4, 5, 6):
        _expect(m[i].pol == "p", path, f"XM{i} must be a pfet")
    sides = []
    for label, pd, pr, hold, on, rst, gate in (("left", 1, 3, 5, 6, 8, a), ("right", 2, 4, 6, 5, 7, ab)):
        pd, pr, hold, on, rst = m[pd], m[pr], m[hold], m[on], m[rst]
        P, R = hold.d, on.d     # pulled and rising latch nodes
        nm = lambda f: f.name.upper()
        _expect(pd.g == gate and pd.s == vss and pd.b == vss, path,
                f"{nm(pd)} must have gate {gate}, source and body {vss}")
        _expect(pr.g == bot and pr.d == pd.d and pr.s == P, path,
                f"{nm(pr)} must have gate {bot}, drain at {nm(pd)}'s drain, source at {nm(hold)}'s drain")
        _expect(pr.b in (pr.s, top), path,
                f"{nm(pr)}'s body is at {pr.b}: the sizing takes it at its own source or at {top}, never elsewhere")
        for f in (hold, on):
            _expect(f.s == top and f.b == top, path, f"{nm(f)} must have source and body at {top}")
        _expect(hold.g == R and on.g == P and P != R, path, f"{nm(hold)}/{nm(on)} are not cross-coupled")
        _expect(rst.s == bot and rst.b == bot and rst.d == R and rst.g == P, path,
                f"{nm(rst)} must have drain {R}, gate {P}, source and body {bot}")
        sides.append(Side(label, pd, pr, hold, on, rst, pr.b == top and pr.b != pr.s))
    return Shifter(prefix, path, top, bot, vss, tuple(sides))


@dataclass
class XlatPair:
    """A ratioed pull-down pd (gate at the core) against the PMOS hold (source VL, gate held low), and
    the PMOS on whose threshold the pulled node must cross, as in equation (2)."""
    label: str
    pd: Fet
    hold: Fet
    on: Fet


def read_xlat(path, cell="mantx_xlat"):
    """Translator `in a ab vdd vl vss hold`: MN1/MN2 into cross-coupled MP1/MP2; core-good MD1 against
    keeper MK, whose node d drives the inverter MEp/MEn."""
    ports, fets = read_cell(path, cell)
    _expect(len(ports) == 7, path, f".subckt {cell} has {len(ports)} ports, expected in a ab vdd vl vss hold")
    return _xlat(path, cell, ports, _need(fets, ["xmn1", "xmn2", "xmp1", "xmp2", "xmd1", "xmk", "xmep"], path))


def read_drawn_xlat(path, cell="mantx_xlat"):
    """The translator from its extraction: its devices found by their connections (nets x, y, d and e
    by name), whatever the extractor named them."""
    ports, fets = read_cell(path, cell)
    _expect(len(ports) == 7, path, f".subckt {cell} has {len(ports)} ports, expected in a ab vdd vl vss hold")
    inp, _, _, vdd, vl, vss, _ = ports
    inb = {n for f in fets.values() if f.pol == "n" and {f.d, f.s} == {"y", vss} for n in (f.g,)}
    _expect(len(inb) == 1, path, f"{cell}: no single gate drives the pull-down of y ({sorted(inb)})")
    roles = [("xmn1", "n", inp, ("x", vss)), ("xmn2", "n", inb.pop(), ("y", vss)),
             ("xmp1", "p", "y", ("x", vl)), ("xmp2", "p", "x", ("y", vl)),
             ("xmd1", "n", vdd, ("d", vss)), ("xmk", "p", "e", ("d", vl)), ("xmep", "p", "d", ("e", vl))]
    devices = [_merged(fets, role, pol, gate, channel, path, cell) for role, pol, gate, channel in roles]
    return _xlat(path, cell, ports, devices)


def _xlat(path, cell, ports, devices):
    inp, _, _, vdd, vl, vss, _ = ports
    mn1, mn2, mp1, mp2, md1, mk, mep = devices
    for f in (mn1, mn2, md1):
        _expect(f.pol == "n" and f.s == vss and f.b == vss, path, f"{f.name.upper()} must be an nfet, source and body {vss}")
    for f in (mp1, mp2, mk, mep):
        _expect(f.pol == "p" and f.s == vl and f.b == vl, path, f"{f.name.upper()} must be a pfet, source and body {vl}")
    _expect(mn1.g == inp and mn2.g not in (inp, vss, vl), path, f"XMN1 gate must be {inp}, XMN2's its complement")
    _expect(mn1.d == mp1.d and mn2.d == mp2.d and mp1.g == mp2.d and mp2.g == mp1.d, path,
            "XMN1/XMN2 must pull the nodes of the cross-coupled XMP1/XMP2")
    _expect(md1.g == vdd and mk.d == md1.d and mep.g == md1.d and mk.g == mep.d, path,
            f"XMD1 (gate {vdd}) must pull XMK's drain, the gate of XMEp, whose drain gates XMK")
    return (XlatPair("left", mn1, mp1, mp2), XlatPair("right", mn2, mp2, mp1)), XlatPair("keeper", md1, mk, mep)


# --------------------------------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------------------------------

@dataclass
class Probe:
    """One DC sweep of one drawn device: kind 'lin' (|VDS| 50 mV), 'sat' (VDS = VGS) or 'tri'
    (|VDS| = vds); vbs is the reverse body bias magnitude."""
    key: str
    fet: Fet
    kind: str
    vbs: float = 0.0
    vds: float = VDS_LIN


def _inst(name, nodes, fet):
    pars = " ".join(f"{k}={v:g}" for k, v in fet.params)
    return f"{name} {' '.join(nodes)} {fet.model} {pars}"


def run_deck(workdir, tag, header, probes, circuits=()):
    """Write and run one deck: every probe swept by one gate source, and optional operating-point
    circuits (lines, [(label, node)]). Returns ({probe index: (|VGS|, |Id|)}, {label: volts})."""
    lines = [f"* mantx sizing: device extraction ({tag})", f".include {header}",
             "Vg gn 0 0", "Eg gp 0 gn 0 -1"]
    for i, pr in enumerate(probes):
        s = 1 if pr.fet.pol == "n" else -1
        g = "gn" if s > 0 else "gp"
        lines.append(f"Vb{i} b{i} 0 {-s * pr.vbs:g}")
        if pr.kind == "sat":
            lines.append(f"Vd{i} d{i} {g} 0")
        else:
            lines.append(f"Vd{i} d{i} 0 {s * pr.vds:g}")
        lines.append(_inst(f"X{i}", [f"d{i}", g, "0", f"b{i}"], pr.fet))
    ops = []
    for body, nodes in circuits:
        lines.extend(body)
        ops.extend(nodes)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if ops:
        lines.append("op")
        for label, node in ops:
            lines += [f"let opv = v({node})", f"echo \"OPV {label} $&opv\""]
    lines += [f"dc Vg 0 {SWEEP_MAX} {SWEEP_STEP}",
              "wrdata " + os.path.join(workdir, f"{tag}.txt") + " "
              + " ".join(f"i(Vd{i})" for i in range(len(probes))),
              "echo SIZING_DECK_DONE", ".endc", ".end"]
    deck = os.path.join(workdir, f"{tag}.sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    log = os.path.join(workdir, f"{tag}.log")
    data = os.path.join(workdir, f"{tag}.txt")
    if os.path.exists(data):
        os.remove(data)
    try:
        with open(log, "w") as f:
            r = subprocess.run(["ngspice", "-b", deck], stdout=f, stderr=subprocess.STDOUT, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise SizingError(f"ngspice on {deck}: {e}") from e
    with open(log) as f:
        text = f.read()
    if r.returncode != 0 or "SIZING_DECK_DONE" not in text or not os.path.exists(data):
        raise SizingError(f"ngspice failed on {deck} (exit {r.returncode}); see {log}")
    opv = {}
    for m in re.finditer(r"^OPV (\S+) (\S+)\s*$", text, re.M):
        opv[m.group(1)] = float(m.group(2))
    for label, _ in ops:
        if label not in opv or not math.isfinite(opv[label]):
            raise SizingError(f"operating point {label} missing or not finite in {log}")
    with open(data) as f:
        head = f.readline().split()
        rows = np.array([[float(x) for x in ln.split()] for ln in f if ln.strip()])
    want = 1 + len(probes)
    npts = int(round(SWEEP_MAX / SWEEP_STEP)) + 1
    if len(head) != want or rows.ndim != 2 or rows.shape != (npts, want) or not np.all(np.isfinite(rows)):
        raise SizingError(f"{data}: expected {npts} rows of {want} finite columns")
    vgs = rows[:, 0]
    out = {}
    for i, pr in enumerate(probes):
        s = 1 if pr.fet.pol == "n" else -1
        out[i] = (vgs, -s * rows[:, 1 + i])   # |Id|: current into the NMOS drain, out of the PMOS drain
    return out, opv


# --------------------------------------------------------------------------------------------------
# Parameter extraction from the sweeps
# --------------------------------------------------------------------------------------------------

def vth_max_gm(vgs, ids, vds, what):
    """Threshold by linear extrapolation at max gm: Vth = VGS_m - Id_m/gm_m - VDS/2."""
    gm = np.gradient(ids, vgs)
    i = int(np.argmax(gm))
    if not (0 < i < len(vgs) - 1) or not gm[i] > 0:
        raise SizingError(f"{what}: gm has no interior maximum in 0..{SWEEP_MAX} V; no threshold")
    vth = vgs[i] - ids[i] / gm[i] - vds / 2
    if not (math.isfinite(vth) and 0 < vth < vgs[-1]):
        raise SizingError(f"{what}: threshold {vth} out of range")
    return float(vth)


def _window(vgs, ids, lo, hi, what):
    sel = (vgs >= lo - 1e-9) & (vgs <= hi + 1e-9)
    if np.count_nonzero(sel) < 5:
        raise SizingError(f"{what}: fewer than 5 points in the fit window {lo:.3f}..{hi:.3f} V")
    if np.any(ids[sel] <= 0):
        raise SizingError(f"{what}: drain current not positive in the fit window")
    return vgs[sel], ids[sel]


def kp_sat(vgs, ids, vth, wl, lo, hi, what):
    """Kp of Id = Kp/2 W/L (VGS - Vth)^2, least squares over lo..hi; returns (Kp, worst rel. error)."""
    v, i = _window(vgs, ids, lo, hi, what)
    x2 = (v - vth) ** 2
    if np.any(v - vth <= 0):
        raise SizingError(f"{what}: below threshold in the fit window {lo:.3f}..{hi:.3f} V (Vth {vth:.3f})")
    kp = 2 * np.sum(i * x2) / (wl * np.sum(x2 * x2))
    err = np.max(np.abs(kp / 2 * wl * x2 / i - 1))
    return float(kp), float(err)


def kp_tri(vgs, ids, vth, vds, wl, lo, hi, what):
    """Kp of Id = Kp W/L [(VGS - Vth) VDS - VDS^2/2] at this VDS, least squares over lo..hi."""
    v, i = _window(vgs, ids, lo, hi, what)
    if np.any(v - vth <= vds):
        raise SizingError(f"{what}: not in triode over the fit window (VDS {vds:.3f} V)")
    u = (v - vth) * vds - vds ** 2 / 2
    kp = np.sum(i * u) / (wl * np.sum(u * u))
    err = np.max(np.abs(kp * wl * u / i - 1))
    return float(kp), float(err)


def interp(vgs, ids, v):
    return float(np.interp(v, vgs, ids))


# --------------------------------------------------------------------------------------------------
# The bench
# --------------------------------------------------------------------------------------------------

def _half_circuit(tag, sh, side, rails):
    """The pulled half of a shifter at one set of rails, for its operating point: pd's gate at Vin,
    pr as drawn, the latch PMOS `hold` fully on (the rising node still at the bottom rail, which also
    keeps the other reset NMOS off). Nodes are the cell's own nets, prefixed with the tag. Returns
    (lines, node of the pulled latch node)."""
    other_rst = [s for s in sh.sides if s is not side][0].rst   # on the pulled node, gate at the rising one
    n = lambda net: "0" if net == sh.vss else f"{tag}_{net}"
    fixed = {sh.top: rails["top"], sh.bot: rails["bot"], side.pd.g: rails["vin"], side.hold.g: rails["bot"]}
    lines = [f"* {tag}: {sh.prefix} {side.label} flip, half circuit at Vin {rails['vin']:g} V, "
             f"top {rails['top']:g} V, bottom {rails['bot']:g} V"]
    lines += [f"V{tag}_{net} {n(net)} 0 {v:g}" for net, v in fixed.items()]
    for f in (side.pd, side.pr, side.hold, other_rst):
        lines.append(_inst(f"X{tag}_{f.name}", [n(x) for x in (f.d, f.g, f.s, f.b)], f))
    return lines, n(side.hold.d)


class Bench:
    """Reads the three cells, extracts the devices at one corner (two ngspice runs) and evaluates the
    margins at the corner's own rails and over the corners of the specification's rail ranges."""

    def __init__(self, hs_path, ls_path, xlat_path, header, workdir, rails, drawn=False):
        self.header, self.workdir, self.rails, self.drawn = header, workdir, rails, drawn
        if drawn:
            self.shifters = [read_drawn_shifter("hs", hs_path, "mantx_hs_core"),
                             read_drawn_shifter("ls", ls_path, "mantx_ls_core")]
            self.xpairs, self.keeper = read_drawn_xlat(xlat_path)
        else:
            self.shifters = [read_shifter("hs", hs_path, "mantx_hs_shift"),
                             read_shifter("ls", ls_path, "mantx_ls_shift")]
            self.xpairs, self.keeper = read_xlat(xlat_path)
        self.vth, self.vbs, self.sweeps, self.tri_vds, self.vt = {}, {}, {}, {}, {}

    @staticmethod
    def key(prefix, fet):
        return f"{prefix}_{fet.name[1:]}"

    # rail sets: the corner's own, then every corner of the specification's ranges (the crossings)
    def shifter_points(self, sh):
        pts = [("corner", self.rails["vl"], self.rails["swing"])]
        pts += [(f"VL {vl} V, swing {sw} V", vl, sw) for vl in VL_RANGE for sw in SWING_RANGE]
        out = []
        for label, vl, sw in pts:
            if sh.prefix == "hs":     # VDDH does not enter the equations; the corner's own is used
                top, bot = self.rails["vddh"], self.rails["vddh"] - sw
            else:
                top, bot = vl + sw, vl
            out.append((label, {"vin": vl, "swing": sw, "top": top, "bot": bot}))
        return out

    def xlat_points(self):
        pts = [("corner", self.rails["vdd"], self.rails["vl"])]
        pts += [(f"core {c} V, VL {vl} V", c, vl) for c in CORE_RANGE for vl in VL_RANGE]
        return [(label, {"vdd": c, "vl": vl}) for label, c, vl in pts]

    def extract(self):
        """Two ngspice runs: (1) threshold and saturation sweeps of every device at zero body bias, and
        the operating points of the pulled halves (trip voltages); (2) the latch PMOS in triode at
        VSD = the other PMOS's threshold, and M3/M4 at the flip point's body bias when their n-well is
        at the top rail (source at top - Vth of the PMOS turning on)."""
        devices = {}
        for sh in self.shifters:
            for sd in sh.sides:
                for f in (sd.pd, sd.hold, sd.rst) + (() if sd.pr_body_top else (sd.pr,)):
                    devices[self.key(sh.prefix, f)] = f
            if sh.hold_pd is not None:
                devices[self.key(sh.prefix, sh.hold_pd)] = sh.hold_pd
        for p in self.xpairs + (self.keeper,):
            for f in (p.pd, p.hold, p.on):
                devices[self.key("xlat", f)] = f
        probes = [Probe(k, f, kind) for k, f in devices.items() for kind in ("lin", "sat")]
        circuits = []
        for sh in self.shifters:
            for sd in sh.sides:
                for j, (_, rails) in enumerate(self.shifter_points(sh)):
                    tag = f"{sh.prefix}{sd.label[0]}{j}"
                    lines, node = _half_circuit(tag, sh, sd, rails)
                    circuits.append((lines, [(tag, node)]))
        res, self.vt = run_deck(self.workdir, "sizing_1", self.header, probes, circuits)
        for i, pr in enumerate(probes):
            self.sweeps[(pr.key, pr.kind)] = res[i]
        for k in devices:
            self.vth[k] = vth_max_gm(*self.sweeps[(k, "lin")], VDS_LIN, k)
            self.vbs[k] = 0.0
        probes = []
        for sh in self.shifters:
            for sd in sh.sides:
                vth_on = self.vth[self.key(sh.prefix, sd.on)]
                probes.append(Probe(self.key(sh.prefix, sd.hold), sd.hold, "tri", vds=vth_on))
                if sd.pr_body_top:
                    probes += [Probe(self.key(sh.prefix, sd.pr), sd.pr, kind, vbs=vth_on) for kind in ("lin", "sat")]
        for p in self.xpairs + (self.keeper,):
            probes.append(Probe(self.key("xlat", p.hold), p.hold, "tri", vds=self.vth[self.key("xlat", p.on)]))
        res, _ = run_deck(self.workdir, "sizing_2", self.header, probes)
        for i, pr in enumerate(probes):
            self.sweeps[(pr.key, pr.kind)] = res[i]
            if pr.kind == "lin":
                self.vth[pr.key] = vth_max_gm(*res[i], VDS_LIN, pr.key)
                self.vbs[pr.key] = pr.vbs
            elif pr.kind == "tri":
                self.tri_vds[pr.key] = pr.vds

    def fit(self, key, kind, wl, lo, hi):
        vgs, ids = self.sweeps[(key, kind)]
        if kind == "sat":
            return kp_sat(vgs, ids, self.vth[key], wl, lo, hi, key)
        return kp_tri(vgs, ids, self.vth[key], self.tri_vds[key], wl, lo, hi, key)

    def evaluate(self):
        """Margins at every rail set. Returns (device rows, shifter and translator rows, figures)."""
        devrows, rows, figures, kps = [], [], [], {}
        sw_lo, sw_hi = SWING_RANGE

        def device(key, f, kind=None, lo=None, hi=None, how=""):
            kp, err = self.fit(key, kind, f.wl, lo, hi) if kind else (None, None)
            devrows.append((key, f, self.vbs[key], self.vth[key], kp, err, how))
            kps[key] = kp

        for sh in self.shifters:
            p = sh.prefix
            for sd in sh.sides:
                v_on = self.vth[self.key(p, sd.on)]
                device(self.key(p, sd.pd), sd.pd, "sat", *VL_RANGE, f"saturated, VGS {VL_RANGE[0]}..{VL_RANGE[1]} V")
                device(self.key(p, sd.pr), sd.pr, "sat", sw_lo - v_on, sw_hi - v_on,
                       f"saturated, VSG {sw_lo - v_on:.3f}..{sw_hi - v_on:.3f} V")
                device(self.key(p, sd.hold), sd.hold, "tri", sw_lo, sw_hi,
                       f"triode, VSG {sw_lo}..{sw_hi} V, VSD {v_on:.3f} V")
            for sd in sh.sides:
                device(self.key(p, sd.rst), sd.rst, how="Kp fitted at each trip point, below")
            per_fig = {"eq1": [], "eq2": [], "reset": []}
            if sh.hold_pd is not None:
                device(self.key(p, sh.hold_pd), sh.hold_pd, "sat", *VL_RANGE,
                       f"saturated, VGS {VL_RANGE[0]}..{VL_RANGE[1]} V")
                per_fig["hold"] = []
            for j, (label, rs) in enumerate(self.shifter_points(sh)):
                sides = []
                for sd in sh.sides:
                    k1, k3, k5, k6, k8 = (self.key(p, f) for f in (sd.pd, sd.pr, sd.hold, sd.on, sd.rst))
                    v1, v3, v5, v6, v8 = (self.vth[k] for k in (k1, k3, k5, k6, k8))
                    l1 = eq1_least(kps[k5], v5, v6, kps[k3], v3, rs["swing"])
                    l2 = eq2_least(kps[k5], v5, v6, kps[k1], v1, rs["swing"], rs["vin"])
                    d1, d2 = sd.pr.wl / sd.hold.wl, sd.pd.wl / sd.hold.wl
                    # trip voltage: the pulled node with the pull-down balanced against the latch PMOS
                    # still fully on (operating point of the half circuit at these rails)
                    vt = self.vt[f"{p}{sd.label[0]}{j}"]
                    g6, g8 = rs["top"] - vt, vt - rs["bot"]
                    if g6 <= v6:
                        reset = (vt - rs["bot"], g6, None, None, g8, None, None, 0.0)
                    else:
                        lo8 = max(g8 - TRIP_HALF, v8 + TRIP_HALF)
                        if g8 + TRIP_HALF - lo8 < 4 * SWEEP_STEP:
                            raise SizingError(f"{k8}: gate drive {g8:.3f} V at the trip point is within "
                                              f"{TRIP_HALF} V of its threshold {v8:.3f} V; no square-law fit")
                        kp6, e6 = self.fit(k6, "sat", sd.on.wl, max(g6 - TRIP_HALF, v6 + TRIP_HALF), g6 + TRIP_HALF)
                        kp8, e8 = self.fit(k8, "sat", sd.rst.wl, lo8, g8 + TRIP_HALF)
                        mr = reset_margin(kp6, sd.on.wl, v6, kp8, sd.rst.wl, v8, rs["top"], rs["bot"], vt)
                        reset = (vt - rs["bot"], g6, kp6, e6, g8, kp8, e8, mr)
                    sides.append({"side": sd, "eq1": (d1, l1, margin(d1, l1)), "eq2": (d2, l2, margin(d2, l2)),
                                  "reset": reset})
                # the hold pull-down: equation (2) as for M2, hold at VL in place of ab
                if sh.hold_pd is not None:
                    sd = sh.sides[1]
                    kh, k6, k5 = (self.key(p, f) for f in (sh.hold_pd, sd.hold, sd.on))
                    lh = eq2_least(kps[k6], self.vth[k6], self.vth[k5], kps[kh], self.vth[kh], rs["swing"], rs["vin"])
                    dh = sh.hold_pd.wl / sd.hold.wl
                    sides[1]["hold"] = (dh, lh, margin(dh, lh))
                rows.append((p, label, rs, sides))
                for fig in per_fig:
                    worst = min(s[fig][-1] for s in sides if fig in s)
                    per_fig[fig].append((worst, label))
            for fig, vals in per_fig.items():
                figures.append((f"{p}_{fig}_margin", vals[0][0], "corner rails"))
                worst, label = min(vals[1:])
                figures.append((f"{p}_{fig}_cross_margin", worst, label))
        # translator and its core-good keeper: equation (2)'s form, the core-driven NMOS against the
        # PMOS held on at VL, which the pulled node must take one threshold of the other PMOS below VL
        c_lo, c_hi = CORE_RANGE
        for name, pairs in (("xlat", self.xpairs), ("xlat_keeper", (self.keeper,))):
            for pr in pairs:
                v_on = self.vth[self.key("xlat", pr.on)]
                device(self.key("xlat", pr.pd), pr.pd, "sat", c_lo, c_hi, f"saturated, VGS {c_lo}..{c_hi} V")
                device(self.key("xlat", pr.hold), pr.hold, "tri", *VL_RANGE,
                       f"triode, VSG {VL_RANGE[0]}..{VL_RANGE[1]} V, VSD {v_on:.3f} V")
            for pr in pairs:
                if self.key("xlat", pr.on) not in kps:
                    device(self.key("xlat", pr.on), pr.on, how="threshold only")
            vals = []
            for label, xr in self.xlat_points():
                sides = []
                for pr in pairs:
                    kn, kh, ko = (self.key("xlat", f) for f in (pr.pd, pr.hold, pr.on))
                    least = eq2_least(kps[kh], self.vth[kh], self.vth[ko], kps[kn], self.vth[kn], xr["vl"], xr["vdd"])
                    drawn = pr.pd.wl / pr.hold.wl
                    sides.append({"side": pr, "eq2": (drawn, least, margin(drawn, least))})
                rows.append((name, label, xr, sides))
                vals.append((min(s["eq2"][-1] for s in sides), label))
            figures.append((f"{name}_margin", vals[0][0], "corner rails"))
            worst, label = min(vals[1:])
            figures.append((f"{name}_cross_margin", worst, label))
        for fname, v, _ in figures:
            if not (math.isfinite(v) and v >= 0):
                raise SizingError(f"{fname} came out {v}")
        return devrows, rows, figures

    def report(self, out):
        """Print the evaluation: `# ` lines, then the figures."""
        devrows, rows, figures = self.evaluate()
        r = self.rails
        out(f"# mantx sizing at corner {r['corner']} ({r['temp']} C): VDDH {r['vddh']:g} V, VL {r['vl']:g} V, "
            f"floating swing {r['swing']:g} V, core {r['vdd']:g} V (drawn sizes from the "
            f"{'extracted' if self.drawn else 'schematic'} netlist)")
        out("# Vth: linear extrapolation at max gm, |VDS| 50 mV. Kp (drawn W/L): least-squares fit with that Vth, "
            "square law (saturated, VDS = VGS) or triode (latch PMOS at VSD = the other PMOS's Vth)")
        out("# cross margins: the least over the corners of the specification's ranges (VL and swing "
            f"{VL_RANGE[0]}..{VL_RANGE[1]} V, core {CORE_RANGE[0]}..{CORE_RANGE[1]} V)")
        for key, f, vbs, vth, kp, err, how in devrows:
            kpt = f"Kp {kp * 1e6:7.2f} uA/V^2, fit within {err * 100:4.1f} %" if kp is not None else ""
            out(f"# {key:9s} {f.model.replace('sky130_fd_pr__', ''):14s} W/L {f.wl:7.3f} |Vbs| {vbs:4.2f} V "
                f"Vth {vth:.3f} V {kpt} ({how})")
        for p, label, rs, sides in rows:
            if p in ("hs", "ls"):
                out(f"# {p} at {label} (Vin {rs['vin']:g} V, swing {rs['swing']:g} V):")
                for s in sides:
                    sd = s["side"]
                    (d1, l1, m1), (d2, l2, m2) = s["eq1"], s["eq2"]
                    vt, g6, kp6, e6, g8, kp8, e8, mr = s["reset"]
                    out(f"#   {sd.label:5s} eq (1) {sd.pr.name.upper()}/{sd.hold.name.upper()} drawn {d1:.3f} least "
                        f"{l1:.3f} margin {m1:.3f}; eq (2) {sd.pd.name.upper()}/{sd.hold.name.upper()} drawn "
                        f"{d2:.3f} least {l2:.3f} margin {m2:.3f}")
                    if "hold" in s:
                        dh, lh, mh = s["hold"]
                        out(f"#   {sd.label:5s} hold pull-down, eq (2) MH/{sd.hold.name.upper()} drawn {dh:.3f} "
                            f"least {lh:.3f} margin {mh:.3f}")
                    if kp6 is None:
                        out(f"#   {sd.label:5s} reset: trip voltage {vt:.3f} V above the bottom rail leaves "
                            f"{sd.on.name.upper()} off (VSG {g6:.3f} V): margin 0")
                    else:
                        out(f"#   {sd.label:5s} reset: trip voltage {vt:.3f} V above the bottom rail; "
                            f"{sd.on.name.upper()} VSG {g6:.3f} V Kp {kp6 * 1e6:.2f} uA/V^2 ({e6 * 100:.1f} %), "
                            f"{sd.rst.name.upper()} VGS {g8:.3f} V Kp {kp8 * 1e6:.2f} uA/V^2 ({e8 * 100:.1f} %): "
                            f"margin {mr:.3f}")
            else:
                for s in sides:
                    pr = s["side"]
                    d, l, m = s["eq2"]
                    out(f"# {p} {pr.label} at {label} (core {rs['vdd']:g} V, VL {rs['vl']:g} V): "
                        f"{pr.pd.name.upper()}/{pr.hold.name.upper()} drawn {d:.3f} least {l:.3f} margin {m:.3f}")
        for name, v, label in figures:
            if name.endswith("_cross_margin"):
                out(f"# {name}: worst at {label}")
        for name, v, _ in figures:
            out(f"{name} = {v:.4g}")
        least = min(figures, key=lambda f: f[1])
        out(f"# least margin: {least[0]}")
        out(f"least_margin = {least[1]:.4g}")


USAGE = """\
Recomputes, at one corner, the least aspect ratios of equations (1) and (2) of "A Two-Level, High
Voltage Driver Circuit with Nanosecond Delay for Ultrasonic Transducers" (section II-B), as written in
the architecture's "Latch-flip sizing", from device parameters extracted by ngspice DC runs of the
kit's models at this corner, and prints each ratio as drawn over its least value (the margin: above 1
the pull-down wins and the latch flips).

    python3 -m mantx.sizing [--cells DIR]

Run by signoff once per corner from the project's root, as a command bench that lists
mantx_hs_shift, mantx_ls_shift and mantx_xlat in `cell`. It reads SIGNOFF_HEADER (the kit's models at
this corner, with .temp), SIGNOFF_DIR (work folder), SIGNOFF_CORNER, SIGNOFF_VDD (core), SIGNOFF_VDDH,
SIGNOFF_VL, SIGNOFF_VFLOAT (the floating swing) and SIGNOFF_TEMP, and the drawn sizes from the three
subcircuits in SIGNOFF_NETLIST (the listed cells as signoff simulates them), or, with --cells DIR,
from DIR/mantx_hs_shift.spice, DIR/mantx_ls_shift.spice and DIR/mantx_xlat.spice, or, with --drawn,
from the extractions of mantx_hs_core, mantx_ls_core and mantx_xlat in SIGNOFF_NETLIST. Its stdout holds
`name = number` figures and `# ` lines. It exits 1, with the reason on stderr, when a cell can't be
read, a simulation fails or a parameter can't be extracted.

Extraction (each device at its drawn W, L, ad, as, pd, ps, at the body bias it has in the equation):
- Vth: linear extrapolation at the maximum of gm = dId/dVGS, |VDS| = 50 mV, |VGS| swept 0..3.6 V in
  10 mV steps: Vth = VGS(gm max) - Id/gm - VDS/2. Thresholds are magnitudes.
- Kp (process transconductance, referred to the drawn W/L), least-squares fit with that Vth held:
  a device the equation takes as saturated (M1, M3, the translator NMOS; M6 and M8 in the reset check)
  to Id = Kp/2 W/L (VGS - Vth)^2 with VDS = VGS; a device the equation takes in triode (the latch
  PMOS M5 at VSD = Vth6) to Id = Kp W/L [(VSG - Vth) VSD - VSD^2/2] at that VSD. The fit spans the
  gate drive the device has where the equation is applied, over the specification's rail ranges
  (VL and the floating swing 3.135..3.465 V, core 1.71..1.89 V).
"""


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m mantx.sizing", description=__doc__, epilog=USAGE,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", metavar="DIR",
                    help="read the cells from DIR/<cell>.spice instead of $SIGNOFF_NETLIST")
    ap.add_argument("--drawn", action="store_true",
                    help="read the shifters and the translator from the extractions of the drawn blocks "
                    "(mantx_hs_core, mantx_ls_core, mantx_xlat), their devices found by their connections")
    ap.add_argument("--cell-file", metavar="CELL=FILE", action="append", default=[],
                    help="read CELL from FILE (a drawn block's schematic, whose sizes LVS holds the layout to)")
    args = ap.parse_args(argv)
    try:
        header = env("SIGNOFF_HEADER")
        if not os.path.isfile(header):
            raise SizingError(f"SIGNOFF_HEADER {header} is not a file")
        workdir = env("SIGNOFF_DIR")
        os.makedirs(workdir, exist_ok=True)
        rails = {"corner": env("SIGNOFF_CORNER"), "temp": os.environ.get("SIGNOFF_TEMP", "?"),
                 "vdd": env_float("SIGNOFF_VDD"), "vddh": env_float("SIGNOFF_VDDH"), "vl": env_float("SIGNOFF_VL"),
                 "swing": env_float("SIGNOFF_VFLOAT")}
        # the netlist signoff simulates: its listed cells, one file holding all three subcircuits
        # ($SIGNOFF_NETLIST); --cells DIR reads the cell files instead (a run without signoff)
        if args.cells:
            cell = lambda name: os.path.join(args.cells, f"{name}.spice")
        else:
            netlist = env("SIGNOFF_NETLIST")
            if not os.path.isfile(netlist):
                raise SizingError(f"SIGNOFF_NETLIST {netlist} is not a file")
            cell = lambda name: netlist
        files = {}
        for item in args.cell_file:
            name, sep, path = item.partition("=")
            if not sep or name not in ("mantx_hs_shift", "mantx_ls_shift", "mantx_xlat") or not path:
                raise SizingError(f"--cell-file takes CELL=FILE with CELL a shifter or the translator, not {item!r}")
            files[name] = path
        if files:
            base = cell
            cell = lambda name: files.get(name) or base(name)
        if args.drawn and files:
            raise SizingError("--drawn reads every cell from the netlist; --cell-file does not go with it")
        bench = Bench(cell("mantx_hs_shift"), cell("mantx_ls_shift"), cell("mantx_xlat"),
                      os.path.abspath(header), os.path.abspath(workdir), rails, drawn=args.drawn)
        bench.extract()
        lines = []
        bench.report(lines.append)   # every figure is checked before any line is printed
    except MeasureError as e:
        print(f"mantx.sizing: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
