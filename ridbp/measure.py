"""Figures taken from simulated waveforms and sweeps."""

import math

import numpy as np


class MeasureError(ValueError):
    """A figure that cannot be taken from the data given."""


def _array(values, name, minimum=2):
    data = np.asarray(values, dtype=float)
    if data.ndim != 1 or data.size < minimum:
        raise MeasureError(f"{name} needs at least {minimum} samples")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return data


def sample_bits(times, values, instants, threshold, margin):
    """Logic levels of a waveform at given instants, by linear interpolation.

    A level closer to the threshold than the margin is no valid bit and fails.
    """
    times = _array(times, "times")
    values = _array(values, "values")
    if times.size != values.size:
        raise MeasureError("times and values differ in length")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times must rise")
    instants = _array(instants, "instants", 1)
    if instants[0] < times[0] or instants[-1] > times[-1]:
        raise MeasureError("an instant lies outside the waveform")
    levels = np.interp(instants, times, values)
    unclear = np.abs(levels - threshold) < margin
    if np.any(unclear):
        index = int(np.argmax(unclear))
        raise MeasureError(f"no valid level at {instants[index]:.4g} s ({levels[index]:.3f} V)")
    return np.where(levels > threshold, 1, -1)


def hann_tone(bits, cycle):
    """Peak amplitude of the tone in DFT bin `cycle`, Hann window, whole record."""
    bits = _array(bits, "bits", 16)
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise MeasureError("bits must be +1 or -1")
    count = bits.size
    if not 0 < cycle < count // 2:
        raise MeasureError(f"bin {cycle} lies outside the first Nyquist zone of {count} points")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    phasor = np.exp(-2j * np.pi * cycle * np.arange(count) / count)
    return float(2 * abs(np.sum(window * bits * phasor)) / np.sum(window))


def level_error_db(measured, expected):
    """Signed error of an amplitude against its expected value, in dB."""
    if not measured > 0 or not expected > 0:
        raise MeasureError("amplitudes must be positive")
    return 20 * math.log10(measured / expected)


