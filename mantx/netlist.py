"""Read the netlist that ngspice simulated and flatten it into the IP's transistors.

The deck as simulated is $SIGNOFF_DIR/run.sp. Every `.include FILE` (or `.inc`) and `.lib FILE SECTION` in
it is followed: a relative path is looked up in $SIGNOFF_DIR, then in the project root, then beside the
including file. Files under $PDK_ROOT (the kit's model files) are not read; they are listed in
`Netlist.skipped`, which the caller prints as a summary line.

The reader follows ngspice's syntax: the first line of run.sp is its title; `*` lines are comments; `$`,
`;` and `//` start a comment at the end of a line; `+` continues the line before; `.control` to `.endc`
and everything after `.end` are skipped; names are lowercased. `.subckt NAME PORTS... [params:] [k=v...]`
to `.ends` defines a subcircuit; `.global` nets keep their bare names. A line the reader does not know,
a nested `.subckt`, or an `.if` is an error, never skipped.

Flattening starts from the top-level X instances, except those of a subcircuit named `bench_*` (a part
of the bench, such as the receiver at `rx`, which is not the IP), and names every net as ngspice does: a net inside
instance `xdut` of a subcircuit whose instance `xhs` holds net `nl2` is `xdut.xhs.nl2`; a port takes the
name of the net it connects to in the parent; `0` and `gnd` are ground (`0`); top-level nets are bare.

A transistor is an X instance of a kit MOS subcircuit (`sky130_fd_pr__nfet_*` or `sky130_fd_pr__pfet_*`,
type from the name) or an M element with such a model, with terminals d g s b. Kit capacitors
(`sky130_fd_pr__cap_*`), resistors (`sky130_fd_pr__res_*`), diodes (`sky130_fd_pr__diode_*`) and C, R, L,
D elements are counted, not stressed; sources and XSPICE elements are counted as other elements. A kit MIM
(`sky130_fd_pr__cap_mim_*`) is also listed with its two flat nets, for the voltage across its plates. An
instance of a subcircuit that is neither defined nor one of those kit devices is an error.
"""

import os
import re
from dataclasses import dataclass, field

from .raw import MeasureError

KIT_MOS = re.compile(r"^sky130_fd_pr__([np])fet_[a-z0-9_]+$")
KIT_MIM = re.compile(r"^sky130_fd_pr__cap_mim_[a-z0-9_]+$")
KIT_COUNTED = (("capacitors", re.compile(r"^sky130_fd_pr__cap_[a-z0-9_]+$")),
               ("resistors", re.compile(r"^sky130_fd_pr__res_[a-z0-9_]+$")),
               ("diodes", re.compile(r"^sky130_fd_pr__diode_[a-z0-9_]+$")))
GROUND = ("0", "gnd")

# Element letters: what each one is counted as. X and M are handled apart.
_ELEMENT_KIND = {"c": "capacitors", "r": "resistors", "l": "inductors", "k": "inductors", "d": "diodes",
                 "v": "other", "i": "other", "e": "other", "f": "other", "g": "other", "h": "other",
                 "b": "other", "a": "other", "s": "other", "w": "other", "t": "other"}
# Dot cards that carry no connectivity. Anything else is an error.
_TOP_CARDS = {".param", ".option", ".options", ".opt", ".temp", ".global", ".ic", ".nodeset", ".save",
              ".tran", ".ac", ".dc", ".op", ".noise", ".meas", ".measure", ".print", ".plot", ".probe",
              ".four", ".func", ".csparam", ".model", ".title", ".width", ".sens", ".tf", ".pz", ".disto",
              ".sp", ".spiceinit", ".end"}
_SUBCKT_CARDS = {".param", ".model", ".ic", ".nodeset", ".func"}


@dataclass
class Line:
    """One logical netlist line (continuations joined, comments stripped), with where it starts."""
    text: str
    where: str


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    params: dict
    elements: list = field(default_factory=list)
    where: str = ""


