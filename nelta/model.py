"""Model of the macro's read and retention, from the parameters that the block runs give."""
import math

import numpy as np
from scipy import interpolate, optimize, stats

BITS = 256

# Mismatch coefficients of the kit's SG13G2 MOS models ("ngspice mismatch parameters", lv and hv files).
# The threshold (delvto, V um) and the mobility factor (factuo, um) scale as A / sqrt(W L); the width and
# length (dw and dl, um) move by the same amount at every size.
MISMATCH = {
    "sg13_lv_nmos": {"delvto": 3.9e-3, "factuo": 5.0e-3, "w": 4e-3, "l": 2e-3},
    "sg13_lv_pmos": {"delvto": 2.2e-3, "factuo": 3.3e-3, "w": 4e-3, "l": 2e-3},
    "sg13_hv_nmos": {"delvto": 7.0e-3, "factuo": 5.0e-3, "w": 3e-3, "l": 3e-3},
    "sg13_hv_pmos": {"delvto": 4.5e-3, "factuo": 4.0e-3, "w": 3e-3, "l": 3e-3},
}
MISMATCH_TERMS = ("delvto", "factuo", "w", "l")


def _finite(*values):
    for value in values:
        if not np.all(np.isfinite(np.asarray(value, float))):
            raise ValueError("an input of the model is not a number")


def _positive(**values):
    _finite(*values.values())
    for name, value in values.items():
        if np.any(np.asarray(value, float) <= 0):
            raise ValueError(f"{name} must be positive, not {value!r}")


def _correlation(value):
    _finite(value)
    if not -1 <= value <= 1:
        raise ValueError("a correlation lies between -1 and 1")


def _coefficients(device, width, length):
    if device not in MISMATCH:
        raise ValueError(f"no mismatch coefficient for {device!r}")
    _positive(width=width, length=length)
    return MISMATCH[device]


def threshold_sigma(device, width, length):
    """Threshold sigma of one device: sigma = A / sqrt(W L), W and L in um."""
    return _coefficients(device, width, length)["delvto"] / math.sqrt(width * length)


def mismatch_sigmas(device, width, length):
    """One sigma of each mismatch term of a device, W and L in um.

    delvto: A_vt / sqrt(W L) in V, factuo: A_u / sqrt(W L) as a fraction of the mobility,
    w and l: dw and dl in um.
    """
    coefficients = _coefficients(device, width, length)
    root_area = math.sqrt(width * length)
    return {
        "delvto": coefficients["delvto"] / root_area,
        "factuo": coefficients["factuo"] / root_area,
        "w": coefficients["w"],
        "l": coefficients["l"],
    }


def linear_sigma(changes):
    """Sigma of a figure from its change under a one-sigma move of each independent term: sqrt(sum of dX_i^2)."""
    changes = np.asarray(changes, float)
    if changes.ndim != 1 or len(changes) == 0:
        raise ValueError("the sigma needs one change per term")
    _finite(changes)
    return float(np.sqrt(np.sum(changes ** 2)))


def central_change(plus, minus):
    """Change of a figure per one-sigma move, from the moves of plus and minus one sigma: (X+ - X-) / 2."""
    _finite(plus, minus)
    return (plus - minus) / 2


# bit-line signal

def self_limited_fall(current, slope, capacitance, time):
    """Drop of a bit-line whose read current falls as I0 exp(-drop / s).

    C d(drop)/dt = I0 exp(-drop / s) integrates to drop = s ln(1 + I0 t / (C s)).
    """
    _positive(current=current, slope=slope, capacitance=capacitance)
    _finite(time)
    if time < 0:
        raise ValueError("the time must not be negative")
    return slope * math.log1p(current * time / (capacitance * slope))


def bitline_fall(drops, currents, capacitance, time, start=0.0):
    """Drop below VDD after `time` of a bit-line that starts `start` below VDD and is discharged by I(drop).

    I(drop) is the read current of the block runs, a table against the drop. Between two points of the
    table the current is exponential in the drop, so each segment is a self-limited fall with its own
    slope s_k = (d_k+1 - d_k) / ln(I_k / I_k+1), and takes C s_k / I_k (exp((d_k+1 - d_k) / s_k) - 1).
    """
    drops = np.asarray(drops, float)
    currents = np.asarray(currents, float)
    if drops.ndim != 1 or drops.shape != currents.shape or len(drops) < 2:
        raise ValueError("the read current needs matching drop and current tables of two points or more")
    _finite(drops, currents, start, time)
    _positive(currents=currents, capacitance=capacitance)
    if np.any(np.diff(drops) <= 0):
        raise ValueError("the drops of the read current table must rise")
    if np.any(np.diff(currents) >= 0):
        raise ValueError("the read current must fall as the bit-line drops")
    if not drops[0] <= start < drops[-1]:
        raise ValueError("the bit-line starts outside the read current table")
    if time < 0:
        raise ValueError("the time must not be negative")

    first = int(np.searchsorted(drops, start, side="right")) - 1
    level = start
    remaining = time
    for index in range(first, len(drops) - 1):
        slope = (drops[index + 1] - drops[index]) / math.log(currents[index] / currents[index + 1])
        current = currents[index] * math.exp(-(level - drops[index]) / slope)
        needed = capacitance * slope / current * math.expm1((drops[index + 1] - level) / slope)
        if remaining <= needed:
            return level + self_limited_fall(current, slope, capacitance, remaining)
        remaining -= needed
        level = drops[index + 1]
    raise ValueError("the bit-line falls past the end of the read current table")


