"""gm/ID, ID/W and intrinsic figures from ngspice DC sweeps."""

import numpy as np


def gm_over_id(vgs, ids):
    """gm/ID in 1/V, as the derivative of ln(ID) against VGS."""
    vgs = np.asarray(vgs, dtype=float)
    ids = np.abs(np.asarray(ids, dtype=float))
    if vgs.ndim != 1 or vgs.shape != ids.shape or vgs.size < 3:
        raise ValueError("gm/ID needs two equal 1-D sweeps of at least 3 points")
    if not np.all(np.diff(vgs) > 0):
        raise ValueError("VGS must rise monotonically")
    if np.any(ids <= 0) or not np.all(np.isfinite(ids)):
        raise ValueError("drain current must be finite and non-zero")
    return np.gradient(np.log(ids), vgs)


def transit_frequency(gm, cgg):
    """fT = gm / (2 pi Cgg)."""
    return np.asarray(gm) / (2 * np.pi * np.asarray(cgg))
