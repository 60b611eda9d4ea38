"""Find Hoplin's devices in a SPICE netlist by model and terminal nets, for the benches' probes.

A bench that reads a device's operating point or its noise (@n.<path>.nsg13_lv_nmos[ids],
onoise_<device>) must name the device as ngspice does. In the schematic that name follows the
instance hierarchy (n.xdut.xquad.xm3.nsg13_lv_nmos); in the extracted netlist the mixer is one flat
subcircuit whose devices are X0, X1, ... in the extractor's order, one device a finger, drain and
source of a finger possibly swapped, and inner nets flattened (xgm.s1 becomes xgm_s1); in the
reduced extracted netlist (layout/reduce.py) a device's parallel fingers are one instance of the
finger with m equal to their count, which this module reads as m fingers (w times m wide). So the
benches do not name devices: they ask for "the sg13_lv_nmos whose gate is xquad.glop and whose
drain and source are ifp and xa", and this module returns each finger (or multi-finger instance)
that matches, with its ngspice name, width, finger count and orientation.

Read, flatten, find:

    flat = Netlist.read("cells/hoplin.spice").flat("hoplin", "xdut")
    parts = flat.find("sg13_lv_nmos", ("ifp", "xa"), gate="xquad.glop", fingers=20, width=75e-6)

Net names are accepted in both spellings (xquad.glop and xquad_glop), case-insensitively. Every
failure raises NetlistError: a line that cannot be parsed, an unknown subcircuit, model or net, a
port count that does not fit, or a set of parts whose finger count or total width is not the one
expected. Nothing is skipped silently.

m is read only in a subcircuit that an extraction wrote: one whose .subckt line follows, with
nothing but comments between, the extraction's line "* CELL, extracted by Magic" (as `signoff
extract` writes it) or "* CELL, extracted by the project" (as signoff writes a configuration's own
netlist, also inside the file of a bench's cells). The blocks in cells/ are written without m,
since copies made with m share one mismatch draw, and a schematic's m is refused.

Three facts of the kit's models that the probes rely on (tests/test_netlist.py runs them on ngspice):
- sg13_lv_nmos and sg13_lv_pmos are subcircuits around one PSP device N<model>, so a device's
  operating point is @n.<path>.n<model>[ids]; rppd is a subcircuit around the r3_cmc device NR1.
- PSP takes the terminal at the higher channel potential as its drain: [ids] is the channel
  current's magnitude, the same for a finger netlisted drain-to-source or the other way round. A
  signed sum over fingers is therefore sum([ids]) * sign(V(drain net) - V(source net)), the same
  whatever each finger's orientation; multiplying [ids] by the orientation would cancel swapped
  fingers. See channel_current().
- The kit passes m to its PSP device as mult, and [ids], [vdss] and the device's noise are then
  those of all m copies: one finger with m = 40 reads as 40 copies of it.
"""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    """A netlist could not be read, or the devices asked for are not there as expected."""


# The kit's devices that Hoplin uses, as the kit's ngspice models define them: terminals in order,
# and the name of the one device inside that carries the operating point and noise (None: the
# probes never read it).
KIT = {
    "sg13_lv_nmos": (("d", "g", "s", "b"), "nsg13_lv_nmos"),
    "sg13_lv_pmos": (("d", "g", "s", "b"), "nsg13_lv_pmos"),
    "sg13_hv_nmos": (("d", "g", "s", "b"), "nsg13_hv_nmos"),
    "sg13_hv_pmos": (("d", "g", "s", "b"), "nsg13_hv_pmos"),
    "rppd": (("1", "2", "bn"), "nr1"),
    "rsil": (("1", "2", "bn"), "nr1"),
    "rhigh": (("1", "2", "bn"), "nr1"),
    "cap_cmim": (("plus", "minus"), None),
    "cap_rfcmim": (("plus", "minus", "bn"), None),
    "cparasitic": (("plus", "minus"), None),
}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# Primitive elements that a netlist of the IP may hold (the extractor writes C and R): the number
# of nodes each has. Ideal sources and controlled sources are no part of the IP and are refused.
PRIMITIVES = {"r": 2, "c": 2, "l": 2, "d": 2}

# Dot-cards that carry no devices and are passed over.
IGNORED_CARDS = {".param", ".option", ".options", ".temp", ".global", ".model", ".lib", ".end",
                 ".func", ".csparam", ".title"}

