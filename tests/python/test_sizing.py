"""Tests of the sizing study: lut.py's table, lutfile's checks, size.py's picks and verdicts."""
import copy
import json
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))
SIZING = os.path.join(ROOT, "designs", "amp_fc2", "sizing")
sys.path.insert(0, SIZING)

import lut as lutpy  # noqa: E402
import lutfile  # noqa: E402
import size  # noqa: E402

LUT = os.path.join(SIZING, "lut_sky130.npz")


@pytest.fixture(scope="module")
def lut():
    return lutfile.load(LUT)


# --- the table against a second simulation ------------------------------------------------------

def test_lut_point_against_ngspice():
    """One point of the committed table at each of its corners against fresh ngspice operating
    points (id, gm, gds, vth), within 2%."""
    r = subprocess.run([sys.executable, os.path.join(SIZING, "lut.py"), "--check", "1"],
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    n = len(lutpy.CORNERS) * len(lutpy.CHECK_QTY)
    assert re.search(rf"^lut check: {n} passed, 0 failed$", r.stdout, re.M), r.stdout
    assert len({line.split()[2] for line in r.stdout.splitlines() if line.startswith("ok ")}) == 9


def test_pygmid_and_own_interpolation_agree(lut):
    """ID/W from pygmid's lookup, read back by size.py's own interpolation, gives the gm/ID
    asked, within 2%, on the grid's VDS and VSB."""
    for dev, L, vds, vsb, g in [(size.N, 1.0, 1.0, 0.0, 12), (size.P, 4.0, 0.4, 0.0, 6),
                                (size.N, 0.5, 1.5, 0.4, 10)]:
        idw = size.idw_for_gmid(lut, dev, L, g, vds, vsb)
        o = size.op_point(lut, dev, "tt_27", L, idw, vds, vsb)
        assert o["gm"] / o["id"] == pytest.approx(g, rel=0.02)


def test_gmid_by_hand_from_printed_id_and_gm():
    """The printed gm/ID of every device is its printed gm over its printed ID."""
    r = subprocess.run([sys.executable, os.path.join(SIZING, "size.py"), "--out", os.devnull],
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    rows = re.findall(r"^(pair|tail|fold|pcas|ncas|sink|out|load|bias)\s+\S+\s+\S+\s+\d+\s+\S+\s+\S+\s+"
                      r"(\S+)\s+(\S+)\s+(\S+)", r.stdout, re.M)
    assert len(rows) == 9, r.stdout
    for role, i_ua, gmid, gm_us in rows:
        # e.g. pair: 785.1 uS / 40.0 uA = 19.63 /V
        assert float(gm_us) / float(i_ua) == pytest.approx(float(gmid), abs=0.01), role


def test_pair_gm_by_hand(lut):
    """gm of the pair at tt read from the table: gm/ID times ID, against the op values."""
    s = size.size(lut, size.BUDGET)["pair"]
    o = size.op_point(lut, size.N, "tt_27", s["L"], s["id"] / s["W"], s["vds"], s["vsb"])
    gm = o["gm"] * s["W"]
    assert gm == pytest.approx((o["gm"] / o["id"]) * s["id"], rel=1e-9)
    assert 10 < o["gm"] / o["id"] < 25


@pytest.mark.parametrize("alpha", [1.0, 1.3, 0.8])
def test_noise_parts_of_a_made_up_spectrum(alpha):
    """A/f^alpha + B at 100 kHz, 1 MHz, 10 MHz splits back into A/f1^alpha and B."""
    f = np.array([1e5, 1e6, 1e7])
    s = 1e-23 * (f / 1e5) ** -alpha + 2e-24
    th, fl = lutpy.noise_parts(s.reshape(3, 1))
    assert th[0] == pytest.approx(2e-24, rel=1e-6)
    assert fl[0] == pytest.approx(1e-23, rel=1e-6)


def test_noise_parts_without_a_1_over_f_part():
    """A flat spectrum has no 1/f part: all of it is thermal, and nothing is negative."""
    s = np.array([2e-24, 2e-24, 2e-24]).reshape(3, 1)
    th, fl = lutpy.noise_parts(s)
    assert th[0] == pytest.approx(2e-24)
    assert fl[0] == 0.0


def test_pair_gamma_is_a_thermal_noise_factor(lut):
    """The table's thermal part over 4kT gm at the pair's tt point: between 0.5 and 2."""
    s = size.size(lut, size.BUDGET)["pair"]
    o = size.op_point(lut, size.N, "tt_27", s["L"], s["id"] / s["W"], s["vds"], s["vsb"])
    gamma = o["sid_th"] / (4 * size.K * 300.15 * o["gm"])
    assert 0.5 < gamma < 2.0


# --- the picks and the verdicts ---------------------------------------------------------------------

def test_worst_lower_bound_both_orders():
    assert size.worst({"a": 5.0, "b": 3.0}, 1.0, None) == ("b", 3.0)
    assert size.worst({"b": 3.0, "a": 5.0}, 1.0, None) == ("b", 3.0)


def test_worst_upper_bound_both_orders():
    assert size.worst({"a": 5.0, "b": 3.0}, None, 9.0) == ("a", 5.0)
    assert size.worst({"b": 3.0, "a": 5.0}, None, 9.0) == ("a", 5.0)


def test_worst_needs_values_and_one_bound():
    with pytest.raises(ValueError):
        size.worst({}, 1.0, None)
    with pytest.raises(ValueError):
        size.worst({"a": 1.0}, 1.0, 2.0)


@pytest.mark.parametrize("value,lo,hi,verdict", [
    (70.0, 70.0, None, "met"), (70.0 - 1e-9, 70.0, None, "MISS"),
    (30.0, None, 30.0, "met"), (30.0 + 1e-9, None, 30.0, "MISS"),
    (float("nan"), 0.0, None, "MISS"), (None, 0.0, None, "MISS"),
])
def test_judge_at_the_limit(value, lo, hi, verdict):
    assert size.judge(value, lo, hi) == verdict


def test_budget_just_past_a_limit_is_a_miss(lut, tmp_path, monkeypatch, capsys):
    """Bias branches that put the supply current 0.1 uA over 600 uA print a MISS. (The second
    stage's current cannot be the knob: the load copies ld_ref's 5 uA a finger.)"""
    b = copy.deepcopy(size.BUDGET)
    rest = b["ibias"] + b["i_out"] + b["i_tail"] + 2 * b["i_casc"]
    b["i_bias"] = 600.1e-6 - rest
    monkeypatch.setattr(size, "BUDGET", b)
    r = size.run(LUT, str(tmp_path / "s.json"))
    row = [e for e in r["estimates"] if e["figure"] == "idd_ua"][0]
    assert row["worst"] == pytest.approx(600.1)
    assert row["verdict"] == "MISS"
    assert "MISS supply_current: 600 at" in capsys.readouterr().out


def test_a_second_stage_current_off_the_loads_fingers_is_an_error(lut, tmp_path, monkeypatch):
    """201 uA is 40.2 fingers of ld_ref's 5 uA, which ld_out cannot copy."""
    b = copy.deepcopy(size.BUDGET)
    b["i_out"] = 201e-6
    monkeypatch.setattr(size, "BUDGET", b)
    with pytest.raises(size.HandoverError, match="ld_out: no count of ld_ref from 4 to 4 fingers"):
        size.run(LUT, str(tmp_path / "s.json"), quiet=True)


# --- missing and garbled tables -----------------------------------------------------------------------

def test_missing_lut(tmp_path):
    with pytest.raises(lutfile.LutError, match="no lookup table"):
        lutfile.load(str(tmp_path / "none.npz"))


def test_garbled_lut(tmp_path):
    p = tmp_path / "bad.npz"
    p.write_bytes(b"this is not a numpy archive")
    with pytest.raises(lutfile.LutError, match="not a lookup table"):
        lutfile.load(str(p))


def test_lut_with_a_table_cut_short(tmp_path, lut):
    data = dict(lut.data)
    key = f"{size.N}/table"
    data[key] = data[key][:, :, :, :-1]
    p = tmp_path / "short.npz"
    np.savez(p, **data)
    with pytest.raises(lutfile.LutError, match="has shape"):
        lutfile.load(str(p))


def test_size_py_exits_2_on_a_missing_lut(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(SIZING, "size.py"), "--lut",
                        str(tmp_path / "none.npz"), "--out", str(tmp_path / "s.json")],
                       capture_output=True, text=True)
    assert r.returncode == 2
    assert "no lookup table" in r.stderr
    assert not (tmp_path / "s.json").exists()


def test_off_the_table_is_an_error(lut):
    with pytest.raises(lutfile.LutError, match="off the table"):
        size.op_point(lut, size.N, "tt_27", 1.0, 1.0, 1.0, 0.0)      # 1 A/um
    with pytest.raises(lutfile.LutError, match="at or above the table's largest"):
        size.idw_for_gmid(lut, size.N, 1.0, 40.0, 1.0, 0.0)


# --- the committed sizes ---------------------------------------------------------------------------------

def test_sizes_rebuilt_equal_committed(tmp_path):
    """sizes_sky130.json rebuilt from the committed table equals the committed one, but for the
    commit and date of the run that wrote it."""
    out = tmp_path / "sizes.json"
    r = subprocess.run([sys.executable, os.path.join(SIZING, "size.py"), "--out", str(out)],
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    new = json.loads(out.read_text())
    old = json.loads(open(os.path.join(SIZING, "sizes_sky130.json")).read())
    for d in (new, old):
        d.pop("commit")
        d.pop("date")
    assert same(new, old)


def same(a, b, path="$"):
    """Equal structure and strings; numbers within 1e-9 relative."""
    if isinstance(a, dict) and isinstance(b, dict):
        assert a.keys() == b.keys(), f"{path}: keys differ"
        return all(same(a[k], b[k], f"{path}.{k}") for k in a)
    if isinstance(a, list) and isinstance(b, list):
        assert len(a) == len(b), f"{path}: lengths differ"
        return all(same(x, y, f"{path}[{i}]") for i, (x, y) in enumerate(zip(a, b)))
    if isinstance(a, (int, float)) and isinstance(b, (int, float)) and not isinstance(a, bool):
        assert a == pytest.approx(b, rel=1e-9, abs=1e-30), f"{path}: {a} != {b}"
        return True
    assert a == b, f"{path}: {a!r} != {b!r}"
    return True


def test_offset_coefficient_against_monte_carlo(lut, tmp_path):
    """size.py's offset of a pair of 4-finger nfets (W 24 um, L 1 um) at the input pair's current
    density, against a second simulation: 100 fixed-seed mismatch pairs of separate fingers on
    the kit's tt_mm models. Within 15% (100 pairs read sigma within about 7%)."""
    s = size.size(lut, size.BUDGET)["pair"]
    per_finger = s["id"] / s["fingers"]
    nf, pairs = 4, 100
    coef = size.pelgrom_coefficients(lut)[size.N]
    o = size.op_point(lut, size.N, "tt_27", 1.0, per_finger / 6.0, 1.0, 0.0)
    expect = size.sigma_dvgs(coef, o["gm"] / o["id"], 6.0 * nf * 1.0)
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    lines = ["* offset of pairs of 4 fingers", f".lib {lib} tt_mm", ".option seed=5151"]
    for p in range(pairs):
        for side in "ab":
            lines.append(f"I{p}{side} 0 g{p}{side} {per_finger * nf:.6e}")
            lines += [f"X{p}{side}{f} g{p}{side} g{p}{side} 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=6 L=1"
                      for f in range(nf)]
    lines += [".control", "op"]
    lines += [f"let d{p} = v(g{p}a) - v(g{p}b)\necho D $&d{p}" for p in range(pairs)]
    lines += [".endc", ".end"]
    deck = tmp_path / "mc.sp"
    deck.write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                       timeout=600)
    d = np.array([float(x) for x in re.findall(r"^D (\S+)$", r.stdout, re.M)])
    assert len(d) == pairs, r.stdout[-2000:]
    assert np.std(d, ddof=1) == pytest.approx(expect, rel=0.15)
