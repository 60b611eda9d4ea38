"""Hoplin's reduced extracted netlist: Magic's fingers of one device written as one instance.

    python3 layout/reduce.py build/extracted/hoplin.spice build/reduced/hoplin.spice

Magic writes the drawn mixer one MOS instance a finger (404 of them against the schematic's 64
devices), and ngspice's time follows the device count. This generator reads the netlist that
`signoff extract` writes (make extracted) and writes one that simulates the same circuit:

- MOS fingers with the same model, l, finger w, gate, bulk and drain/source nets (drain and source
  either way round) become one instance of the finger with m equal to their count, named as the
  first of them and standing where it stood. Its junction areas and perimeters are the fingers'
  means on each net: a finger written with drain and source the other way round gives its as to
  the group's drain. The kit's PSP scales current, charge and noise by m, so m copies of the finger
  are the fingers; one instance with ng and summed areas is not (the kit's model then gives a
  240 um NMOS 32% less gate capacitance at 1.8 GHz: design review, N1).
- Every other line (capacitors, resistors, the kit's resistors and MIM capacitors, cards, comments)
  is written as Magic wrote it, in its order.

It refuses a netlist that Magic did not write (signoff's first line "* CELL, extracted by Magic"),
and anything it cannot read: an element other than a kit device, R or C, a card other than
.global/.subckt/.ends, a MOS with m, ng or a parameter it does not know, or a value that is no
number. Then it checks its own output against its input (check()): every non-MOS line verbatim and
in order, each m equal to the count of fingers with that device's nets and sizes, and the
junction areas and perimeters summed a net equal to Magic's. A failure writes nothing and exits 1.
"""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoplin.netlist import MOS, KIT, NetlistError, number  # noqa: E402

HEADER = re.compile(r"^\* (\S+), extracted by Magic$")
CARDS = {".global", ".subckt", ".ends"}
# The parameters Magic writes on a MOS finger; anything else is refused.
MOS_PARAMS = ("ad", "pd", "as", "ps", "w", "l", "pre_layout")
JUNCTIONS = ("ad", "pd", "as", "ps")
REL = 1e-9  # the self-check's tolerance on summed areas and perimeters (printing rounds to 9 digits)


class ReduceError(Exception):
    """The input is not a netlist that Magic wrote, or the output does not check."""


def statements(text, where):
    """The netlist's statements: (first line number, [raw lines]) with continuation lines kept."""
    out = []
    for n, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not out or out[-1][1][0].lstrip().startswith("*"):
                raise ReduceError(f"{where}:{n}: continuation line with nothing to continue")
            out[-1][1].append(raw)
        else:
            out.append((n, [raw]))
    return out


def words_of(lines):
    """The words of a statement, continuation marks dropped, 'a = b' written 'a=b'."""
    joined = " ".join([lines[0]] + [line[1:] for line in lines[1:]])
    return re.sub(r"\s*=\s*", "=", joined).split()


class Finger:
    """One MOS instance as Magic wrote it."""

    def __init__(self, where, words):
        self.where = where
        self.name = words[0]
        positional = [w for w in words[1:] if "=" not in w]
        pairs = [w for w in words[1:] if "=" in w]
        if len(positional) != 5 or words.index(positional[-1]) != 5:
            raise ReduceError(f"{where}: a MOS needs d g s b model before its parameters: {' '.join(words)}")
        self.d, self.g, self.s, self.b = (w.lower() for w in positional[:4])
        self.model = positional[4].lower()
        self.params = {}
        for pair in pairs:
            name, _, value = pair.partition("=")
            name = name.lower()
            if name not in MOS_PARAMS:
                raise ReduceError(f"{where}: {self.name}: parameter {name!r} is not one that Magic writes "
                                  f"on a finger ({', '.join(MOS_PARAMS)})")
            if name in self.params:
                raise ReduceError(f"{where}: {self.name}: parameter {name!r} given twice")
            try:
                self.params[name] = (value, number(value, f"{where}: {self.name} {name}"))
            except NetlistError as err:
                raise ReduceError(str(err)) from None
        missing = [p for p in MOS_PARAMS if p not in self.params]
        if missing:
            raise ReduceError(f"{where}: {self.name}: no {', '.join(missing)}")

    def value(self, name):
        return self.params[name][1]

    def group(self):
        """What the fingers of one device share: model, sizes, gate, bulk, drain/source either way."""
        return (self.model, self.value("w"), self.value("l"), self.value("pre_layout"), self.g, self.b,
                frozenset((self.d, self.s)))