GROUND = {"0", "gnd"}

# The comment line above a subcircuit that an extraction wrote: `signoff extract` ("extracted by
# Magic") or signoff itself for a configuration's own netlist ("extracted by the project"). Only in
# such a subcircuit is m read.
EXTRACTION = re.compile(r"^\* \S+, extracted by (Magic|the project)\s*$")


def _extractions(path):
    """The line numbers of the .subckt lines in a file that follow an extraction's comment line,
    with only comments and blank lines between."""
    found, marked = set(), False
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.strip()
        if EXTRACTION.match(line):
            marked = True
        elif line.lower().startswith(".subckt"):
            if marked:
                found.add(n)
            marked = False
        elif line and not line.startswith("*"):
            marked = False
    return found

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


def number(text, what="value"):
    """A SPICE number with its scale suffix (60u, 13.2p, 5meg, 1e15); anything else raises."""
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"{what}: {text!r} is not a number")
    value = float(match.group(1)) * _SUFFIX.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"{what}: {text!r} is not finite")
    return value


def key(net):
    """The spelling-free form of a net name: lower case, hierarchy dots as underscores."""
    return net.lower().replace(".", "_")


# ---------------------------------------------------------------- reading


@dataclass
class Element:
    name: str          # as written, lower case (xm1a, x12, cw0)
    nodes: list        # as written, lower case
    ref: str           # subcircuit or model name for X and D lines, "" for R, C, L
    params: dict       # name -> value text, lower case
    where: str         # file:line, for messages


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)
    where: str = ""
    extracted: bool = False  # written by an extraction: its MOS m is read as a finger count


def _logical_lines(path, seen):
    """(where, text) for each logical line of a file and the files it .includes, comments dropped
    and continuations joined."""
    path = Path(path)
    real = path.resolve()
    if real in seen:
        raise NetlistError(f"{path}: included twice (an include loop or a repeated include)")
    seen.add(real)
    try:
        text = path.read_text()
    except OSError as err:
        raise NetlistError(f"{path}: cannot read ({err.strerror})") from None
    lines = []
    for n, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{n}"
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{where}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((where, line.strip()))
    out = []
    for where, line in lines:
        words = line.split()
        if words[0].lower() in (".include", ".inc"):
            if len(words) != 2:
                raise NetlistError(f"{where}: .include needs one file name")
            name = words[1].strip("'\"")
            name = os.path.expandvars(name)
            out.extend(_logical_lines(path.parent / name, seen))
        else:
            out.append((where, line))
    return out


def _element(where, line):
    """One element line: name, nodes, subcircuit or model, parameters."""
    line = re.sub(r"\s*=\s*", "=", line.lower())
    words = line.split()
    name = words[0]
    positional, params = [], {}
    for word in words[1:]:
        if word == "params:":
            continue
        if "=" in word:
            param, _, value = word.partition("=")
            if not param or not value:
                raise NetlistError(f"{where}: garbled parameter {word!r}")
            if param in params:
                raise NetlistError(f"{where}: parameter {param!r} given twice")
            params[param] = value
        elif params:
            raise NetlistError(f"{where}: {word!r} after the parameters")
        else:
            positional.append(word)
    letter = name[0]
    if letter == "x":
        if len(positional) < 2:
            raise NetlistError(f"{where}: subcircuit instance {name!r} needs nodes and a subcircuit name")
        return Element(name, positional[:-1], positional[-1], params, where)
    if letter in PRIMITIVES:
        count = PRIMITIVES[letter]
        if len(positional) < count:
            raise NetlistError(f"{where}: {name!r} needs {count} nodes")
        rest = positional[count:]
        if letter == "d":
            if len(rest) != 1:
                raise NetlistError(f"{where}: diode {name!r} needs one model name")
            return Element(name, positional[:count], rest[0], params, where)
        if len(rest) > 1:
            raise NetlistError(f"{where}: {name!r} has more than one value: {rest}")
        if rest:
            number(rest[0], f"{where}: value of {name!r}")
        return Element(name, positional[:count], "", params, where)
    raise NetlistError(f"{where}: element {name!r}: its type ({letter!r}) has no place in a netlist of the IP")


