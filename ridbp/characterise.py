"""Parameters of the real-number model from block simulations at one corner."""

import math
import re

import numpy as np

from ridbp import coeffs, decks
from ridbp.measure import MeasureError, _array

PERIOD = coeffs.T

# amplitudes of the describing-function runs, peak differential
AMPLITUDES = (0.01, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3)
CURVE_LIMIT = 0.3

# comparator inputs of the resolve runs and the slope of its threshold ramp
SMALL_INPUTS = (1e-3, 1e-4)
RAMP_SPAN = 0.5e-3
RAMP_CYCLES = 50


def fit_resonator(frequencies, drive, node_one, node_two):
    """Transconductance rates of the two-node resonator from its complex responses to the input.

    Fits jw V1 = a Vin - R V2 and jw V2 = F V1 with complex a, R and F by least squares over the
    frequencies given, and returns their magnitudes. The node losses appear only as small phases of
    R and F, and a phase of gf cannot be told from a loss at V2 near the resonance, so the losses
    come from the measured Q instead (resonator_rates).
    """
    frequencies = _array(frequencies, "frequencies", 8)
    drive, node_one, node_two = (np.broadcast_to(np.asarray(values, dtype=complex), frequencies.shape)
                                 for values in (drive, node_one, node_two))
    jw = 2j * np.pi * frequencies
    (input_rate, return_rate), *_ = np.linalg.lstsq(np.column_stack([drive, -node_two]), jw * node_one,
                                                    rcond=None)
    (forward_rate,), *_ = np.linalg.lstsq(node_one[:, None], jw * node_two, rcond=None)
    return {"forward_rate": abs(forward_rate), "return_rate": abs(return_rate), "input_rate": abs(input_rate)}


def resonator_rates(fitted, frequency, quality):
    """Rates and node losses that give the measured resonance and signed Q.

    The loss is shared equally by the nodes, and gf and gr keep their fitted ratio.
    """
    if not frequency > 0 or quality == 0 or not math.isfinite(quality):
        raise MeasureError("the resonance needs a positive frequency and a finite Q")
    omega = 2 * math.pi * frequency
    loss = omega / quality / 2
    ratio = fitted["forward_rate"] / fitted["return_rate"]
    product = omega ** 2
    return {"forward_rate": math.sqrt(product * ratio), "return_rate": math.sqrt(product / ratio),
            "loss1": loss, "loss2": loss, "input_rate": fitted["input_rate"]}


def resonance(rates):
    """Natural frequency and signed Q of a resonator given by its rates."""
    loss = rates["loss1"] + rates["loss2"]
    difference = (rates["loss1"] - rates["loss2"]) / 2
    omega = math.sqrt(rates["forward_rate"] * rates["return_rate"] - difference ** 2)
    return omega / (2 * math.pi), omega / loss if loss else math.inf


def fit_summer(frequencies, node_one, node_two, output):
    """gm_sum's weights from V1 and V2, and the lag of its output, from complex responses.

    Fits Y (1 + jw tau) = s1 V1 + s2 V2 with real s1, s2 and tau.
    """
    frequencies = _array(frequencies, "frequencies", 8)
    jw = 2j * np.pi * frequencies
    columns = np.column_stack([node_one, node_two, -jw * output])
    stacked = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([output.real, output.imag])
    (sum1, sum2, lag), *_ = np.linalg.lstsq(stacked, target, rcond=None)
    return float(sum1), float(sum2), float(lag)


def dac_rates(rates, low, high):
    """DAC rates into V1 and V2, and the direct weight, from the held operating points.

    low and high hold (V1, V2, y) with the bit low and high; the bit moves the DAC by two
    units, and at DC the resonator's rates balance the DAC.
    """
    one, two, output = (h - l for h, l in zip(high, low))
    dac1 = (rates["return_rate"] * two + rates["loss1"] * one) / 2
    dac2 = (rates["loss2"] * two - rates["forward_rate"] * one) / 2
    return dac1, dac2, output


def describing_sweep(amplitudes, gains):
    """Amplitudes and positive gains of a describing-function sweep, as arrays of one length."""
    amplitudes = _array(amplitudes, "amplitudes", 3)
    gains = _array(gains, "gains", 3)
    if amplitudes.size != gains.size:
        raise MeasureError("amplitudes and gains differ in length")
    if np.any(gains <= 0):
        raise MeasureError("a describing-function gain is not positive")
    return amplitudes, gains


