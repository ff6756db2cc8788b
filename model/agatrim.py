"""Agatrim stage model: offset, trim search, residual, cancellation range and noise."""
import math

import numpy as np

BOLTZMANN = 1.380649e-23
CODES = 256
MIRROR_DIVISION = 10


# reference and trim current

def reference_current(vref, r_vi, converter_gain=1.0):
    """Iref = VREF / R_VI, times the converter's measured copy gain."""
    return converter_gain * vref / r_vi


def ladder_current(magnitude, iref, fractions=None):
    """Ladder output at a magnitude code, n/256 of Iref or the measured fraction."""
    if not 0 <= magnitude < CODES:
        raise ValueError(f"magnitude {magnitude} outside 0 to {CODES - 1}")
    if fractions is None:
        return magnitude / CODES * iref
    return fractions[magnitude] * iref


def mirror_current(i_in, mirror_gain=1.0):
    """The 10 : 1 range mirror, mirror_gain = 10 Iout / Iin."""
    return mirror_gain * i_in / MIRROR_DIVISION


def driver_currents(i_in, sign, gains):
    """Source and sink currents of the driver for sign bit 0 or 1."""
    return gains[f"src{sign}"] * i_in, gains[f"snk{sign}"] * i_in


def delivered_current(current, rout, r_node):
    """Share of a driver output current that enters the injection node."""
    if math.isinf(rout):
        return current
    return current * rout / (rout + r_node)


# input-referred shift

def injection_impedance(r1a, r1b, r_source):
    """Injection node to ground: R1A with the source in series, in parallel with R1B."""
    return (r1a + r_source) * r1b / (r1a + r_source + r1b)


def input_shift(code, blocks):
    """Signed input-referred shift (V) at a signed code from -255 to +255.

    Sign bit 0 sources into injp and sinks from injn, which moves outp - outn up.
    Each injected current I moves the input-referred offset by I (R1A + Rs).
    """
    sign = 0 if code >= 0 else 1
    magnitude = abs(int(code))
    iref = reference_current(blocks["vref"], blocks["r_vi"], blocks["converter_gain"])
    i_ladder = ladder_current(magnitude, iref, blocks.get("fractions"))
    i_mirror = mirror_current(i_ladder, blocks["mirror_gain"])
    source, sink = driver_currents(i_mirror, sign, blocks["driver_gains"])
    r_node = injection_impedance(blocks["r1a"], blocks["r1b"], blocks["r_source"])
    source = delivered_current(source, blocks["rout_source"], r_node)
    sink = delivered_current(sink, blocks["rout_sink"], r_node)
    shift = (source + sink) * (blocks["r1a"] + blocks["r_source"])
    return shift if sign == 0 else -shift


def cancellation_range(blocks):
    """Signed input-referred shift at full positive and full negative code."""
    return input_shift(CODES - 1, blocks), input_shift(-(CODES - 1), blocks)


def transfer(blocks):
    """Shift at every signed code from -255 to +255."""
    codes = np.arange(-(CODES - 1), CODES)
    return codes, np.array([input_shift(code, blocks) for code in codes])


def linearity(codes, shifts):
    """DNL and INL in LSB of a shift transfer, on the line through its end points."""
    lsb = (shifts[-1] - shifts[0]) / (codes[-1] - codes[0])
    ideal = shifts[0] + (codes - codes[0]) * lsb
    inl = (shifts - ideal) / lsb
    dnl = np.diff(shifts) / lsb - 1
    return dnl, inl


# agreement with the transistors

def relative_error_pct(model, transistors):
    """Signed values are compared, so a swapped sign is a 200% error."""
    if transistors == 0 or not math.isfinite(transistors) or not math.isfinite(model):
        raise ValueError(f"no comparison of {model} with {transistors}")
    return abs(model - transistors) / abs(transistors) * 100


def worst_of(values):
    """Largest magnitude, whatever the order."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def range_error_pct(pairs):
    """Worst relative error over (model, transistors) pairs."""
    return abs(worst_of(relative_error_pct(model, transistors) for model, transistors in pairs))


# offset and trim search

def offset_before(upstream, opamp_offset, gain):
    """Input-referred offset before trim, the op-amp's offset times the noise gain over the gain."""
    return upstream + opamp_offset * (gain + 1) / gain


def decide(residual, gain, comparator_offset, comparator_noise=0.0, rng=None):
    """Comparator decision on the stage output, 1 when outp > outn."""
    noise = rng.normal(0.0, comparator_noise) if rng is not None and comparator_noise > 0 else 0.0
    return 1 if gain * residual + noise > comparator_offset else 0


