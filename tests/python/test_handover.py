import copy
import json
import os
import re
import stat
import subprocess
import sys

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))
SIZING = os.path.join(ROOT, "designs", "amp_fc2", "sizing")
BUILD = os.path.join(ROOT, "tests", "cases", "handover_build.tcl")
GALLERY = os.path.join(ROOT, "designs", "gallery", "gallery_sky130.tcl")
sys.path.insert(0, SIZING)

import size  # noqa: E402
from test_schematic import NETLIST, SIZES, instances, read_subckt, split_name  # noqa: E402

# Calls that must fail against the netlist, each with the schematic's devices it stands for.
CASES = {
    "case_width": ("mirror -dev nfet_g5v0d10v5 -w 12 -l 1 -ratio 4 -dummies 2", "mirror", ["ncas_a"]),
    "case_fingers": ("pair -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 24 -pattern ABBA/BAAB -dummies 2",
                     "pair", ["inp_a", "inp_b"]),
    # 3:3 would split into leaves of W 3 um, which are not drawn
    "case_cascode": ("mirror -dev nfet_g5v0d10v5 -w 12 -l 1 -ratio 2:2 -dummies 2", "mirror",
                     ["ncas_a", "ncas_b"]),
}


class BuildError(Exception):
    pass


# SCHEMATIC

def schematic(body):
    """{device: {"model", "nets" (drain, gate, source, bulk), "w" (total um), "l"}} of the
    netlist's transistors, one entry for all fingers of a device, which must agree in model,
    nets and L."""
    out = {}
    for inst, (nodes, model, params) in instances(body).items():
        kind, base, _ = split_name(inst)
        if kind != "M":
            continue
        if len(nodes) != 4:
            raise BuildError(f"{inst} has {len(nodes)} nodes, not 4")
        d = out.setdefault(base, {"model": model, "nets": tuple(nodes), "w": 0.0, "l": float(params["L"])})
        if (model, tuple(nodes), float(params["L"])) != (d["model"], d["nets"], d["l"]):
            raise BuildError(f"{inst} differs from the other fingers of {base}")
        d["w"] += float(params["W"]) * float(params.get("m", 1)) * float(params.get("mult", 1))
    return out


def primitives_of(sizes):
    if "primitives" not in sizes or not sizes["primitives"]:
        raise BuildError("the sizes list no primitives")
    return sizes["primitives"]


def topology(command, devices, found):
    """Every way in which the schematic's DEVICES (netlist entries in the call's order) cannot
    be one primitive of COMMAND: a mirror's devices share gate, source and bulk, a pair's
    source and bulk."""
    errors = []
    shared = ("source", "bulk") if command == "pair" else ("gate", "source", "bulk")
    for k, what in enumerate(("drain", "gate", "source", "bulk")):
        nets = {name: found[name]["nets"][k] for name in devices}
        if what in shared and len(set(nets.values())) > 1:
            errors.append(f"{' and '.join(devices)} share no {what} ("
                          + ", ".join(f"{n} {v}" for n, v in nets.items()) + f"), so a {command} cannot build them")
    return errors


# THE GALLERY READS THE SIZES

# The gallery builds every primitive and array of the sizes from its call in the json, so that
# no call is typed twice. Its cells are then held to their netlists by gallery_sky130's LVS.
def retyped_calls(text):
    """The lines of a gallery script TEXT that build an amplifier's cell by a call of its own."""
    return re.findall(r"^\s*ft::\w+\s+(?:amp_\w+|cc_amp|rz_amp)\s+-.*$", text, re.M)


def test_the_gallery_reads_every_call_from_the_sizes():
    text = open(GALLERY).read()
    assert "sizes_sky130.json" in text
    assert "dict get $sizes arrays $array call" in text
    assert "dict get $entry call" in text
    assert retyped_calls(text) == []


def test_a_retyped_call_is_found():
    text = ("    ft::caparray cc_amp -unit cap_mim_m3_1 -n 47 -centroid\n"
            "    ft::mirror amp_nb -dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 2:16 -dummies 2\n"
            "    ft::caparray cc -unit cap_mim_m3_1 -n 4 -centroid\n")
    assert len(retyped_calls(text)) == 2


# BUILT CELLS

