"""mantx.noise: device contributions, exclusions, negative or nan devices replaced through their probe."""

import numpy as np
import pytest

from mantx import noise
from mantx.raw import MeasureError, read_raw, write_raw

K4T = 4 * 1.380649e-23 * 300.15
RP = 1 / (1 / 10e3 + 1 / 10e3 + 1 / 40e3)           # what out sees in toy_noise.sp: rs || r1 || r2
R1_V2, R2_V2 = K4T / 10e3 * RP ** 2, K4T / 40e3 * RP ** 2


def _rewrite(src, dst, change=None, drop=(), keep_probes=True):
    """Copy a rawfile; change(name, values) may return new values of a noise-plot vector; drop removes
    noise-plot vectors; keep_probes=False leaves the probe plots out."""
    out = []
    for p in read_raw(src):
        is_noise = p.plotname.lower().startswith("noise")
        if not is_noise and not keep_probes:
            continue
        vecs = []
        for n, ty, v in zip(p.names, p.types, p.data):
            if is_noise and n in drop:
                continue
            if is_noise and change:
                v = change(n, v.copy())
            vecs.append((n, ty, v))
        out.append((p.title, p.plotname, vecs, p.is_complex))
    write_raw(dst, out)
    return dst


def test_split_devices_on_ngspice_names():
    names = ["frequency", "inoise_spectrum", "onoise.m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5",
             "onoise.m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5.id",
             "onoise.m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5.1overf",
             "onoise_r.xdut.r1", "onoise_r.xdut.r1_thermal", "onoise_r.xdut.r1_1overf",
             "onoise_rl", "onoise_rl_thermal", "onoise_spectrum"]
    got = noise.split_devices(names)
    assert sorted(got) == ["m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5", "r.xdut.r1", "rl"]
    assert len(got["m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5"][1]) == 2
    assert got["rl"] == ("onoise_rl", ["onoise_rl_thermal"])


def test_real_network_gives_the_known_noise(noise_run):
    res = noise.measure(noise_run / "noise.raw", 1.8e6, 27.0)
    assert res.out_nv == pytest.approx(np.sqrt(R1_V2 + R2_V2) * 1e9, rel=1e-4)
    by = {d.name: d for d in res.devices}
    assert by["r1"].used == pytest.approx(R1_V2, rel=1e-4)
    assert by["r2"].used == pytest.approx(R2_V2, rel=1e-4)
    assert [d.name for d in res.devices] == ["r1", "r2"]           # largest first
    assert res.unused_probes == ["r1"]
    lines = noise.report(res)
    assert lines[-1].startswith("out_nv = ") and all(l.startswith("# ") for l in lines[:-1])


def test_exclusion_by_name(noise_run):
    res = noise.measure(noise_run / "noise.raw", 1.8e6, 27.0, exclude=["R2"])
    assert res.out_nv == pytest.approx(np.sqrt(R1_V2) * 1e9, rel=1e-4)
    with pytest.raises(MeasureError, match="excluded device 'rx' has no noise vector"):
        noise.measure(noise_run / "noise.raw", 1.8e6, 27.0, exclude=["rx"])


def test_nan_device_is_replaced_through_its_probe(noise_run, tmp_path):
    # r1 made nan: its replacement 4kT gds |Z|^2 from the probe plot is exactly a resistor's own noise
    path = _rewrite(noise_run / "noise.raw", tmp_path / "n.raw",
                    lambda n, v: np.full_like(v, np.nan) if n.startswith("onoise_r1") or n == "onoise_spectrum" else v)
    res = noise.measure(path, 1.8e6, 27.0)
    r1 = [d for d in res.devices if d.name == "r1"][0]
    assert r1.bad and r1.substituted and r1.gds == pytest.approx(1e-4) and r1.z == pytest.approx(RP, rel=1e-9)
    assert res.out_nv == pytest.approx(np.sqrt(R1_V2 + R2_V2) * 1e9, rel=1e-4)
    assert any("r1: ngspice gives nan" in l for l in noise.report(res))
    # the temperature enters as 4kT: at 85 C the replaced part grows by 358.15 / 300.15
    hot = noise.measure(path, 1.8e6, 85.0)
    assert [d for d in hot.devices if d.name == "r1"][0].used == pytest.approx(R1_V2 * 358.15 / 300.15, rel=1e-4)


def test_nan_device_without_probe_fails(noise_run, tmp_path):
    path = _rewrite(noise_run / "noise.raw", tmp_path / "n.raw",
                    lambda n, v: np.full_like(v, np.nan) if n == "onoise_r2" else v)
    with pytest.raises(MeasureError, match="device r2 has a negative or nan noise contribution and no probe"):
        noise.measure(path, 1.8e6, 27.0)


def test_negative_kit_switch_is_replaced(switch_noise_run):
    # the kit gives a fully-on nfet_g5v0d10v5 a negative channel noise; the estimate takes 4kT gds |Z|^2
    path = switch_noise_run / "noise.raw"
    plots = read_raw(path)
    probe = [p for p in plots if p.title.startswith("probe ")][0]
    gds, z = probe.vec("gds")[0].real, abs(probe.vec("out")[0])
    res = noise.measure(path, 1.8e6, 27.0)
    (dev,) = res.devices
    assert dev.total < 0 and dev.substituted
    assert res.out_v2 == pytest.approx(K4T * gds * z ** 2, rel=1e-9)
    assert 0.5 < res.out_nv < 5                     # a 10 mS switch into a ~100 ohm node: about 1.4 nV/rtHz


def test_volts_per_root_hertz_plots_are_squared(noise_run, tmp_path):
    src = read_raw(noise_run / "noise.raw")[0]
    vecs = [(n, "frequency" if n == "frequency" else "voltage-density", v if n == "frequency" else np.sqrt(v))
            for n, v in zip(src.names, src.data)]
    write_raw(tmp_path / "n.raw", [(src.title, "Noise Spectral Density Curves", vecs, False)])
    res = noise.measure(tmp_path / "n.raw", 1.8e6, 27.0)
    assert res.out_nv == pytest.approx(np.sqrt(R1_V2 + R2_V2) * 1e9, rel=1e-4)


def test_garbled_noise_inputs_fail(noise_run, tmp_path):
    raw = noise_run / "noise.raw"
    with pytest.raises(MeasureError, match="contributions were not all read"):
        noise.measure(_rewrite(raw, tmp_path / "a.raw", drop=("onoise_r2", "onoise_r2_thermal", "onoise_r2_1overf")),
                      1.8e6, 27.0)
    with pytest.raises(MeasureError, match="no device contribution"):
        noise.measure(_rewrite(raw, tmp_path / "b.raw", drop=("onoise_r1", "onoise_r1_thermal", "onoise_r1_1overf",
                                                              "onoise_r2", "onoise_r2_thermal", "onoise_r2_1overf")),
                      1.8e6, 27.0)
    with pytest.raises(MeasureError, match="no point at 5e\\+06 Hz"):
        noise.measure(raw, 5e6, 27.0)
    with pytest.raises(MeasureError, match="expected one noise spectral density plot"):
        noise.estimate([p for p in read_raw(raw) if not p.plotname.startswith("Noise")], 1.8e6, 27.0)
