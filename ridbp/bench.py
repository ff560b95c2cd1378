"""Command benches: notch, ring, noise and the whole modulator on transistors."""

import argparse
import cmath
import math
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ridbp import characterise, coeffs, inband, measure, model
from ridbp.decks import (BAND, CLOCK_START, PERIOD, QEN_CODE, TARGET, TEST_AMPLITUDE, BenchError, Environment,
                         code_sources, edges, loop_filter, noise_density, quiet_input, read_vectors, trim,
                         whole_modulator)
from ridbp.netlist import NetlistError

CYCLES = 620
RECORD = 512

# five coherent tones across the band for the model's SNDR, as bins of fs/4 in a record of
# MODEL_CYCLES; none sits at fs/4 itself, where the alias of its third harmonic would fall on it
MODEL_CYCLES = 65536
MODEL_SETTLE = 512
MODEL_BINS = (-147, -81, -17, 49, 115)


def notch(environment):
    code, frequency, quality = trim(environment)
    print(f"error_pct = {100 * (frequency - TARGET) / TARGET:.4f}")
    print(f"code = {code}")
    print(f"q = {quality:.1f}")


def noise(environment):
    code, frequency, _ = trim(environment)
    print(f"code = {code}")
    print(f"input_nv = {noise_density(environment, code, frequency):.2f}")


def ring(environment):
    code, frequency, _ = trim(environment)
    kick_start, kick_width = 400e-9, 1e-9
    stop = kick_start + 210 / frequency
    body = "\n".join([
        loop_filter(code_sources("tune", code, 8), QEN_CODE, quiet_input()),
        f"ikick v2n v2p pulse(0 10u {kick_start} 100p 100p {kick_width} 1)",
        ".control",
        f"tran 0.2n {stop} 0 0.2n",
        "wrdata ring.dat v(v2p)-v(v2n)",
        ".endc",
    ])
    folder = environment.simulate("ring", body)
    times, (values,) = read_vectors(folder / "ring.dat", 1)
    decay = measure.decay_db(times, values, kick_start, kick_start + kick_width + 200e-12, frequency)
    print(f"code = {code}")
    print(f"decay_db = {decay:.2f}")


