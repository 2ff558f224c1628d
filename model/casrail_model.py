# ----------------------------------------------------------------------------
# casrail_model.py  Casrail small-signal and matching model
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

# Mismatch of the kit's sg13_hv devices, one sigma of one device of W L in
# um2: threshold in V um, current factor in um, width and length in m. From
# the IHP SG13G2 open PDK, ngspice MOS model library, mismatch parameters of
# the high-voltage MOS devices (delvto_mm, factuo_mm, dw_mm, dl_mm).
MATCHING = {
    "nmos": {"threshold": 7.0e-3, "factor": 5.0e-3, "width": 3e-9, "length": 3e-9},
    "pmos": {"threshold": 4.5e-3, "factor": 4.0e-3, "width": 3e-9, "length": 3e-9},
}


class ModelError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# ----------------------------------------------------------------------------
# Input pairs and current switches
# ----------------------------------------------------------------------------

def pair_gm(current, specific_current, slope, temp_c):
    """Transconductance of one device of a pair that carries current in all.

    EKV interpolation: gm = Id / (n UT) * 2 / (1 + sqrt(1 + 4 IC)), with
    Id = current / 2 and IC = Id / specific_current. Strong inversion gives
    gm in proportion to sqrt(current), weak inversion to current.
    """
    drain = np.maximum(np.asarray(current, dtype=float), 0.0) / 2
    coefficient = drain / specific_current
    return drain / (slope * thermal_voltage(temp_c)) * 2 / (1 + np.sqrt(1 + 4 * coefficient))


def low_switch_share(vcm, centre, width):
    """Share of the N tail that the low switch takes, 1 at the bottom rail."""
    return 1 / (1 + np.exp((np.asarray(vcm, dtype=float) - centre) / width))


def high_switch_share(vcm, centre, width):
    """Share of the P tail that the high switch takes, 1 at the top rail."""
    return 1 / (1 + np.exp(-(np.asarray(vcm, dtype=float) - centre) / width))


def pair_currents(low_share, high_share, tail_n, tail_p, ratio_low, ratio_high):
    """N and P pair currents with both switches and their mirrors.

    The low switch takes low_share of the N tail and its mirror adds
    ratio_low times that to the P tail, and the high switch does the same the
    other way:
        I_ntail = tail_n + ratio_high * high_share * I_ptail
        I_ptail = tail_p + ratio_low  * low_share  * I_ntail
    The two mirrors form a positive loop, which latches once its gain
    ratio_low * ratio_high * low_share * high_share reaches 1.
    """
    low_share = np.asarray(low_share, dtype=float)
    high_share = np.asarray(high_share, dtype=float)
    loop = ratio_low * ratio_high * low_share * high_share
    if np.any(loop >= 1):
        raise ModelError(f"the mirror loop gain reaches {float(np.max(loop)):.3g}, "
                         f"so the input stage latches")
    n_tail = (tail_n + ratio_high * high_share * tail_p) / (1 - loop)
    p_tail = (tail_p + ratio_low * low_share * tail_n) / (1 - loop)
    return (1 - low_share) * n_tail, (1 - high_share) * p_tail


@dataclass
class InputStage:
    temp_c: float
    tail_n: float
    tail_p: float
    ratio_low: float
    ratio_high: float
    low_centre: float
    low_width: float
    high_centre: float
    high_width: float
    specific_n: float
    slope_n: float
    specific_p: float
    slope_p: float

    def currents(self, vcm):
        return pair_currents(low_switch_share(vcm, self.low_centre, self.low_width),
                             high_switch_share(vcm, self.high_centre, self.high_width),
                             self.tail_n, self.tail_p, self.ratio_low, self.ratio_high)

    def gm(self, vcm):
        """Device transconductance of the N pair and of the P pair."""
        n_pair, p_pair = self.currents(vcm)
        return (pair_gm(n_pair, self.specific_n, self.slope_n, self.temp_c),
                pair_gm(p_pair, self.specific_p, self.slope_p, self.temp_c))