def parse(text, where):
    """(cell, [(kind, statement)]) with kind 'mos' (a Finger), 'line' (written as it stands)."""
    lines = text.splitlines()
    match = HEADER.match(lines[0]) if lines else None
    if not match:
        raise ReduceError(f"{where}: not a netlist that Magic wrote (its first line is not "
                          f"'* CELL, extracted by Magic')")
    cell = match.group(1).lower()
    out, subckts, ends = [], 0, 0
    for n, raw in statements(text, where)[1:]:
        here = f"{where}:{n}"
        first = raw[0].strip()
        if not first or first.startswith("*"):
            if len(raw) > 1:
                raise ReduceError(f"{here}: continuation of a comment")
            out.append(("line", raw))
            continue
        words = words_of(raw)
        head = words[0].lower()
        if head.startswith("."):
            if head not in CARDS:
                raise ReduceError(f"{here}: card {head!r} is not one that Magic's netlist holds")
            if head == ".subckt":
                subckts += 1
                if len(words) < 2 or words[1].lower() != cell:
                    raise ReduceError(f"{here}: .subckt is not {cell}")
            if head == ".ends":
                ends += 1
            out.append(("line", raw))
            continue
        if subckts != 1 or ends:
            raise ReduceError(f"{here}: element outside .subckt {cell}")
        letter = head[0]
        if letter == "x":
            positional = [w for w in words[1:] if "=" not in w]
            model = positional[-1].lower() if positional else ""
            if model in MOS:
                out.append(("mos", Finger(here, words)))
                continue
            if model not in KIT:
                raise ReduceError(f"{here}: {words[0]}: {model!r} is no device of the kit that Hoplin uses")
            if len(positional) - 1 != len(KIT[model][0]):
                raise ReduceError(f"{here}: {words[0]}: {model} needs {len(KIT[model][0])} nodes")
        elif letter in "rc":
            if len(words) != 4:
                raise ReduceError(f"{here}: {words[0]}: a wire element is NAME a b VALUE")
            try:
                number(words[3], f"{here}: value of {words[0]}")
            except NetlistError as err:
                raise ReduceError(str(err)) from None
        else:
            raise ReduceError(f"{here}: {words[0]}: a {letter!r} element has no place in Magic's netlist")
        out.append(("line", raw))
    if subckts != 1 or ends != 1:
        raise ReduceError(f"{where}: needs one .subckt {cell} and one .ends ({subckts} and {ends})")
    return cell, out


def fmt(value):
    return f"{value:.9g}"


def merged(fingers):
    """The one instance line of a device's fingers (at least two)."""
    first = fingers[0]
    m = len(fingers)
    sums = dict.fromkeys(JUNCTIONS, 0.0)
    for f in fingers:
        same = f.d == first.d  # swapped fingers give their source junction to the group's drain
        sums["ad"] += f.value("ad" if same else "as")
        sums["pd"] += f.value("pd" if same else "ps")
        sums["as"] += f.value("as" if same else "ad")
        sums["ps"] += f.value("ps" if same else "pd")
    params = " ".join(f"{p}={fmt(sums[p] / m)}" for p in JUNCTIONS)
    return (f"{first.name} {first.d} {first.g} {first.s} {first.b} {first.model} {params} "
            f"w={first.params['w'][0]} l={first.params['l'][0]} pre_layout={first.params['pre_layout'][0]} m={m}")


def reduce(text, where="netlist"):
    """The reduced netlist's text from Magic's, checked against it."""
    cell, items = parse(text, where)
    groups = defaultdict(list)
    for kind, item in items:
        if kind == "mos":
            groups[item.group()].append(item)
    out, written = [text.splitlines()[0]], set()
    out.append(f"* reduced by layout/reduce.py (generated; do not edit): each device's parallel fingers as one "
               f"instance of the finger with m = their count")
    for kind, item in items:
        if kind == "line":
            out.extend(item)
            continue
        g = item.group()
        if g in written:
            continue
        written.add(g)
        fingers = groups[g]
        if len(fingers) == 1:
            out.extend(item_lines(item, text))
        else:
            out.append(merged(fingers))
    result = "\n".join(out) + "\n"
    check(text, result, where)
    return result