def fit_curve(amplitudes, gains):
    """c3 and c5 of F(v) = v (1 + c3 v^2 + c5 v^4) from its describing function, and its small-signal gain.

    The fundamental gain at peak A is g (1 + 3/4 c3 A^2 + 5/8 c5 A^4).
    """
    amplitudes, gains = describing_sweep(amplitudes, gains)
    # gain = g (1 + 3/4 c3 A^2 + 5/8 c5 A^4), linear in g, g c3 and g c5
    basis = np.column_stack([np.ones(amplitudes.size), 0.75 * amplitudes ** 2, 0.625 * amplitudes ** 4])
    (scale, third, fifth), *_ = np.linalg.lstsq(basis, gains, rcond=None)
    return float(third / scale), float(fifth / scale), float(scale)


def fit_phase(amplitudes, phases):
    """p3 and p5 of the phase term (p3 v^2 + p5 v^4) dv/dt / w0 from the describing function's phase.

    The term turns the fundamental at peak A by p3 A^2 / 4 + p5 A^4 / 8 radians at the resonance,
    over a constant phase that the measured Q already holds.
    """
    amplitudes = _array(amplitudes, "amplitudes", 3)
    phases = _array(phases, "phases", 3)
    if amplitudes.size != phases.size:
        raise MeasureError("amplitudes and phases differ in length")
    basis = np.column_stack([np.ones(amplitudes.size), amplitudes ** 2 / 4, amplitudes ** 4 / 8])
    (_, third, fifth), *_ = np.linalg.lstsq(basis, phases, rcond=None)
    return float(third), float(fifth)


def tanh_gain(amplitude, limit):
    """Describing function of limit * tanh(v / limit) at peak amplitude, relative to its slope at zero."""
    angle = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    wave = amplitude * np.sin(angle)
    return float(2 * np.mean(limit * np.tanh(wave / limit) * np.sin(angle)) / amplitude)


