#!/usr/bin/env python3
"""gm/ID sizing of amp_fc2 on sky130A against the specification at its worst corner.

    python3 designs/amp_fc2/sizing/size.py                 # prints the budget, writes sizes_sky130.json
    python3 designs/amp_fc2/sizing/size.py --out FILE      # writes elsewhere (CI compares)

The circuit (architecture section 6): an nfet input pair M1/M2 with tail M0, pfet folding
sources M3/M4, pfet cascodes M5/M6, an nfet wide-swing cascode mirror M7/M8 over M9/M10, the
first-stage output at M6/M8; a common-source nfet M11 with pfet load M12; Miller Cc with Rz
from out1 to out; the 10 uA reference into the diode M13 sets every current by mirrors.

Every device is sized at tt, 27 C from the budget below (gm/ID, L, current, least area): its
ID/W comes from pygmid's lookup of the table that lut.py wrote, W is rounded up to whole
fingers of the leaf width. Each figure is then estimated at every locked corner with the
devices' fixed ID/W (currents are mirrored from the fixed reference), both devices read from the
table of that corner's own process and temperature, and printed at tt and at its worst corner
against its limit; an estimate that misses is printed as MISS.
"""
import argparse
import datetime
import json
import math
import os
import subprocess
import sys
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", "..", ".."))
sys.path.insert(0, HERE)
from lutfile import LutError, load  # noqa: E402

LUT = os.path.join(HERE, "lut_sky130.npz")
OUT = os.path.join(HERE, "sizes_sky130.json")
LIMITS = os.path.join(ROOT, "signoff", "amp_fc2_sky130.limits.toml")
K = 1.380649e-23

N, P = "nfet_g5v0d10v5", "pfet_g5v0d10v5"

# ---- the budget: every number the sizing starts from, in one place --------------------------
BUDGET = {
    "ibias": 10e-6,        # the reference, from vdd into M13
    "i_tail": 80e-6,       # M0; 40 uA in each input device
    "i_casc": 40e-6,       # each cascode branch M5/M7 and M6/M8
    "i_out": 200e-6,       # M11 and M12
    "i_bias": 150e-6,      # the bias branches of the schematic to vss: nb_fold 40, nb_pcas 30, nb_load 20, nb_cbn 30, cbn_level 30 uA
    "cc": 9e-12,           # Miller capacitor
    "rz_gm2": 2.2,         # Rz = rz_gm2 / gm11 at tt: the zero in the left half plane
    "cl": 10e-12,          # the specification's load, with
    "rl": 20e3,            # 20 kOhm to vdd/2
    "c_wire": 50e-15,      # wiring on each inner node (an allowance until extraction)
    "cj_per_um": 0.8e-15,  # drain junction per um of W (an allowance: the table has no cdb)
    "finger_w": 6.0,       # the leaves' finger width, um
    "offset_target_mv": 4.0,   # a true 3 sigma below the 5 mV limit (design review B2)
    # role: device, L (um), gm/ID at tt, current (budget key and factor), least area a side
    # (um2, design review B1 and B2), VDS and VSB (V) at which the table is read.
    "devices": {
        "pair": dict(dev=N, L=1.0, gmid=16.0, i=("i_tail", 0.5), area=170, vds=2.2, vsb=0.8),
        "tail": dict(dev=N, L=2.0, gmid=8.0, i=("i_tail", 1.0), area=0, vds=0.7, vsb=0.0),
        "fold": dict(dev=P, L=4.0, gmid=6.0, i=("i_fold", 1.0), area=160, vds=0.4, vsb=0.0),
        "pcas": dict(dev=P, L=1.0, gmid=12.0, i=("i_casc", 1.0), area=0, vds=1.5, vsb=0.4),
        "ncas": dict(dev=N, L=1.0, gmid=12.0, i=("i_casc", 1.0), area=0, vds=0.4, vsb=0.4),
        "sink": dict(dev=N, L=2.0, gmid=6.0, i=("i_casc", 1.0), area=40, vds=0.4, vsb=0.0),
        "out": dict(dev=N, L=0.5, gmid=12.0, i=("i_out", 1.0), area=0, vds=1.5, vsb=0.0),
        # ld_out's gate is ld_ref's (vbl), so the load copies ld_ref's finger current: a single
        # device could take any count, and 39 fingers would carry 195 uA
        "load": dict(dev=P, L=1.0, gmid=9.5, i=("i_out", 1.0), area=0, vds=1.5, vsb=0.0,
                     copies="ld_ref"),
        # Bias branches from the reference. A device with "copies" takes the finger current of
        # the device it names (same L, same gate), so its count is a whole mirror ratio.
        # The diodes cbp_diode, cbn_level and cbn_replica set their gate voltages at the density
        # of one finger, and each keeps two fingers at twice the current: nb_pcas 30, ld_level
        # 30, ld_replica 20 and nb_cbn 30 uA with the follower's 10. A single device of one
        # finger tiles now, but cbp_diode at one finger puts nb_pcas at 3 units, and the bias
        # mirror 2:16:8:3:4:6 then reads 0.555 % of ratio error after extraction at ff_3v6_m40
        # (gallery row amp_nb_ratio_err, at most 0.5 %), because its diode's two units sit
        # nearer the row's centre than the spread of the other devices under the source
        # strap's drop. cbn_level and cbn_replica cannot be fed 15 and 10 uA. At ld_ref's
        # 5 uA a finger, which is also ld_out's, ld_level would be 3 fingers, not whole units
        # of two, and with ld_level at 3 units ld_replica's one unit is a second odd count,
        # which splits the units into leaves of W 3 um that are not drawn. Both tile only at
        # half that finger current, and ld_out would then take 80 fingers for its 200 uA.
        "nb_fold": dict(dev=N, L=2.0, gmid=8.0, i=("ibias", 4.0), area=0, vds=1.5, vsb=0.0,
                        copies="bias"),
        "nb_pcas": dict(dev=N, L=2.0, gmid=8.0, i=("ibias", 3.0), area=0, vds=1.5, vsb=0.0,
                        copies="bias"),
        "nb_load": dict(dev=N, L=2.0, gmid=8.0, i=("ibias", 2.0), area=0, vds=2.2, vsb=0.0,
                        copies="bias"),
        "nb_cbn": dict(dev=N, L=2.0, gmid=8.0, i=("ibias", 3.0), area=0, vds=0.4, vsb=0.0,
                       copies="bias"),
        "fold_ref": dict(dev=P, L=4.0, gmid=6.0, i=("i_fold", 0.5), area=0, vds=1.5, vsb=0.0,
                         copies="fold"),
        "ld_ref": dict(dev=P, L=1.0, gmid=9.5, i=("ibias", 2.0), area=0, vds=1.0, vsb=0.0),
        "ld_level": dict(dev=P, L=1.0, gmid=9.5, i=("ibias", 3.0), area=0, vds=2.2, vsb=0.0,
                         copies="ld_ref"),
        "ld_replica": dict(dev=P, L=1.0, gmid=9.5, i=("ibias", 2.0), area=0, vds=2.2, vsb=0.0,
                           copies="ld_ref"),
        # pfet cascode bias: one diode at a high density, so that the folding sources keep
        # about 0.5 V
        "cbp_diode": dict(dev=P, L=4.0, gmid=2.0, i=("ibias", 3.0), area=0, vds=2.2, vsb=0.0),
        # nfet cascode bias: vbnc is a replica cascode at the cascodes' source voltage over a
        # follower that holds vrep one level-diode VGS below vlevel. The follower runs in weak
        # inversion, where gm/ID hardly moves with W: 16.15 gives 7.6 fingers, rounded to 8.
        "cbn_level": dict(dev=N, L=4.0, gmid=3.5, i=("ibias", 3.0), area=0, vds=1.5, vsb=0.0),
        "cbn_follower": dict(dev=N, L=2.0, gmid=16.15, i=("ibias", 1.0), area=0, vds=3.3,
                             vsb=0.4),
        "cbn_replica": dict(dev=N, L=1.0, gmid=9.0, i=("ibias", 2.0), area=0, vds=1.0, vsb=0.4),
    },
}