def read_cells(path):
    """{name: {"ports", "leaves", "fingers"} or {"error"}} from handover_build.tcl's output."""
    if not os.path.exists(path):
        raise BuildError(f"{path} is missing: magic wrote no cells")
    cells = {}
    current = None
    for number, line in enumerate(open(path), 1):
        words = line.split()
        if not words:
            continue
        head = words[0]
        if head == "error" and len(words) >= 3:
            cells[words[1]] = {"error": line.split(None, 2)[2].strip()}
        elif head == "cell" and len(words) == 2:
            current = cells[words[1]] = {"ports": None, "leaves": None, "fingers": []}
        elif head in ("ports", "leaves") and current is not None:
            current[head] = words[1:]
        elif head == "finger" and len(words) == 8 and current is not None:
            model, gate, t1, t2, bulk = words[1:6]
            current["fingers"].append(dict(model=model, gate=gate, t1=t1, t2=t2, bulk=bulk,
                                           w=float(words[6]), l=float(words[7])))
        elif head == "end" and current is not None:
            current = None
        else:
            raise BuildError(f"{path}:{number}: cannot read '{line.strip()}'")
    if current is not None:
        raise BuildError(f"{path}: the last cell has no end")
    return cells


def check_cell(cell, command, devices, found):
    """Every difference between a built CELL (its ports and extracted fingers) and the
    schematic's DEVICES (in the call's order) as FOUND in the netlist: its ports, each
    device's model, L and total width, and the one net that each port stands for."""
    if "error" in cell:
        return [f"not built: {cell['error']}"]
    k = len(devices)
    if command == "pair":
        ports = ["da", "db", "ga", "gb", "s", "b"]
        roles = {"da": (0, 0), "db": (1, 0), "ga": (0, 1), "gb": (1, 1), "s": (None, 2), "b": (None, 3)}
        gates = ["ga", "gb"]
        drains = ["da", "db"]
    else:
        ports = ["g", "s", "b"] + [f"d{i + 1}" for i in range(k)]
        roles = {"g": (None, 1), "s": (None, 2), "b": (None, 3)}
        roles.update({f"d{i + 1}": (i, 0) for i in range(k)})
        gates = ["g"] * k
        drains = [f"d{i + 1}" for i in range(k)]
    errors = []
    if cell["ports"] != ports:
        errors.append(f"ports {cell['ports']}, a {command} of {k} devices has {ports}")

    # fingers by drain port, dummies left out
    built = {}
    for f in cell["fingers"]:
        if f["gate"] == f["t1"] == f["t2"]:
            continue
        if "s" not in (f["t1"], f["t2"]) or f["t1"] == f["t2"]:
            errors.append(f"a finger between {f['t1']} and {f['t2']} has no side on s")
            continue
        drain = f["t2"] if f["t1"] == "s" else f["t1"]
        built.setdefault(drain, []).append(f)

    # each port stands for one net of the schematic
    nets = {}
    for port, (index, k_net) in roles.items():
        for i, name in enumerate(devices):
            if index is not None and index != i:
                continue
            net = found[name]["nets"][k_net]
            nets.setdefault(port, {}).setdefault(net, []).append(name)
    for port, by_net in nets.items():
        if len(by_net) > 1:
            errors.append(f"port {port} joins " + " and ".join(f"{net} ({', '.join(n)})" for net, n in by_net.items()))

    for i, name in enumerate(devices):
        want = found[name]
        fingers = built.pop(drains[i], [])
        if not fingers:
            errors.append(f"{name}: no finger on {drains[i]}")
            continue
        w = sum(f["w"] for f in fingers)
        if abs(w - want["w"]) > 1e-6:
            errors.append(f"{name}: W {w:g} um built, {want['w']:g} um in the netlist")
        for f in fingers:
            bad = [(what, got, wanted) for what, got, wanted in (
                ("model", f["model"], want["model"]), ("L", f["l"], want["l"]),
                ("gate", f["gate"], gates[i]), ("bulk", f["bulk"], "b")) if got != wanted]
            for what, got, wanted in bad:
                errors.append(f"{name}: a finger's {what} is {got}, not {wanted}")
            if bad:
                break
    for drain in built:
        errors.append(f"fingers on {drain}, which no device of the schematic has")
    return errors