@dataclass
class Transistor:
    """A kit MOS device with its flat instance path and flat terminal nets."""
    name: str       # flat instance path, e.g. xdut.xhs.xm1
    kind: str       # 'n' or 'p'
    model: str      # e.g. sky130_fd_pr__nfet_g5v0d10v5
    d: str
    g: str
    s: str
    b: str
    params: dict
    where: str

    @property
    def ngspice_name(self):
        """The MOS device name ngspice gives it (as in @-parameters and noise vectors)."""
        last = self.name.split(".")[-1]
        if last.startswith("x"):
            return "m.%s.m%s" % (self.name, self.model)
        return self.name if "." not in self.name else "m." + self.name


@dataclass
class Mim:
    """A kit MIM capacitor with its flat instance path and its two plates' flat nets."""
    name: str
    model: str
    a: str
    b: str
    where: str


@dataclass
class Netlist:
    transistors: list
    counts: dict
    files: list         # files read, in order
    skipped: list       # kit files not read
    mims: list = field(default_factory=list)

    def summary(self):
        c = self.counts
        return ("%d transistors; counted, not stressed: %d capacitors, %d resistors, %d inductors, %d diodes, "
                "%d other elements; %d files read, %d kit model files under $PDK_ROOT not read"
                % (len(self.transistors), c["capacitors"], c["resistors"], c["inductors"], c["diodes"],
                   c["other"], len(self.files), len(self.skipped)))


def _strip_comment(text):
    if text.lstrip().startswith("*"):
        return ""
    text = text.split(";", 1)[0]
    text = re.split(r"(?:^|\s)\$", text, maxsplit=1)[0]
    text = re.split(r"(?:^|\s)//", text, maxsplit=1)[0]
    return text.rstrip()


def tokenize(text, where):
    """Split a line into tokens; `k = v` becomes `k=v`; braces, parentheses and quotes stay in one token."""
    text = re.sub(r"\s*=\s*", "=", text.strip())
    tokens, buf, depth, quote = [], "", 0, None
    for ch in text:
        if quote:
            buf += ch
            if ch == quote:
                quote = None
            continue
        if ch in "\"'":
            quote = ch
            buf += ch
            continue
        if ch in "{(":
            depth += 1
        elif ch in "})":
            depth -= 1
            if depth < 0:
                raise MeasureError("%s: unbalanced brackets in %r" % (where, text))
        if ch.isspace() and depth == 0:
            if buf:
                tokens.append(buf)
            buf = ""
            continue
        buf += ch
    if depth != 0 or quote:
        raise MeasureError("%s: unbalanced brackets or quotes in %r" % (where, text))
    if buf:
        tokens.append(buf)
    return tokens


def _split_params(tokens):
    """Positional tokens and a dict of k=v tokens (a `params:` keyword is dropped)."""
    pos, params = [], {}
    for t in tokens:
        if t == "params:":
            continue
        if "=" in t and not t.startswith("{"):
            k, v = t.split("=", 1)
            params[k] = v
        else:
            if params:
                raise MeasureError("positional token %r after parameters" % t)
            pos.append(t)
    return pos, params