# Silicon's temperature coefficients of res_xhigh_po from the kit's model card (tnom 25 C);
# the kit's behavioural resistor body does not apply them under ngspice, so the budget takes
# the worse of both (see the study).
RES_TC1 = -1.47e-3 - 5e-7 * 2000.0
RES_TC2 = 2.7e-6

# The limits of the specification that the estimates are held against (figure: (min, max)).
ROWS = {
    "gain_db": ("gain", 70.0, None),
    "ugf_mhz": ("ugf", 5.0, None),
    "pm_deg": ("pm", 55.0, None),
    "en_nv": ("noise", None, 30.0),
    "vos_3sigma_mv": ("offset", None, 5.0),
    "idd_ua": ("supply_current", None, 600.0),
    "psrr_db": ("psrr (stretch)", 60.0, None),
    "swing_low_v": ("swing_low (stretch)", None, 0.3),
    "swing_high_v": ("swing_high (stretch)", None, 0.3),
    "area_um2": ("area (stretch)", None, 40000.0),
    "cm_headroom_v": ("check: tail at vdd/2", 0.0, None),
    "out1_headroom_v": ("check: mirror under out1", 0.0, None),
}


class Op:
    """One device's small-signal values at a corner, for W in um."""

    def __init__(self, vals, w):
        self.w = w
        for k, v in vals.items():
            setattr(self, k, v * w if k in ("id", "gm", "gds", "gmbs", "cgg", "cgd", "sid", "sid_th",
                                             "sid_fl") else v)

    @property
    def gmid(self):
        return self.gm / self.id


def interp_axis(grid, value, what):
    g = np.asarray(grid, float)
    if value < g[0] - 1e-12 or value > g[-1] + 1e-12:
        raise LutError(f"{what} {value} is off the table ({g[0]} to {g[-1]})")
    i = int(np.clip(np.searchsorted(g, value) - 1, 0, len(g) - 2))
    t = (value - g[i]) / (g[i + 1] - g[i])
    return i, t


def op_point(lut, dev, corner, L, idw, vds, vsb):
    """Values per um of W of DEV at CORNER where its drain current density is IDW (A/um)."""
    m = lut.meta
    if not any(abs(L - x) < 1e-9 for x in m["l_um"]):
        raise LutError(f"L {L} um is not in the table ({m['l_um']})")
    li = [abs(L - x) < 1e-9 for x in m["l_um"]].index(True)
    j, tj = interp_axis(m["vds"], vds, "VDS")
    k, tk = interp_axis(m["vsb"], vsb, "VSB")

    def curve(q):
        # Currents and conductances change exponentially with VDS and VSB in weak inversion:
        # interpolate their logarithms; capacitances and vth linearly.
        a = lut.grid(dev, corner, q)[li].astype(float)
        lg = q in ("id", "gm", "gds", "gmbs")
        if lg:
            a = np.log(np.maximum(a, 1e-40))
        a2 = a[:, j, :] * (1 - tj) + a[:, j + 1, :] * tj
        r = a2[:, k] * (1 - tk) + a2[:, k + 1] * tk
        return np.exp(r) if lg else r

    ids = curve("id")
    vgs = np.asarray(m["vgs"], float)
    ok = ids > 1e-15
    if idw <= ids[ok].min() or idw >= ids[ok].max():
        raise LutError(f"{dev} L={L} at {corner}: ID/W {idw:.3e} A/um is off the table")
    lg = np.log(ids[ok])
    if np.any(np.diff(lg) <= 0):
        raise LutError(f"{dev} L={L} at {corner}: the current does not rise with VGS")
    x = float(np.interp(math.log(idw), lg, vgs[ok]))
    out = {"vgs": x, "id": idw}
    for q in ("gm", "gds", "gmbs", "vth", "cgg", "cgd"):
        out[q] = float(np.interp(x, vgs, curve(q)))
    # Noise is tabulated at one VDS and VSB = 0 over VGS: read it where the drain current
    # density is the same, which is what sets both the thermal and the 1/f noise.
    jn = [abs(v - m["noise_vds"]) < 1e-9 for v in m["vds"]].index(True)
    idn = lut.grid(dev, corner, "id")[li, :, jn, 0]
    okn = idn > 1e-15
    if idw <= idn[okn].min() or idw >= idn[okn].max():
        raise LutError(f"{dev} L={L} at {corner}: ID/W {idw:.3e} A/um is off the noise table")
    xn = float(np.interp(math.log(idw), np.log(idn[okn]), vgs[okn]))
    at = lambda a: float(np.exp(np.interp(xn, vgs, np.log(np.maximum(a, 1e-40)))))
    out["sid"] = at(lut.noise(dev, corner, m["noise_f"][0], L))
    th, fl = lut.noise_parts(dev, corner, L)
    out["sid_th"], out["sid_fl"] = at(th), at(fl)
    return out


