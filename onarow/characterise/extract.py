"""Device figures from transfer and output curves"""

import math

import numpy as np

from onarow.measure.wrdata import DataError

LN10 = math.log(10)

# The swing is the slope of a straight line through log10(ID) over this much VGS
SWING_WINDOW_V = 0.1

# DIBL is read as the VGS shift at this current per square, well below threshold
DIBL_CURRENT_A = 10e-9

# ngspice resolves branch currents in steps of about 4.3e-19 A here, so a current is
# read only where one step is below 1% of it
FLOOR_A = 5e-17


def check_sweep(sweep, currents, start, stop, name):
    """A sweep that rises from start to stop and currents that are finite and above zero."""
    if sweep.ndim != 1 or sweep.size < 5:
        raise DataError(f"the {name} sweep has {sweep.size} points")
    if np.any(np.diff(sweep) <= 0):
        raise DataError(f"the {name} sweep does not rise")
    if abs(sweep[0] - start) > 1e-9 or abs(sweep[-1] - stop) > 1e-6 * max(abs(stop), 1e-3):
        raise DataError(f"the {name} sweep runs from {sweep[0]:g} to {sweep[-1]:g} V, not {start:g} to {stop:g} V")
    if currents.shape[0] != sweep.size or not np.all(np.isfinite(currents)):
        raise DataError(f"the {name} currents are not one finite value per sweep point")


def positive(currents, name):
    """Currents that flow the right way, where they are large enough to be read at all."""
    if np.any(currents < -FLOOR_A):
        raise DataError(f"the {name} current flows backwards (least {np.min(currents):g} A)")
    if np.max(currents) < FLOOR_A:
        raise DataError(f"the {name} current never rises above {FLOOR_A:g} A")


def off_current(ids):
    """The current at the start of the sweep, or NaN where it is below FLOOR_A."""
    return float(ids[0]) if ids[0] >= FLOOR_A else math.nan


def linear_threshold(vgs, ids, vds):
    """Threshold by linear extrapolation at the maximum gm, less VDS/2, and that gm."""
    gm = np.gradient(ids, vgs)
    peak = int(np.argmax(gm))
    if peak == 0 or peak == vgs.size - 1:
        raise DataError(f"the largest gm lies at the end of the sweep (VGS = {vgs[peak]:g} V)")
    if gm[peak] <= 0:
        raise DataError("the linear transfer curve never rises")
    return float(vgs[peak] - ids[peak] / gm[peak] - vds / 2), float(gm[peak])


def gate_voltage_at(vgs, ids, current, name):
    """VGS at which a rising transfer curve first reaches a current, by log interpolation."""
    positive(ids, name)
    above = np.nonzero(ids >= current)[0]
    if above.size == 0 or above[0] == 0 or current < FLOOR_A:
        raise DataError(f"the {name} curve does not cross {current:g} A inside the sweep")
    upper = above[0]
    lower = upper - 1
    if ids[lower] < FLOOR_A:
        raise DataError(f"the {name} curve jumps to {current:g} A from below {FLOOR_A:g} A")
    fraction = (math.log(current) - math.log(ids[lower])) / (math.log(ids[upper]) - math.log(ids[lower]))
    return float(vgs[lower] + fraction * (vgs[upper] - vgs[lower]))


def dibl_shift(vgs, linear, saturation, squares):
    """The VGS by which the saturation curve leads the linear one at DIBL_CURRENT_A per square."""
    current = DIBL_CURRENT_A * squares
    return gate_voltage_at(vgs, linear, current, "linear") - gate_voltage_at(vgs, saturation, current, "saturation")


def least_swing(vgs, ids, below, window=SWING_WINDOW_V):
    """The least subthreshold swing in V per decade below a gate voltage, and the middle of its window.

    Each swing is the inverse slope of a line fitted to log10(ID) over a sliding VGS window.
    """
    positive(ids, "transfer")
    step = float(np.median(np.diff(vgs)))
    points = int(round(window / step)) + 1
    usable = np.nonzero(vgs <= below)[0]
    if usable.size < points:
        raise DataError(f"fewer than {points} points below {below:g} V to fit the swing")
    decades = np.log10(np.maximum(ids, FLOOR_A))
    best, middle = None, None
    for start in range(0, usable[-1] - points + 2):
        span = slice(start, start + points)
        if np.any(ids[span] < FLOOR_A):
            continue
        slope = np.polyfit(vgs[span], decades[span], 1)[0]
        if slope <= 0:
            continue
        swing = 1 / slope
        if best is None or swing < best:
            best, middle = swing, float(np.mean(vgs[span]))
    if best is None:
        raise DataError("the transfer curve never rises below threshold")
    return float(best), middle


def unit_current(vgs, ids, threshold, squares):
    """I_D0 of eq. (10): the drain current at VGS = Vt, per square."""
    positive(ids, "transfer")
    if not vgs[0] <= threshold <= vgs[-1]:
        raise DataError(f"the threshold {threshold:g} V lies outside the sweep")
    upper = int(np.searchsorted(vgs, threshold))
    if ids[max(upper - 1, 0)] < FLOOR_A or ids[upper] < FLOOR_A:
        raise DataError(f"the current at the threshold {threshold:g} V is below {FLOOR_A:g} A")
    return float(math.exp(np.interp(threshold, vgs, np.log(np.maximum(ids, FLOOR_A)))) / squares)


def off_current_eq10(unit, squares, threshold, swing, source=0.0):
    """Eq. (10): I_D0 W/L 10^(-(vS + Vt)/S)."""
    if swing <= 0:
        raise DataError(f"the swing {swing:g} V per decade is not positive")
    return unit * squares * 10 ** (-(source + threshold) / swing)


def on_resistance(vds, ids):
    """Ron from a line through the output curve near VDS = 0."""
    slope = np.polyfit(vds, ids, 1)[0]
    if slope <= 0:
        raise DataError("the output curve does not rise near VDS = 0")
    return float(1 / slope)


def mobility_capacitance(gm_peak, squares, vds):
    """uCox from the largest linear gm, gm = uCox W/L VDS."""
    return gm_peak / (squares * vds)


def on_resistance_eq1(mu_cox, squares, overdrive):
    """Eq. (1): 1 / (uCox W/L Von)."""
    if overdrive <= 0:
        raise DataError(f"the overdrive {overdrive:g} V is not positive")
    return 1 / (mu_cox * squares * overdrive)