def fit_limit(amplitudes, gains):
    """Small-signal gain g and limit L of g L tanh(v / L) from its describing function.

    A curve that does not compress within the amplitudes gives the largest limit searched, 10 V.
    """
    amplitudes, gains = describing_sweep(amplitudes, gains)

    def error(limit):
        shape = np.array([tanh_gain(a, limit) for a in amplitudes])
        scale = np.dot(shape, gains) / np.dot(shape, shape)
        return float(np.sum((scale * shape - gains) ** 2)), scale

    # a coarse logarithmic grid, then golden-section search around its best point
    grid = np.geomspace(0.01, 10.0, 121)
    best = int(np.argmin([error(limit)[0] for limit in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if error(first)[0] < error(second)[0]:
            high = second
        else:
            low = first
    limit = (low + high) / 2
    return float(error(limit)[1]), float(limit)


def fundamental(times, values, frequency):
    """Complex amplitude of a sampled waveform at a frequency, over whole periods."""
    times = _array(times, "times", 16)
    values = _array(values, "values", 16)
    periods = math.floor((times[-1] - times[0]) * frequency + 1e-6)
    if periods < 1:
        raise MeasureError("the record holds no whole period")
    keep = times <= times[0] + periods / frequency + 1e-15
    span, data = times[keep], values[keep]
    phasor = np.exp(-2j * np.pi * frequency * span)
    return 2 * np.trapezoid(data * phasor, span) / (span[-1] - span[0])


def settling(times, current, switch, final, start):
    """Delay and time constant of an exponential move of `current` from `start` to `final`.

    The move is taken to begin after a pure delay and settle as exp(-t/tau); its 50% and 90%
    points are 0.69 tau and 2.30 tau after that delay.
    """
    share = (current - start) / (final - start)
    after = times >= switch
    span, fraction = times[after], share[after]
    half = decks.edges(span, fraction, 0.5, True)
    most = decks.edges(span, fraction, 0.9, True)
    if half.size == 0 or most.size == 0 or most[0] <= half[0]:
        raise MeasureError("the DAC current does not settle after its switch")
    tau = (most[0] - half[0]) / math.log(5)
    delay = half[0] - switch - tau * math.log(2)
    return max(delay, 0.0), tau


def thresholds(levels, decisions):
    """Input levels at which a comparator's decisions change, going up and then down.

    levels is the ramp at each clock edge and decisions the bits it gave; the first half
    of the ramp rises and the second falls.
    """
    levels = _array(levels, "levels", 4)
    decisions = np.asarray(decisions)
    if decisions.shape != levels.shape:
        raise MeasureError("levels and decisions differ in length")
    middle = int(np.argmax(levels))
    upward, downward = slice(0, middle + 1), slice(middle, levels.size)
    rises = np.flatnonzero(decisions[upward] > 0)
    falls = np.flatnonzero(decisions[downward] < 0)
    if rises.size == 0 or falls.size == 0 or rises[0] == 0 or falls[0] == 0:
        raise MeasureError("the ramp does not take the comparator across its threshold both ways")
    up = (levels[upward][rises[0]] + levels[upward][rises[0] - 1]) / 2
    down = (levels[downward][falls[0]] + levels[downward][falls[0] - 1]) / 2
    return (up + down) / 2, (up - down) / 2


def read_echo(log, names):
    """Values that a deck echoed as `name = number`, in order of appearance."""
    text = log.read_text(errors="replace")
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.M)
        if not values:
            raise MeasureError(f"{log.name} holds no {name}")
        found[name] = [float(value) for value in values]
    return found


def loop_filter_runs(environment, code, frequency):
    """AC of the loop filter around its resonance, its operating points with the bit held, and the
    comparator's input common mode as the mean of theirs."""
    start, stop = frequency * 0.94, frequency * 1.06
    held = ["let one = v(v1p) - v(v1n)", "let two = v(v2p) - v(v2n)", "let output = v(yp) - v(yn)",
            "let common = (v(yp) + v(yn)) / 2",
            'echo "one = $&one"', 'echo "two = $&two"', 'echo "output = $&output"', 'echo "common = $&common"']
    control = [
        ".control",
        "op", *held,
        "alter vbit dc = {}".format(environment.vdd), "alter vbitb dc = 0",
        "op", *held,
        "alter vbit dc = 0", "alter vbitb dc = {}".format(environment.vdd),
        f"ac lin 241 {start} {stop}",
        "wrdata filter_ac.dat v(v1p)-v(v1n) v(v2p)-v(v2n) v(yp)-v(yn)",
        ".endc",
    ]
    body = decks.loop_filter(decks.code_sources("tune", code, 8), decks.QEN_CODE, decks.quiet_input(ac=True))
    folder = environment.simulate("filter", body + "\n" + "\n".join(control))

    data = np.loadtxt(folder / "filter_ac.dat", ndmin=2)
    if data.shape[1] != 9:
        raise MeasureError("filter_ac.dat holds no three complex responses")
    frequencies = data[:, 0]
    one, two, output = (data[:, 1 + 3 * k] + 1j * data[:, 2 + 3 * k] for k in range(3))
    return (frequencies, one, two, output, *held_points(folder / "filter.log"))


def held_points(log):
    """(V1, V2, y) with the bit held low and high, and the mean common mode of yp and yn over both,
    from the operating points that the loop-filter run echoed."""
    points = read_echo(log, ("one", "two", "output", "common"))
    if any(len(values) != 2 for values in points.values()):
        raise MeasureError(f"{log.name} holds no two operating points")
    low = tuple(points[name][0] for name in ("one", "two", "output"))
    high = tuple(points[name][1] for name in ("one", "two", "output"))
    return low, high, (points["common"][0] + points["common"][1]) / 2


def curve_runs(environment):
    """Describing functions at 50 MHz over the amplitudes: gm_in's gain, gm_res's gain and phase, and the
    Q-enhancement pair's negative conductance."""
    cells = "\n".join([
        "vdd vdd 0 {vdd}",
        decks.reference_current(),
        "xbias iref ib_gmin ib_gf ib_gr ib_cmfb ib_qenh ib_dac ib_sum vcm vdd 0 bias",
        ".param amp=0.01",

        # gm_in in the im3 bench's circuit, with one tone
        "vinp sourcep 0 dc 0.9 sin(0.9 {amp} 50e6)",
        "vinn sourcen 0 dc 0.9 sin(0.9 {-amp} 50e6)",
        "rinp sourcep inp 50",
        "rinn sourcen inn 50",
        "xgmin inp inn outp outn outp outn vcm ib_gmin vdd 0 gm_in",
        "rterm outp outn 8k",
        "cgp outp 0 50f",
        "cgn outn 0 50f",

        # gm_res in the compress bench's circuit, loads biased by the replica as in gr
        "vresp resp mid sin(0 {amp} 50e6)",
        "vresn resn mid sin(0 {-amp} 50e6)",
        "vmid mid 0 {vdd/2}",
        "rresp resp nodep 50",
        "rresn resn noden 50",
        "xgres nodep noden heldp heldn prep prep ib_gr vdd 0 gm_res",
        "vheldp heldp 0 {vdd/2}",
        "vheldn heldn 0 {vdd/2}",

        # the Q-enhancement pair at its code, its nodes driven and its current measured
        "vqenhp qenhp mid sin(0 {amp} 50e6)",
        "vqenhn qenhn mid sin(0 {-amp} 50e6)",
        decks.static_pins("qen", decks.QEN_CODE, 4),
        "xqenh qenhp qenhn qen0 qen1 qen2 qen3 ib_qenh vdd 0 qenh",
    ])
    control = [".control", "save v(inp) v(inn) v(outp) v(outn) v(nodep) v(noden) i(vheldp) i(vheldn) "
               "v(qenhp) v(qenhn) i(vqenhp) i(vqenhn)"]
    for index, amplitude in enumerate(AMPLITUDES):
        control += [f"alterparam amp={amplitude / 2}", "reset",
                    "tran 20p 120n 40n",
                    "linearize v(inp) v(inn) v(outp) v(outn) v(nodep) v(noden) i(vheldp) i(vheldn) "
                    "v(qenhp) v(qenhn) i(vqenhp) i(vqenhn)",
                    f"wrdata curve_{index}.dat v(inp)-v(inn) v(outp)-v(outn) v(nodep)-v(noden) "
                    "i(vheldp)-i(vheldn) v(qenhp)-v(qenhn) i(vqenhp)-i(vqenhn)",
                    "destroy all"]
    control.append(".endc")
    folder = environment.simulate("curves", cells + "\n" + "\n".join(control))

    gains = {"input": [], "resonator": [], "resonator_phase": [], "qenh": []}
    for index in range(len(AMPLITUDES)):
        data = np.loadtxt(folder / f"curve_{index}.dat", ndmin=2)
        if data.shape[1] != 12:
            raise MeasureError(f"curve_{index}.dat holds no six vectors")
        times = data[:, 0]
        inputs, outputs, nodes, currents, enhanced, enhancing = (data[:, 2 * k + 1] for k in range(6))
        gains["input"].append(abs(fundamental(times, outputs, 50e6) / fundamental(times, inputs, 50e6)))
        transfer = fundamental(times, currents, 50e6) / fundamental(times, nodes, 50e6)
        gains["resonator"].append(abs(transfer))
        gains["resonator_phase"].append(float(np.angle(transfer)))
        # ngspice counts a source's current from its positive pin through it, so the pair's
        # negative conductance, which drives current out of the node that rises, reads positive
        gains["qenh"].append((fundamental(times, enhancing, 50e6) / fundamental(times, enhanced, 50e6)).real)
    return gains


def comparator_chain(start):
    """The bench clock, comparator and both retiming flops as in the top level, from yp and yn to bit and bitb."""
    return "\n".join([
        f"vclock clocksource 0 pulse(0 {{vdd}} {start} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})",
        "rclock clocksource clk 50",
        "cclock clk 0 50f",
        "xclockbuffer clk 0 0 vdd vdd clocklatch sky130_fd_sc_hd__clkbuf_4",
        "xlatch yp yn clocklatch decisionp decisionn vdd 0 strongarm",
        "xhold decisionn decisionp held heldb vdd 0 srlatch",
        "xclockinverter clk 0 0 vdd vdd clockflop sky130_fd_sc_hd__clkinv_1",
        "xflop clockflop held 0 0 vdd vdd bit sky130_fd_sc_hd__dfxtp_1",
        "xflopb clockflop heldb 0 0 vdd vdd bitb sky130_fd_sc_hd__dfxtp_1",
    ])


def timing_run(environment):
    """Clock to retimed bit, and the DAC's delay and settling, with the bit toggling each cycle."""
    cycles = 8
    start = 5e-9
    stop = start + cycles * PERIOD
    # V1 alternates by 200 mV differential each cycle, well beyond the direct path's step at the comparator
    points = ["0 0"]
    for cycle in range(cycles + 1):
        level = 0.1 if cycle % 2 == 0 else -0.1
        edge = start + (cycle - 0.5) * PERIOD
        points += [f"{max(edge, 1e-12):.6g} {-level:g}", f"{edge + 0.1e-9:.6g} {level:g}"]
    drive = " ".join(points)
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        decks.reference_current(),
        "xbias iref ib_gmin ib_gf ib_gr ib_cmfb ib_qenh ib_dac ib_sum vcm vdd 0 bias",
        comparator_chain(start),

        # gm_sum driven from V1, DAC outputs held at the node level
        "vmid mid 0 {vdd/2}",
        f"vone v1p v1n pwl({drive})",
        "rone v1n mid 1",
        "xsum v1p v1n mid mid bit yp yn ib_sum vdd 0 gm_sum",
        "xdac bit bitb o1p o1n o2n o2p ib_dac vdd 0 dac",
        "vo1p o1p mid 0",
        "vo1n o1n mid 0",
        "vo2p o2p mid 0",
        "vo2n o2n mid 0",
        ".control",
        "save v(clk) v(bit) i(vo1p) i(vo1n) i(vo2p) i(vo2n)",
        f"tran 5p {stop} 0 10p",
        "wrdata timing.dat v(clk) v(bit) i(vo1p)-i(vo1n) i(vo2p)-i(vo2n)",
        ".endc",
    ])
    folder = environment.simulate("timing", body)
    times, (clock, bit, one, two) = decks.read_vectors(folder / "timing.dat", 4)
    half = environment.vdd / 2

    rises = decks.edges(times, clock, half, True)
    toggles = decks.edges(times, bit, half, None)
    toggles = toggles[toggles > rises[0]]
    if rises.size < cycles - 1 or toggles.size < cycles - 3:
        raise MeasureError("the bit does not toggle each cycle in the timing run")
    previous = rises[np.searchsorted(rises, toggles) - 1]
    bit_delay = float(np.mean(toggles - previous))

    # settling of each output over the edges after the first
    delays, constants = [], []
    for current in (one, two):
        for toggle in toggles[1:-1]:
            before = np.interp(toggle - 0.05e-9, times, current)
            after = np.interp(toggle + PERIOD - 0.3e-9, times, current)
            window = (times >= toggle - 0.1e-9) & (times <= toggle + PERIOD - 0.3e-9)
            delay, tau = settling(times[window], current[window], toggle, after, before)
            delays.append(delay)
            constants.append(tau)
    return bit_delay, float(np.mean(delays)), float(np.mean(constants))