def max_gmid(lut, dev, corner, L, vds, vsb):
    m = lut.meta
    li = [abs(L - x) < 1e-9 for x in m["l_um"]].index(True)
    j = int(np.argmin(np.abs(np.asarray(m["vds"]) - vds)))
    k = int(np.argmin(np.abs(np.asarray(m["vsb"]) - vsb)))
    ids = lut.grid(dev, corner, "id")[li, :, j, k]
    gm = lut.grid(dev, corner, "gm")[li, :, j, k]
    ok = ids > 1e-12
    return float(np.max(gm[ok] / ids[ok]))


def idw_for_gmid(lut, dev, L, gmid, vds, vsb):
    """ID/W at tt, 27 C where gm/ID is GMID, from pygmid's lookup of the table."""
    top = max_gmid(lut, dev, "tt_27", L, vds, vsb)
    if gmid >= top:
        raise LutError(f"{dev} L={L}: gm/ID {gmid} is at or above the table's largest, {top:.1f}")
    lk = lut.pygmid(dev, "tt_27")
    v = float(np.squeeze(lk.lookup("ID_W", GM_ID=gmid, L=L, VDS=vds, VSB=vsb)))
    if not math.isfinite(v) or v <= 0:
        raise LutError(f"{dev} L={L}: pygmid gave no ID/W for gm/ID {gmid}")
    return v


def size(lut, budget, reader=None, primitives=None):
    """Widths, fingers and leaves of every device at tt, 27 C, each count snapped to one that
    the tiler tiles. PRIMITIVES, a dict where given, takes the primitives that build them."""
    b = dict(budget)
    b["i_fold"] = b["i_tail"] / 2 + b["i_casc"]
    sizes = {}
    for role, d in budget["devices"].items():
        if "copies" in d:
            continue
        key, factor = d["i"]
        i = b[key] * factor
        idw = idw_for_gmid(lut, d["dev"], d["L"], d["gmid"], d["vds"], d["vsb"])
        w = max(i / idw, d["area"] / d["L"])
        fw = budget["finger_w"]
        n = math.ceil(w / fw - 1e-9)
        sizes[role] = {
            "dev": d["dev"], "model": "sky130_fd_pr__" + d["dev"], "L": d["L"], "finger_w": fw,
            "fingers": n, "W": n * fw, "area_um2": n * fw * d["L"], "id": i,
            "gmid_asked": d["gmid"], "vds": d["vds"], "vsb": d["vsb"],
        }
    # The reference diode M13 mirrors into the tail: same L and finger, ratio i_tail / ibias.
    ratio = budget["i_tail"] / budget["ibias"]
    if abs(ratio - round(ratio)) > 1e-9:
        raise ValueError(f"i_tail / ibias = {ratio} is not a whole mirror ratio")
    t = sizes["tail"]
    per = max(1, math.ceil(t["fingers"] / ratio - 1e-9))
    sizes["bias"] = resize(dict(t, id=budget["ibias"]), per)
    entries = dict(budget["devices"], tail=dict(budget["devices"]["tail"], copies="bias"))
    built = snap(sizes, entries, b, reader or read_calls)
    if primitives is not None:
        primitives.update(built)
    return sizes


def resize(s, n):
    return dict(s, fingers=n, W=n * s["finger_w"], area_um2=n * s["finger_w"] * s["L"])


# HAND-OVER

# Each primitive of amp_fc2 is one ft:: call. devices: the schematic's instances that it builds,
# in the order of the call's devices (A and B of a pair, d1 ... dk of a mirror), each with its
# role in the sizes. The devices of a mirror share one gate and one source. The cascodes
# pcas_a/pcas_b and ncas_a/ncas_b share a gate but not a source, so each is a single device (a
# ratio of one entry), never a mirror of two. ld_out shares the gate and source of ld, and is
# built apart from it with the second stage.
DUMMIES = 2
TCLSH = "tclsh"
TILER = os.path.join(ROOT, "tcl", "fathomtile")
KIT = "sky130A"
KIT_FILE = os.path.join(ROOT, "kits", KIT, "kit.tcl")


def single(instance, role):
    return dict(command="mirror", devices=[(instance, role)])


PRIMITIVES = {
    "inp": dict(command="pair", pattern="ABBA/BAAB",
                devices=[("inp_a", "pair"), ("inp_b", "pair")]),
    "nb": dict(command="mirror", devices=[("nb_ref", "bias"), ("nb_tail", "tail"),
                                          ("nb_fold", "nb_fold"), ("nb_pcas", "nb_pcas"),
                                          ("nb_load", "nb_load"), ("nb_cbn", "nb_cbn")]),
    "fold": dict(command="mirror", devices=[("fold_ref", "fold_ref"), ("fold_a", "fold"),
                                            ("fold_b", "fold")]),
    "sink": dict(command="mirror", devices=[("sink_a", "sink"), ("sink_b", "sink")]),
    "ld": dict(command="mirror", devices=[("ld_ref", "ld_ref"), ("ld_level", "ld_level"),
                                          ("ld_replica", "ld_replica")]),
    "pcas_a": single("pcas_a", "pcas"),
    "pcas_b": single("pcas_b", "pcas"),
    "ncas_a": single("ncas_a", "ncas"),
    "ncas_b": single("ncas_b", "ncas"),
    "drv": single("drv", "out"),
    "ld_out": single("ld_out", "load"),
    "cbp_diode": single("cbp_diode", "cbp_diode"),
    "cbn_level": single("cbn_level", "cbn_level"),
    "cbn_follower": single("cbn_follower", "cbn_follower"),
    "cbn_replica": single("cbn_replica", "cbn_replica"),
}

