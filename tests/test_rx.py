"""mantx.rx: receive gain, noise referred to the echo, the output's hold and the probe include."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, figures
from mantx import rx
from mantx.netlist import Transistor
from mantx.raw import read_raw, write_raw

FREQ = 1.8e6
K4T = 4 * 1.380649e-23 * 300.15

# toy receive path: the echo through Rm into out (C0), the DC block into x, a 40 ohm switch to rx (Crx)
# and a 10 Mohm bias element to rx_bias; only the switch and the bias element make noise
RM, C0, CB, RS, CRX, RB = 29.5e3, 12e-12, 7e-12, 40.0, 0.6e-12, 10e6

TOY = """* toy receive path
vecho echo 0 dc 0 ac 1
rm echo out 29.5k noisy=0
c0 out 0 12p
cb out x 7p
rs x rx 40
crx rx 0 0.6p
rb rx rx_bias 10meg
vbias rx_bias 0 0.6
iprobe x rx dc 0 ac 0
.control
set num_threads=1
set filetype=binary
op
write rxac_op.raw all
ac lin 1 1.8meg 1.8meg
write rxac_gain.raw v(rx) v(out) v(echo)
set sqrnoise
noise v(rx) vecho lin 1 1.8meg 1.8meg 1
setplot noise1
write rxac_noise.raw all
set appendwrite
alter vecho ac=0
alter iprobe ac=1
ac lin 1 1.8meg 1.8meg
let gds = 1/40
set curplottitle = "probe rs"
write rxac_noise.raw v(rx) gds
.endc
.end
"""


def _solve(inject):
    """Node voltages (out, x, rx) at FREQ for currents injected as {node: amps}, echo source shorted."""
    s = 2j * np.pi * FREQ
    nodes = {"out": 0, "x": 1, "rx": 2}
    y = np.zeros((3, 3), complex)

    def branch(a, b, g):
        for n, m, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if n in nodes and m in nodes:
                y[nodes[n], nodes[m]] += sign * g

    branch("out", None, 1 / RM)
    branch("out", None, s * C0)
    branch("out", "x", s * CB)
    branch("x", "rx", 1 / RS)
    branch("rx", None, s * CRX)
    branch("rx", None, 1 / RB)
    i = np.zeros(3, complex)
    for n, amps in inject.items():
        i[nodes[n]] += amps
    return np.linalg.solve(y, i)


def _expected():
    """rx_gain and rx_noise_nv of the toy, by nodal analysis."""
    echo = _solve({"out": 1 / RM})                         # the echo's 1 V through Rm, as its Norton current
    gain = abs(echo[2] / echo[0])
    switch = _solve({"x": 1, "rx": -1})[2]
    bias = _solve({"rx": 1})[2]
    v2 = K4T / RS * abs(switch) ** 2 + K4T / RB * abs(bias) ** 2
    return gain, np.sqrt(v2) * 1e9 / abs(echo[2])


def _run_rx(sdir, *args, temp="27"):
    env = dict(os.environ, SIGNOFF_TEMP=temp)
    if sdir is None:
        env.pop("SIGNOFF_DIR", None)
    else:
        env["SIGNOFF_DIR"] = str(sdir)
    return subprocess.run([sys.executable, "-m", "mantx.rx"] + list(args), cwd=ROOT, capture_output=True,
                          text=True, timeout=120, env=env)


@pytest.fixture(scope="module")
def toy_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    sdir = tmp_path_factory.mktemp("rxac")
    (sdir / "run.sp").write_text(TOY)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=sdir, capture_output=True, text=True, timeout=120)
    if r.returncode != 0 or "error" in (r.stdout + r.stderr).lower():
        pytest.fail("ngspice failed on the toy receive path:\n%s\n%s" % (r.stdout[-2000:], r.stderr[-2000:]))
    return sdir


def _copy(src, dst):
    dst.mkdir()
    for name in ("rxac_op.raw", "rxac_gain.raw", "rxac_noise.raw"):
        shutil.copy(src / name, dst / name)
    return dst


def _rewrite(path, change):
    """Rewrite a rawfile in place; change(plot, name, values) returns a vector's new values."""
    plots = []
    for p in read_raw(path):
        vecs = [(n, t, change(p, n, v.copy())) for n, t, v in zip(p.names, p.types, p.data)]
        plots.append((p.title, p.plotname, vecs, p.is_complex))
    write_raw(path, plots)


def test_toy_gives_the_known_gain_and_noise(toy_run):
    gain, noise_nv = _expected()
    assert 0.8 < gain < 0.95 and 2 < noise_nv < 30           # the toy sits where the driver does
    r = _run_rx(toy_run, "ac")
    print(r.stdout)
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    assert got["rx_gain"] == pytest.approx(gain, rel=1e-3)
    assert got["rx_noise_nv"] == pytest.approx(noise_nv, rel=1e-3)


def test_nan_switch_is_replaced_through_its_probe(toy_run, tmp_path):
    sdir = _copy(toy_run, tmp_path / "nan")
    _rewrite(sdir / "rxac_noise.raw",
             lambda p, n, v: np.full_like(v, np.nan) if n.startswith("onoise_rs") or n == "onoise_spectrum" else v)
    r = _run_rx(sdir, "ac")
    assert r.returncode == 0, r.stderr
    assert "device rs: ngspice gives nan" in r.stdout
    assert figures(r.stdout)["rx_noise_nv"] == pytest.approx(_expected()[1], rel=1e-3)