class Netlist:
    """The subcircuits of one or more SPICE netlist files (with the files they .include)."""

    def __init__(self):
        self.subckts = {}

    @classmethod
    def read(cls, *paths, only=None):
        """Read the files; with only = [names], keep just those subcircuits of these files (for a
        top level read from its own file while its blocks come from elsewhere)."""
        netlist = cls()
        for path in paths:
            netlist.add(path, only=only)
        return netlist

    def add(self, path, only=None):
        current = None
        found = {}
        skipping_control = False
        extraction = {}  # file -> the line numbers of its extractions' .subckt lines
        for where, line in _logical_lines(path, set()):
            word = line.split()[0].lower()
            if skipping_control:
                skipping_control = word != ".endc"
                continue
            if word == ".control":
                skipping_control = True
            elif word == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt inside .subckt {current.name!r}")
                words = re.sub(r"\s*=\s*", "=", line.lower()).split()
                if len(words) < 2 or "=" in words[1]:
                    raise NetlistError(f"{where}: .subckt without a name")
                ports = []
                for word2 in words[2:]:
                    if "=" in word2 or word2 == "params:":
                        break
                    ports.append(word2)
                file, n = where.rsplit(":", 1)
                if file not in extraction:
                    extraction[file] = _extractions(file)
                current = Subckt(words[1], ports, where=where, extracted=int(n) in extraction[file])
            elif word == ".ends":
                words = line.lower().split()
                if current is None:
                    raise NetlistError(f"{where}: .ends without .subckt")
                if len(words) > 1 and words[1] != current.name:
                    raise NetlistError(f"{where}: .ends {words[1]} closes .subckt {current.name}")
                if current.name in found:
                    raise NetlistError(f"{where}: subcircuit {current.name!r} defined twice")
                found[current.name] = current
                current = None
            elif word.startswith("."):
                if word not in IGNORED_CARDS:
                    raise NetlistError(f"{where}: unknown card {word!r}")
            elif current is not None:
                current.elements.append(_element(where, line))
            else:
                _element(where, line)  # parsed, so a garbled line fails; a top-level element is no device of a cell
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current.name!r} has no .ends")
        if skipping_control:
            raise NetlistError(f"{path}: .control has no .endc")
        if only is not None:
            missing = [name for name in only if name.lower() not in found]
            if missing:
                raise NetlistError(f"{path}: no subcircuit {missing}")
            found = {name: found[name] for name in (n.lower() for n in only)}
        for name, subckt in found.items():
            if name in self.subckts:
                raise NetlistError(f"{subckt.where}: subcircuit {name!r} defined twice "
                                   f"(also at {self.subckts[name].where})")
            self.subckts[name] = subckt

    def flat(self, top, instance="xdut"):
        """The devices of subcircuit `top` flattened, as instance `instance` of a bench sees them."""
        top = top.lower()
        if top not in self.subckts:
            raise NetlistError(f"no subcircuit {top!r} (have {sorted(self.subckts)})")
        flat = Flat(top, instance.lower(), self.subckts[top].ports)
        self._expand(flat, self.subckts[top], "", {p: p for p in self.subckts[top].ports}, [top])
        if not flat.parts:
            raise NetlistError(f"subcircuit {top!r} holds no device")
        return flat

    def _expand(self, flat, subckt, prefix, netmap, stack):
        def net(node):
            if node in GROUND:
                return "0"
            if node not in netmap:
                netmap[node] = prefix + node
            return netmap[node]

        for el in subckt.elements:
            nodes = [net(n) for n in el.nodes]
            if el.name[0] == "x" and el.ref in self.subckts:
                child = self.subckts[el.ref]
                if el.ref in stack:
                    raise NetlistError(f"{el.where}: {el.ref!r} instantiates itself")
                if len(nodes) != len(child.ports):
                    raise NetlistError(f"{el.where}: {el.name!r} has {len(nodes)} nodes, "
                                       f"{el.ref!r} has {len(child.ports)} ports")
                self._expand(flat, child, f"{prefix}{el.name}.", dict(zip(child.ports, nodes)),
                             stack + [el.ref])
            elif el.name[0] == "x":
                if el.ref not in KIT:
                    raise NetlistError(f"{el.where}: {el.name!r}: unknown subcircuit or model {el.ref!r}")
                terminals, _ = KIT[el.ref]
                if len(nodes) != len(terminals):
                    raise NetlistError(f"{el.where}: {el.name!r} ({el.ref}) has {len(nodes)} nodes, "
                                       f"the kit's model has {len(terminals)}")
                flat.add(Device.of(el, prefix, nodes, flat.instance, multiplier=subckt.extracted))
            else:
                flat.add_nets(nodes)