# tclsh reads each call after the tiler's own files, with the option table of its command and
# ft::tile::rows or ft::tile::mirror, and prints a block of lines for it: key and value, "end".
READ_CALLS = r"""
foreach file {kit build tile pair mirror} {
    source [file join $tiler $file.tcl]
}
set kit [ft::ReadKit $kit_name $kit_file]

# The finger leaf of WIDTH where it is drawn. ft::tile::mirror refuses a leaf that is not, and
# the hand-over needs the tiling of leaves still to draw as well, so a leaf of the budget's
# finger width that is not drawn answers kit.tcl, a file that exists; whether the leaves are
# drawn is looked for in read_call. Any other width answers its own file, so a single device
# takes the finger width that the tiler will give it.
proc leaf_file {stem length width} {
    global kit kit_file finger_w
    set file [file join [dict get $kit leafdir] ${stem}_w[ft::SizeName $width]_l${length}_finger.mag]
    if {![file readable $file] && $width == $finger_w} {
        return $kit_file
    }
    return $file
}

proc read_call {call} {
    global kit
    set command [lindex $call 0]
    switch -- $command {
        pair {
            set options [ft::Options ft::pair $ft::pair_options $kit [lrange $call 1 end]]
            set rows [ft::tile::rows [dict get $options -pattern] {A B} [dict get $options -fingers]]
            set tiling [dict create split 0 finger_w [dict get $options -w] order [join $rows /]\
                            fingers [lrepeat 2 [dict get $options -fingers]]]
        }
        mirror {
            set options [ft::Options ft::mirror $ft::mirror_options $kit [lrange $call 1 end]]
            set stem [dict get $kit devices [dict get $options -dev] stem]
            set tiling [ft::tile::mirror [dict get $options -ratio] [dict get $options -w]\
                            [list leaf_file $stem [ft::SizeName [dict get $options -l]]]]
        }
        default {
            error "no command ft::$command among the primitives that the hand-over writes"
        }
    }
    set stem [dict get $kit devices [dict get $options -dev] stem]
    set width [ft::SizeName [dict get $tiling finger_w]]
    set family ${stem}_w${width}_l[ft::SizeName [dict get $options -l]]
    set drawn 1
    foreach part {finger dummy end} {
        if {![file readable [file join [dict get $kit leafdir] ${family}_$part.mag]]} { set drawn 0 }
    }
    list split [dict get $tiling split] finger_w [dict get $tiling finger_w]\
        fingers [dict get $tiling fingers] order [dict get $tiling order] family $family drawn $drawn
}

foreach call $calls {
    if {[catch {read_call $call} result]} {
        puts "error [string map {\n { }} $result]"
        continue
    }
    dict for {key value} $result {
        puts "$key $value"
    }
    puts end
}
"""


class HandoverError(Exception):
    pass


class CountError(ValueError):
    pass