def fit_input_stage(vcm, n_pair, p_pair, g_n, g_p, temp_c, ratio=3.0):
    """Input stage parameters from pair currents and transconductances.

    vcm, n_pair and p_pair come from a DC sweep of the pair currents; g_n and
    g_p are the device transconductances of each pair at the same points.
    """
    vcm, n_pair, p_pair, g_n, g_p = (np.asarray(array, dtype=float)
                                     for array in (vcm, n_pair, p_pair, g_n, g_p))
    if not (vcm.shape == n_pair.shape == p_pair.shape == g_n.shape == g_p.shape):
        raise ModelError("pair currents and transconductances differ in length")
    if n_pair.max() <= 0 or p_pair.max() <= 0:
        raise ModelError("a pair current is never positive over the sweep")

    # switches from the current sweep
    scale = max(n_pair.max(), p_pair.max())
    middle = vcm[np.argmin(np.abs(n_pair - p_pair))]
    span = vcm[-1] - vcm[0]

    def currents(x):
        shares = (low_switch_share(vcm, x[4], x[5]), high_switch_share(vcm, x[6], x[7]))
        return pair_currents(*shares, *x[:4])

    def current_error(x):
        try:
            model_n, model_p = currents(x)
        except ModelError:
            return np.full(2 * vcm.size, 1e3)
        return np.concatenate([model_n - n_pair, model_p - p_pair]) / scale

    tail = 0.5 * (np.interp(middle, vcm, n_pair) + np.interp(middle, vcm, p_pair))
    start = [tail, tail, ratio, ratio, middle - 0.25 * span, 0.05, middle + 0.25 * span, 0.05]
    lower = [0.1 * tail, 0.1 * tail, 0.1, 0.1, vcm[0] - 1, 1e-3, vcm[0] - 1, 1e-3]
    upper = [10 * tail, 10 * tail, 10, 10, vcm[-1] + 1, 1.0, vcm[-1] + 1, 1.0]
    switches = least_squares(current_error, start, bounds=(lower, upper), x_scale="jac")
    if not switches.success:
        raise ModelError(f"the switch fit failed: {switches.message}")

    # pairs from their transconductance against their own current
    def pair_fit(current, gm, name):
        used = current > 0.05 * current.max()
        if np.count_nonzero(used) < 3:
            raise ModelError(f"the {name} pair conducts at fewer than three points")

        def gm_error(x):
            return pair_gm(current[used], math.exp(x[0]), x[1], temp_c) / gm[used] - 1

        result = least_squares(gm_error, [math.log(current.max() / 10), 1.3],
                               bounds=([math.log(1e-9), 1.0], [math.log(1e-3), 3.0]))
        if not result.success:
            raise ModelError(f"the {name} pair fit failed: {result.message}")
        return math.exp(result.x[0]), float(result.x[1])

    specific_n, slope_n = pair_fit(n_pair, g_n, "N")
    specific_p, slope_p = pair_fit(p_pair, g_p, "P")
    return InputStage(temp_c, *[float(value) for value in switches.x],
                      specific_n, slope_n, specific_p, slope_p)


# ----------------------------------------------------------------------------
# Summing and output stages
# ----------------------------------------------------------------------------

def two_pole(s, gain, pole1, pole2, zero_time):
    """Two-pole transfer with its zero: gain (1 - s tz) / ((1 + s/p1)(1 + s/p2)).

    zero_time is 1/z, positive for a right-half-plane zero (Miller
    feedthrough) and negative once the nulling resistor moves it left.
    """
    return gain * (1 - s * zero_time) / ((1 + s / pole1) * (1 + s / pole2))


def mirror(s, zero, pole):
    """Current transfer of the summing stage's mirror, a pole-zero pair."""
    return (1 + s / zero) / (1 + s / pole)


def log_error(model, measured):
    ratio = np.log(model / measured)
    return np.concatenate([ratio.real, ratio.imag])