# ---------------------------------------------------------------- devices


@dataclass(frozen=True)
class Device:
    """One kit device of the flattened netlist."""
    path: str          # instance path as a bench sees it: xdut.xgm.xm1a, xdut.x12
    model: str
    nets: tuple        # its terminals' nets, in the model's order, as flattened (xgm.s1 or xgm_s1)
    w: float           # total width (the instance's w, times its m), m; 0 where the model has none
    l: float
    fingers: int       # ng times m (1 for one finger, and for two-terminal devices)
    where: str

    @classmethod
    def of(cls, el, prefix, nodes, instance, multiplier=False):
        """multiplier: the element is an extraction's, whose MOS m is read as m fingers."""
        what = f"{el.where}: {el.name}"
        if "mult" in el.params and number(el.params["mult"], f"{what} mult") != 1:
            raise NetlistError(f"{what}: mult={el.params['mult']} is not supported")
        m = number(el.params["m"], f"{what} m") if "m" in el.params else 1.0
        if m != 1 and not (multiplier and el.ref in MOS):
            raise NetlistError(f"{what}: m={el.params['m']} is not supported outside an extracted netlist's MOS "
                               "(copies made with m share one mismatch draw; the IP's schematic does not use it)")
        if m < 1 or m != int(m):
            raise NetlistError(f"{what}: m={el.params['m']} is no finger count")
        w = number(el.params["w"], f"{what} w") if "w" in el.params else 0.0
        l = number(el.params["l"], f"{what} l") if "l" in el.params else 0.0
        fingers = 1
        if el.ref in MOS:
            if "w" not in el.params or "l" not in el.params:
                raise NetlistError(f"{what}: a MOS device needs w and l")
            ng = number(el.params.get("ng", "1"), f"{what} ng")
            if ng < 1 or ng != int(ng):
                raise NetlistError(f"{what}: ng={el.params['ng']} is no finger count")
            fingers = int(ng) * int(m)
            w *= m
        if w < 0 or l < 0:
            raise NetlistError(f"{what}: negative size")
        return cls(f"{instance}.{prefix}{el.name}", el.ref, tuple(nodes), w, l, fingers, el.where)

    @property
    def probe(self):
        """ngspice's name of the device inside the kit's subcircuit, for @...[ids] and onoise_..."""
        inner = KIT[self.model][1]
        if inner is None:
            raise NetlistError(f"{self.where}: {self.model} has no device to probe")
        return f"{inner[0]}.{self.path}.{inner}"


@dataclass(frozen=True)
class Part:
    """A device that find() matched: the device, and +1 when its first terminal (a MOS's drain) is
    on the first net asked for, -1 when its two ends are the other way round."""
    device: Device
    orientation: int

    @property
    def probe(self):
        return self.device.probe

    @property
    def w(self):
        return self.device.w

    @property
    def fingers(self):
        return self.device.fingers