def longest_run(bits):
    """Longest stretch of equal bits."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError("no bits")
    edges = np.flatnonzero(np.diff(bits) != 0)
    bounds = np.concatenate(([-1], edges, [bits.size - 1]))
    return int(np.max(np.diff(bounds)))


def resonance(frequencies, response):
    """Resonant frequency and signed Q from a complex AC response near one peak.

    The frequency is the interpolated peak of the magnitude. Q comes from the
    phase slope there, Q = -(f0 / 2) dphi/df, which is negative for a pole pair
    in the right half plane where the peak alone cannot tell.
    """
    frequencies = _array(frequencies, "frequencies", 5)
    response = np.asarray(response, dtype=complex)
    if response.shape != frequencies.shape:
        raise MeasureError("frequencies and response differ in length")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == magnitude.size - 1:
        raise MeasureError("the peak lies at the edge of the sweep")

    # parabola through the three points around the peak, in dB
    left, middle, right = 20 * np.log10(magnitude[peak - 1:peak + 2])
    step = frequencies[peak + 1] - frequencies[peak]
    curvature = left - 2 * middle + right
    offset = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    centre = frequencies[peak] + offset * step

    phase = np.unwrap(np.angle(response))
    slope = (phase[peak + 1] - phase[peak - 1]) / (frequencies[peak + 1] - frequencies[peak - 1])
    quality = -0.5 * centre * slope
    return float(centre), float(quality)


def predict_code(coarse, target):
    """Tuning code whose resonance lies nearest the target, from a coarse sweep.

    Both resonator nodes carry a bank, so w0 = gm / C and 1/f grows in equal
    steps with the code; a least-squares line through 1/f predicts the code.
    """
    if len(coarse) < 2:
        raise MeasureError("the coarse sweep needs two codes or more")
    codes = np.array(sorted(coarse), dtype=float)
    inverse = np.array([1.0 / coarse[int(code)] for code in codes])
    slope, intercept = np.polyfit(codes, inverse, 1)
    if slope <= 0:
        raise MeasureError("the resonance does not fall as the code rises")
    code = (1.0 / target - intercept) / slope
    return int(min(255, max(0, round(code))))


def nearest_code(sweep, target):
    """Code of a sweep whose resonance is nearest the target."""
    if not sweep:
        raise MeasureError("no codes were swept")
    return min(sorted(sweep), key=lambda code: abs(sweep[code] - target))


def _response(frequencies, ratio, minimum):
    """Frequencies and complex return ratio of one loop, checked against each other."""
    frequencies = _array(frequencies, "frequencies", minimum)
    ratio = np.asarray(ratio, dtype=complex)
    if ratio.shape != frequencies.shape:
        raise MeasureError("frequencies and return ratio differ in length")
    if not np.all(np.isfinite(ratio)):
        raise MeasureError("the return ratio holds a value that is not finite")
    return frequencies, ratio


def unity_crossing(frequencies, ratio):
    """Frequency and unwrapped phase in degrees of a return ratio at its first unity crossing."""
    frequencies, ratio = _response(frequencies, ratio, 3)
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError("the loop gain never falls to one")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    index = int(below[0])
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = low / (low - high)
    frequency = 10 ** (np.log10(frequencies[index - 1])
                       + share * (np.log10(frequencies[index]) - np.log10(frequencies[index - 1])))
    return float(frequency), float(phase[index - 1] + share * (phase[index] - phase[index - 1]))


def phase_margin(frequencies, ratio):
    """Phase margin in degrees of a loop from its return ratio.

    The return ratio is positive real at low frequency for negative feedback.
    The margin is 180 degrees plus its unwrapped phase at the first unity crossing.
    """
    _, crossing_phase = unity_crossing(frequencies, ratio)
    start = np.degrees(np.angle(np.asarray(ratio, dtype=complex)[0]))
    if abs(start) > 45:
        raise MeasureError(f"the return ratio starts at {start:.0f} degrees, not near 0: positive feedback or a sign slip")
    return float(180.0 + crossing_phase)


def encirclements(frequencies, ratio, largest_turn=30.0):
    """Counter-clockwise encirclements of -1 by the Nyquist plot of a return ratio.

    The plot runs from minus to plus infinite frequency, the negative half being the mirror image
    of the positive one, and is closed where the ratio has fallen towards zero. The closed loop is
    stable when the count equals the number of right-half-plane poles of the opened loop. The
    response must start close enough to zero frequency that it lies within 10 degrees of the real
    axis, end below a magnitude of 0.5, so that the closing arc cannot reach -1, and be sampled so
    densely that 1 + T turns by less than largest_turn degrees from one point to the next.
    """
    frequencies, ratio = _response(frequencies, ratio, 20)
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasureError("frequencies must be positive and rise")
    start = abs(np.degrees(np.angle(ratio[0])))
    if min(start, 180 - start) > 10:
        raise MeasureError(f"the return ratio starts {start:.0f} degrees from the positive real axis, "
                           "too far from zero frequency to close the plot there")
    if abs(ratio[-1]) >= 0.5:
        raise MeasureError(f"the return ratio ends at a magnitude of {abs(ratio[-1]):.2f}, not below 0.5")
    distance = 1 + ratio
    if np.min(np.abs(distance)) < 1e-6:
        raise MeasureError("the plot passes through -1")
    angle = np.angle(distance)
    turns = np.abs(np.angle(distance[1:] / distance[:-1]))
    if np.degrees(np.max(turns)) > largest_turn:
        raise MeasureError("the response is sampled too coarsely to follow the plot around -1")

    # the positive half and its mirror turn alike, the short step across zero frequency joins them,
    # and the closing arc near +1 undoes the angle at the highest frequency
    swept = np.unwrap(angle)[-1] - angle[0]
    across = np.angle(np.exp(2j * angle[0]))
    total = 2 * swept + across - 2 * angle[-1]
    count = total / (2 * np.pi)
    if abs(count - round(count)) > 0.05:
        raise MeasureError(f"the plot closes after {count:.2f} turns, not a whole number")
    return int(round(count))


def step_settling(times, values, start, tolerance=0.02):
    """Change, overshoot and settling time of a regulated node after a disturbance step at `start`.

    A current step into a node held by a loop moves it to a new level, set by the loop's gain at
    zero frequency. The level before is the mean over the tenth of the record before the step, the
    final level the mean over its last tenth. The overshoot is the largest swing past the final
    level, in the direction of the change, as a share of the change. The settling time runs from
    the step to the last instant at which the node lies further than tolerance times the change
    from its final level, and must fall in the first half of the record after the step.
    """
    times = _array(times, "times", 20)
    values = _array(values, "values", 20)
    if times.size != values.size:
        raise MeasureError("times and values differ in length")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times must rise")
    if not times[0] < start < times[-1]:
        raise MeasureError("the step lies outside the record")
    before = (times < start) & (times >= start - 0.1 * (start - times[0]))
    after = times >= start
    span = times[after]
    if np.count_nonzero(before) < 2 or span.size < 20:
        raise MeasureError("the record holds too few points before or after the step")
    initial = np.mean(values[before])
    final = np.mean(values[after][span >= span[-1] - 0.1 * (span[-1] - start)])
    change = final - initial
    if abs(change) <= 1e-9 * max(1.0, abs(final)):
        raise MeasureError("the node did not move after the step")
    departure = values[after] - final
    overshoot = max(0.0, float(np.max(np.sign(change) * departure))) / abs(change)
    outside = np.flatnonzero(np.abs(departure) > tolerance * abs(change))
    settling = span[outside[-1]] - start if outside.size else 0.0
    if settling > 0.5 * (span[-1] - start):
        raise MeasureError("the node has not settled within the first half of the record after the step")
    return float(change), float(overshoot), float(settling)


def _tone_amplitude(values, times, frequency):
    phasor = np.exp(-2j * np.pi * frequency * times)
    return 2 * abs(np.sum(values * phasor)) / values.size


def intermodulation(times, values, first, second):
    """Third-order intermodulation of a two-tone record, in dBc for each sideband.

    The record must be uniformly sampled and hold a whole number of periods of
    both tones, so that a plain DFT at each frequency has no leakage. Each
    sideband is referred to the tone beside it.
    """
    times = _array(times, "times", 8)
    values = _array(values, "values", 8)
    if times.size != values.size:
        raise MeasureError("times and values differ in length")
    step = np.diff(times)
    if np.max(np.abs(step - step.mean())) > 1e-6 * step.mean():
        raise MeasureError("the record is not uniformly sampled")
    if not 0 < first < second:
        raise MeasureError("tones must be positive and in rising order")
    duration = step.mean() * values.size
    for frequency in (first, second):
        periods = frequency * duration
        if abs(periods - round(periods)) > 1e-3:
            raise MeasureError(f"the record holds {periods:.4f} periods of {frequency:.6g} Hz, not a whole number")
    if 2 * second - first >= 0.5 / step.mean():
        raise MeasureError("the sampling is too coarse for the upper sideband")
    centred = values - values.mean()
    tone_low = _tone_amplitude(centred, times, first)
    tone_high = _tone_amplitude(centred, times, second)
    side_low = _tone_amplitude(centred, times, 2 * first - second)
    side_high = _tone_amplitude(centred, times, 2 * second - first)
    floor = 1e-12 * max(tone_low, tone_high)
    return (20 * math.log10(max(side_low, floor) / tone_low),
            20 * math.log10(max(side_high, floor) / tone_high))


def decay_db(times, values, kick_start, kick_end, frequency, periods=200, largest_kick=0.010):
    """Decay of a small kick over a number of resonance periods, in dB.

    The kick is the envelope over the first three periods after kick_end, the
    final envelope is that of the last five periods. A kick larger than
    largest_kick could decay onto a limit cycle and pass, so it fails. A
    resonator already ringing above a tenth of that before the kick oscillates
    with zero input, so its final envelope is read against largest_kick, which
    is negative once the oscillation outgrows any allowed kick.
    """
    times = _array(times, "times")
    values = _array(values, "values")
    if times.size != values.size:
        raise MeasureError("times and values differ in length")
    period = 1.0 / frequency
    if times[-1] - kick_end < periods * period:
        raise MeasureError(f"the record follows the ringing for {(times[-1] - kick_end) / period:.0f} periods, fewer than {periods}")
    if kick_start - times[0] < 10 * period:
        raise MeasureError("the record starts less than ten periods before the kick")
    centre = np.mean(values[times >= kick_end + 5 * period])
    before = np.max(np.abs(values[(times >= kick_start - 5 * period) & (times < kick_start)] - centre))
    kick = np.max(np.abs(values[(times >= kick_end) & (times < kick_end + 3 * period)] - centre))
    final = np.max(np.abs(values[times >= times[-1] - 5 * period] - centre))
    if before > 0.1 * largest_kick:
        return 20 * math.log10(largest_kick / max(final, before))
    if kick > largest_kick:
        raise MeasureError(f"the kick of {kick * 1e3:.1f} mV exceeds {largest_kick * 1e3:.1f} mV")
    if kick <= 0:
        raise MeasureError("no kick was seen")
    return 20 * math.log10(kick / max(final, 1e-12))


def intersymbol(times, bit, clock, current, period, threshold, start):
    """Intersymbol interference of a DAC output current driven by a random bit stream.

    Each period runs from a quarter period before a rising edge of the retiming clock. The
    current over it is fitted as a0 + a1 b[k] + a2 b[k-1] + a3 b[k] b[k-1], and a3 over
    a1 + a2 is the share of the full current that depends on whether the bit changed, which
    an NRZ loop does not shape. Returns that share and the full current a1 + a2.
    """
    times = _array(times, "times")
    values = {name: _array(data, name) for name, data in (("bit", bit), ("clock", clock), ("current", current))}
    if any(data.size != times.size for data in values.values()):
        raise MeasureError("times and waveforms differ in length")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times must rise")
    above = values["clock"] > threshold
    index = np.flatnonzero(above[1:] & ~above[:-1])
    rising = times[index] + (threshold - values["clock"][index]) / (
        values["clock"][index + 1] - values["clock"][index]) * (times[index + 1] - times[index])
    rising = rising[(rising - period / 4 >= start) & (rising + 0.75 * period <= times[-1])]
    if rising.size < 64:
        raise MeasureError(f"only {rising.size} periods after {start:.3g} s, 64 needed")

    charges, levels = [], []
    grid = np.linspace(0, period, 201)
    for edge in rising:
        window = edge - period / 4 + grid
        charges.append(np.trapezoid(np.interp(window, times, values["current"]), window) / period)
        levels.append(np.interp(edge + period / 2, times, values["bit"]))
    levels = np.array(levels)
    if np.any(np.abs(levels - threshold) < 0.3 * threshold):
        raise MeasureError("the bit has no valid level in some period")
    bits = np.where(levels > threshold, 1.0, -1.0)
    if np.all(bits == bits[0]):
        raise MeasureError("the bit never changes")
    now, before = bits[1:], bits[:-1]
    basis = np.column_stack([np.ones(now.size), now, before, now * before])
    (offset, present, past, product), *_ = np.linalg.lstsq(basis, np.array(charges[1:]), rcond=None)
    full = present + past
    if abs(full) <= 0:
        raise MeasureError("the current does not follow the bit")
    return float(product / full), float(full)