def item_lines(finger, text):
    """A one-finger device's own lines, as Magic wrote them."""
    n = int(finger.where.rsplit(":", 1)[1])
    lines = text.splitlines()
    own = [lines[n - 1]]
    for line in lines[n:]:
        if not line.startswith("+"):
            break
        own.append(line)
    return own


def check(source, result, where="netlist"):
    """Raise unless result is source reduced: non-MOS lines verbatim and in order, each m equal to
    its fingers' count, every finger counted once, junction areas and perimeters a net equal."""
    _, before = parse(source, where)
    lines = result.splitlines()
    if len(lines) < 2 or lines[0] != source.splitlines()[0] or not lines[1].startswith("* reduced by"):
        raise ReduceError("output: its first lines are not Magic's header and the generator's note")
    after = statements("\n".join([lines[0]] + lines[2:]), "output")[1:]
    kept_in = [item for kind, item in before if kind == "line"]
    kept_out, devices = [], []
    for n, raw in after:
        words = words_of(raw) if raw[0].strip() else []
        positional = [w for w in words[1:] if "=" not in w]
        if words and words[0][0].lower() == "x" and positional and positional[-1].lower() in MOS:
            m = 1
            mos = [w for w in words if not w.lower().startswith("m=")]
            for w in words:
                if w.lower().startswith("m="):
                    m = number(w[2:], f"output:{n} m")
            if m < 1 or m != int(m):
                raise ReduceError(f"output:{n}: m={m} is no finger count")
            devices.append((Finger(f"output:{n}", mos), int(m)))
        else:
            kept_out.append(raw)
    if kept_in != kept_out:
        raise ReduceError("output: the lines other than MOS are not Magic's, verbatim and in order")
    fingers = defaultdict(int)
    for kind, item in before:
        if kind == "mos":
            fingers[item.group()] += 1
    counted = defaultdict(int)
    for finger, m in devices:
        if finger.group() in counted:
            raise ReduceError(f"{finger.where}: a second instance of one device's fingers")
        counted[finger.group()] = m
    if dict(counted) != dict(fingers):
        wrong = sorted(str(sorted(g[-1])) + f" {g[4]}" for g in set(counted) | set(fingers)
                       if counted.get(g) != fingers.get(g))
        raise ReduceError(f"output: m differs from the finger count on {', '.join(wrong[:4])}")
    for junction in (("ad", "as"), ("pd", "ps")):
        want, got = _by_net([(f, 1) for kind, f in before if kind == "mos"], junction), _by_net(devices, junction)
        if set(want) != set(got) or any(not math.isclose(want[k], got[k], rel_tol=REL, abs_tol=1e-30)
                                         for k in want):
            bad = sorted(k for k in set(want) | set(got) if not math.isclose(want.get(k, 0), got.get(k, 0),
                                                                               rel_tol=REL, abs_tol=1e-30))
            raise ReduceError(f"output: junction {'/'.join(junction)} summed a net differs from Magic's on {bad[:4]}")


def _by_net(devices, pair):
    """Sum of a junction quantity (drain's, source's) on each (model, net)."""
    sums = defaultdict(float)
    for f, m in devices:
        sums[(f.model, f.d)] += m * f.value(pair[0])
        sums[(f.model, f.s)] += m * f.value(pair[1])
    return dict(sums)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("source", help="Magic's netlist, as `signoff extract` wrote it")
    parser.add_argument("target", help="the reduced netlist to write")
    args = parser.parse_args(argv)
    source, target = Path(args.source), Path(args.target)
    try:
        text = source.read_text()
    except OSError as err:
        print(f"reduce.py: cannot read {source} ({err.strerror})", file=sys.stderr)
        return 1
    try:
        result = reduce(text, str(source))
    except (ReduceError, NetlistError) as err:
        print(f"reduce.py: {err}", file=sys.stderr)
        target.unlink(missing_ok=True)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(result)
    fingers = [item for kind, item in parse(text, str(source))[1] if kind == "mos"]
    before, after = len(fingers), len({f.group() for f in fingers})
    print(f"reduce.py: wrote {target}: {before} MOS fingers as {after} instances; every other line as Magic wrote it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