def sar_search(offset, blocks, gain=32, comparator_offset=0.0, comparator_noise=0.0, rng=None,
               shift=None):
    """Sign-and-magnitude search at the trim gain, returns the signed code."""
    shift = shift or (lambda code: input_shift(code, blocks))
    gain = closed_loop_gain(blocks, gain)
    sign = decide(offset, gain, comparator_offset, comparator_noise, rng)
    magnitude = 0
    for bit in range(7, -1, -1):
        trial = magnitude | (1 << bit)
        code = trial if sign == 0 else -trial
        if decide(offset + shift(code), gain, comparator_offset, comparator_noise, rng) == sign:
            magnitude = trial
    return magnitude if sign == 0 else -magnitude


def residual(offset, code, blocks, shift=None):
    """Input-referred offset left after the trim, the shift adds to the offset."""
    shift = shift or (lambda value: input_shift(value, blocks))
    return offset + shift(code)


def closed_loop_gain(blocks, gain):
    """R2 over R1 and the source resistance, at either tap."""
    r1, r2 = gain_resistors(blocks, gain)
    return r2 / (r1 + blocks["r_source"])


# noise at 10 kHz

def resistor_noise(blocks, gain, temp_c):
    """Thermal noise of the source, R1 and R2 of both sides, referred to the input."""
    r1, r2 = gain_resistors(blocks, gain)
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    side = r1 + blocks["r_source"] + (r1 + blocks["r_source"]) ** 2 / r2
    return math.sqrt(2 * kt4 * side)


def gain_resistors(blocks, gain):
    """R1 and R2 per side at the gain-32 tap T1 or the gain-8 tap T2."""
    if gain == 32:
        return blocks["r1a"] + blocks["r1b"], blocks["ra"] + blocks["rb"]
    if gain == 8:
        return blocks["r1a"] + blocks["r1b"] + blocks["ra"], blocks["rb"]
    raise ValueError(f"gain {gain} is neither 8 nor 32")


def opamp_noise(blocks, gain):
    """Op-amp input noise times the noise gain over the gain."""
    r1, r2 = gain_resistors(blocks, gain)
    return blocks["opamp_noise"] * (r1 + blocks["r_source"] + r2) / r2


def trim_current_noise(magnitude, blocks):
    """Differential trim current noise, i^2 = c + a n + b n^2 through the three measured codes."""
    codes = np.array([0.0, 64.0, 255.0])
    powers = np.array([blocks["trim_noise"][code] ** 2 for code in (0, 64, 255)])
    c, a, b = np.linalg.solve(np.vander(codes, 3, increasing=True), powers)
    return math.sqrt(max(c + a * magnitude + b * magnitude ** 2, 0.0))


def switch_noise(blocks, temp_c):
    """The tap switches' share of the measured network noise at gain 32."""
    resistors = resistor_noise(blocks, 32, temp_c)
    return math.sqrt(max(blocks["network_noise"] ** 2 - resistors ** 2, 0.0))


def input_noise(magnitude, blocks):
    """Input-referred noise density at gain 32 and a magnitude code (V/rtHz).

    The network's own noise (strings, source and tap switches) is measured at the op-amp inputs
    with the outputs held, and adds to the op-amp's and to the trim current's.
    """
    trim = trim_current_noise(magnitude, blocks) * (blocks["r1a"] + blocks["r_source"])
    return math.sqrt(blocks["network_noise"] ** 2 + opamp_noise(blocks, 32) ** 2 + trim ** 2)


def noise_rise_db(blocks):
    """Noise at full code over noise at code zero, gain 32."""
    return 20 * math.log10(input_noise(CODES - 1, blocks) / input_noise(0, blocks))


# residual under mismatch and decision noise

SIGNED_FIGURES = ("opamp_offset", "comparator_offset")
POSITIVE_FIGURES = ("vref", "r_vi", "r1a", "r1b", "ra", "rb", "converter_gain", "mirror_gain")


def checked(name, value, least=None, above=None, infinite=False):
    """A block figure as a float, refused when it is not a number, nan, or out of its bounds."""
    if isinstance(value, bool):
        raise ValueError(f"{name} is {value!r}, not a number")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is {value!r}, not a number") from error
    if math.isnan(number) or (math.isinf(number) and not infinite):
        raise ValueError(f"{name} is {number}")
    if least is not None and number < least:
        raise ValueError(f"{name} is {number:.6g}, below {least:.6g}")
    if above is not None and number <= above:
        raise ValueError(f"{name} is {number:.6g}, not above {above:.6g}")
    return number


