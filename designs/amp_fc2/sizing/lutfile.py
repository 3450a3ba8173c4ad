"""Reads lut_sky130.npz, the tables that lut.py writes, and looks values up in them.

A missing file, a missing array or one of the wrong shape is a LutError that names the file:
nothing is guessed.
"""
import json
import os
import pickle
import tempfile

import numpy as np


class LutError(Exception):
    pass


class Lut:
    def __init__(self, path):
        self.path = path
        if not os.path.exists(path):
            raise LutError(f"no lookup table {path}: run designs/amp_fc2/sizing/lut.py")
        try:
            with np.load(path, allow_pickle=False) as z:
                self.data = {k: z[k] for k in z.files}
            self.meta = json.loads(str(self.data["meta"]))
        except LutError:
            raise
        except Exception as e:
            raise LutError(f"{path} is not a lookup table of lut.py: {e}") from e
        m = self.meta
        for key in ("l_um", "vgs", "vds", "vsb", "corners", "quantities", "noise_f", "pelgrom"):
            if key not in m:
                raise LutError(f"{path}: metadata has no '{key}'")
        self.devices = sorted({k.split("/")[0] for k in self.data if "/" in k})
        if not self.devices:
            raise LutError(f"{path}: no device tables")
        shape = (len(m["corners"]), len(m["quantities"]), len(m["l_um"]), len(m["vgs"]),
                 len(m["vds"]), len(m["vsb"]))
        nshape = (len(m["corners"]), len(m["noise_f"]), len(m["l_um"]), len(m["vgs"]))
        pshape = (len(m["corners"]), 2, len(m["l_um"]), len(m["vgs"]))
        for dev in self.devices:
            for name, want in (("table", shape), ("noise", nshape), ("noise_parts", pshape)):
                a = self.data.get(f"{dev}/{name}")
                if a is None or a.shape != want:
                    got = None if a is None else a.shape
                    raise LutError(f"{path}: {dev}/{name} has shape {got}, not {want}")
                if not np.all(np.isfinite(a)):
                    raise LutError(f"{path}: {dev}/{name} holds values that are not numbers")

    def _index(self, axis, value, what):
        vals = self.meta[axis]
        for i, v in enumerate(vals):
            if abs(v - value) < 1e-9:
                return i
        raise LutError(f"{what} {value} is not on the table's grid {vals}")

    def corner(self, corner):
        if corner not in self.meta["corners"]:
            raise LutError(f"corner {corner} is not in {self.path}: {self.meta['corners']}")
        return self.meta["corners"].index(corner)

    def grid(self, dev, corner, q):
        """The array [L, VGS, VDS, VSB] of quantity Q of DEV at CORNER (per um of W)."""
        if dev not in self.devices:
            raise LutError(f"device {dev} is not in {self.path}: {self.devices}")
        if q not in self.meta["quantities"]:
            raise LutError(f"quantity {q} is not in {self.path}: {self.meta['quantities']}")
        return self.data[f"{dev}/table"][self.corner(corner), self.meta["quantities"].index(q)]

    def at(self, dev, corner, q, L, vgs, vds, vsb):
        """Q at a point of the grid (no interpolation: a point off the grid is an error)."""
        a = self.grid(dev, corner, q)
        return float(a[self._index("l_um", L, "L"), self._index("vgs", vgs, "VGS"),
                       self._index("vds", vds, "VDS"), self._index("vsb", vsb, "VSB")])

    def noise(self, dev, corner, f, L):
        """Drain current noise density (A^2/Hz per um of W) over VGS at the noise VDS."""
        a = self.data[f"{dev}/noise"][self.corner(corner)]
        return a[self._index("noise_f", f, "frequency"), self._index("l_um", L, "L")]

    def noise_parts(self, dev, corner, L):
        """(thermal, 1/f at the first noise frequency) over VGS, A^2/Hz per um of W."""
        a = self.data[f"{dev}/noise_parts"][self.corner(corner)]
        i = self._index("l_um", L, "L")
        return a[0, i], a[1, i]

    def pygmid(self, dev, corner):
        """A pygmid Lookup of DEV at CORNER: pygmid reads a pickled dict of arrays."""
        import pygmid
        m = self.meta
        d = {"L": np.array(m["l_um"], float), "VGS": np.array(m["vgs"], float),
             "VDS": np.array(m["vds"], float), "VSB": np.array(m["vsb"], float), "W": 1.0}
        names = {"id": "ID", "gm": "GM", "gds": "GDS", "gmbs": "GMB", "vth": "VT",
                 "cgg": "CGG", "cgd": "CGD"}
        for q, key in names.items():
            d[key] = self.grid(dev, corner, q).astype(float)
        with tempfile.NamedTemporaryFile(suffix=".pkl", delete=False) as f:
            pickle.dump(d, f)
            name = f.name
        try:
            return pygmid.Lookup(name)
        finally:
            os.unlink(name)


def load(path):
    return Lut(path)