class Flat:
    """The kit devices of one subcircuit, flattened, and the nets they connect."""

    def __init__(self, top, instance, ports):
        self.top = top
        self.instance = instance
        self.ports = list(ports)
        self.parts = []
        self.nets = {key(p) for p in ports}
        self._spelling = {key(p): p for p in ports}
        self.models = set()

    def add(self, device):
        self.parts.append(device)
        self.models.add(device.model)
        self.add_nets(device.nets)

    def add_nets(self, nets):
        for n in nets:
            if n != "0":
                self.nets.add(key(n))
                self._spelling.setdefault(key(n), n)

    def net(self, name):
        """The netlist's own spelling of a net given in either spelling; unknown nets raise."""
        k = key(name)
        if k not in self._spelling:
            near = sorted(n for n in self._spelling if k.split("_")[-1] in n)[:8]
            raise NetlistError(f"net {name!r} is not in {self.top} (nets like it: {near})")
        return self._spelling[k]

    def node(self, name):
        """The node name by which a bench reaches an inner net of the instance: xdut.xquad.glop in
        the schematic, xdut.xquad_glop in a flat extracted netlist. A port of the subcircuit is
        the bench's own net and is refused here."""
        spelled = self.net(name)
        if key(spelled) in {key(p) for p in self.ports}:
            raise NetlistError(f"{name!r} is a port of {self.top}: use the bench's net")
        return f"{self.instance}.{spelled}"

    def find(self, model, ends, gate=None, fingers=None, width=None, rel=1e-3):
        """The devices of `model` whose two ends are the nets `ends` (a MOS's drain and source, a
        resistor's or capacitor's two terminals) in either order, and, for a MOS, whose gate is
        `gate`. Each Part's orientation is +1 when the device's first terminal is ends[0].

        fingers: the expected sum of finger counts (required for a MOS); width: the expected sum
        of widths in m (within rel). Either differing raises, as does an unknown model or net."""
        model = model.lower()
        if model not in KIT:
            raise NetlistError(f"unknown model {model!r} (known: {sorted(KIT)})")
        if model not in self.models:
            raise NetlistError(f"no {model} in {self.top} (it has {sorted(self.models)})")
        if len(ends) != 2:
            raise NetlistError(f"ends must be two nets, got {ends!r}")
        first, second = (key(self.net(n)) for n in ends)
        if first == second:
            raise NetlistError(f"ends {ends!r} are one net")
        is_mos = model in MOS
        if is_mos and gate is None:
            raise NetlistError(f"a {model} needs its gate net")
        if not is_mos and gate is not None:
            raise NetlistError(f"a {model} has no gate")
        if is_mos and fingers is None:
            raise NetlistError(f"a {model} needs the expected finger count")
        g = key(self.net(gate)) if gate is not None else None
        what = f"{model} {ends[0]}/{ends[1]}" + (f" gate {gate}" if gate else "")

        found = []
        for dev in self.parts:
            if dev.model != model:
                continue
            a, b = key(dev.nets[0]), key(dev.nets[-2] if is_mos else dev.nets[1])
            if is_mos and key(dev.nets[1]) != g:
                continue
            if (a, b) == (first, second):
                found.append(Part(dev, +1))
            elif (a, b) == (second, first):
                found.append(Part(dev, -1))
        if not found:
            raise NetlistError(f"no {what} in {self.top}")
        total_fingers = sum(p.fingers for p in found)
        if fingers is not None and total_fingers != fingers:
            raise NetlistError(f"{what}: {total_fingers} fingers in {len(found)} devices, expected {fingers}: "
                               + ", ".join(p.device.path for p in found))
        total_w = sum(p.w for p in found)
        if width is not None and not abs(total_w - width) <= rel * abs(width):
            raise NetlistError(f"{what}: total width {total_w:.6g} m, expected {width:.6g} m")
        if is_mos and len({p.device.l for p in found}) != 1:
            raise NetlistError(f"{what}: fingers of unequal length {sorted({p.device.l for p in found})}")
        return found


# ---------------------------------------------------------------- probes written into decks


def channel_current(name, parts, v_first, v_second):
    """ngspice .control lines that make vector `name`: the channel current of `parts` (one MOS
    device's fingers, as find() returned them) from its first net to its second, in A.

    PSP's [ids] is the channel current's magnitude, taken from whichever terminal is higher (see
    the module's notes), so the fingers' [ids] add whatever their orientation, and the sum takes
    the sign of V(first) - V(second). v_first and v_second are ngspice voltage expressions of the
    two nets (v(ifp), v(xdut.xa))."""
    if not parts:
        raise NetlistError(f"{name}: no parts")
    models = {p.device.model for p in parts}
    if len(models) != 1 or not models <= MOS:
        raise NetlistError(f"{name}: channel_current takes the fingers of one MOS, got {models}")
    lines = [f"let {name} = @{parts[0].probe}[ids]"]
    lines += [f"let {name} = {name} + @{p.probe}[ids]" for p in parts[1:]]
    # ngspice's .control has no sgn(): (x gt 0) - (x lt 0) is the sign, 0 at x = 0.
    lines.append(f"let {name} = {name} * (({v_first} - {v_second}) gt 0) - {name} * (({v_first} - {v_second}) lt 0)")
    return lines


def saves(parts, quantity="ids"):
    """The `save` vectors that channel_current() needs in a transient."""
    return [f"@{p.probe}[{quantity}]" for p in parts]


# ---------------------------------------------------------------- the device under test of a command bench