def comparator_run(environment, common):
    """Resolve time at two small inputs, and the threshold ramped up and down, at an input common mode."""
    start = 5e-9
    resolve_cycles = 4
    levels = []
    for size in SMALL_INPUTS:
        levels += [size if k % 2 == 0 else -size for k in range(resolve_cycles)]
    ramp = np.linspace(-RAMP_SPAN, RAMP_SPAN, RAMP_CYCLES)
    levels += list(ramp) + list(ramp[::-1])
    cycles = len(levels)

    # each level is set half a period before its rising edge
    points = ["0 0"]
    for index, level in enumerate(levels):
        edge = start + (index - 0.5) * PERIOD
        points.append(f"{max(edge, 1e-12):.6g} {level:.6g}")
        points.append(f"{edge + PERIOD - 0.05e-9:.6g} {level:.6g}")
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        comparator_chain(start),

        # input at the loop's common mode through the summer's load resistance
        f"vdrive drive 0 pwl({' '.join(points)})",
        "ep sourcep common drive 0 0.5",
        "en sourcen common drive 0 -0.5",
        f"vcommon common 0 {common:.6g}",
        "rp sourcep yp 4k",
        "rn sourcen yn 4k",
        "cp yp 0 20f",
        "cn yn 0 20f",
        ".control",
        "save v(clk) v(held) v(clockflop)",
        f"tran 5p {start + (cycles + 1) * PERIOD} 0 20p",
        "wrdata comparator.dat v(clk) v(held) v(clockflop)",
        ".endc",
    ])
    folder = environment.simulate("comparator", body)
    times, (clock, held, flop_clock) = decks.read_vectors(folder / "comparator.dat", 3)
    half = environment.vdd / 2
    rises = decks.edges(times, clock, half, True)
    if rises.size < cycles:
        raise MeasureError("the comparator run shows too few clock edges")
    rises = rises[:cycles]
    flop_edges = decks.edges(times, flop_clock, half, True)

    # resolve time: clock edge to the SR latch's change
    changes = decks.edges(times, held, half, None)
    resolve = []
    for group in range(len(SMALL_INPUTS)):
        found = []
        for k in range(resolve_cycles):
            edge = rises[group * resolve_cycles + k]
            change = changes[(changes > edge) & (changes < edge + PERIOD)]
            if k > 0 and change.size == 0:
                raise MeasureError(f"no decision for {SMALL_INPUTS[group] * 1e3:g} mV")
            if k > 0:
                found.append(change[0] - edge)
        resolve.append(float(np.mean(found)))
    tau = (resolve[1] - resolve[0]) / math.log(SMALL_INPUTS[0] / SMALL_INPUTS[1])
    if not tau > 0:
        raise MeasureError("the comparator resolves a smaller input no later than a larger one")

    # decisions on the ramp, read just before the next rising edge
    ramp_edges = rises[len(SMALL_INPUTS) * resolve_cycles:]
    decisions = np.where(np.interp(ramp_edges + PERIOD - 0.2e-9, times, held) > half, 1, -1)
    offset, hysteresis = thresholds(np.array(levels[len(SMALL_INPUTS) * resolve_cycles:]), decisions)
    window = float(np.median(flop_edges - rises[np.searchsorted(rises, flop_edges) - 1]))
    return {"resolve_1mv": resolve[0], "regeneration_tau": tau, "offset": offset,
            "hysteresis": hysteresis, "latch_window": window}


