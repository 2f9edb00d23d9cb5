"""mantx.fit and mantx.model: lags, device fits, delay error, settling, decks and the Verilog-A model."""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from mantx import fit, model
from mantx.raw import MeasureError, write_raw

CASES = ROOT / "tests" / "cases" / "model"
VDD = 1.8


def _axis(t_end, corners=()):
    """An uneven axis, 20 ps at most (as gates.sp steps), with the waveforms' corners on it."""
    t = np.concatenate((np.linspace(0, t_end, int(t_end / 20e-12) + 1), np.geomspace(1e-13, t_end, 301), corners))
    return np.unique(np.clip(t, 0, t_end))


def _gate_run(dead_on, tau_on, dead_off, tau_off, t_end=200e-9):
    """A control pulse (on at 20 ns, off at 120 ns, 50% points) and a gate state that answers each edge
    with a dead time and a first-order edge."""
    t_on, t_off = 20e-9, 120e-9
    t = _axis(t_end, [t_on, t_off, t_on + dead_on, t_off + dead_off])
    control = np.interp(t, [0, t_on - 0.1e-9, t_on + 0.1e-9, t_off - 0.1e-9, t_off + 0.1e-9, t_end],
                        [0, 0, VDD, VDD, 0, 0])
    state = np.zeros_like(t)
    rising = t > t_on + dead_on
    state[rising] = 1 - np.exp(-(t[rising] - t_on - dead_on) / tau_on)
    level = 1 - math.exp(-(t_off - t_on - dead_on) / tau_on)
    falling = t > t_off + dead_off
    state[falling] = level * np.exp(-(t[falling] - t_off - dead_off) / tau_off)
    return t, control, state


# lag fit

@pytest.mark.parametrize("sense", ["on", "off"])
def test_first_order_edge_gives_back_its_time_constant(sense):
    t, control, state = _gate_run(1.2e-9, 0.15e-9, 2.8e-9, 0.15e-9)
    lag = fit.gate_lag(t, control, state, VDD / 2, sense, expect=1)
    dead = 1.2e-9 if sense == "on" else 2.8e-9
    assert lag.tau == pytest.approx(0.15e-9, rel=0.02)
    assert lag.dead == pytest.approx(dead, rel=0.02)
    assert lag.delay == pytest.approx(dead + 0.15e-9 * math.log(2), rel=0.02)


@pytest.mark.parametrize("tau_on, tau_off", [(0.1e-9, 0.4e-9), (0.4e-9, 0.1e-9)])
def test_unequal_gate_edges_keep_their_own_constants(tau_on, tau_off):
    t, control, state = _gate_run(1.0e-9, tau_on, 3.0e-9, tau_off)
    on = fit.gate_lag(t, control, state, VDD / 2, "on", expect=1)
    off = fit.gate_lag(t, control, state, VDD / 2, "off", expect=1)
    assert on.tau == pytest.approx(tau_on, rel=0.02)
    assert off.tau == pytest.approx(tau_off, rel=0.02)
    assert on.dead == pytest.approx(1.0e-9, rel=0.02)
    assert off.dead == pytest.approx(3.0e-9, rel=0.02)