def check_fractions(fractions):
    """The ladder's fraction at every code, finite and never falling from one code to the next."""
    if fractions is None:
        raise ValueError("no ladder fractions")
    try:
        values = np.asarray(fractions, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"ladder fractions unreadable: {error}") from error
    if values.shape != (CODES,):
        raise ValueError(f"ladder fractions hold {values.size} codes, expected {CODES}")
    if not np.all(np.isfinite(values)):
        code = int(np.flatnonzero(~np.isfinite(values))[0])
        raise ValueError(f"ladder fraction at code {code} is not finite")
    falls = np.flatnonzero(np.diff(values) < 0)
    if falls.size:
        step = falls[0]
        raise ValueError(f"ladder not monotonic: code {step + 1} gives {values[step + 1]:.6g},"
                         f" below {values[step]:.6g} at code {step}")
    return values


def check_blocks(blocks):
    """Every block figure that a trim reads, refused when missing or impossible."""
    try:
        for name in SIGNED_FIGURES:
            checked(name, blocks[name])
        for name in POSITIVE_FIGURES:
            checked(name, blocks[name], above=0.0)
        checked("r_source", blocks["r_source"], least=0.0)
        for name in ("rout_source", "rout_sink"):
            checked(name, blocks[name], above=0.0, infinite=True)
        for key in ("src0", "snk0", "src1", "snk1"):
            checked(f"driver gain {key}", blocks["driver_gains"][key], above=0.0)
        check_fractions(blocks["fractions"])
    except KeyError as missing:
        raise ValueError(f"no block figure {missing}") from None
    return blocks


def trimmed(offset, blocks, comparator_offset, decision_noise, rng, shift, gain=32):
    """Output-referred residual of one trim with fresh noise on every decision."""
    code = sar_search(offset, blocks, gain, comparator_offset, decision_noise, rng, shift)
    return residual(offset, code, blocks, shift) * closed_loop_gain(blocks, gain)


def residual_draws(blocks, draws, rng, decision_noise, opamp_sigma, comparator_sigma,
                   upstream=(-4e-3, 4e-3), gain=32):
    """Output-referred residuals of trims, each with its own upstream, op-amp and comparator offset.

    The op-amp and comparator offsets are the block figures plus a normal draw of the given
    sigma. decision_noise is the rms at the comparator's input (the stage output), drawn anew
    on every decision.
    """
    check_blocks(blocks)
    decision_noise = checked("decision noise", decision_noise, least=0.0)
    opamp_sigma = checked("op-amp offset sigma", opamp_sigma, least=0.0)
    comparator_sigma = checked("comparator offset sigma", comparator_sigma, least=0.0)
    upstream = [checked("upstream offset", value) for value in upstream]
    if not upstream or int(draws) < 1:
        raise ValueError("no draws")

    codes, shifts = transfer(blocks)
    table = dict(zip(codes.tolist(), shifts.tolist()))
    residuals = np.empty(int(draws))
    for index in range(residuals.size):
        opamp = blocks["opamp_offset"] + rng.normal(0.0, opamp_sigma)
        comparator = blocks["comparator_offset"] + rng.normal(0.0, comparator_sigma)
        offset = offset_before(upstream[rng.integers(len(upstream))], opamp, gain)
        residuals[index] = trimmed(offset, blocks, comparator, decision_noise, rng,
                                   table.__getitem__, gain)
    return residuals


def tail_ppm(residuals, limit):
    """Parts per million beyond +-limit from a normal distribution fitted to the residuals."""
    # scipy is imported here alone, so the model bench in CI keeps to numpy
    from scipy import stats

    residuals = np.asarray(residuals, dtype=float)
    if residuals.size < 10 or not np.all(np.isfinite(residuals)):
        raise ValueError(f"no tail fit to {residuals.size} residuals")
    limit = checked("tail limit", limit, above=0.0)
    fitted = stats.norm(*stats.norm.fit(residuals))
    return (fitted.sf(limit) + fitted.cdf(-limit)) * 1e6


def residual_summary(residuals, inner=5e-3, outer=20e-3):
    """Shares within the two limits, spread, worst value and the fitted tail beyond the outer."""
    residuals = np.asarray(residuals, dtype=float)
    if residuals.size == 0 or not np.all(np.isfinite(residuals)):
        raise ValueError("residuals missing or not finite")
    return {
        "draws": residuals.size,
        "mean": float(np.mean(residuals)),
        "sigma": float(np.std(residuals)),
        "worst": float(worst_of(residuals)),
        "within_inner": float(np.mean(np.abs(residuals) <= inner)),
        "within_outer": float(np.mean(np.abs(residuals) <= outer)),
        "beyond_outer_ppm": tail_ppm(residuals, outer),
    }
