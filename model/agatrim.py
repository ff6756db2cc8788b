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
