import argparse
import sys

from ridbp import decks, measure
from ridbp.decks import (QEN_CODE, ROOT, BenchError, Environment,
                         code_sources, read_vectors, reference_current, static_pins)

# gm_in's differential output resistance is 238 to 258 kohm at tt, ss_cold and ff_hot (its schematic,
# driven at its outputs at 1 MHz), so 300 kohm damps V1 no more than gm_in does
V1_LOAD = 300e3
V1_COMMON_MODE_GM = 1e-3


class Core(Environment):
    """The extracted resonator from signoff, with the bias cell's schematic for its currents."""

    def includes(self):
        header, cells, *_ = super().includes()
        return [header, cells, ROOT / "build" / "netlists" / "bias.spice"]


def resonator(tune_lines, stimulus):
    """The resonator biased as in the modulator, with V1 loaded as gm_in loads it."""
    return "\n".join([
        "vdd vdd 0 {vdd}",
        reference_current(),
        "xbias iref ib_gmin ib_gf ib_gr ib_cmfb ib_qenh ib_dac ib_sum vcm vdd 0 bias",
        "vgmin ib_gmin 0 0.7",
        "vdac ib_dac 0 0.7",
        "vsum ib_sum 0 0.7",
        tune_lines,
        static_pins("qen", QEN_CODE, 4),
        "xres v1p v1n v2p v2n " + " ".join(f"tune{bit}" for bit in range(8)) + " "
        + " ".join(f"qen{bit}" for bit in range(4)) + " vcm ib_gf ib_gr ib_cmfb ib_qenh vdd 0 resonator",

        # gm_in's cascoded output stands in as a resistor across V1, and its CMFB as a conductance
        # that pulls only the common mode of V1 to vcm
        f"rload v1p v1n {V1_LOAD:g}",
        f"bcmp 0 v1p i = {V1_COMMON_MODE_GM:g} * (v(vcm) - 0.5 * (v(v1p) + v(v1n)))",
        f"bcmn 0 v1n i = {V1_COMMON_MODE_GM:g} * (v(vcm) - 0.5 * (v(v1p) + v(v1n)))",
        stimulus,
    ])


def sweep(environment, name, codes, start, stop, points):
    """Resonance and Q of V2 against a current into V1 at each code, from one AC run."""
    stimulus = "iacp 0 v1p dc 0 ac 0.5u\niacn 0 v1n dc 0 ac 0.5u 180"
    return decks.sweep(environment, name, codes, start, stop, points, lambda tune_lines: resonator(tune_lines, stimulus))


def trim(environment):
    """Tuning code whose resonance of the resonator alone lies nearest fs/4, with its resonance and Q."""
    return decks.trim(environment, sweep)


def ring(environment):
    code, frequency, quality = trim(environment)
    kick_start, kick_width = 400e-9, 1e-9
    stop = kick_start + 210 / frequency
    body = "\n".join([
        resonator(code_sources("tune", code, 8), f"ikick v2n v2p pulse(0 10u {kick_start} 100p 100p {kick_width} 1)"),
        ".control",
        f"tran 0.2n {stop} 0 0.2n",
        "wrdata ring.dat v(v2p)-v(v2n)",
        ".endc",
    ])
    folder = environment.simulate("ring", body)
    times, (values,) = read_vectors(folder / "ring.dat", 1)
    decay = measure.decay_db(times, values, kick_start, kick_start + kick_width + 200e-12, frequency)
    print(f"code = {code}")
    print(f"q = {quality:.1f}")
    print(f"decay_db = {decay:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ridbp.core")
    parser.add_argument("bench", choices=("ring",))
    args = parser.parse_args(argv)
    try:
        ring(Core())
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
