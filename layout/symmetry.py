import argparse
import collections
import re
import sys

LIMIT = 1e-15
NODES = [("v1p", "v1n"), ("v2p", "v2n")]
BANKS = ["xbank1", "xbank2"]
BITS = range(8)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"no value in {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def lines(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation before the first line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def couplings(text):
    pairs = collections.defaultdict(float)
    for number, line in enumerate(lines(text), 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError(f"line {number}: capacitor without two nets and a value: {line!r}")
        try:
            farads = value(fields[3])
        except NetlistError:
            raise NetlistError(f"line {number}: no value in {line!r}") from None
        first, second = fields[1].lower(), fields[2].lower()
        if first != second:
            pairs[frozenset((first, second))] += farads
    return pairs


def neighbours(pairs):
    table = collections.defaultdict(dict)
    for pair, farads in pairs.items():
        first, second = sorted(pair)
        table[first][second] = farads
        table[second][first] = farads
    return table


# the twin of a net is the same name with its last letter p/n or a/b swapped, if that net exists
def twin(net, nets):
    swap = {"p": "n", "n": "p", "a": "b", "b": "a"}
    if net and net[-1] in swap:
        other = net[:-1] + swap[net[-1]]
        if other in nets:
            return other
    return net


def compare(table, positive, negative):
    for net in (positive, negative):
        if net not in table:
            raise NetlistError(f"net {net} has no capacitance in the extraction")
    nets = set(table)
    totals = [sum(table[net].values()) for net in (positive, negative)]
    worst = (0.0, "none", "none")
    seen = set()
    for net in list(table[positive]) + [twin(other, nets) for other in table[negative]]:
        if net in seen or net in (positive, negative):
            continue
        seen.add(net)
        mirror = twin(net, nets)
        step = table[positive].get(net, 0.0) - table[negative].get(mirror, 0.0)
        if abs(step) > abs(worst[0]):
            worst = (step, net, mirror)
    return totals[0], totals[1], worst


def pairs():
    yield from NODES
    for bank in BANKS:
        for bit in BITS:
            yield f"{bank}_d{bit}p", f"{bank}_d{bit}n"


def report(table, out):
    failed = []
    out.write(f"{'nets':<26} {'p, fF':>9} {'n, fF':>9} {'p - n, fF':>10}  largest differing neighbour\n")
    for positive, negative in pairs():
        first, second, (step, net, mirror) = compare(table, positive, negative)
        difference = first - second
        where = net if net == mirror else f"{net}/{mirror}"
        out.write(f"{positive + '/' + negative:<26} {first * 1e15:9.2f} {second * 1e15:9.2f} "
                  f"{difference * 1e15:+10.2f}  {where} {step * 1e15:+.2f}\n")
        if abs(difference) >= LIMIT:
            failed.append(f"{positive}/{negative}")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="p/n balance of the extracted resonator's wiring capacitance")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            table = neighbours(couplings(handle.read()))
        failed = report(table, sys.stdout)
    except (OSError, NetlistError) as error:
        print(f"symmetry: {error}", file=sys.stderr)
        return 2
    if failed:
        print(f"symmetry: {len(failed)} pairs differ by 1 fF or more: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
