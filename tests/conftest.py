"""Shared helpers of the measurement tests: run a deck of tests/cases/meas as signoff would lay it out,
run `python3 -m mantx.post`, and read its figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "meas"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# The typical-corner model files, in the order signoff's run.sp header includes them.
KIT_TT = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
          "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
          "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
          "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
          "rescap/res_typical__cap_typical__lin.spice"]

TT_ENV = {"SIGNOFF_VDD": "1.8", "SIGNOFF_VDDH": "9.0", "SIGNOFF_VL": "3.3", "SIGNOFF_VFLOAT": "3.3",
          "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}


def kit_header():
    """The .param and .include lines of signoff's header at tt; fails if the kit is not there."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set: the stress and switch-noise tests need the kit's models")
    base = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in KIT_TT:
        p = base / f
        if not p.is_file():
            pytest.fail("kit model file %s is missing" % p)
        lines.append(".include %s" % p)
    return lines


def run_deck(sdir, deck, cells=None, kit=False, edit=None):
    """Lay out sdir as signoff does (run.sp: title, kit header, `.include cells.spice`, deck body; cells.spice)
    and run ngspice there. edit(text) -> text may change the cells file first. Returns sdir."""
    sdir = Path(sdir)
    sdir.mkdir(parents=True, exist_ok=True)
    body = (CASES / deck).read_text().split("\n")
    head = kit_header() if kit else []
    if cells:
        text = (CASES / cells).read_text()
        if edit:
            text = edit(text)
        (sdir / "cells.spice").write_text(text)
        head.append(".include cells.spice")
    (sdir / "run.sp").write_text("\n".join([body[0]] + head + body[1:]))
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=sdir, capture_output=True, text=True, timeout=120)
    if r.returncode != 0 or "error" in (r.stdout + r.stderr).lower():
        pytest.fail("ngspice failed on %s:\n%s\n%s" % (deck, r.stdout[-2000:], r.stderr[-2000:]))
    return sdir


def run_post(bench, sdir, *args, env=None):
    """Run `python3 -m mantx.post BENCH ARGS` from the project root with the tt corner's environment."""
    e = dict(os.environ)
    e.update(TT_ENV)
    if sdir is not None:
        e["SIGNOFF_DIR"] = str(sdir)
    else:
        e.pop("SIGNOFF_DIR", None)
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "mantx.post", bench] + list(args), cwd=ROOT,
                          capture_output=True, text=True, timeout=120, env=e)


def figures(stdout):
    """The `name = number` lines as a dict; every other line must start with '# '."""
    out = {}
    for line in stdout.splitlines():
        m = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line)
        if m:
            assert m.group(1) not in out, "figure %s printed twice" % m.group(1)
            out[m.group(1)] = float(m.group(2))
        else:
            assert line.startswith("# "), "line neither a figure nor a comment: %r" % line
    return out


@pytest.fixture(scope="session")
def driver_run(tmp_path_factory):
    """The toy stage deck (kit devices, known edges and gate timing) run once."""
    return run_deck(tmp_path_factory.mktemp("driver"), "toy_driver.sp", "toy_cells.spice", kit=True)


@pytest.fixture(scope="session")
def static_run(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("static"), "toy_static.sp")


@pytest.fixture(scope="session")
def power_run(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("power"), "toy_power.sp")


@pytest.fixture(scope="session")
def noise_run(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("noise"), "toy_noise.sp")


@pytest.fixture(scope="session")
def switch_noise_run(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("switch"), "toy_switch_noise.sp", kit=True)