def fit_two_pole(frequency, response, band):
    """Two-pole parameters of a transimpedance.

    The DC gain is the response at the lowest frequency. The product of gain
    and first pole, the second pole and the zero are fitted inside band (low,
    high), where they set the unity-gain frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if np.any(response == 0):
        raise ModelError("a transimpedance is exactly zero")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4:
        raise ModelError(f"fewer than four points between {band[0]:.4g} and {band[1]:.4g} Hz")
    gain = math.copysign(abs(response[0]), response[0].real)
    s = 2j * np.pi * frequency[inside]
    top = 2 * np.pi * band[1]
    product = abs(response[inside][0] * s[0])

    def error(x):
        pole1 = product * math.exp(x[0]) / abs(gain)
        return log_error(two_pole(s, gain, pole1, top * math.exp(x[1]), x[2] / top),
                         response[inside])

    result = least_squares(error, [0.0, 0.0, 0.0])
    if not result.success:
        raise ModelError(f"the two-pole fit failed: {result.message}")
    return {"gain": float(gain), "pole1": product * math.exp(result.x[0]) / abs(gain),
            "pole2": top * math.exp(result.x[1]), "zero_time": result.x[2] / top}


def fit_mirror(frequency, transfer, band):
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise ModelError(f"fewer than three points between {band[0]:.4g} and {band[1]:.4g} Hz")
    s = 2j * np.pi * frequency[inside]
    transfer = np.asarray(transfer, dtype=complex)[inside]
    top = 2 * np.pi * band[1]

    def error(x):
        return log_error(mirror(s, top * math.exp(x[0]), top * math.exp(x[1])), transfer)

    result = least_squares(error, [1.0, 0.0])
    if not result.success:
        raise ModelError(f"the mirror fit failed: {result.message}")
    return {"zero": top * math.exp(result.x[0]), "pole": top * math.exp(result.x[1])}


# ----------------------------------------------------------------------------
# Loop gain and its unity-gain frequency
# ----------------------------------------------------------------------------

@dataclass
class Stage:
    """Transimpedance from the input stage's drain currents to the output.

    A current drawn from dn_p reaches the output through the right branch
    directly, one drawn from dn_m through the mirror first. The P pair's
    currents enter the same two branches from below.
    """
    direct_n: dict
    direct_p: dict
    mirror_n: dict
    mirror_p: dict

    def transimpedances(self, s):
        direct_n = two_pole(s, **self.direct_n)
        direct_p = two_pole(s, **self.direct_p)
        return {"np": direct_n, "nm": -direct_n * mirror(s, **self.mirror_n),
                "pp": direct_p, "pm": -direct_p * mirror(s, **self.mirror_p)}


def port_currents(g_n, g_p, common_n, common_p):
    """Drain currents for a unit drive of inp alone (inn held).

    The differential part is the pair's device transconductance, and half of
    the drive is common mode, which each pair turns into equal currents at
    its two drains: common_n and common_p are those drains' sums.
    """
    return {"np": (common_n + g_n) / 2, "nm": (common_n - g_n) / 2,
            "pp": (common_p - g_p) / 2, "pm": (common_p + g_p) / 2}


def loop_gain(s, currents, stage):
    impedances = stage.transimpedances(s)
    return sum(impedances[port] * currents[port] for port in impedances)


def unity_gain_frequency(frequency, gain):
    """First frequency where |gain| falls through 1, log-interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    if magnitude.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the frequencies do not increase")
    if magnitude[0] <= 1:
        raise ModelError(f"|A| is already at or below 1 at {frequency[0]:.4g} Hz")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise ModelError(f"|A| is still above 1 at {frequency[-1]:.4g} Hz")
    upper = below[0]
    level = np.log(magnitude[upper - 1:upper + 1])
    fraction = level[0] / (level[0] - level[1])
    return float(np.exp(np.log(frequency[upper - 1])
                        + fraction * np.log(frequency[upper] / frequency[upper - 1])))


def gain_error(loop, ideal_gain):
    """Error of a non-inverting gain 1/beta with open-loop gain A, in percent."""
    closed = ideal_gain / (1 + ideal_gain / loop)
    return 100 * (1 - abs(closed) / ideal_gain)


def worst_error(model, reference):
    """Largest difference of model from reference, in percent of reference."""
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if model.shape != reference.shape or model.size == 0:
        raise ModelError("model and reference differ in length or are empty")
    if np.any(reference <= 0):
        raise ModelError("a reference value is not positive")
    return float(np.max(np.abs(model / reference - 1)) * 100)