def check_leaves(cell, primitive):
    """Every difference between the leaves the tiler placed or asked for and the sizes'."""
    want = primitive["leaves"]
    if "error" in cell:
        m = re.search(r"(?:needs the leaf|no leaf) (\S+?):? ", cell["error"])
        if not m:
            return [f"not built, and the error names no leaf: {cell['error']}"]
        return [] if m.group(1) == want[0] else [f"the tiler asks for {m.group(1)}, the sizes name {want[0]}"]
    placed = [leaf for leaf in cell["leaves"] if leaf.startswith(primitive["leaf_family"] + "_")]
    if sorted(placed) != sorted(want) or len(placed) != len(cell["leaves"]) - 1:
        return [f"the tiler placed {cell['leaves']}, the sizes name {want}"]
    return []


def run_build(calls, folder):
    """Runs handover_build.tcl on CALLS ({name: call}) in one magic, in FOLDER."""
    with open(os.path.join(folder, "calls"), "w") as f:
        for name, call in calls.items():
            f.write(f"{name} {{{call}}}\n")
    env = dict(os.environ, TCLLIBPATH=os.path.join(ROOT, "tcl"), PDK="sky130A",
               FT_CALLS="calls", FT_OUT="cells")
    r = subprocess.run(["magic", "-dnull", "-noconsole", BUILD], cwd=folder, env=env,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=900)
    if r.returncode != 0:
        raise BuildError(f"magic exited {r.returncode}: {r.stderr[-800:]}")
    return read_cells(os.path.join(folder, "cells"))


@pytest.fixture(scope="module")
def sizes():
    with open(SIZES) as f:
        return json.load(f)