def test_nan_switch_without_probe_fails(toy_run, tmp_path):
    sdir = _copy(toy_run, tmp_path / "noprobe")
    plots = [p for p in read_raw(sdir / "rxac_noise.raw") if p.plotname.lower().startswith("noise")]
    write_raw(sdir / "rxac_noise.raw", [(p.title, p.plotname,
                                          [(n, t, np.full_like(v, np.nan) if n.startswith("onoise_rs") else v)
                                           for n, t, v in zip(p.names, p.types, p.data)], p.is_complex)
                                         for p in plots])
    r = _run_rx(sdir, "ac")
    assert r.returncode == 1 and "device rs has a negative or nan noise contribution and no probe" in r.stderr


def test_receiver_off_its_bias_fails(toy_run, tmp_path):
    # a receiver at 0 V passes gain and noise while switched off (design review Y2)
    cases = (({"rx": 0.45}, "150.0 mV off rx_bias"),
             ({"rx": 0.0, "rx_bias": 0.0}, "under the receiver's working bias"))
    for k, (values, message) in enumerate(cases):
        sdir = _copy(toy_run, tmp_path / ("off%d" % k))
        _rewrite(sdir / "rxac_op.raw",
                 lambda p, n, v: np.full_like(v, values[n.lower()[2:-1]]) if n.lower()[2:-1] in values else v)
        r = _run_rx(sdir, "ac")
        assert r.returncode == 1 and message in r.stderr, r.stderr


def test_missing_or_garbled_inputs_fail(toy_run, tmp_path):
    sdir = _copy(toy_run, tmp_path / "missing")
    os.remove(sdir / "rxac_gain.raw")
    r = _run_rx(sdir, "ac")
    assert r.returncode == 1 and "rxac_gain.raw" in r.stderr
    sdir = _copy(toy_run, tmp_path / "garbled")
    data = (sdir / "rxac_noise.raw").read_bytes()
    (sdir / "rxac_noise.raw").write_bytes(data[: len(data) // 2])
    r = _run_rx(sdir, "ac")
    assert r.returncode == 1 and "rawfile" in r.stderr and "rx_gain" not in r.stdout
    r = _run_rx(toy_run, "ac", "--freq", "5meg")
    assert r.returncode == 1 and "no point at 5e+06 Hz" in r.stderr
    assert _run_rx(None, "ac").returncode == 1


def _hold_raw(path, out, vddh, gp=9.5, gk=6.035):
    names = ["v(out)", "v(vddh)", "v(vfh)", "v(xdut.gp)", "v(xdut.xkeep.gk)"]
    values = [out, vddh, 6.035, gp, gk]
    write_raw(path, [("hold", "Operating Point", [(n, "voltage", np.array([v])) for n, v in zip(names, values)],
                      False)])


def test_hold_is_the_distance_from_vddh_either_way(tmp_path):
    near = ["--near", "xdut.gp:vddh:0.1", "--near", "xdut.xkeep.gk:vfh:0.1"]
    for out, want in ((9.4863, 13.7), (9.5137, 13.7), (9.45, 50.0)):
        _hold_raw(tmp_path / "rxhold.raw", out, 9.5)
        r = _run_rx(tmp_path, "hold", *near)
        assert r.returncode == 0, r.stderr
        assert figures(r.stdout)["bias_hold_mv"] == pytest.approx(want, abs=1e-6)


def test_hold_out_of_its_state_fails(tmp_path):
    # MP on (its gate at VFH): the output is held, but not by the keeper
    _hold_raw(tmp_path / "rxhold.raw", 9.5, 9.5, gp=6.035)
    r = _run_rx(tmp_path, "hold", "--near", "xdut.gp:vddh:0.1")
    assert r.returncode == 1 and "not the receive hold" in r.stderr
    r = _run_rx(tmp_path, "hold", "--near", "xdut.gp:vddh")
    assert r.returncode == 1 and "NODE:REFERENCE:TOLERANCE" in r.stderr
    r = _run_rx(tmp_path, "hold", "--near", "xdut.missing:vddh:0.1")
    assert r.returncode == 1 and "xdut.missing" in r.stderr
    os.remove(tmp_path / "rxhold.raw")
    assert _run_rx(tmp_path, "hold").returncode == 1


def test_probe_include_switches_the_echo_off_and_frees_each_plot():
    devs = [Transistor("xdut.xrx.xms", "n", "sky130_fd_pr__nfet_g5v0d10v5", "xdut.xrx.x", "xdut.xrx.sa", "rx",
                       "0", {}, "here")]
    text = rx.render_probes(devs)
    lines = text.splitlines()
    assert "Iprb0 xdut.xrx.x rx dc 0 ac 0" in lines and "alter vecho ac=0" in lines
    assert "write rxac_noise.raw v(rx) gds" in lines
    assert lines.index("destroy") == lines.index("write rxac_noise.raw v(rx) gds") + 1
