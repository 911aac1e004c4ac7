# ----------------------------------------------------------------------
# lookup.py  Interpolation in the gm/ID tables
# ----------------------------------------------------------------------

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from eisdrive.characterisation import tables

# Quantities that span decades are interpolated on a log scale.
LOGARITHMIC = ("ids", "gm", "gds")
TINY = 1e-30


class OutOfRange(ValueError):
    """A request outside what a table covers, naming the quantity and its range."""


class Table:
    """One device at one corner: quantities over (L, VGS, VDS) at the table width."""

    def __init__(self, path):
        self.path = str(path)
        self.meta, axes, self.data = tables.load(path)
        self.lengths_um, self.vsb, self.vgs, self.vds = axes
        self.device = self.meta["device"]
        self.corner = self.meta["corner"]
        self.w_um = self.meta["w_um"]
        # a table of one VSB holds tied source and bulk only
        self._flat = self.vsb.size == 1
        points = (np.log(self.lengths_um), self.vgs, self.vds) if self._flat else \
            (np.log(self.lengths_um), self.vsb, self.vgs, self.vds)
        self._interpolators = {}
        for quantity, values in self.data.items():
            values = values.astype(float)
            if quantity in LOGARITHMIC:
                values = np.log(np.maximum(values, TINY))
            if self._flat:
                values = values[:, 0]
            self._interpolators[quantity] = RegularGridInterpolator(points, values, method="linear")

    def __repr__(self):
        return f"Table({self.device}, {self.corner}, {self.path})"

    # ------------------------------------------------------------ ranges

    def _check(self, name, value, axis, unit):
        low, high = float(axis[0]), float(axis[-1])
        if not np.isfinite(value) or value < low or value > high:
            raise OutOfRange(f"{self.device} at {self.corner}: {name} = {value:g} {unit} is outside "
                              f"the table's {low:g} to {high:g} {unit} ({self.path})")

    def _point(self, l_um, vgs, vds, vsb):
        self._check("L", l_um, self.lengths_um, "um")
        self._check("VSB", vsb, self.vsb, "V")
        self._check("VGS", vgs, self.vgs, "V")
        self._check("VDS", vds, self.vds, "V")
        if self._flat:
            return np.array([np.log(l_um), vgs, vds])
        return np.array([np.log(l_um), vsb, vgs, vds])

    # ------------------------------------------------------------ lookups

    def at(self, quantity, l_um, vgs, vds, vsb=0.0):
        """A quantity at (L, VGS, VDS, VSB), for the table width."""
        if quantity == "gm_id":
            return self.at("gm", l_um, vgs, vds, vsb) / self.at("ids", l_um, vgs, vds, vsb)
        if quantity not in self._interpolators:
            raise OutOfRange(f"{self.device}: no quantity {quantity!r} ({', '.join(self._interpolators)}, gm_id)")
        value = float(self._interpolators[quantity](self._point(l_um, vgs, vds, vsb))[0])
        return float(np.exp(value)) if quantity in LOGARITHMIC else value

    def gm_id_range(self, l_um, vds, vsb=0.0):
        """The gm/ID that the table reaches at (L, VDS, VSB), from strong to weak inversion."""
        self._point(l_um, self.vgs[0], vds, vsb)
        values = np.array([self.at("gm_id", l_um, vgs, vds, vsb) for vgs in self.vgs])
        peak = int(np.argmax(values))
        return float(values[-1]), float(values[peak]), float(self.vgs[peak])

    def vgs_for(self, gm_id, l_um, vds, vsb=0.0):
        """The VGS at which the device runs at this gm/ID, on the side above the peak."""
        low, high, vgs_peak = self.gm_id_range(l_um, vds, vsb)
        if not np.isfinite(gm_id) or gm_id < low or gm_id > high:
            raise OutOfRange(f"{self.device} at {self.corner}: gm/ID = {gm_id:g} /V is outside the "
                             f"{low:.4g} to {high:.4g} /V that the table reaches at L = {l_um:g} um, "
                             f"VDS = {vds:g} V, VSB = {vsb:g} V ({self.path})")
        if gm_id == high:
            return vgs_peak
        return brentq(lambda vgs: self.at("gm_id", l_um, vgs, vds, vsb) - gm_id, vgs_peak, float(self.vgs[-1]),
                      xtol=1e-6)

    def by_gm_id(self, quantity, gm_id, l_um, vds, vsb=0.0):
        """A quantity at (L, gm/ID, VDS, VSB); currents and conductances for the table width."""
        return self.at(quantity, l_um, self.vgs_for(gm_id, l_um, vds, vsb), vds, vsb)

    def vgs_for_current(self, current, w_um, l_um, vds, vsb=0.0):
        """The VGS at which a device of width w_um carries this current."""
        density = current * self.w_um / w_um
        low = self.at("ids", l_um, float(self.vgs[0]), vds, vsb)
        high = self.at("ids", l_um, float(self.vgs[-1]), vds, vsb)
        if not np.isfinite(density) or density < low or density > high:
            raise OutOfRange(f"{self.device} at {self.corner}: {current:g} A in W = {w_um:g} um is outside the "
                             f"{low * w_um / self.w_um:.4g} to {high * w_um / self.w_um:.4g} A that the table "
                             f"reaches at L = {l_um:g} um, VDS = {vds:g} V, VSB = {vsb:g} V ({self.path})")
        return brentq(lambda vgs: np.log(self.at("ids", l_um, vgs, vds, vsb) / density),
                      float(self.vgs[0]), float(self.vgs[-1]), xtol=1e-7)


def open_tables(paths):
    """{corner: {device: Table}} from the paths that tables.build returns."""
    return {corner: {device: Table(path) for device, path in devices.items()} for corner, devices in paths.items()}