def charge_sharing_drop(storage, capacitance, bitline, storage_level):
    """Drop of a bit-line at `bitline` joined to a one stored at `storage_level` on C_st.

    Charge is conserved as both settle at one level: drop = C_st (V_BL - V_ST) / (C_BL + C_st).
    """
    _positive(storage=storage, capacitance=capacitance)
    _finite(bitline, storage_level)
    if storage_level > bitline:
        raise ValueError("a stored one above its bit-line draws no charge from it")
    return storage * (bitline - storage_level) / (capacitance + storage)


def one_fall(coupling, storage, capacitance, bitline, storage_level, leakage, float_time):
    """Drop of a bit-line reading a one that starts below it.

    Q_wl / C for the word-line's own charge, the charge shared with the storage node, and I_leak t / C
    for the column's leakage over the time that the bit-line floats.
    """
    _positive(capacitance=capacitance)
    _finite(coupling, leakage, float_time)
    if leakage < 0 or float_time < 0:
        raise ValueError("the leakage and its time must not be negative")
    return (coupling / capacitance
            + charge_sharing_drop(storage, capacitance, bitline, storage_level)
            + leakage * float_time / capacitance)


def signal(zero_drop, one_drop):
    """Bit-line signal: V(BL reading one) - V(BL reading zero), the zero's drop less the one's."""
    _finite(zero_drop, one_drop)
    return zero_drop - one_drop


def error_pct(model_value, transistor_value):
    """|model - transistor| / transistor * 100."""
    _finite(model_value, transistor_value)
    if transistor_value <= 0:
        raise ValueError("the transistors' figure must be positive")
    return abs(model_value - transistor_value) / transistor_value * 100


# sense amplifier

def offset_sigma(referrals, sigmas):
    """Input offset sigma of a symmetric amplifier: sqrt(2 sum (k_i sigma_i)^2).

    k_i is the offset that a threshold move of one device of pair i gives, per volt of the move. Each pair
    has two devices with their own draws, which reach the input with equal and opposite factors.
    """
    referrals = np.asarray(referrals, float)
    sigmas = np.asarray(sigmas, float)
    if referrals.ndim != 1 or referrals.shape != sigmas.shape or len(referrals) == 0:
        raise ValueError("the offset needs one referral factor per pair's sigma")
    _finite(referrals)
    _positive(sigmas=sigmas)
    return float(np.sqrt(2 * np.sum((referrals * sigmas) ** 2)))


def sense_margin(weak_signal, offset):
    """Margin on each side of a reference midway between the levels: signal / 2 - 3 sigma of the offset."""
    _finite(weak_signal)
    _positive(offset=offset)
    return weak_signal / 2 - 3 * offset


def sense_delay(input_level, delay_low, delay_high, input_low, input_high):
    """SAE to DOUT at an input, from two runs: regeneration gives t = t_low - tau ln(V / V_low).

    tau = (t_low - t_high) / ln(V_high / V_low).
    """
    _positive(input_level=input_level, delay_low=delay_low, delay_high=delay_high,
              input_low=input_low, input_high=input_high)
    if input_high <= input_low:
        raise ValueError("the two inputs must be given low first")
    constant = (delay_low - delay_high) / math.log(input_high / input_low)
    if constant < 0:
        raise ValueError("the amplifier decided faster on the smaller input")
    return delay_low - constant * math.log(input_level / input_low)


def access_time(wordline_settle, wordline_edge, signal_time, delay):
    """Word-line edge to DOUT: the word-line's settling after its edge, the time to the needed signal, the sense delay."""
    _finite(wordline_settle, wordline_edge, signal_time, delay)
    if wordline_settle < wordline_edge or signal_time < 0 or delay < 0:
        raise ValueError("the access times must follow one another")
    return wordline_settle - wordline_edge + signal_time + delay