def read_calls(calls):
    """The tiler's reading of each call (a Tcl list), through tclsh: a dict of split, finger_w,
    fingers, order, family (the leaf family) and drawn, or of error alone."""
    for text in [TILER, KIT_FILE] + list(calls):
        if any(c in text for c in "{}\\\n"):
            raise HandoverError(f"'{text}' holds a brace, backslash or newline, which the Tcl "
                                "script cannot quote")
    script = (f"set tiler {{{TILER}}}\nset kit_name {KIT}\nset kit_file {{{KIT_FILE}}}\n"
              f"set finger_w {number(BUDGET['finger_w'])}\n"
              f"set calls {{{' '.join('{' + c + '}' for c in calls)}}}\n" + READ_CALLS)
    try:
        r = subprocess.run([TCLSH], input=script, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise HandoverError(f"{TCLSH} is not on the PATH: size.py reads every call with the "
                            "tiler's own Tcl through it") from None
    if r.returncode != 0:
        raise HandoverError("tclsh could not read the calls: "
                            + (r.stderr.strip() or r.stdout.strip()))
    readings = []
    block = {}
    for line in r.stdout.splitlines():
        key, _, value = line.partition(" ")
        if key == "error":
            readings.append({"error": value})
        elif key == "end":
            readings.append({"split": int(block["split"]), "finger_w": block["finger_w"],
                             "fingers": [int(v) for v in block["fingers"].split()],
                             "order": block["order"], "family": block["family"],
                             "drawn": block["drawn"] == "1"})
            block = {}
        else:
            block[key] = value
    if len(readings) != len(calls) or block:
        raise HandoverError(f"tclsh read {len(readings)} of {len(calls)} calls: {r.stdout[-400:]}")
    return readings


def number(x):
    return f"{x:g}"


def call_of(name, primitive, devices):
    """The ft:: call, a Tcl list without the cell's name, that builds DEVICES (sizes in the
    order of the primitive's devices), or None where the call cannot write their counts."""
    first = devices[0]
    for s in devices:
        if (s["dev"], s["L"], s["finger_w"]) != (first["dev"], first["L"], first["finger_w"]):
            raise HandoverError(f"{name}: its devices differ in device, L or finger width")
    head = f"-dev {first['dev']}"
    if primitive["command"] == "pair":
        if len(devices) != 2 or devices[0]["fingers"] != devices[1]["fingers"]:
            return None
        return (f"pair {head} -w {number(first['finger_w'])} -l {number(first['L'])} "
                f"-fingers {first['fingers']} -pattern {primitive['pattern']} -dummies {DUMMIES}")
    # A single device is plain fingers, any count; a mirror's unit is two fingers around its
    # own drain.
    if len(devices) == 1:
        return (f"mirror {head} -w {number(first['finger_w'])} -l {number(first['L'])} "
                f"-ratio {first['fingers']} -dummies {DUMMIES}")
    if any(s["fingers"] % 2 for s in devices):
        return None
    ratio = ":".join(str(s["fingers"] // 2) for s in devices)
    return (f"mirror {head} -w {number(2 * first['finger_w'])} -l {number(first['L'])} "
            f"-ratio {ratio} -dummies {DUMMIES}")


def tiles(reading, devices):
    """Why the tiler's READING of a call does not give DEVICES their fingers, or ''."""
    if "error" in reading:
        return reading["error"]
    if reading["split"]:
        return f"its units split into fingers of {reading['finger_w']} um"
    want = [s["fingers"] for s in devices]
    if float(reading["finger_w"]) != devices[0]["finger_w"] or reading["fingers"] != want:
        return (f"it tiles fingers {reading['fingers']} of {reading['finger_w']} um, the sizes "
                f"have {want} of {number(devices[0]['finger_w'])} um")
    return ""


def snap(sizes, entries, b, reader):
    """Raises every count to the least that the tiler tiles, in place, and returns the
    primitives as the tiler reads them. In each primitive one device copies no other (the free
    one); its count rises from its own, and the copies follow with whole counts, so every
    current stays. A primitive whose devices all copy the free device of an earlier one takes
    that device's final finger current."""
    primitives = {}
    fixed = {}
    instances = [i for p in PRIMITIVES.values() for i, _ in p["devices"]]
    twice = sorted({i for i in instances if instances.count(i) > 1})
    if twice:
        raise HandoverError(f"instances in more than one primitive: {', '.join(twice)}")
    for name, p in PRIMITIVES.items():
        roles = list(dict.fromkeys(role for _, role in p["devices"]))
        unknown = [r for r in roles if r not in sizes and r not in entries]
        if unknown:
            raise HandoverError(f"{name}: the sizes have no device {', '.join(unknown)}")
        free = [r for r in roles if "copies" not in entries.get(r, {})]
        if not free:
            anchors = sorted({entries[r]["copies"] for r in roles})
            if len(anchors) != 1 or anchors[0] not in fixed:
                raise HandoverError(f"{name}: every device copies another ({', '.join(anchors)}), "
                                    "but not the one free device of an earlier primitive")
            free = anchors
        if len(free) != 1:
            raise HandoverError(f"{name}: {len(free)} of its devices copy no other, not one")
        free = free[0]
        for r in roles:
            if r != free and entries[r]["copies"] != free:
                raise HandoverError(f"{name}: {r} copies {entries[r]['copies']}, "
                                    f"which is not in {name}")
        start = sizes[free]["fingers"]
        counts = [fixed[free]] if free in fixed else list(range(start, 4 * start + 9))
        candidates = []
        for n in counts:
            trial = {free: resize(sizes[free], n)}
            try:
                for r in roles:
                    if r != free:
                        trial[r] = copy_of(r, entries[r], trial, b)
            except CountError:
                continue
            devices = [trial[role] for _, role in p["devices"]]
            call = call_of(name, p, devices)
            if call:
                candidates.append((trial, devices, call))
        readings = reader([call for _, _, call in candidates]) if candidates else []
        why = "no count gives every device whole units"
        for (trial, devices, call), reading in zip(candidates, readings):
            why = tiles(reading, devices)
            if not why:
                break
        else:
            raise HandoverError(f"{name}: no count of {free} from {counts[0]} to {counts[-1]} "
                                f"fingers tiles ({why})")
        leaves = [f"{reading['family']}_{part}" for part in ("finger", "dummy", "end")]
        for r in roles:
            if r in sizes and "tile" in sizes[r]:
                sizes[r]["primitives"].append(name)
                continue
            asked = sizes[r]["fingers"] if r == free else trial[r]["id"] / (sizes[free]["id"] / start)
            sizes[r] = dict(trial[r], fingers_asked=round(asked) if abs(asked - round(asked)) < 1e-9
                            else asked, tile=call, primitives=[name], leaf_family=reading["family"],
                            leaves=leaves, leaves_drawn=reading["drawn"])
        fixed[free] = trial[free]["fingers"]
        primitives[name] = {
            "call": call, "devices": [i for i, _ in p["devices"]],
            "roles": [r for _, r in p["devices"]], "fingers": reading["fingers"],
            "finger_w": float(reading["finger_w"]), "order": reading["order"],
            "leaf_family": reading["family"], "leaves": leaves, "leaves_drawn": reading["drawn"],
        }
    placed = {r for p in PRIMITIVES.values() for _, r in p["devices"]}
    missing = [r for r in list(sizes) + list(entries) if r not in placed]
    if missing:
        raise HandoverError(f"no primitive builds {', '.join(missing)}")
    return primitives


# Cc AND Rz

# Cc and Rz are the tiler's arrays, so each is a whole number of units or segments. The figures
# of the unit and the segment are the hand figures of designs/gallery/hand.tcl, from the kit's
# combined model cards at tt (`tclsh designs/gallery/hand.tcl` prints them).
CAP_UNIT = "cap_mim_m3_1"
CAP_PLATE = 9.64             # MIM plate of cap_mim_m3_1_unit, um a side
CAP_UNIT_F = 191.688e-15     # 2.0 fF/um2 over the plate grown by 0.15 um
CAP_MAX_UNITS = 1024         # ft::caparray -n
RES_DEV = "res_xhigh_po"
RES_SEGMENT_W = 1.0          # body width of res_xhigh_po_w1_seg, um
RES_SEGMENT_L = 0.825        # its body's l as Magic extracts it, um
RES_SEGMENT_OHM = 1782.36    # the body and both heads
RES_MAX_SEGMENTS = 256       # ft::resarray -segments
RES_DUMMIES = 1
# The schematic is held to cc_f and rz_ohm within 0.5 %. A count that misses by more is
# written with the verdict MISS, so that the estimates of any budget are still printed.
ARRAY_TOLERANCE = 0.005


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise HandoverError(f"{what}: {value!r} is not a positive number")
    return value


def nearest_count(asked, value_of, limit, what):
    """The count from 1 to LIMIT whose VALUE_OF(count) is nearest to ASKED, the smaller of two
    equally near, its value, and its miss (signed, a fraction of ASKED)."""
    positive(asked, what)
    best = None
    for n in range(1, limit + 1):
        miss = value_of(n) / asked - 1
        if best is None or abs(miss) < abs(best[1]):
            best = (n, miss)
    n, miss = best
    return n, value_of(n), miss


def array_verdict(miss):
    return "met" if abs(miss) <= ARRAY_TOLERANCE else "MISS"


def cap_array(cc_f):
    """Cc as ft::caparray units of CAP_UNIT, centred on the array's centre."""
    n, value, miss = nearest_count(cc_f, lambda k: k * CAP_UNIT_F, CAP_MAX_UNITS, "Cc")
    return {
        "call": f"caparray -unit {CAP_UNIT} -n {n} -centroid", "instance": "Cc",
        "unit": CAP_UNIT, "units": n, "w": CAP_PLATE, "l": CAP_PLATE, "unit_f": CAP_UNIT_F,
        "value_f": value, "asked_f": cc_f, "miss_pct": 100 * miss, "verdict": array_verdict(miss),
    }


def res_array(rz_ohm):
    """Rz as ft::resarray segments of RES_DEV, in parallel below one segment and in series
    from one segment up."""
    join = "parallel" if positive(rz_ohm, "Rz") < RES_SEGMENT_OHM else "series"
    if join == "parallel":
        value_of = lambda k: RES_SEGMENT_OHM / k
    else:
        value_of = lambda k: RES_SEGMENT_OHM * k
    n, value, miss = nearest_count(rz_ohm, value_of, RES_MAX_SEGMENTS, "Rz")
    return {
        "call": f"resarray -dev {RES_DEV} -w {number(RES_SEGMENT_W)} -segments {n} -{join} "
                f"-dummies {RES_DUMMIES}",
        "instance": "Rz", "dev": RES_DEV, "segments": n, "join": join, "w": RES_SEGMENT_W,
        "l": RES_SEGMENT_L, "segment_ohm": RES_SEGMENT_OHM, "value_ohm": value, "asked_ohm": rz_ohm,
        "miss_pct": 100 * miss, "verdict": array_verdict(miss),
    }


def table_corner(c):
    """The table of a locked corner: its own process at its own temperature ("sf_125"), the
    same for the nfet and the pfet."""
    return f"{c['process']}_{c['temp']:g}"


def check_tables(lut, locked):
    """Fails naming every locked corner whose table is not in LUT."""
    missing = [f"{table_corner(c)} (for {c['name']})" for c in locked
               if table_corner(c) not in lut.meta["corners"]]
    if missing:
        raise LutError(f"{lut.path} has no table at {', '.join(missing)}: run lut.py")


def copy_of(role, d, sizes, b):
    """The size of a mirror output that carries the finger current of the device it copies."""
    unit = sizes.get(d["copies"])
    if unit is None:
        raise ValueError(f"{role} copies {d['copies']}, which is not sized")
    if unit["dev"] != d["dev"] or abs(unit["L"] - d["L"]) > 1e-9:
        raise ValueError(f"{role} ({d['dev']}, L {d['L']}) cannot copy {d['copies']} "
                         f"({unit['dev']}, L {unit['L']})")
    key, factor = d["i"]
    i = b[key] * factor
    n = i / (unit["id"] / unit["fingers"])
    if abs(n - round(n)) > 1e-6 or round(n) < 1:
        raise CountError(f"{role}: {i * 1e6:.3g} uA is {n:.3f} fingers of {d['copies']}, "
                         "not a whole count")
    n = int(round(n))
    return dict(unit, fingers=n, W=n * unit["finger_w"], area_um2=n * unit["finger_w"] * unit["L"],
                id=i, gmid_asked=d["gmid"], vds=d["vds"], vsb=d["vsb"], copies=d["copies"])


def device_ops(lut, sizes, corner):
    """Every device's small-signal values at one locked corner, with its ID/W fixed."""
    c = table_corner(corner)
    ops = {}
    for role, s in sizes.items():
        ops[role] = Op(op_point(lut, s["dev"], c, s["L"], s["id"] / s["W"], s["vds"], s["vsb"]), s["W"])
    return ops


def evaluate(lut, sizes, budget, corner, rz_nom):
    """The estimates of every figure at one locked corner (a dict of the [[corner]] table),
    with the nulling resistor RZ_NOM at the nominal corner."""
    ops = device_ops(lut, sizes, corner)
    pas = lut.meta["passives"]
    cap_f = pas[{"high": "high", "low": "low"}.get(corner.get("cap"), "nom")]["cap_mim_m3_1_f_um2"] \
        / pas["nom"]["cap_mim_m3_1_f_um2"]
    res_f = pas[{"high": "high", "low": "low"}.get(corner.get("res"), "nom")]["res_xhigh_po_ohm_sq"] \
        / pas["nom"]["res_xhigh_po_ohm_sq"]
    dt = corner["temp"] - 25.0
    res_tc = 1 + RES_TC1 * dt + RES_TC2 * dt * dt
    T = corner["temp"] + 273.15
    ut = K * T / 1.602176634e-19
    m1, m0, m3, m5, m7, m9, m11, m12 = (ops[r] for r in
                                          ("pair", "tail", "fold", "pcas", "ncas", "sink", "out", "load"))
    gm1 = m1.gm
    # First stage: the cascoded output resistances up and down.
    r_up = (m5.gm + m5.gmbs) / m5.gds * (1 / (m3.gds + m1.gds))
    r_dn = (m7.gm + m7.gmbs) / m7.gds / m9.gds
    r1 = 1 / (1 / r_up + 1 / r_dn)
    r2 = 1 / (m11.gds + m12.gds + 1 / budget["rl"])
    a1 = gm1 * r1
    a2 = m11.gm * r2
    gain_db = 20 * math.log10(a1 * a2)
    cj = budget["cj_per_um"]
    cw = budget["c_wire"]
    cc = budget["cc"] * cap_f + m11.cgd
    c1 = m11.cgg - m11.cgd + m5.cgd + m7.cgd + cj * (m5.w + m7.w) + cw
    c2 = budget["cl"] + m12.cgd + cj * (m11.w + m12.w) + cw
    rz = rz_nom * res_f
    # Poles and zeros of the loop gain (the follower feeds back all of the output).
    p1 = 1 / (r1 * a2 * cc)
    p2 = m11.gm * cc / (c1 * c2 + cc * (c1 + c2))
    cf = m3.cgd + m1.cgd + m5.cgg + cj * (m3.w + m1.w) + cw           # folding node
    pf = (m5.gm + m5.gmbs) / cf
    cm = 2 * m9.cgg + m7.cgd + cj * m7.w + cw                          # mirror gate node
    mirror_pole = m9.gm / cm
    results = {}
    for tc in (1.0, res_tc):
        rzc = rz * tc
        zinv = cc * (1 / m11.gm - rzc)          # 1/z: negative is a left-half-plane zero
        p3c = 1 / (rzc * c1)
        f = np.logspace(3, 10, 4000)
        s = 2j * np.pi * f
        tf = a1 * a2 * (1 - s * zinv) * (1 + s / (2 * mirror_pole)) / (
            (1 + s / p1) * (1 + s / p2) * (1 + s / p3c) * (1 + s / pf) * (1 + s / mirror_pole))
        mag = np.abs(tf)
        if mag[-1] >= 1 or mag[0] <= 1:
            raise ValueError("the loop gain does not cross unity between 1 kHz and 10 GHz")
        i = int(np.argmax(mag < 1))
        fu = float(np.exp(np.interp(0, -np.log(mag[i - 1:i + 1]), np.log(f[i - 1:i + 1]))))
        ph = np.unwrap(np.angle(tf))
        phase = float(np.interp(math.log(fu), np.log(f), ph))
        pm = 180 + math.degrees(phase)
        t10k = float(np.abs(a1 * a2 * (1 - 2j * np.pi * 1e4 * zinv) / (
            (1 + 2j * np.pi * 1e4 / p1) * (1 + 2j * np.pi * 1e4 / p2))))
        if not results or pm < results["pm_deg"]:
            results.update(ugf_mhz=fu / 1e6, pm_deg=pm, psrr_db=20 * math.log10(t10k), rz_tc=tc)
    # Noise at 100 kHz, input-referred: both sides of the pair, folding sources and sinks.
    s_in = 2 * (m1.sid + m3.sid + m9.sid) / gm1 ** 2
    en_nv = math.sqrt(s_in) * 1e9
    # Its thermal and 1/f parts, and 4kT/gm of the same devices (gamma = 1) for comparison.
    en_th = math.sqrt(2 * (m1.sid_th + m3.sid_th + m9.sid_th) / gm1 ** 2) * 1e9
    en_fl = math.sqrt(2 * (m1.sid_fl + m3.sid_fl + m9.sid_fl) / gm1 ** 2) * 1e9
    thermal = math.sqrt(2 * 4 * K * T * (1 / gm1) * (1 + m3.gm / gm1 + m9.gm / gm1)) * 1e9
    gamma_pair = m1.sid_th / (4 * K * T * m1.gm)
    idd = (budget["ibias"] + budget["i_bias"] + 2 * (budget["i_tail"] / 2 + budget["i_casc"])
           + budget["i_out"])
    # Swing: the output device and its load need their saturation voltage, about 2/(gm/ID) in
    # strong inversion and 4 kT/q in weak; M11 carries i_out plus what the load draws at the
    # low end (gm/ID falls with the square root of the current).
    i_extra = (corner["vdd"] / 2 - 0.3) / budget["rl"]
    g11 = m11.gmid / math.sqrt((budget["i_out"] + i_extra) / budget["i_out"])
    swing_low = max(2 / g11, 4 * ut)
    swing_high = max(2 / m12.gmid, 4 * ut)
    # Headroom (design checks, not rows of the specification). The input pair at common mode
    # vdd/2 leaves the tail its drain-source voltage; M11's gate (out1) holds the cascoded
    # mirror below it. The pair's source voltage is its own bulk bias: iterate on it.
    vdsat = lambda o: max(2 / o.gmid, 4 * ut)
    s1 = sizes["pair"]
    vs = 0.8
    for _ in range(4):
        o1 = Op(op_point(lut, N, table_corner(corner), s1["L"], s1["id"] / s1["W"], s1["vds"],
                         min(max(vs, 0.0), 0.8)), s1["W"])
        vs = corner["vdd"] / 2 - o1.vgs
    cm_headroom = vs - vdsat(m0)
    out1_headroom = m11.vgs - vdsat(m9) - vdsat(m7)
    results.update(en_th_nv=en_th, en_fl_nv=en_fl, gamma_pair=gamma_pair)
    results.update(gain_db=gain_db, en_nv=en_nv, cm_headroom_v=cm_headroom,
                   out1_headroom_v=out1_headroom, en_thermal_nv=thermal, idd_ua=idd * 1e6,
                   swing_low_v=swing_low, swing_high_v=swing_high,
                   gm1_us=gm1 * 1e6, gm2_us=m11.gm * 1e6, p2_mhz=p2 / 2 / math.pi / 1e6,
                   pf_mhz=pf / 2 / math.pi / 1e6, pmirror_mhz=mirror_pole / 2 / math.pi / 1e6)
    return results, ops


def pelgrom_coefficients(lut):
    """{device: (A_VT in V um, A_beta in um)} from the table's Monte Carlo runs: the larger A_VT
    of the two areas, and the current-factor term from the two densities on the same devices."""
    coef = {}
    for dev, v in lut.meta["pelgrom"].items():
        runs = v["runs"]
        avt = max(r["avt_mv_um"] for r in runs)
        b = [r for r in runs if r["gm_id"] != 15.0][0]
        # sigma(dVgs)^2 = sigma(dVth)^2 + (sigma(dbeta/beta)/(gm/ID))^2 on the same devices.
        d2 = max(b["sigma_dvgs_mv"] ** 2 - b["sigma_dvth_mv"] ** 2, 0.0)
        abeta = math.sqrt(d2) * 1e-3 * b["gm_id"] * math.sqrt(b["w"] * b["l"])
        coef[dev] = (avt * 1e-3, abeta)
    return coef


def sigma_dvgs(coef, gmid, area):
    """sigma of the gate-voltage difference (V) of a pair of AREA um2 a side at GMID."""
    avt, abeta = coef
    return math.sqrt(avt ** 2 + (abeta / gmid) ** 2) / math.sqrt(area)


def offset(lut, sizes, budget):
    """3 sigma of the input offset at tt from the Pelgrom coefficients in the table."""
    coef = pelgrom_coefficients(lut)
    ops = device_ops(lut, sizes, {"process": "tt", "temp": 27, "vdd": 3.3})
    gm1 = ops["pair"].gm
    terms = {}
    for role in ("pair", "fold", "sink"):
        s = sizes[role]
        sv = sigma_dvgs(coef[s["dev"]], ops[role].gmid, s["W"] * s["L"])
        ref = 1.0 if role == "pair" else ops[role].gm / gm1
        terms[role] = sv * ref
    sigma = math.sqrt(sum(v ** 2 for v in terms.values()))
    return 3 * sigma * 1e3, {k: v * 1e3 for k, v in terms.items()}, coef


def area_estimate(lut, sizes, budget):
    """Layout area from the gate area and Cc: pair_abba, the gallery's signed-off pair, takes
    692.7 um2 for 96 um2 of gate with its dummies, straps and ring (7.2 times); the MIM cap
    takes its plate area and 30% for its spacing and ring."""
    pairs = {"pair", "fold", "pcas", "ncas", "sink"}
    gate = sum(s["W"] * s["L"] * (2 if role in pairs else 1) for role, s in sizes.items())
    cmim = lut.meta["passives"]["nom"]["cap_mim_m3_1_f_um2"]
    return 692.68 / 96.0 * gate + 1.3 * budget["cc"] / cmim


def judge(value, lo, hi):
    """'met' or 'MISS' for VALUE against a lower bound LO and an upper bound HI (None: none)."""
    if value is None or not math.isfinite(value):
        return "MISS"
    if lo is not None and value < lo:
        return "MISS"
    if hi is not None and value > hi:
        return "MISS"
    return "met"


def worst(values, lo, hi):
    """The (corner, value) of VALUES {corner: value} nearest to failing: the least value where
    only a lower bound is set, the greatest where an upper one is."""
    if not values:
        raise ValueError("no values to pick a worst from")
    if lo is not None and hi is None:
        return min(values.items(), key=lambda kv: (kv[1], kv[0]))
    if hi is not None and lo is None:
        return max(values.items(), key=lambda kv: (kv[1], kv[0]))
    raise ValueError("a worst needs exactly one bound")


def corners():
    with open(LIMITS, "rb") as f:
        lim = tomllib.load(f)
    out = lim.get("corner", [])
    if not out:
        raise ValueError(f"{LIMITS} lists no corner")
    return out


def commit():
    """HEAD's short hash, with '+changes' when the sizing scripts or the table differ from it
    (the sizes file itself is what this run writes)."""
    try:
        head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--",
                                os.path.join(HERE, "*.py"), LUT],
                               capture_output=True, text=True, check=True).stdout.strip()
        return head + ("+changes" if dirty else "")
    except Exception:
        return "unknown"


def run(lut_path, out_path, quiet=False):
    lut = load(lut_path)
    locked = corners()
    check_tables(lut, locked)
    budget = BUDGET
    primitives = {}
    sizes = size(lut, budget, primitives=primitives)
    ops_tt = device_ops(lut, sizes, {"process": "tt", "temp": 27, "vdd": 3.3})
    for role, s in sizes.items():
        o = ops_tt[role]
        s.update(gm_tt=o.gm, gmid_tt=o.gmid, vgs_tt=o.vgs, gds_tt=o.gds)
    rz = budget["rz_gm2"] / sizes["out"]["gm_tt"]
    per = {}
    for c in locked:
        r, _ = evaluate(lut, sizes, budget, c, rz)
        per[c["name"]] = r
    vos3, vos_terms, coef = offset(lut, sizes, budget)
    area = area_estimate(lut, sizes, budget)
    for r in per.values():
        r["area_um2"] = area
    table = []
    for fig, (row, lo, hi) in ROWS.items():
        if fig == "vos_3sigma_mv":
            table.append(dict(figure=fig, row=row, tt=vos3, worst=vos3, corner="tt (mismatch)",
                              lo=lo, hi=hi, verdict=judge(vos3, lo, hi)))
            continue
        vals = {k: v[fig] for k, v in per.items()}
        c, v = worst(vals, lo, hi)
        table.append(dict(figure=fig, row=row, tt=per["tt"][fig], worst=v, corner=c, lo=lo, hi=hi,
                          verdict=judge(v, lo, hi)))
    result = {
        "generated": "by designs/amp_fc2/sizing/size.py from lut_sky130.npz; do not edit",
        "kit": "sky130A", "commit": commit(), "date": datetime.date.today().isoformat(),
        "budget": {k: v for k, v in budget.items() if k != "devices"},
        "cc_f": budget["cc"], "rz_ohm": rz,
        "devices": sizes,
        "primitives": primitives,
        "arrays": {"cc": cap_array(budget["cc"]), "rz": res_array(rz)},
        "estimates": table,
        "offset_terms_mv": vos_terms,
        "pelgrom": {d: {"avt_mv_um": a * 1e3, "abeta_pct_um": b * 100} for d, (a, b) in coef.items()},
        "per_corner": per,
    }
    if not quiet:
        print_report(result)
    # The first line says what wrote the file: "generated" is its first key.
    text = json.dumps(result, indent=1, default=float)
    text = "{" + text[1:].lstrip()
    tmp = out_path + ".tmp"
    with open(tmp, "w") as f:
        f.write(text + "\n")
    os.replace(tmp, out_path)
    return result


def fmt(v):
    return "-" if v is None else f"{v:.3g}"


def print_report(r):
    print(f"amp_fc2 sizing on sky130A (size.py, commit {r['commit']}, {r['date']})")
    print(f"{'device':12} {'model':16} {'L':>4} {'fing':>4} {'W':>6} {'area':>6} {'ID uA':>6} "
          f"{'gm/ID':>6} {'gm uS':>7} {'VGS':>5} leaves")
    for role, s in r["devices"].items():
        print(f"{role:12} {s['dev']:16} {s['L']:4g} {s['fingers']:4d} {s['W']:6g} {s['area_um2']:6g} "
              f"{s['id'] * 1e6:6.1f} {s['gmid_tt']:6.2f} {s['gm_tt'] * 1e6:7.1f} {s['vgs_tt']:5.2f} "
              f"{s['leaf_family']}{'' if s['leaves_drawn'] else ' (not drawn yet)'}")
    print(f"Cc {r['cc_f'] * 1e12:.2f} pF, Rz {r['rz_ohm'] / 1e3:.2f} kOhm at nom")
    for a, value in ((r["arrays"]["cc"], f"{r['arrays']['cc']['value_f'] * 1e12:.4f} pF"),
                     (r["arrays"]["rz"], f"{r['arrays']['rz']['value_ohm']:.2f} ohm")):
        print(f"{a['instance']}: {a['call']} ({value}, {a['miss_pct']:+.2f} %) {a['verdict']}")
    print(f"{'figure':16} {'row':22} {'tt':>8} {'worst':>8} {'at':18} {'limit':>10} verdict")
    for e in r["estimates"]:
        lim = (">= " + fmt(e["lo"])) if e["lo"] is not None else ("<= " + fmt(e["hi"]))
        print(f"{e['figure']:16} {e['row']:22} {e['tt']:8.3g} {e['worst']:8.3g} {e['corner']:18} "
              f"{lim:>10} {e['verdict']}")
    misses = [e for e in r["estimates"] if e["verdict"] != "met"]
    print(f"{len(r['estimates']) - len(misses)} estimates met, {len(misses)} missed"
          + ("".join(f"\nMISS {e['row']}: {e['worst']:.3g} at {e['corner']}" for e in misses)))
    for a in r["arrays"].values():
        if a["verdict"] != "met":
            print(f"MISS {a['instance']}: {a['call']} is {a['miss_pct']:+.2f} % from the sizes, "
                  f"past {100 * ARRAY_TOLERANCE:g} %")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lut", default=LUT)
    ap.add_argument("--out", default=OUT)
    a = ap.parse_args()
    try:
        run(a.lut, a.out)
    except (LutError, HandoverError) as e:
        print(f"size.py: {e}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