def test_gate_that_never_moves_fails():
    t, control, _ = _gate_run(1e-9, 0.1e-9, 2e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        fit.gate_lag(t, control, np.zeros_like(t), VDD / 2, "on")


def test_wrong_edge_count_fails():
    t, control, state = _gate_run(1e-9, 0.1e-9, 2e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        fit.gate_lag(t, control, state, VDD / 2, "on", expect=2)


def test_garbled_gate_state_fails():
    t, control, state = _gate_run(1e-9, 0.1e-9, 2e-9, 0.1e-9)
    state[len(state) // 2] = np.nan
    with pytest.raises(MeasureError):
        fit.gate_lag(t, control, state, VDD / 2, "on")
    with pytest.raises(MeasureError):
        fit.edge_points(t, state[:-5], 20e-9, "on", t[-1])


def test_edge_faster_than_its_own_time_constant_fails():
    with pytest.raises(MeasureError):
        fit.lag_fit(0.0, 0.05e-9, 0.1e-9, 1.0e-9)


# device fits

def _device(ron, isat, v):
    """A device with V/Ron at low VDS, limited to isat, and a slow rise in saturation."""
    return isat * np.tanh(v / (ron * isat)) * (1 + 0.02 * v)


def test_ron_fit_known_answer():
    v = np.arange(0, 6.1, 0.01)
    assert fit.ron_fit(v, _device(45.0, 25e-3, v)) == pytest.approx(45.0, rel=0.01)


def test_saturation_fit_known_answer():
    v = np.linspace(0, 6, 601)
    isat, lam = fit.saturation_fit(v, 20e-3 * (1 + 0.06 * v), 2.85, 5.7)
    assert isat == pytest.approx(20e-3, rel=1e-6)
    assert lam == pytest.approx(0.06, rel=1e-6)


def test_saturation_fit_half_the_device_is_half_the_current():
    v = np.linspace(0, 6, 601)
    full, lam_full = fit.saturation_fit(v, _device(45.0, 25e-3, v), 2.85, 5.7)
    half, lam_half = fit.saturation_fit(v, _device(90.0, 12.5e-3, v), 2.85, 5.7)
    assert full == pytest.approx(25e-3, rel=0.02)
    assert half == pytest.approx(full / 2, rel=1e-3)
    assert lam_half == pytest.approx(lam_full, rel=1e-3)


def test_vth_fit_known_answer():
    v = np.arange(0, 3.51, 0.01)
    current = 12e-3 * np.maximum(v - 1.3, 0) + 1e-9
    assert fit.vth_fit(v, current, 1.65, 3.3) == pytest.approx(1.3, abs=0.005)


def test_device_fits_fail_on_bad_sweeps():
    v = np.arange(0, 6.1, 0.01)
    i = _device(45.0, 25e-3, v)
    with pytest.raises(MeasureError):
        fit.ron_fit(v, -i)
    with pytest.raises(MeasureError):
        fit.saturation_fit(v, i, 3.0, 7.0)
    with pytest.raises(MeasureError):
        fit.saturation_fit(v[::-1], i[::-1], 2.85, 5.7)
    with pytest.raises(MeasureError):
        fit.saturation_fit(v, 30e-3 - 1e-3 * v, 2.85, 5.7)
    bad = i.copy()
    bad[10] = np.inf
    with pytest.raises(MeasureError):
        fit.ron_fit(v, bad)
    with pytest.raises(MeasureError):
        fit.vth_fit(v, np.zeros_like(v), 1.65, 3.3)


# delay error

@pytest.mark.parametrize("model_delays, transistor_delays, pct, edge", [
    ({"rise": 3.0, "fall": 2.1}, {"rise": 2.5, "fall": 2.0}, 20.0, "rise"),    # rise the worse edge
    ({"rise": 2.6, "fall": 2.4}, {"rise": 2.5, "fall": 2.0}, 20.0, "fall"),    # fall the worse edge
    ({"rise": 2.0, "fall": 2.0}, {"rise": 2.5, "fall": 2.1}, 20.0, "rise"),    # model faster
])
def test_delay_error_takes_the_worse_edge(model_delays, transistor_delays, pct, edge):
    err, worst = fit.delay_error_pct(model_delays, transistor_delays)
    assert err == pytest.approx(pct, rel=1e-9)
    assert worst == edge


def test_delay_error_fails_on_missing_or_bad_delays():
    with pytest.raises(MeasureError):
        fit.delay_error_pct({"rise": 2.0}, {"rise": 2.0, "fall": 2.0})
    with pytest.raises(MeasureError):
        fit.delay_error_pct({"rise": 2.0, "fall": float("nan")}, {"rise": 2.0, "fall": 2.0})
    with pytest.raises(MeasureError):
        fit.delay_error_pct({"rise": 2.0, "fall": 2.0}, {"rise": 0.0, "fall": 2.0})


# settling

def test_settling_of_a_known_decay():
    t = np.linspace(0, 3e-6, 30001)
    t0, tau, amplitude = 1e-6, 100e-9, 10e-3
    v = 9.0 + np.where(t > t0, amplitude * np.exp(-(t - t0) / tau), amplitude)
    settle, final = fit.settling_time(t, v, t0, 1e-3, 500e-9)
    assert final == pytest.approx(9.0, abs=1e-9)
    assert settle == pytest.approx(tau * math.log(amplitude / 1e-3), rel=0.01)


def test_settling_that_never_ends_fails():
    t = np.linspace(0, 3e-6, 3001)
    v = 9.0 + 0.01 * np.sin(2 * np.pi * 1.8e6 * t)
    with pytest.raises(MeasureError):
        fit.settling_time(t, v, 1e-6, 1e-3, 500e-9)
    with pytest.raises(MeasureError):
        fit.settling_time(t, v, 2.8e-6, 1e-3, 500e-9)


# decks

class _Corner:
    """What model.deck reads of a corner, without signoff."""

    def __init__(self, tmp_path):
        self.root = str(ROOT)
        self.name = "tt"
        self.header = str(tmp_path / "header.spice")
        self.netlist = str(tmp_path / "cells.spice")
        (tmp_path / "header.spice").write_text(".include /kit/models.spice\n.param vdd=1.8\n.temp 27\n")
        (tmp_path / "cells.spice").write_text(".subckt mantx_hs_core a ab gp vddh vfh vss\n.ends\n")
        self.cells = {"mantx_hs_core"}

    corner_lines = model.Corner.corner_lines


def _lines(text):
    return [ln.strip() for ln in text.splitlines()]


def test_pulse_decks_share_the_pulse_benchs_controls(tmp_path):
    corner = _Corner(tmp_path)
    tran = model.deck(corner, "benches/pulse.sp", True, [(r"write\s+pulse\.raw\s.*", "write transistor_pulse.raw")])
    on_model = model.deck(corner, "benches/pulse.sp", False,
                          [(r"write\s+pulse\.raw\s.*", "write model_pulse.raw"),
                           (r"Xdut\s.*\bmantx_driver", "Ndut hs_on ls_on keep out vddh vl 0 mantx_model")])
    source = _lines((ROOT / "benches" / "pulse.sp").read_text())
    controls = [ln for ln in source if ln.startswith(("Vhs", "Vls", "Rhs", "Rls", "tran"))]
    assert len(controls) == 6
    for ln in controls:
        assert ln in _lines(tran) and ln in _lines(on_model)
    assert ".include %s/benches/rails.inc" % ROOT in _lines(on_model)

    # the transistors take the extracted core from the netlist, the model no cell at all
    assert ".include %s" % corner.netlist in _lines(tran)
    assert not any("mantx_hs_core.spice" in ln for ln in _lines(tran))
    assert ".include %s/cells/mantx_driver.spice" % ROOT in _lines(tran)
    assert not any("cells/" in ln or "/kit/" in ln for ln in _lines(on_model))
    assert ".param vdd=1.8" in _lines(on_model)


def test_deck_replacement_must_match_one_line(tmp_path):
    corner = _Corner(tmp_path)
    with pytest.raises(MeasureError):
        model.deck(corner, "benches/pulse.sp", True, [(r"write\s+nothing\.raw", "write x.raw")])
    with pytest.raises(MeasureError):
        model.deck(corner, "benches/model/missing.sp", True)


def test_read_columns_fails_on_garbled_data(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep i(v1)\n 0 1e-3\n 0.01 2e-3\n")
    v, i = model.read_columns(str(good), 2)
    assert list(i) == [1e-3, 2e-3]
    for text in (" v-sweep i(v1)\n 0 1e-3\n 0.01 nan\n", " v-sweep i(v1)\n 0 1e-3 5\n", " v-sweep i(v1)\n 0 x\n", ""):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(MeasureError):
            model.read_columns(str(bad), 2)
    with pytest.raises(MeasureError):
        model.read_columns(str(tmp_path / "absent.txt"), 2)


def test_command_without_its_corner_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, "-m", "mantx.model", "--edges", "5", "--gate-edges", "3", "--burst-edges", "64"],
                       cwd=ROOT, capture_output=True, text=True, timeout=60, env=env)
    assert r.returncode == 1
    assert "SIGNOFF_CORNER" in r.stderr
    assert not any(" = " in ln for ln in r.stdout.splitlines())


# the Verilog-A model itself

def _run_model(tmp_path, name, card, case="step.sp", params=""):
    """Compile the model and run a deck of tests/cases/model/ (step.sp: the output's 50% rise after hs_on)
    with a card; its step_* figures."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail("%s is not on PATH" % tool)
    osdi = tmp_path / "mantx_driver.osdi"
    if not osdi.exists():
        r = subprocess.run(["openvaf", str(ROOT / "model" / "mantx_driver.va"), "-o", str(osdi)],
                           capture_output=True, text=True, timeout=120)
        assert r.returncode == 0, r.stdout + r.stderr
    (tmp_path / "mantx_model.inc").write_text(card)
    deck = tmp_path / (name + ".sp")
    title, body = (CASES / case).read_text().split("\n", 1)
    deck.write_text(title + "\n" + params + body)
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "error" not in out.lower(), out[-2000:]
    values = dict(ln.split(" = ")[0:2] for ln in out.splitlines() if re.match(r"step_\w+ = \S+$", ln))
    return {k: float(v) for k, v in values.items()}


CARD = (".model mantx_model mantx_driver vctrl=0.9 vswing=3.3 hs_dead_on={on} hs_tau_on=0.1n hs_dead_off=2n "
        "hs_tau_off=0.1n ls_dead_on=1n ls_tau_on=0.1n ls_dead_off=2n ls_tau_off=0.1n mp_isat={isat} mp_ron=45 "
        "mp_vth=1.3 mn_isat=20m mn_ron=36 mn_vth=1.05 cout=0.1p\n")


def test_model_delay_follows_its_dead_time_and_current(tmp_path):
    base = _run_model(tmp_path, "base", CARD.format(on="1n", isat="25m"))
    later = _run_model(tmp_path, "later", CARD.format(on="2n", isat="25m"))
    weaker = _run_model(tmp_path, "weaker", CARD.format(on="1n", isat="12.5m"))

    # one more nanosecond of dead time is one more nanosecond of delay
    assert later["step_delay"] - base["step_delay"] == pytest.approx(1e-9, rel=0.02)

    # half the saturation current slews the 10 pF load in twice the time
    assert weaker["step_edge"] == pytest.approx(2 * base["step_edge"], rel=0.1)
    assert base["step_high"] == pytest.approx(9.0, abs=0.01)


@pytest.mark.parametrize("rkeep", ["1meg", "2meg"])
def test_keeper_holds_the_output_through_its_resistance(tmp_path, rkeep):
    # thresholds far from the off gates, so that the output devices' own off current is under 1 nA
    card = (CARD.format(on="1n", isat="25m").replace("mp_vth=1.3", "mp_vth=1.6").replace("mn_vth=1.05", "mn_vth=1.6")
            .rstrip("\n") + " rkeep=%s\n" % rkeep)
    on = _run_model(tmp_path, "on", card, "hold.sp", ".param keep=1.8\n")
    off = _run_model(tmp_path, "off", card, "hold.sp", ".param keep=0\n")
    r = {"1meg": 1e6, "2meg": 2e6}[rkeep]
    assert on["step_hold"] == pytest.approx(9.0 * 100e6 / (100e6 + r), abs=1e-3)
    assert off["step_hold"] < 0.1


def test_run_that_stops_short_fails(tmp_path):
    class Where:
        sdir = str(tmp_path)
    t = np.linspace(0, 1e-6, 101)
    write_raw(str(tmp_path / "short.raw"), [("short", "Transient Analysis", [("time", "time", t),
                                                                            ("v(out)", "voltage", t * 0)], False)])
    with pytest.raises(MeasureError):
        model.checked_transient(Where, "short.raw", 3e-6)
    assert model.checked_transient(Where, "short.raw", 1e-6).npoints == 101
    (tmp_path / "cut.raw").write_bytes((tmp_path / "short.raw").read_bytes()[:-100])
    with pytest.raises(MeasureError):
        model.checked_transient(Where, "cut.raw", 1e-6)
