import numpy as np

from .events import tuning_coefficients
from .parameters import ParameterError

SEARCH_CODES = range(1, 63)
SEARCH_RESIDUAL = 0.018          # lock point against the band's middle after the neighbour comparison


def tuning_curve(parameters, code):
    """Quadratic frequency against vtune, the same curve as the event-driven loop's, as numpy poly1d."""
    return np.poly1d(tuning_coefficients(parameters, code))


def kvco_hz_per_v(parameters, code, vtune):
    return float(tuning_curve(parameters, code).deriv()(vtune))


def vtune_for(parameters, code, frequency):
    """vtune at which the band gives the frequency, inside the usable range, or None."""
    curve = tuning_curve(parameters, code)
    roots = (curve - frequency).roots
    usable = [root.real for root in np.atleast_1d(roots)
              if abs(root.imag) < 1e-9 and parameters.vtune_low - 1e-9 <= root.real <= parameters.vtune_high + 1e-9]
    if not usable:
        return None
    return min(usable, key=lambda root: abs(root - parameters.vtune_mid))


def picked_band(parameters, target_hz):
    """The code whose middle lies nearest the target, as the search and its neighbour comparison leave it."""
    return min(SEARCH_CODES, key=lambda code: abs(parameters.band_mid_hz[code] - target_hz))


def lock_window(parameters, code):
    """vtune at both ends of the lock window, the band's middle frequency plus and minus the search residual."""
    middle = parameters.band_mid_hz[code]
    ends = []
    for frequency in (middle * (1 - SEARCH_RESIDUAL), middle * (1 + SEARCH_RESIDUAL)):
        vtune = vtune_for(parameters, code, frequency)
        if vtune is None:
            raise ParameterError(f"band {code} does not reach {frequency / 1e9:.4f} GHz inside vtune")
        ends.append(vtune)
    return ends
