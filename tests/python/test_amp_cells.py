import json
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "designs", "gallery"))
import amp_cells  # noqa: E402


def test_committed_netlists_equal_rebuilt():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "designs", "gallery", "amp_cells.py"),
                        "--check"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


def test_every_primitive_has_a_netlist():
    sizes = json.load(open(amp_cells.SIZES))
    for p in sizes["primitives"]:
        assert os.path.exists(os.path.join(amp_cells.GALLERY, f"amp_{p}.spice"))


def test_mirror_widths_equal_the_call():
    # Each device's W x m in the netlist against ratio x -w of the call: 2:16 of W 12 is
    # 24 and 192 um, so a netlist that counted units as fingers would read half.
    sizes = json.load(open(amp_cells.SIZES))
    for p, entry in sizes["primitives"].items():
        command, opts = amp_cells.options(entry["call"])
        if command != "mirror":
            continue
        text = amp_cells.netlist(p, entry)
        widths = [float(w) * int(m) for w, m in re.findall(r" W=(\S+) L=\S+ m=(\d+)", text)]
        asked = [int(r) * float(opts["-w"]) for r in opts["-ratio"].split(":")]
        assert widths == pytest.approx(asked), p


def test_nb_worked():
    entry = {"call": "mirror -dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 1:8 -dummies 2",
             "devices": ["ref", "tail"], "finger_w": 6.0, "fingers": [2, 16]}
    text = amp_cells.netlist("tail", entry)
    assert ".subckt amp_tail g s b d1 d2" in text
    assert "X1 d1 g s b sky130_fd_pr__nfet_g5v0d10v5 W=6 L=2 m=2" in text
    assert "X2 d2 g s b sky130_fd_pr__nfet_g5v0d10v5 W=6 L=2 m=16" in text


def test_pair_worked():
    entry = {"call": "pair -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2",
             "devices": ["a", "b"], "finger_w": 6.0, "fingers": [8, 8]}
    text = amp_cells.netlist("inp", entry)
    assert "XA da ga s b sky130_fd_pr__nfet_g5v0d10v5 W=6 L=1 m=8" in text
    assert "XB db gb s b sky130_fd_pr__nfet_g5v0d10v5 W=6 L=1 m=8" in text


def test_fingers_and_devices_differ_fails():
    entry = {"call": "mirror -dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 1:8 -dummies 2",
             "devices": ["ref", "tail"], "finger_w": 6.0, "fingers": [2]}
    with pytest.raises(ValueError, match="1 finger counts for 2 devices"):
        amp_cells.netlist("tail", entry)


def test_unknown_command_fails():
    entry = {"call": "caparray -unit cap_mim_m3_1 -n 4", "devices": ["c"], "finger_w": 1.0,
             "fingers": [4]}
    with pytest.raises(ValueError, match="no netlist for the command caparray"):
        amp_cells.netlist("cc", entry)


def test_sizes_without_primitives_fails(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"kit": "sky130A"}')
    with pytest.raises(ValueError, match="has no primitives"):
        amp_cells.netlists(str(path))


def test_garbled_sizes_fails(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"primitives": ')
    with pytest.raises(json.JSONDecodeError):
        amp_cells.netlists(str(path))


def test_user_example_is_the_route_cases_netlist():
    # The gallery's routed example and the route suite's netlist are the same circuit; only
    # the subcircuit's name and the opening comment differ.
    def body(path, name):
        lines = [l for l in open(path).read().splitlines() if not l.startswith("*")]
        return [l.replace(f".subckt {name} ", ".subckt X ") for l in lines]
    gallery = os.path.join(ROOT, "designs", "gallery", "user_example.spice")
    case = os.path.join(ROOT, "tests", "cases", "route_user.spice")
    assert body(gallery, "user_example") == body(case, "amp_fc2")
