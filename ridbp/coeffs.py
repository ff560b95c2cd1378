"""Impulse-invariant mapping of the fs/4 prototype onto the gm-C loop."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

FS = 200e6
T = 1 / FS
W0 = math.pi / 2
TONE = FS / 4 + FS / 512

# nominal scale of the circuit
NODE_CAP = 1.5e-12
UNIT_VOLTS = 0.120
FULL_SCALE = 0.200
INPUT_UNITS = 0.7
COMPARATOR_UNIT = 0.264


def prototype():
    """Numerator and denominator of H(z) = 1/(z^2 + 1), in powers of z."""
    return np.array([1.0]), np.array([1.0, 0.0, 1.0])


def partial_fractions():
    """Residues of H(z) at its poles, as a list of (pole, residue)."""
    numerator, denominator = prototype()
    derivative = np.polyder(denominator)
    terms = []
    for pole in np.roots(denominator):
        residue = np.polyval(numerator, pole) / np.polyval(derivative, pole)
        terms.append((complex(pole), complex(residue)))
    return sorted(terms, key=lambda term: term[0].imag)


def prototype_response(count):
    """h[n] of the prototype, by long division of 1/(z^2 + 1)."""
    h = np.zeros(count)
    for n in range(count):
        # z^-2 / (1 + z^-2), so h[n] = d[n - 2] - h[n - 2]
        drive = 1.0 if n == 2 else 0.0
        h[n] = drive - (h[n - 2] if n >= 2 else 0.0)
    return h


def rotation(angle):
    return np.array([[math.cos(angle), -math.sin(angle)],
                     [math.sin(angle), math.cos(angle)]])


def pulse_state(weights, delay, t):
    """Resonator state at time t (in T) after a unit NRZ pulse on [delay, delay + 1].

    The resonator is x1' = -w0 x2 + k1 p(t), x2' = w0 x1 + k2 p(t), so the
    integral of exp(A (t - s)) over the pulse has a closed form.
    """
    start = delay
    stop = min(t, delay + 1.0)
    if stop <= start:
        return np.zeros(2)
    generator = np.array([[0.0, -W0], [W0, 0.0]])
    integral = np.linalg.solve(generator, rotation(W0 * (t - start)) - rotation(W0 * (t - stop)))
    return integral @ np.asarray(weights, dtype=float)


def sampled_response(k1, k2, direct, delay, count=12, sum_weights=(1.0, 1.0)):
    """Sampled loop response y[n] to one bit at n = 0, with the direct path.

    The direct path follows the retimed bit, which changes at the loop delay
    and holds for one period, so it is seen at sample n = 1 only.
    """
    y = np.zeros(count)
    for n in range(count):
        state = pulse_state((k1, k2), delay, float(n))
        y[n] = sum_weights[0] * state[0] + sum_weights[1] * state[1]
        if n == 1:
            y[n] += direct
    return y


@dataclass
class Mapping:
    delay: float
    k1: float
    k2: float
    direct: float
    residue: float

    def response(self, count=12):
        return sampled_response(self.k1, self.k2, self.direct, self.delay, count)


def check_delay(delay):
    try:
        value = float(delay)
    except (TypeError, ValueError):
        raise ValueError(f"DELAY must be a number of clock periods from 0 to 1, not {delay!r}") from None
    if not math.isfinite(value) or not 0.0 <= value <= 1.0:
        raise ValueError(f"DELAY must lie from 0 to 1 clock periods, not {delay!r}")
    return value


def map_loop(delay):
    """DAC weights and direct weight that make the sampled loop equal h[n]."""
    delay = check_delay(delay)

    # two samples after the pulse fix the free resonator, so n = 2 and 3 suffice
    columns = []
    for weights in ((1.0, 0.0), (0.0, 1.0)):
        columns.append(sampled_response(*weights, 0.0, delay, 4)[2:4])
    target = prototype_response(4)[2:4]
    k1, k2 = np.linalg.solve(np.column_stack(columns), target)

    residue = sampled_response(k1, k2, 0.0, delay, 2)[1]
    def clean(value):
        # rounding clears the sign of a numerical zero for printing
        return round(float(value), 12) + 0.0

    return Mapping(delay, clean(k1), clean(k2), clean(-residue), clean(residue))


def noise_transfer_poles(mapping, delay):
    """Poles of the NTF when weights mapped for one delay meet another.

    From n = 2 the sampled response is that of the free resonator, y[n] = -y[n - 2],
    so L(z) = y1 z^-1 + (y2 z^-2 + y3 z^-3) / (1 + z^-2) and NTF = 1 / (1 - L).
    """
    y = sampled_response(mapping.k1, mapping.k2, mapping.direct, check_delay(delay), 4)
    return np.roots([1.0, -y[1], 1.0 - y[2], -(y[1] + y[3])])


def loop_transfer(mapping, s):
    """Continuous-time response of the summed nodes to the DAC, per unit and period."""
    k1, k2 = mapping.k1, mapping.k2
    return ((k1 + k2) * s + W0 * (k1 - k2)) / (s * s + W0 * W0)


def signal_transfer(frequency, mapping=None, input_units=INPUT_UNITS):
    """STF at a frequency: input gain into V1 times the NTF of the prototype.

    Input is normalised to full scale, output to one bit.
    """
    omega = 2 * math.pi * frequency * T
    s = 1j * omega
    into_v1 = input_units * (s + W0) / (s * s + W0 * W0)
    noise_transfer = 1 + np.exp(-2j * omega)
    return complex(into_v1 * noise_transfer)


def circuit_values(mapping, node_cap=NODE_CAP):
    unit_current = node_cap * UNIT_VOLTS / T
    resonator_gm = 2 * math.pi * FS / 4 * node_cap
    return {
        "gf_us": resonator_gm * 1e6,
        "gr_us": resonator_gm * 1e6,
        "gm_in_us": INPUT_UNITS * unit_current / FULL_SCALE * 1e6,
        "dac_v1_ua": mapping.k1 * unit_current * 1e6,
        "dac_v2_ua": mapping.k2 * unit_current * 1e6,
        "node_cap_pf": node_cap * 1e12,
        "sum_gain": COMPARATOR_UNIT / UNIT_VOLTS,
        "direct_mv": mapping.direct * COMPARATOR_UNIT * 1e3,
    }


def report(delay):
    mapping = map_loop(delay)
    values = circuit_values(mapping)
    stf = signal_transfer(TONE, mapping)
    lines = [
        f"delay         {mapping.delay:.4f} T",
        f"k1            {mapping.k1:+.4f}",
        f"k2            {mapping.k2:+.4f}",
        f"direct        {mapping.direct:+.4f}",
        f"sum weights   +1.0000 +1.0000",
        f"gf, gr        {values['gf_us']:.1f} uS",
        f"gm_in         {values['gm_in_us']:.1f} uS",
        f"dac into V1   {values['dac_v1_ua']:+.2f} uA",
        f"dac into V2   {values['dac_v2_ua']:+.2f} uA",
        f"gm ratios     gm_in : gf : gr = {values['gm_in_us'] / values['gf_us']:.4f} : 1 : 1",
        f"node cap      {values['node_cap_pf']:.3f} pF differential",
        f"sum gain      {values['sum_gain']:.3f} V/V",
        f"direct step   {values['direct_mv']:+.1f} mV at the comparator",
        f"stf at {TONE / 1e6:.6f} MHz  {abs(stf):.4f} ({20 * math.log10(abs(stf)):+.3f} dB)",
        "h[n]          " + " ".join(f"{v:+.4f}" for v in mapping.response(8)),
    ]
    radii = [max(abs(noise_transfer_poles(mapping, delay))) for delay in np.linspace(0.52, 0.70, 19)]
    lines.append(f"ntf poles     radius {max(radii):.3f} at most for a real delay of 0.52 T to 0.70 T")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ridbp.coeffs")
    parser.add_argument("--delay", required=True, help="loop delay in clock periods")
    args = parser.parse_args(argv)
    try:
        print(report(args.delay))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
