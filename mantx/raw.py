"""Read ngspice rawfiles: binary and ascii, real and complex, one or more plots a file.

A rawfile is a run of plots. Each plot starts with a text header

    Title: ...
    Date: ...
    Command: ...            (optional)
    Plotname: Transient Analysis
    Flags: real             (or complex)
    No. Variables: N
    No. Points: P
    Variables:
        0   time    time
        1   v(out)  voltage
        ...
    Binary:                 (or Values:)

followed by the data point by point: in a binary plot P x N float64 (two float64, real and imaginary, per
value in a complex plot, the scale included); in an ascii plot, for each point its index and first value
on one line, then one value a line (a complex value as "re,im"). ngspice writes several plots into one
file with `set appendwrite`.

Vectors are asked for by name, case-insensitively: `v(out)` and `out` are the same node voltage, and
`i(vvddh)` and `vvddh#branch` the same source current. A vector that is not there is an error that lists
the names the plot has. A truncated or garbled file is an error, never a shorter plot.
"""

import re

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made: missing or garbled input, or an undecided result."""


# Header keys that carry no data the measurements use but are legal in an ngspice rawfile.
_IGNORED_KEYS = ("title", "date", "command", "option", "dimensions", "offset")
_KNOWN_FLAGS = {"real", "complex", "forward", "log", "padded", "unpadded"}


def canonical(name):
    """Map a vector name to one spelling: lowercase, node voltages bare, source currents as i(name).

    `V(Out)` and `out` both give `out`; `vvddh#branch` and `I(VVDDH)` both give `i(vvddh)`.
    """
    n = name.strip().lower()
    m = re.fullmatch(r"v\((.+)\)", n)
    if m and "," not in m.group(1):
        return m.group(1).strip()
    m = re.fullmatch(r"(.+)#branch", n)
    if m:
        return "i(%s)" % m.group(1)
    m = re.fullmatch(r"i\((.+)\)", n)
    if m:
        return "i(%s)" % m.group(1).strip()
    return n


class Plot:
    """One plot of a rawfile: its header fields and its vectors (numpy arrays, complex in a complex plot)."""

    def __init__(self, title, plotname, flags, names, types, data):
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names          # as written in the file
        self.types = types          # ngspice's type of each vector (time, voltage, current, ...)
        self.data = data            # list of arrays, in the order of names
        self._index = {}
        for k, n in enumerate(names):
            self._index.setdefault(canonical(n), k)

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def npoints(self):
        return len(self.data[0]) if self.data else 0

    @property
    def scale(self):
        """The first vector (time, frequency, ...)."""
        return self.data[0]

    def has(self, name):
        return canonical(name) in self._index

    def vec(self, name):
        """The vector called name (`v(x)` or `x`, `i(v1)` or `v1#branch`), or MeasureError listing what exists."""
        k = self._index.get(canonical(name))
        if k is None:
            shown = ", ".join(self.names[:60]) + (" ..." if len(self.names) > 60 else "")
            raise MeasureError("vector %r not in plot %r (%s); it has: %s"
                               % (name, self.plotname, self.title, shown))
        return self.data[k]

    def vtype(self, name):
        self.vec(name)
        return self.types[self._index[canonical(name)]]

    def real(self, name):
        """The vector as real numbers; fails if it has an imaginary part."""
        v = self.vec(name)
        if np.iscomplexobj(v):
            if np.any(v.imag != 0):
                raise MeasureError("vector %r of plot %r is complex" % (name, self.plotname))
            return v.real.copy()
        return v


def _read_line(buf, pos):
    end = buf.find(b"\n", pos)
    if end < 0:
        raise MeasureError("rawfile header ends without a newline at byte %d" % pos)
    return buf[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _parse_plot(buf, pos, path):
    """Parse one plot starting at byte pos; return (Plot, position after it)."""
    title, plotname, flags, nvars, npoints = "", None, None, None, None
    names, types = [], []
    while True:
        line, pos = _read_line(buf, pos)
        if not line.strip():
            continue
        key, sep, value = line.partition(":")
        k = key.strip().lower()
        if not sep:
            raise MeasureError("%s: unparsed rawfile header line %r" % (path, line))
        value = value.strip()
        if k == "title":
            title = value
        elif k == "plotname":
            plotname = value
        elif k == "flags":
            flags = value.lower().split()
            unknown = [f for f in flags if f not in _KNOWN_FLAGS]
            if unknown:
                raise MeasureError("%s: unknown rawfile flags %r" % (path, unknown))
        elif k == "no. variables":
            nvars = int(value)
        elif k == "no. points":
            npoints = int(value)
        elif k == "variables":
            if nvars is None:
                raise MeasureError("%s: 'Variables:' before 'No. Variables:'" % path)
            if value:
                raise MeasureError("%s: unparsed rawfile line %r" % (path, line))
            for j in range(nvars):
                vline, pos = _read_line(buf, pos)
                parts = vline.split()
                if len(parts) < 3 or parts[0] != str(j):
                    raise MeasureError("%s: bad variable line %r (expected index %d)" % (path, vline, j))
                names.append(parts[1])
                types.append(parts[2])
        elif k in ("binary", "values"):
            break
        elif k in _IGNORED_KEYS:
            pass
        else:
            raise MeasureError("%s: unparsed rawfile header line %r" % (path, line))
    if plotname is None or flags is None or nvars is None or npoints is None or len(names) != nvars:
        raise MeasureError("%s: incomplete rawfile header (plot %r)" % (path, plotname))
    if nvars < 1:
        raise MeasureError("%s: plot %r has no variables" % (path, plotname))
    cplx = "complex" in flags
    if k == "binary":
        width = 2 if cplx else 1
        nbytes = 8 * width * nvars * npoints
        if pos + nbytes > len(buf):
            raise MeasureError("%s: truncated binary data in plot %r: %d bytes of %d"
                               % (path, plotname, len(buf) - pos, nbytes))
        arr = np.frombuffer(buf, dtype="<f8", count=width * nvars * npoints, offset=pos)
        pos += nbytes
        if cplx:
            arr = arr.reshape(npoints, nvars, 2)
            table = arr[:, :, 0] + 1j * arr[:, :, 1]
        else:
            table = arr.reshape(npoints, nvars).copy()
    else:
        table = np.empty((npoints, nvars), dtype=complex if cplx else float)
        for p in range(npoints):
            for j in range(nvars):
                line = ""
                while not line.strip():
                    if pos >= len(buf):
                        raise MeasureError("%s: truncated ascii data in plot %r at point %d"
                                           % (path, plotname, p))
                    end = buf.find(b"\n", pos)
                    end = len(buf) if end < 0 else end
                    line, pos = buf[pos:end].decode("latin-1"), end + 1
                parts = line.split()
                if j == 0:
                    if len(parts) != 2 or parts[0] != str(p):
                        raise MeasureError("%s: bad ascii data line %r (point %d)" % (path, line, p))
                    field = parts[1]
                else:
                    if len(parts) != 1:
                        raise MeasureError("%s: bad ascii data line %r (point %d)" % (path, line, p))
                    field = parts[0]
                try:
                    if cplx:
                        re_s, im_s = field.split(",")
                        table[p, j] = complex(float(re_s), float(im_s))
                    else:
                        table[p, j] = float(field)
                except ValueError:
                    raise MeasureError("%s: bad ascii value %r (point %d)" % (path, field, p))
    data = [table[:, j].copy() for j in range(nvars)]
    return Plot(title, plotname, flags, names, types, data), pos


def read_raw(path):
    """Read every plot of the rawfile at path; fails on an empty, truncated or garbled file."""
    try:
        with open(path, "rb") as f:
            buf = f.read()
    except OSError as e:
        raise MeasureError("cannot read rawfile %s: %s" % (path, e))
    plots, pos = [], 0
    while True:
        while pos < len(buf) and buf[pos:pos + 1] in (b"\n", b"\r", b" ", b"\t"):
            pos += 1
        if pos >= len(buf):
            break
        plot, pos = _parse_plot(buf, pos, path)
        plots.append(plot)
    if not plots:
        raise MeasureError("rawfile %s holds no plot" % path)
    return plots


def find_plot(plots, kind, path="rawfile"):
    """The one plot whose Plotname starts with kind ('Transient', 'AC', 'Noise Spectral'), else an error."""
    found = [p for p in plots if p.plotname.lower().startswith(kind.lower())]
    if len(found) != 1:
        raise MeasureError("%s: expected one %r plot, found %d (plots: %s)"
                           % (path, kind, len(found), ", ".join(p.plotname for p in plots)))
    return found[0]


def transient(path):
    """The transient plot of a rawfile, checked: real, time strictly rising, every value finite."""
    plot = find_plot(read_raw(path), "Transient", path)
    if plot.is_complex:
        raise MeasureError("%s: transient plot is complex" % path)
    t = plot.scale
    if plot.names[0].lower() != "time":
        raise MeasureError("%s: transient plot's scale is %r, not time" % (path, plot.names[0]))
    if plot.npoints < 2:
        raise MeasureError("%s: transient plot has %d points" % (path, plot.npoints))
    if np.any(np.diff(t) <= 0):
        raise MeasureError("%s: time does not rise strictly" % path)
    for n, v in zip(plot.names, plot.data):
        if not np.all(np.isfinite(v)):
            raise MeasureError("%s: vector %s holds nan or inf" % (path, n))
    return plot


def write_raw(path, plots, binary=True):
    """Write plots as an ngspice rawfile. Each plot is (title, plotname, [(name, type, array)], complex).

    Used to make synthetic inputs with known answers; the layout is the one read_raw reads.
    """
    with open(path, "wb") as f:
        for title, plotname, vectors, cplx in plots:
            npts = len(vectors[0][2])
            head = ["Title: %s" % title, "Date: Thu Jan  1 00:00:00  1970", "Plotname: %s" % plotname,
                    "Flags: %s" % ("complex" if cplx else "real"), "No. Variables: %d" % len(vectors),
                    "No. Points: %d" % npts, "Variables:"]
            for k, (name, vtype, arr) in enumerate(vectors):
                if len(arr) != npts:
                    raise ValueError("vector %s has %d points, not %d" % (name, len(arr), npts))
                head.append("\t%d\t%s\t%s" % (k, name, vtype))
            head.append("Binary:" if binary else "Values:")
            f.write(("\n".join(head) + "\n").encode("latin-1"))
            table = np.array([np.asarray(a, dtype=complex if cplx else float) for _, _, a in vectors]).T
            if binary:
                if cplx:
                    out = np.empty((npts, len(vectors), 2))
                    out[:, :, 0] = table.real
                    out[:, :, 1] = table.imag
                    f.write(out.astype("<f8").tobytes())
                else:
                    f.write(table.astype("<f8").tobytes())
            else:
                lines = []
                for p in range(npts):
                    for j in range(len(vectors)):
                        val = table[p, j]
                        s = ("%.15e,%.15e" % (val.real, val.imag)) if cplx else ("%.15e" % val)
                        lines.append((" %d\t%s" % (p, s)) if j == 0 else ("\t%s" % s))
                f.write(("\n".join(lines) + "\n").encode("latin-1"))