def transient_and_parameters(environment, name, deck, code, frequency, quality):
    """A whole-modulator deck, and the model's block runs alongside it, each ngspice run on one thread."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        transient = pool.submit(environment.simulate, name, deck)
        characterised = pool.submit(characterise.parameters, environment, code, frequency, quality)
        return transient.result(), characterised.result()


def modulator(environment):
    code, frequency, quality = trim(environment)
    vdd = environment.vdd
    vectors = ["v(bit)", "v(clk)", "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.v2p)", "v(xdut.v2n)", "i(vdd)"]

    # Steps of up to 100 ps keep the bench within CI's time. Against 50 ps they moved the tone by
    # 0.02 dB and agreement_db by 0.02 dB at tt, and 50 ps against 20 ps moved the resonator nodes
    # by 0.23 mV rms of 42 mV.
    deck = whole_modulator(code, CYCLES, coeffs.TONE, {"modulator": vectors}, 100e-12)
    folder, values = transient_and_parameters(environment, "modulator", deck, code, frequency, quality)
    times, (bit, clock, v1p, v1n, v2p, v2n, supply) = read_vectors(folder / "modulator.dat", 7)
    figures = modulator_figures(times, bit, clock, (v1p, v1n), (v2p, v2n), supply, vdd)
    print(f"code = {code}")
    for name, value in figures:
        print(f"{name} = {value:.4f}")

    # the model on the same stimulus, with parameters from this bench's own block runs
    model.write_parameters(folder / "model_parameters.txt", values)
    phase = 2 * math.pi * coeffs.TONE * CLOCK_START
    bits, *_ = model.run(values, folder / "model", coeffs.TONE, TEST_AMPLITUDE, CYCLES, phase=phase)
    cycle = round(coeffs.TONE / coeffs.FS * RECORD)
    transistors = dict(figures)["tone_amplitude"]
    modelled = measure.hann_tone(bits[-RECORD:], cycle)
    difference = measure.level_error_db(modelled, transistors)
    print(f"model_tone_amplitude = {modelled:.5f}")
    print(f"agreement_signed_db = {difference:.3f}")
    print(f"agreement_db = {abs(difference):.3f}")


def model_bench(environment):
    """The model at this corner: SNDR of five tones at -6 dBFS, and the notch at that swing."""
    code, frequency, quality = trim(environment)
    values = characterise.parameters(environment, code, frequency, quality)
    model.write_parameters(environment.folder / "model_parameters.txt", values)
    print(f"code = {code}")
    spectra = []
    for index, offset in enumerate(MODEL_BINS):
        tone = (MODEL_CYCLES // 4 + offset) * coeffs.FS / MODEL_CYCLES
        bits, *_ = model.run(values, environment.folder / f"model_{index}", tone, TEST_AMPLITUDE,
                             MODEL_CYCLES + MODEL_SETTLE, seed=index + 1)
        found = inband.hann_sndr(bits[MODEL_SETTLE:], tone, coeffs.FS, TARGET, BAND)
        spectra.append(found)
        print(f"tone_mhz = {tone / 1e6:.6f}")
        print(f"sndr_db = {found.sndr_db:.2f}")
    notch = inband.least_noise(spectra, TARGET, BAND)
    if not math.isfinite(notch):
        raise BenchError("the model's noise within twice the band has no minimum")
    print(f"notch_swing_pct = {100 * (notch - TARGET) / TARGET:.4f}")


def spectrum(environment, cycles, settle, tone, phase=0.0, records=None):
    """In-band SNDR of a long record of the modulator at one input phase, against the model and the ideal loop.

    phase is the input tone's phase at time zero in degrees. The model and the ideal loop run on
    the same tone, phase and record, the model without its input noise, since devices are silent in
    transient. records names the output folder of an earlier run of the spectrum benches, whose
    transistor bits of this bench and corner, made at the same tone and phase, are judged again in
    place of a new transient.
    """
    if settle < 100 or cycles - settle < 1024:
        raise BenchError(f"{cycles} cycles leave too short a record after {settle} cycles of settling")
    code, frequency, quality = trim(environment)
    vdd = environment.vdd
    if records is None:
        vectors = ["v(bit)", "v(clk)"]
        nodes = ["v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.v2p)", "v(xdut.v2n)", "v(xdut.yp)", "v(xdut.yn)"]
        deck = whole_modulator(code, cycles, tone, {"spectrum": vectors, "spectrum_nodes": nodes}, 50e-12, phase)
        folder, values = transient_and_parameters(environment, "spectrum", deck, code, frequency, quality)
        times, (bit, clock) = read_vectors(folder / "spectrum.dat", 2)

        rising = edges(times, clock, vdd / 2, rising=True)
        if rising.size < cycles - settle:
            raise BenchError(f"only {rising.size} clock edges were seen")
        instants = rising[settle:] - 0.1e-9
        bits = measure.sample_bits(times, bit, instants, vdd / 2, 0.3 * vdd)
    else:
        # signoff runs each bench and corner in OUT/spec/BENCH/CORNER
        run = environment.folder
        stored = pathlib.Path(records) / "spec" / run.parent.name / run.name / "spectrum_bits.txt"
        bits = inband.read_record(stored, cycles - settle, phase, tone)
        values = characterise.parameters(environment, code, frequency, quality)
    inband.write_record(environment.folder / "spectrum_bits.txt", bits, phase, tone)

    # The model and the ideal loop start at the first rising edge, with the input's phase there. A
    # transistor bit sampled before edge k was decided at edge k - 1, so their records start one
    # cycle before the transistors' record.
    model.write_parameters(environment.folder / "model_parameters.txt", values)
    start = 2 * math.pi * tone * CLOCK_START + math.radians(phase)
    quiet = dict(values, noise_density=0.0)
    model_bits, *_ = model.run(quiet, environment.folder / "model", tone, TEST_AMPLITUDE, cycles, phase=start)
    transfer = coeffs.signal_transfer(tone)
    amplitude = abs(transfer) * TEST_AMPLITUDE / coeffs.FULL_SCALE
    ideal_bits = inband.ideal_loop(amplitude, tone, cycles, coeffs.FS, phase=start + cmath.phase(transfer))
    record = slice(settle - 1, settle - 1 + bits.size)

    print(f"code = {code}")
    print(f"phase_deg = {phase:g}")
    print(f"record_cycles = {bits.size}")
    results = [("", inband.band_spectrum(bits, tone, coeffs.FS, TARGET, BAND)),
               ("model_", inband.band_spectrum(model_bits[record], tone, coeffs.FS, TARGET, BAND)),
               ("ideal_", inband.band_spectrum(ideal_bits[record], tone, coeffs.FS, TARGET, BAND))]
    for prefix, result in results:
        print(f"{prefix}sndr_db = {result.sndr_db:.2f}")
    print(f"model_difference_db = {results[1][1].sndr_db - results[0][1].sndr_db:.2f}")
    print(f"tone_level_db = {measure.level_error_db(results[0][1].tone, amplitude):.3f}")
    print(f"model_tone_level_db = {measure.level_error_db(results[1][1].tone, amplitude):.3f}")
    for prefix, result in results:
        if math.isfinite(result.notch_hz):
            print(f"{prefix}notch_pct = {100 * (result.notch_hz - TARGET) / TARGET:.4f}")
        else:
            print(f"{prefix}notch_pct: not resolved, the noise within twice the band has no minimum")
    print(f"harmonic_dbc = {results[0][1].harmonic_dbc:.2f}")
    print(f"model_harmonic_dbc = {results[1][1].harmonic_dbc:.2f}")
    print(f"max_run = {measure.longest_run(bits)}")


def modulator_figures(times, bit, clock, node_one, node_two, supply, vdd):
    """Figures of one modulator run over its last RECORD cycles."""
    rising = edges(times, clock, vdd / 2, rising=True)
    if rising.size < RECORD + 1:
        raise BenchError(f"only {rising.size} clock edges were seen")
    instants = rising[-RECORD:] - 0.1e-9
    bits = measure.sample_bits(times, bit, instants, vdd / 2, 0.3 * vdd)
    amplitude = measure.hann_tone(bits, round(coeffs.TONE / coeffs.FS * RECORD))
    expected = abs(coeffs.signal_transfer(coeffs.TONE)) * TEST_AMPLITUDE / coeffs.FULL_SCALE
    error = measure.level_error_db(amplitude, expected)

    window = times >= instants[0]
    span = times[window]
    def average(values):
        return np.trapezoid(values[window], span) / (span[-1] - span[0])
    power = -vdd * average(supply)
    common_errors = [abs(average((p + n) / 2) - vdd / 2) for p, n in (node_one, node_two)]

    # loop delay to the flop output; the DAC drivers add a little more
    toggles = edges(times, bit, vdd / 2, rising=None)
    toggles = toggles[toggles > instants[0]]
    if toggles.size == 0:
        raise BenchError("the bit never toggles")
    previous = rising[np.searchsorted(rising, toggles) - 1]
    delay = np.mean(toggles - previous) / PERIOD

    return [
        ("tone_amplitude", amplitude),
        ("tone_error_db", abs(error)),
        ("tone_signed_db", error),
        ("max_run", measure.longest_run(bits)),
        ("power_mw", power * 1e3),
        ("cm_error_mv", common_errors[0] * 1e3),
        ("cm_error_mv", common_errors[1] * 1e3),
        ("loop_delay_t", delay),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ridbp.bench")
    parser.add_argument("bench", choices=("notch", "ring", "noise", "modulator", "model", "spectrum"))
    parser.add_argument("--cycles", type=int, default=2248, help="spectrum: clock cycles simulated")
    parser.add_argument("--settle", type=int, default=200, help="spectrum: cycles left out at the start")
    parser.add_argument("--tone", type=float, default=50.146484375e6, help="spectrum: input tone, Hz")
    parser.add_argument("--phase", type=float, default=0.0,
                        help="spectrum: input tone's phase at time zero, degrees")
    parser.add_argument("--records", default="",
                        help="spectrum: output folder of an earlier run whose transistor bits are judged again")
    args = parser.parse_args(argv)
    try:
        environment = Environment()
        if args.bench == "spectrum":
            spectrum(environment, args.cycles, args.settle, args.tone, args.phase, args.records or None)
        else:
            {"notch": notch, "ring": ring, "noise": noise, "modulator": modulator,
             "model": model_bench}[args.bench](environment)
    except (BenchError, model.ModelError, NetlistError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