@pytest.fixture(scope="module")
def found():
    r = subprocess.run(["make", "-s", "--no-print-directory", "netlist", "KIT=sky130A"], cwd=ROOT,
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    return schematic(read_subckt(NETLIST)[1])


@pytest.fixture(scope="module")
def cells(sizes, tmp_path_factory):
    """Every primitive of the sizes whose leaves are drawn, every other one (whose error names
    its leaf), and the cases, built in one magic."""
    calls = {name: p["call"] for name, p in primitives_of(sizes).items()}
    calls.update({name: call for name, (call, _, _) in CASES.items()})
    return run_build(calls, str(tmp_path_factory.mktemp("handover")))


# THE CALLS THROUGH TCLSH

def test_every_call_tiles_the_sizes_fingers(sizes):
    prims = primitives_of(sizes)
    readings = size.read_calls([p["call"] for p in prims.values()])
    errors = []
    for (name, p), reading in zip(prims.items(), readings):
        devices = [sizes["devices"][role] for role in p["roles"]]
        why = size.tiles(reading, devices)
        if why:
            errors.append(f"{name}: {why}")
    assert errors == []


def test_every_device_is_in_one_primitive(sizes, found):
    placed = [d for p in primitives_of(sizes).values() for d in p["devices"]]
    assert sorted(placed) == sorted(found)


def test_primitives_share_what_their_command_shares(sizes, found):
    errors = []
    for name, p in primitives_of(sizes).items():
        errors += [f"{name}: {e}" for e in topology(p["call"].split()[0], p["devices"], found)]
    assert errors == []


def test_cascodes_as_one_mirror_fail(found):
    assert topology("mirror", ["ncas_a", "ncas_b"], found) == [
        "ncas_a and ncas_b share no source (ncas_a sa, ncas_b sb), so a mirror cannot build them"]
    assert topology("mirror", ["pcas_a", "pcas_b"], found) == [
        "pcas_a and pcas_b share no source (pcas_a fa, pcas_b fb), so a mirror cannot build them"]


def test_a_call_that_splits_does_not_tile():
    """15:15 of W 4 um splits into fingers of 1 um, whose pfet leaf of L 2 um is drawn."""
    reading = size.read_calls(["mirror -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 15:15 -dummies 2"])[0]
    devices = [dict(fingers=30, finger_w=2.0)] * 2
    assert size.tiles(reading, devices) == "its units split into fingers of 1 um"


def test_a_split_into_leaves_not_drawn_names_the_leaf():
    reading = size.read_calls(["mirror -dev pfet_g5v0d10v5 -w 12 -l 4 -ratio 15:15 -dummies 2"])[0]
    assert "needs the leaf pfet_g5v0d10v5_w3_l4_finger" in reading["error"]


def test_a_single_device_of_one_finger_is_one_finger():
    reading = size.read_calls(["mirror -dev pfet_g5v0d10v5 -w 6 -l 4 -ratio 1 -dummies 2"])[0]
    assert (reading["fingers"], reading["finger_w"], reading["family"], reading["drawn"]) == (
        [1], "6", "pfet_g5v0d10v5_w6_l4", True)
    assert size.tiles(reading, [dict(fingers=1, finger_w=6.0)]) == ""


def test_a_single_device_of_an_odd_count_is_its_fingers():
    reading = size.read_calls(["mirror -dev nfet_g5v0d10v5 -w 6 -l 1 -ratio 3 -dummies 2"])[0]
    assert (reading["split"], reading["fingers"], reading["finger_w"]) == (0, [3], "6")
    assert size.tiles(reading, [dict(fingers=2, finger_w=6.0)]) == (
        "it tiles fingers [3] of 6 um, the sizes have [2] of 6 um")


def test_a_single_device_of_leaves_still_to_draw_takes_the_budgets_finger():
    """pfet L 2 um has leaves of W 1 um only: the budget's 6 um is read as planned, not drawn,
    and neither 18 um nor the drawn 1 um is taken."""
    reading = size.read_calls(["mirror -dev pfet_g5v0d10v5 -w 6 -l 2 -ratio 3 -dummies 2"])[0]
    assert (reading["fingers"], reading["finger_w"], reading["family"], reading["drawn"]) == (
        [3], "6", "pfet_g5v0d10v5_w6_l2", False)


def test_a_single_device_of_no_leaf_width_is_an_error():
    """5 um is no leaf's width, nor any of its divisors, and not the budget's finger."""
    reading = size.read_calls(["mirror -dev nfet_g5v0d10v5 -w 5 -l 1 -ratio 1 -dummies 2"])[0]
    assert "no drawn finger leaf's width divides it" in reading["error"]


def test_a_bad_call_is_an_error():
    reading = size.read_calls(["mirror -dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 1:0 -dummies 2"])[0]
    assert "error" in reading and "has no units" in reading["error"]
    reading = size.read_calls(["mirror -dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 1:8 -dummies 9"])[0]
    assert reading == {"error": "ft::mirror: -dummies must be a whole number from 0 to 8, not '9'"}


def test_tclsh_missing_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setattr(size, "TCLSH", str(tmp_path / "tclsh"))
    with pytest.raises(size.HandoverError, match="is not on the PATH"):
        size.read_calls(["mirror -dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 1:8 -dummies 2"])


def test_garbled_tclsh_output_is_an_error(monkeypatch, tmp_path):
    fake = tmp_path / "tclsh"
    fake.write_text("#!/bin/sh\necho split 0\necho finger_w\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setattr(size, "TCLSH", str(fake))
    with pytest.raises(size.HandoverError, match="read 0 of 1 calls"):
        size.read_calls(["mirror -dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 1:8 -dummies 2"])


# SNAPPING

def nfet(fingers, current):
    return {"dev": size.N, "model": "sky130_fd_pr__" + size.N, "L": 2.0, "finger_w": 6.0,
            "fingers": fingers, "W": 6.0 * fingers, "area_um2": 12.0 * fingers, "id": current,
            "gmid_asked": 8.0, "vds": 1.5, "vsb": 0.0}


def copies(current, of="unit"):
    return dict(dev=size.N, L=2.0, gmid=8.0, i=("i", current), vds=1.5, vsb=0.0, copies=of)


def snapped(monkeypatch, primitives, sizes, entries, reader=None):
    monkeypatch.setattr(size, "PRIMITIVES", primitives)
    built = size.snap(sizes, entries, {"i": 1e-6}, reader or size.read_calls)
    return {role: s["fingers"] for role, s in sizes.items()}, built


def test_a_pair_just_past_a_tile_snaps_to_the_next(monkeypatch):
    pair = {"inp": dict(command="pair", pattern="ABBA/BAAB", devices=[("a", "pair"), ("b", "pair")])}
    counts, built = snapped(monkeypatch, pair, {"pair": dict(nfet(33, 40e-6), L=1.0)}, {})
    assert counts == {"pair": 40}
    assert built["inp"]["call"] == "pair -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 40 -pattern ABBA/BAAB -dummies 2"
    counts, _ = snapped(monkeypatch, pair, {"pair": dict(nfet(32, 40e-6), L=1.0)}, {})
    assert counts == {"pair": 32}


def test_a_mirror_of_two_odd_units_snaps_up_with_its_copies(monkeypatch):
    """15:30:30 fingers: half units and two odd counts; 16:32:32 is the least that tiles whole."""
    fold = {"fold": dict(command="mirror", devices=[("ref", "ref"), ("a", "unit"), ("b", "unit")])}
    sizes = {"unit": nfet(30, 80e-6)}
    counts, built = snapped(monkeypatch, fold, sizes, {"ref": copies(40)})
    assert counts == {"unit": 32, "ref": 16}
    assert built["fold"]["call"] == "mirror -dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 8:16:16 -dummies 2"
    assert (sizes["ref"]["id"], sizes["unit"]["id"]) == pytest.approx((40e-6, 80e-6))
    assert sizes["ref"]["fingers_asked"] == 15


def test_two_single_units_in_one_mirror_double_it(monkeypatch):
    """2:16:8:3:2:4 fingers: no count of the diode below 4 gives whole units with one odd."""
    nb = {"nb": dict(command="mirror", devices=[("ref", "unit"), ("t", "t"), ("f", "f"), ("p", "p"),
                                               ("l", "l"), ("c", "c")])}
    entries = {"t": copies(80), "f": copies(40), "p": copies(15), "l": copies(10), "c": copies(20)}
    counts, built = snapped(monkeypatch, nb, {"unit": nfet(2, 10e-6)}, entries)
    assert counts == {"unit": 4, "t": 32, "f": 16, "p": 6, "l": 4, "c": 8}
    assert built["nb"]["call"].split()[8] == "2:16:8:3:2:4"


def test_the_least_count_that_tiles_is_taken(monkeypatch):
    """Counts 10 and 12 both tile, offered in either order: 10 is taken from 9."""
    one = {"x": dict(command="mirror", devices=[("x", "unit")])}
    for tiling in ({10, 12}, {12, 10}):
        def reader(calls, tiling=tiling):
            out = []
            for call in calls:
                n = int(call.split()[8])
                out.append({"split": 0, "finger_w": "6", "fingers": [n], "order": "1", "family": "f",
                            "drawn": False} if n in tiling else {"error": "no"})
            return out
        counts, _ = snapped(monkeypatch, one, {"unit": nfet(9, 10e-6)}, {}, reader)
        assert counts == {"unit": 10}


def test_no_count_that_tiles_is_an_error(monkeypatch):
    one = {"x": dict(command="mirror", devices=[("x", "unit")])}
    with pytest.raises(size.HandoverError, match=r"x: no count of unit from 3 to 20 fingers tiles \(no\)"):
        snapped(monkeypatch, one, {"unit": nfet(3, 10e-6)}, {},
                lambda calls: [{"error": "no"} for _ in calls])


def test_a_single_device_keeps_its_one_finger(monkeypatch):
    one = {"x": dict(command="mirror", devices=[("x", "unit")])}
    for fingers in (1, 3):
        counts, built = snapped(monkeypatch, one, {"unit": nfet(fingers, 10e-6)}, {})
        assert counts == {"unit": fingers}
        assert built["x"]["call"] == (f"mirror -dev nfet_g5v0d10v5 -w 6 -l 2 -ratio {fingers} "
                                      "-dummies 2")


def test_a_copy_of_an_earlier_primitive_takes_its_snapped_finger_current(monkeypatch):
    """unit rises from 2 to 4 fingers at 10 uA for o's 15 uA (4:6 fingers), so y's 25 uA is
    10 fingers of 2.5 uA, not 5 of 5 uA."""
    two = {"x": dict(command="mirror", devices=[("x", "unit"), ("o", "o")]),
           "y": dict(command="mirror", devices=[("y", "y")])}
    counts, built = snapped(monkeypatch, two, {"unit": nfet(2, 10e-6)},
                            {"o": copies(15), "y": copies(25)})
    assert counts == {"unit": 4, "o": 6, "y": 10}
    assert built["y"]["call"] == "mirror -dev nfet_g5v0d10v5 -w 6 -l 2 -ratio 10 -dummies 2"


def test_a_copy_of_a_later_primitive_is_an_error(monkeypatch):
    two = {"y": dict(command="mirror", devices=[("y", "y")]),
           "x": dict(command="mirror", devices=[("x", "unit")])}
    with pytest.raises(size.HandoverError, match=r"y: every device copies another \(unit\), but not "
                                                 "the one free device of an earlier primitive"):
        snapped(monkeypatch, two, {"unit": nfet(2, 10e-6)}, {"y": copies(25)})


def test_a_copy_of_an_earlier_primitive_in_no_whole_count_is_an_error(monkeypatch):
    two = {"x": dict(command="mirror", devices=[("x", "unit")]),
           "y": dict(command="mirror", devices=[("y", "y")])}
    with pytest.raises(size.HandoverError, match=r"y: no count of unit from 2 to 2 fingers tiles"):
        snapped(monkeypatch, two, {"unit": nfet(2, 10e-6)}, {"y": copies(12)})


def test_a_copy_of_another_primitive_is_an_error(monkeypatch):
    two = {"x": dict(command="mirror", devices=[("x", "unit"), ("y", "y")])}
    with pytest.raises(size.HandoverError, match="y copies other, which is not in x"):
        snapped(monkeypatch, two, {"unit": nfet(2, 10e-6)}, {"y": copies(10, of="other")})


def test_a_device_in_no_primitive_is_an_error(monkeypatch):
    one = {"x": dict(command="mirror", devices=[("x", "unit")])}
    with pytest.raises(size.HandoverError, match="no primitive builds spare"):
        snapped(monkeypatch, one, {"unit": nfet(2, 10e-6), "spare": nfet(2, 10e-6)}, {})


# THE BUILT CELLS AGAINST THE NETLIST

def test_every_primitive_with_drawn_leaves_is_built(sizes, cells):
    drawn = [name for name, p in primitives_of(sizes).items() if p["leaves_drawn"]]
    assert drawn and [name for name in drawn if "error" in cells[name]] == []


def test_built_cells_equal_the_netlist(sizes, cells, found):
    errors = []
    for name, p in primitives_of(sizes).items():
        if p["leaves_drawn"]:
            errors += [f"{name}: {e}" for e in check_cell(cells[name], p["call"].split()[0], p["devices"], found)]
    assert errors == []


def test_leaves_are_the_tilers(sizes, cells):
    errors = []
    for name, p in primitives_of(sizes).items():
        errors += [f"{name}: {e}" for e in check_leaves(cells[name], p)]
    assert errors == []


def test_a_leaf_name_that_differs_fails(sizes, cells):
    for name in ("ncas_a", "fold"):
        p = copy.deepcopy(primitives_of(sizes)[name])
        p["leaves"][0] = p["leaves"][0].replace("_w6_", "_w6p0_")
        assert len(check_leaves(cells[name], p)) == 1


def test_a_call_of_another_width_fails(cells, found):
    call, command, devices = CASES["case_width"]
    assert check_cell(cells["case_width"], command, devices, found) == [
        "ncas_a: W 48 um built, 36 um in the netlist"]


def test_a_call_of_other_finger_counts_fails(cells, found):
    call, command, devices = CASES["case_fingers"]
    assert check_cell(cells["case_fingers"], command, devices, found) == [
        "inp_a: W 144 um built, 192 um in the netlist", "inp_b: W 144 um built, 192 um in the netlist"]


def test_a_cascode_built_as_a_two_device_mirror_fails(cells, found):
    call, command, devices = CASES["case_cascode"]
    assert check_cell(cells["case_cascode"], command, devices, found) == [
        "port s joins sa (ncas_a) and sb (ncas_b)", "ncas_a: W 24 um built, 36 um in the netlist",
        "ncas_b: W 24 um built, 36 um in the netlist"]


def test_missing_cells_fail(tmp_path):
    with pytest.raises(BuildError, match="magic wrote no cells"):
        read_cells(str(tmp_path / "cells"))


def test_garbled_cells_fail(tmp_path):
    p = tmp_path / "cells"
    p.write_text("cell x\nports g s b d1\nfinger sky130_fd_pr__nfet_g5v0d10v5 g\nend\n")
    with pytest.raises(BuildError, match="cannot read"):
        read_cells(str(p))
    p.write_text("cell x\nports g s b d1\n")
    with pytest.raises(BuildError, match="has no end"):
        read_cells(str(p))


def test_sizes_without_primitives_fail():
    with pytest.raises(BuildError, match="no primitives"):
        primitives_of({"devices": {}})