def signal_time(signal_at, needed, limit):
    """First time in [0, limit] at which `signal_at(t)` reaches `needed`."""
    _positive(needed=needed, limit=limit)
    if signal_at(0.0) >= needed:
        return 0.0
    if signal_at(limit) < needed:
        raise ValueError("the signal never reaches what the sense amplifier needs")
    return optimize.brentq(lambda time: signal_at(time) - needed, 0.0, limit, xtol=1e-15)


# retention

def crossing(voltage, values):
    """Voltage where `values` first falls through zero, linear between sweep points."""
    voltage = np.asarray(voltage, float)
    values = np.asarray(values, float)
    if voltage.ndim != 1 or voltage.shape != values.shape or len(voltage) < 2:
        raise ValueError("a crossing needs matching sweeps of two points or more")
    _finite(voltage, values)
    falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if len(falls) == 0:
        raise ValueError("the sweep never falls through zero")
    index = falls[0]
    step = values[index] / (values[index] - values[index + 1])
    return float(voltage[index] + step * (voltage[index + 1] - voltage[index]))


def min_moments(mean_a, sigma_a, mean_b, sigma_b, correlation):
    """Mean and sigma of min(A, B) for two correlated normal margins (Clark's moments of a maximum, on -A and -B).

    a^2 = sa^2 + sb^2 - 2 rho sa sb, alpha = (ma - mb) / a,
    E[max] = ma Phi(alpha) + mb Phi(-alpha) + a phi(alpha),
    E[max^2] = (ma^2 + sa^2) Phi(alpha) + (mb^2 + sb^2) Phi(-alpha) + (ma + mb) a phi(alpha).
    """
    _finite(mean_a, mean_b)
    _positive(sigma_a=sigma_a, sigma_b=sigma_b)
    _correlation(correlation)
    spread = math.sqrt(max(sigma_a ** 2 + sigma_b ** 2 - 2 * correlation * sigma_a * sigma_b, 0.0))
    if spread == 0:
        return min(mean_a, mean_b), sigma_a
    first, second = -mean_a, -mean_b
    alpha = (first - second) / spread
    upper, lower, density = stats.norm.cdf(alpha), stats.norm.cdf(-alpha), stats.norm.pdf(alpha)
    mean = first * upper + second * lower + spread * density
    square = ((first ** 2 + sigma_a ** 2) * upper + (second ** 2 + sigma_b ** 2) * lower
              + (first + second) * spread * density)
    return float(-mean), math.sqrt(max(square - mean ** 2, 0.0))


def bit_failure(mean_one, sigma_one, mean_zero, sigma_zero, correlation, limit):
    """Probability that a cell's margin in either state is under `limit`: P1 + P0 - P(both)."""
    _finite(mean_one, mean_zero, limit)
    _positive(sigma_one=sigma_one, sigma_zero=sigma_zero)
    _correlation(correlation)
    one = stats.norm.cdf((limit - mean_one) / sigma_one)
    zero = stats.norm.cdf((limit - mean_zero) / sigma_zero)
    covariance = correlation * sigma_one * sigma_zero
    # The bivariate integral is a quasi-random one, so its generator is seeded.
    both = stats.multivariate_normal.cdf(
        [limit, limit], mean=[mean_one, mean_zero],
        cov=[[sigma_one ** 2, covariance], [covariance, sigma_zero ** 2]],
        allow_singular=True, abseps=1e-14, releps=1e-8, rng=np.random.default_rng(1))
    return float(min(max(one + zero - both, max(one, zero)), 1.0))


def macro_yield(failure, bits=BITS):
    """Fraction of macros with every bit held: P_macro = P_bit^bits, with P_bit = 1 - failure."""
    _finite(failure)
    if not 0 <= failure <= 1:
        raise ValueError("a probability lies between 0 and 1")
    if bits < 1 or int(bits) != bits:
        raise ValueError("the macro holds a whole number of bits")
    return math.exp(bits * math.log1p(-failure)) if failure < 1 else 0.0


def over_temperature(temperatures, values, grid):
    """Values at the grid's temperatures, shape-preserving cubic between the simulated ones (PCHIP)."""
    temperatures = np.asarray(temperatures, float)
    values = np.asarray(values, float)
    grid = np.asarray(grid, float)
    if temperatures.ndim != 1 or temperatures.shape != values.shape or len(temperatures) < 2:
        raise ValueError("the interpolation needs matching temperatures and values, two or more")
    _finite(temperatures, values, grid)
    if np.any(np.diff(temperatures) <= 0):
        raise ValueError("the simulated temperatures must rise")
    if np.any(grid < temperatures[0]) or np.any(grid > temperatures[-1]):
        raise ValueError("the grid reaches past the simulated temperatures")
    return interpolate.PchipInterpolator(temperatures, values)(grid)