class _Reader:
    def __init__(self, signoff_dir, root, pdk_root):
        self.signoff_dir = os.path.abspath(signoff_dir)
        self.root = os.path.abspath(root)
        self.pdk_root = os.path.realpath(pdk_root) if pdk_root else None
        self.files, self.skipped = [], []

    def _is_kit(self, path):
        real = os.path.realpath(path)
        if self.pdk_root:
            return real == self.pdk_root or real.startswith(self.pdk_root + os.sep)
        inside = [os.path.realpath(d) for d in (self.signoff_dir, self.root)]
        if not any(real.startswith(d + os.sep) for d in inside):
            raise MeasureError("PDK_ROOT is not set, so %s (outside the project and the run folder) "
                               "cannot be told to be a kit model file" % path)
        return False

    def _resolve(self, name, including, where):
        name = name.strip("\"'")
        if os.path.isabs(name):
            cands = [name]
        else:
            cands = [os.path.join(d, name) for d in (self.signoff_dir, self.root, os.path.dirname(including))]
        for c in cands:
            if os.path.isfile(c):
                return c
        raise MeasureError("%s: included file %r not found (looked in %s)" % (where, name, ", ".join(cands)))

    def read(self, path, title, section=None, depth=0):
        """Logical lines of a file, includes expanded. section: read only `.lib section` ... `.endl`."""
        if depth > 30:
            raise MeasureError("%s: includes nested too deep" % path)
        try:
            with open(path, encoding="latin-1") as f:
                raw_lines = f.read().split("\n")
        except OSError as e:
            raise MeasureError("cannot read netlist file %s: %s" % (path, e))
        self.files.append(path)
        # Join continuation lines; keep the number of each logical line's first physical line.
        joined = []
        start = 1 if title else 0
        for no in range(start, len(raw_lines)):
            text = _strip_comment(raw_lines[no].replace("\t", " ").rstrip("\r"))
            if not text.strip():
                continue
            if text.lstrip().startswith("+"):
                if not joined:
                    raise MeasureError("%s:%d: continuation line with nothing before it" % (path, no + 1))
                joined[-1][1] += " " + text.lstrip()[1:]
            else:
                joined.append([no + 1, text.strip()])
        out, in_control, in_section = [], False, section is None
        for no, text in joined:
            where = "%s:%d" % (path, no)
            low = text.lower()
            card = low.split()[0]
            if in_control:
                if card == ".endc":
                    in_control = False
                continue
            if card == ".control":
                in_control = True
                continue
            if section is not None:
                if card == ".lib" and len(low.split()) == 2 and low.split()[1] == section:
                    in_section = True
                    continue
                if card == ".endl" and in_section:
                    in_section = False
                    continue
                if not in_section:
                    continue
            if card == ".end":
                break
            if card in (".include", ".inc"):
                parts = text.split(None, 1)
                if len(parts) != 2:
                    raise MeasureError("%s: %s without a file" % (where, card))
                target = self._resolve(parts[1].strip(), path, where)
                if self._is_kit(target):
                    self.skipped.append(target)
                else:
                    out.extend(self.read(target, False, None, depth + 1))
                continue
            if card == ".lib":
                parts = text.split()
                if len(parts) != 3:
                    raise MeasureError("%s: unparsed .lib line %r (expected .lib FILE SECTION)" % (where, text))
                target = self._resolve(parts[1], path, where)
                if self._is_kit(target):
                    self.skipped.append("%s %s" % (target, parts[2]))
                else:
                    lines = self.read(target, False, parts[2].lower(), depth + 1)
                    out.extend(lines)
                continue
            if card == ".endl":
                raise MeasureError("%s: .endl outside a library section" % where)
            out.append(Line(low, where))
        if in_control:
            raise MeasureError("%s: .control without .endc" % path)
        return out


def _parse(lines):
    """Top-level elements, subcircuit definitions and global nets from logical lines."""
    top, subckts, globals_ = [], {}, set()
    current = None
    for ln in lines:
        tokens = tokenize(ln.text, ln.where)
        card = tokens[0]
        if card == ".subckt":
            if current is not None:
                raise MeasureError("%s: nested .subckt inside %s is not supported" % (ln.where, current.name))
            try:
                pos, params = _split_params(tokens[1:])
            except MeasureError as e:
                raise MeasureError("%s: %s" % (ln.where, e))
            if not pos:
                raise MeasureError("%s: .subckt without a name" % ln.where)
            name = pos[0]
            if name in subckts:
                raise MeasureError("%s: subcircuit %s defined twice (first at %s)"
                                   % (ln.where, name, subckts[name].where))
            current = Subckt(name, pos[1:], params, [], ln.where)
            subckts[name] = current
            continue
        if card == ".ends":
            if current is None:
                raise MeasureError("%s: .ends without .subckt" % ln.where)
            if len(tokens) > 1 and tokens[1] != current.name:
                raise MeasureError("%s: .ends %s closes .subckt %s" % (ln.where, tokens[1], current.name))
            current = None
            continue
        if card.startswith("."):
            allowed = _SUBCKT_CARDS if current is not None else _TOP_CARDS
            if card not in allowed:
                raise MeasureError("%s: unparsed line %r" % (ln.where, ln.text))
            if card == ".global":
                globals_.update(tokens[1:])
            continue
        letter = card[0]
        if letter == "x":
            try:
                pos, params = _split_params(tokens[1:])
            except MeasureError as e:
                raise MeasureError("%s: %s" % (ln.where, e))
            if len(pos) < 1:
                raise MeasureError("%s: unparsed instance line %r" % (ln.where, ln.text))
            el = Element(card, pos[:-1], pos[-1], params, ln.where)
        elif letter == "m":
            try:
                pos, params = _split_params(tokens[1:])
            except MeasureError as e:
                raise MeasureError("%s: %s" % (ln.where, e))
            if len(pos) != 5:
                raise MeasureError("%s: unparsed MOS line %r (expected d g s b model)" % (ln.where, ln.text))
            el = Element(card, pos[:4], pos[4], params, ln.where)
        elif letter in _ELEMENT_KIND:
            el = Element(card, [], "", {}, ln.where)
        else:
            raise MeasureError("%s: unparsed line %r" % (ln.where, ln.text))
        (current.elements if current is not None else top).append(el)
    if current is not None:
        raise MeasureError("%s: .subckt %s has no .ends" % (current.where, current.name))
    return top, subckts, globals_