def ratio(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(values <= 0):
        raise ModelError("a bandwidth is not positive")
    return float(values.max() / values.min())


# ----------------------------------------------------------------------------
# Offset from matched groups
# ----------------------------------------------------------------------------

@dataclass
class MatchedGroup:
    name: str
    kind: str        # nmos or pmos
    width: float     # one unit, m
    length: float
    units: int       # per side
    gm: float        # per side, S
    current: float   # per side, A


def group_offset(group, input_gm):
    """Input-referred offset sigma of one matched group, in volts.

    The two sides differ by sqrt(2) times one side's sigma, and one side of
    `units` equal devices averages their draws. A threshold step is referred
    to the input by gm / G, a current-factor step by I / G.
    """
    coefficients = MATCHING[group.kind]
    area_um2 = group.width * group.length * 1e12
    threshold = math.sqrt(2 / group.units) * coefficients["threshold"] / math.sqrt(area_um2)
    factor = math.sqrt(2 / group.units) * math.sqrt(
        coefficients["factor"] ** 2 / area_um2
        + (coefficients["width"] / group.width) ** 2
        + (coefficients["length"] / group.length) ** 2)
    return math.hypot(group.gm * threshold, group.current * factor) / input_gm


def offset_sigma(groups, input_gm):
    if input_gm <= 0:
        raise ModelError("the input transconductance is not positive")
    terms = {group.name: group_offset(group, input_gm) for group in groups}
    return math.sqrt(sum(term ** 2 for term in terms.values())), terms


# ----------------------------------------------------------------------------
# Offset trim
# ----------------------------------------------------------------------------

def trim_offset(current, input_gm):
    """Input-referred offset that a trim current moves, in volts.

    The DAC adds its current to one folding node, where a pair's signal
    current arrives too, so the output moves as for an input of I / G. A fold
    sink's current error enters the offset sum with the same weight.
    """
    if np.any(np.asarray(input_gm, dtype=float) <= 0):
        raise ModelError("the input transconductance is not positive")
    return np.asarray(current, dtype=float) / input_gm


def dac_currents(bit_currents):
    """DAC current at every magnitude code, I(m) = sum over k of b_k(m) I_k.

    Each bit's units and switch are a current source of their own, so a
    code's current is the sum of its bits' currents.
    """
    bit_currents = np.asarray(bit_currents, dtype=float)
    if bit_currents.size != 6:
        raise ModelError(f"{bit_currents.size} bit currents, expected 6")
    codes = np.arange(64)
    bits = (codes[:, None] >> np.arange(6)) & 1
    return bits @ bit_currents


def trim_steps(currents):
    """Current steps between neighbouring magnitude codes, from code 0 up."""
    currents = np.asarray(currents, dtype=float)
    if currents.size != 64:
        raise ModelError(f"{currents.size} trim codes, expected 64")
    return np.diff(currents)


def trim_code(offset, currents, input_gm):
    """Magnitude code that the search with the half-step unit ends on.

    Each trial keeps its bit while the offset is still larger than the code's
    correction less half a step, so the code is the one whose correction lies
    nearest to the offset.
    """
    corrections = trim_offset(currents, input_gm)
    if abs(offset) > corrections[-1] + 0.5 * (corrections[-1] - corrections[-2]):
        raise ModelError(f"an offset of {offset * 1e3:.3f} mV lies beyond the trim range")
    return int(np.argmin(np.abs(corrections - abs(offset))))


def trim_residual(current, input_gm, reference_gm):
    """Offset left where G differs from the G at which the code was found.

    The code cancels I / G_ref there, and I / G elsewhere.
    """
    return current / reference_gm - current / np.asarray(input_gm, dtype=float)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def flicker_corner(frequency, density, floor_from):
    """Frequency where the density's power reaches twice its white floor.

    The floor is the mean power above floor_from, and the corner is taken on
    a straight line in log power against log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    white = frequency >= floor_from
    if np.count_nonzero(white) < 2 or np.count_nonzero(~white) < 2:
        raise ModelError(f"the spectrum does not span {floor_from:.4g} Hz")
    floor = float(np.mean(power[white]))
    above = np.flatnonzero(power > 2 * floor)
    if above.size == 0:
        raise ModelError("the density never rises to twice its white floor")
    last = above[-1]
    if last + 1 >= frequency.size:
        raise ModelError("the density stays above twice its floor to the end")
    level = np.log(power[last:last + 2])
    fraction = (level[0] - math.log(2 * floor)) / (level[0] - level[1])
    return float(np.exp(np.log(frequency[last])
                        + fraction * np.log(frequency[last + 1] / frequency[last])))