def subckt_text(path, name):
    """The lines of subcircuit `name` as written in file `path` (its own lines, not its includes)."""
    lines, inside = [], False
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise NetlistError(f"{path}: cannot read ({err.strerror})") from None
    for line in text.splitlines():
        words = line.lower().split()
        if not inside and words[:2] == [".subckt", name.lower()]:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0] == ".ends":
                return "\n".join(lines) + "\n"
    raise NetlistError(f"{path}: no complete .subckt {name}")


def dut(netlist, top="hoplin", top_file="cells/hoplin.spice", instance="xdut"):
    """The mixer as a command bench gets it: (Flat, the deck lines that bring it in).

    netlist is $SIGNOFF_NETLIST. When the configuration lists the mixer itself (the drawn cell, or
    the schematic cells/hoplin.spice), the file holds subcircuit `top`; when it lists the five leaf
    blocks (kind models before the layout), it holds only those, and the level above is taken from
    top_file as the plain decks take it (its own lines; the blocks stay signoff's)."""
    netlist = Path(netlist)
    blocks = Netlist.read(netlist)
    if top.lower() in blocks.subckts:
        return blocks.flat(top, instance), f".include {netlist}\n"
    level = Netlist.read(top_file, only=[top])
    for name, subckt in level.subckts.items():
        blocks.subckts[name] = subckt
    return blocks.flat(top, instance), f".include {netlist}\n" + subckt_text(top_file, top)


# ---------------------------------------------------------------- Hoplin's devices, as the benches find them

# name: (model, ends, gate, fingers, total width in m), nets as in cells/hoplin.spice (inner nets
# of a block as block.net). The sizes are those of cells/, so a netlist that has lost or gained a
# finger fails: hoplin_gm M1A..D and M2A..D (4 x 10 fingers of 6 um a side), Rs (20 um), the bleeds
# MP1, MP2 (40 x 1.33 um), Rb (0.5 um); hoplin_quad M3..M6 (20 x 3.75 um); hoplin_load RL (4 um) and
# the feeds MFP, MFN (40 x 6 um). Resistor stripes are not counted (the layout may split one
# resistor into parallel stripes), only their total width.
MIXER = {
    "xgm_xm1": ("sg13_lv_nmos", ("xa", "xgm.s1"), "xgm.ga", 40, 240e-6),
    "xgm_xm2": ("sg13_lv_nmos", ("xb", "xgm.s2"), "xgm.gb", 40, 240e-6),
    "xgm_xrsa": ("rppd", ("xgm.s1", "vss"), None, None, 20e-6),
    "xgm_xrsb": ("rppd", ("xgm.s2", "vss"), None, None, 20e-6),
    "xgm_xmp1": ("sg13_lv_pmos", ("xa", "vdd"), "vbp", 40, 53.2e-6),
    "xgm_xmp2": ("sg13_lv_pmos", ("xb", "vdd"), "vbp", 40, 53.2e-6),
    "xgm_xrba": ("rppd", ("vbn", "xgm.ga"), None, None, 0.5e-6),
    "xgm_xrbb": ("rppd", ("vbn", "xgm.gb"), None, None, 0.5e-6),
    "xquad_xm3": ("sg13_lv_nmos", ("ifp", "xa"), "xquad.glop", 20, 75e-6),
    "xquad_xm4": ("sg13_lv_nmos", ("ifn", "xa"), "xquad.glon", 20, 75e-6),
    "xquad_xm5": ("sg13_lv_nmos", ("ifp", "xb"), "xquad.glon", 20, 75e-6),
    "xquad_xm6": ("sg13_lv_nmos", ("ifn", "xb"), "xquad.glop", 20, 75e-6),
    "xload_xrlp": ("rppd", ("vdd", "ifp"), None, None, 4e-6),
    "xload_xrln": ("rppd", ("vdd", "ifn"), None, None, 4e-6),
    "xload_xmfp": ("sg13_lv_pmos", ("ifp", "vdd"), "vbf", 40, 240e-6),
    "xload_xmfn": ("sg13_lv_pmos", ("ifn", "vdd"), "vbf", 40, 240e-6),
}


def mixer_parts(flat, name):
    """The parts of one of Hoplin's devices (a key of MIXER), checked against its size in cells/."""
    if name not in MIXER:
        raise NetlistError(f"{name!r} is not one of {sorted(MIXER)}")
    model, ends, gate, fingers, width = MIXER[name]
    return flat.find(model, ends, gate=gate, fingers=fingers, width=width)