def parameters(environment, code, frequency, quality):
    """Every model parameter at the corner that signoff set, for the loop filter at `code`.

    frequency and quality are the resonance and signed Q that the trim measured at that code.
    """
    frequencies, one, two, output, low, high, common = loop_filter_runs(environment, code, frequency)
    rates = resonator_rates(fit_resonator(frequencies, 1.0, one, two), frequency, quality)
    sum1, sum2, lag = fit_summer(frequencies, one, two, output)
    dac1, dac2, step = dac_rates(rates, low, high)
    direct = (step - sum1 * (high[0] - low[0]) - sum2 * (high[1] - low[1])) / 2

    gains = curve_runs(environment)
    in_c3, in_c5, _ = fit_curve(AMPLITUDES, gains["input"])
    res_c3, res_c5, resonator_gm = fit_curve(AMPLITUDES, gains["resonator"])
    res_p3, res_p5 = fit_phase(AMPLITUDES, gains["resonator_phase"])
    qenh_gm, qenh_limit = fit_limit(AMPLITUDES, gains["qenh"])
    # the pair's conductance as a rate at V2, by its ratio to gf, whose rate the AC fit gives
    qenh_rate = rates["forward_rate"] * qenh_gm / resonator_gm
    bit_delay, dac_delay, dac_tau = timing_run(environment)
    decision = comparator_run(environment, common)
    print(f"input_cm_v = {common:.4f}")
    density = decks.noise_density(environment, code, frequency) * 1e-9

    return {
        "fs": coeffs.FS, "substeps": 64, **rates, "qenh_rate": qenh_rate, "qenh_limit": qenh_limit,
        "in_c3": in_c3, "in_c5": in_c5, "res_c3": res_c3, "res_c5": res_c5,
        "res_p3": res_p3, "res_p5": res_p5, "curve_limit": CURVE_LIMIT,
        "dac1": dac1, "dac2": dac2, "dac_delay": dac_delay, "dac_tau": dac_tau, "bit_delay": bit_delay,
        "sum1": sum1, "sum2": sum2, "sum_tau": lag, "direct": direct,
        **decision, "noise_density": density,
    }