def _flatten(elements, prefix, netmap, subckts, globals_, out, counts, stack, mims):
    def net(n):
        if n in GROUND:
            return "0"
        if n in globals_:
            return n
        if n in netmap:
            return netmap[n]
        return prefix + n

    for el in elements:
        letter = el.name[0]
        if letter == "x":
            path = prefix + el.name
            m = KIT_MOS.match(el.model)
            if m:
                if len(el.nodes) != 4:
                    raise MeasureError("%s: transistor %s has %d terminals, not 4 (d g s b)"
                                       % (el.where, path, len(el.nodes)))
                d, g, s, b = (net(n) for n in el.nodes)
                out.append(Transistor(path, m.group(1), el.model, d, g, s, b, el.params, el.where))
                continue
            kit = [k for k, rx in KIT_COUNTED if rx.match(el.model)]
            if kit:
                counts[kit[0]] += 1
                if KIT_MIM.match(el.model):
                    if len(el.nodes) != 2:
                        raise MeasureError("%s: MIM %s has %d terminals, not 2"
                                           % (el.where, path, len(el.nodes)))
                    mims.append(Mim(path, el.model, net(el.nodes[0]), net(el.nodes[1]), el.where))
                continue
            sub = subckts.get(el.model)
            if sub is None:
                raise MeasureError("%s: instance %s of unknown subcircuit %s" % (el.where, path, el.model))
            if len(el.nodes) != len(sub.ports):
                raise MeasureError("%s: instance %s of %s has %d nodes; the subcircuit has %d ports"
                                   % (el.where, path, sub.name, len(el.nodes), len(sub.ports)))
            if sub.name in stack:
                raise MeasureError("%s: subcircuit %s instantiates itself" % (el.where, sub.name))
            child_map = {p: net(n) for p, n in zip(sub.ports, el.nodes)}
            _flatten(sub.elements, path + ".", child_map, subckts, globals_, out, counts, stack + [sub.name],
                     mims)
        elif letter == "m":
            m = KIT_MOS.match(el.model)
            if not m:
                raise MeasureError("%s: MOS %s has model %s, not a kit MOS" % (el.where, prefix + el.name, el.model))
            d, g, s, b = (net(n) for n in el.nodes)
            out.append(Transistor(prefix + el.name, m.group(1), el.model, d, g, s, b, el.params, el.where))
        else:
            counts[_ELEMENT_KIND[letter]] += 1


def read_netlist(signoff_dir, root=".", pdk_root=None, deck="run.sp"):
    """Read $SIGNOFF_DIR/run.sp with its includes and return the flat Netlist of the top-level X instances."""
    reader = _Reader(signoff_dir, root, pdk_root)
    path = os.path.join(signoff_dir, deck)
    if not os.path.isfile(path):
        raise MeasureError("netlist %s not found" % path)
    lines = reader.read(path, True)
    top, subckts, globals_ = _parse(lines)
    transistors = []
    counts = {"capacitors": 0, "resistors": 0, "inductors": 0, "diodes": 0, "other": 0}
    top_x = [el for el in top if el.name[0] in "xm" and not (el.name[0] == "x" and el.model.startswith("bench_"))]
    mims = []
    _flatten(top_x, "", {}, subckts, globals_, transistors, counts, [], mims)
    names = [t.name for t in transistors]
    if len(set(names)) != len(names):
        raise MeasureError("two transistors share one flat name")
    return Netlist(transistors, counts, reader.files, reader.skipped, mims)
