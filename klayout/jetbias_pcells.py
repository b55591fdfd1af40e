"""jetbias PCell library for KLayout (library "jetbias", technology sg13g2).

Each PCell is a thin declaration: its parameters are strings, exactly as the
generator's --param values, and produce() runs the Rust generator
(`jetbias gen <family> --param k=v ... -o <tmp>`) and copies the generated
cell's shapes in. Load it with `klayout -rm klayout/jetbias_pcells.py` or
import it from a script; set JETBIAS_BIN if the binary is not in
target/release of this repository.

A refused parameter set (a value that is not a number, out of range, empty, in
an unknown unit, an impossible combination such as a MIM area outside the kit's
range, or the generator missing or crashing) gives an error placeholder, never
a cell that looks right: no kit-layer shape, a box and the message (cell,
every parameter with its value, the generator's own one-line refusal, which
names the parameter) as a text on the marker layer ERROR_LAYER (255/0, not a
kit layer; it stays in the saved file), the same text on KLayout's PCell error
layer (shown while the layout is open, not saved), an `ERROR` in the cell's
display title and the message in KLayout's log (Logger.error). `refusal(cell)`
returns the message of a placeholder, None for a generated cell.

Why produce() does not raise: KLayout 0.30.8 gives the proxy cell of a PCell
variant whose produce() raised an empty name (the next such one "$1"); the
GDS writer writes it and the GDS reader refuses the file ("Empty cell name
... in Layout.read"). Raising in coerce_parameters_impl gives the same empty
name (both measured with small PCells in KLayout 0.30.8).
"""

import os
import shutil
import subprocess
import tempfile

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)

FAMILIES = {
    "inv": [("nf", "1", "fingers"), ("wn", "0.70", "NMOS finger width (um)"), ("wp", "1.10", "PMOS finger width (um)")],
    "buf": [("nf1", "1", "first-stage fingers"), ("nf2", "2", "output fingers"), ("wn", "0.70", "NMOS width (um)"), ("wp", "1.10", "PMOS width (um)")],
    "tiehi": [("wn", "0.50", "NMOS width (um)"), ("wp", "0.50", "PMOS width (um)")],
    "tielo": [("wn", "0.50", "NMOS width (um)"), ("wp", "0.50", "PMOS width (um)")],
    "aoi21": [("wn", "0.70", "NMOS width (um)"), ("wp", "1.10", "PMOS width (um)")],
    "etspc_n": [("wck", "0.80", "clocked NMOS width (um)"), ("nfck", "1", "clocked fingers"), ("wd", "0.50", "data PMOS width (um)")],
    "etspc_p": [("wck", "0.80", "clocked PMOS width (um)"), ("nfck", "1", "clocked fingers"), ("wd", "0.50", "data NMOS width (um)")],
    "tspc_lh": [("wck", "0.60", "clocked width (um)"), ("nfck", "1", "clocked fingers"), ("wn", "0.60", "data NMOS (um)"), ("wp", "0.80", "data PMOS (um)")],
    "tspc_ll": [("wck", "0.60", "clocked width (um)"), ("nfck", "1", "clocked fingers"), ("wn", "0.60", "data NMOS (um)"), ("wp", "0.80", "data PMOS (um)")],
    "dff": [("wck", "0.60", "clocked width (um)"), ("nfck", "1", "clocked fingers"), ("wn", "0.60", "data NMOS (um)"), ("wp", "0.80", "data PMOS (um)")],
    "mobius": [("wck", "0.60", "clocked width (um)"), ("nfck", "1", "clocked fingers"), ("wn", "0.60", "data NMOS (um)"), ("wp", "0.80", "data PMOS (um)")],
    "imp": [("wck", "0.60", "clocked width (um)"), ("nfck", "1", "clocked fingers"), ("wn", "0.60", "data NMOS (um)"), ("wp", "0.80", "data PMOS (um)")],
    "prescaler": [("wckn", "0.80", "clocked NMOS width (um)"), ("wckp", "1.20", "clocked PMOS width (um)"),
                  ("wdn", "0.80", "data NMOS width (um)"), ("wdp", "1.20", "data PMOS width (um)")],
    "clkmode": [("rw", "0.50", "rppd width (um)"), ("rl", "20.0", "rppd length (um): resistance"),
                ("cw", "10.0", "cap_cmim width (um)"), ("cl", "10.0", "cap_cmim length (um): capacitance"),
                ("wn", "4.0", "mode switch NMOS width (um)")],
    "tap": [("sites", "2", "width in sites")],
    "endcap": [],
    "fill": [("sites", "1", "width in sites")],
}


def jetbias_bin():
    return os.environ.get("JETBIAS_BIN", os.path.join(REPO, "target", "release", "jetbias"))


class Refused(Exception):
    """The generator refused the parameter set or could not make the cell (one-line message)."""


# The error placeholder: a marker layer that no kit rule deck reads, a box of ten sites by one
# row of the jetbias template (4.80 x 4.62 um), the message as a text at its centre.
ERROR_LAYER = (255, 0)
ERROR_BOX = pya.Box(0, 0, 4800, 4620)
ERROR_PREFIX = "jetbias PCell refused: "
# display titles of refused parameter sets, kept by produce() for display_text_impl()
REFUSED = {}


def generate(family, params):
    """Run the generator; returns (path of GDS, cell name). Raises Refused on any failure
    (the caller removes the GDS's folder)."""
    exe = jetbias_bin()
    out = tempfile.mkdtemp(prefix="jb-pcell-")
    cmd = [exe, "gen", family]
    for k, v in params:
        cmd += ["--param", f"{k}={v}"]
    cmd += ["-o", out]
    try:
        try:
            p = subprocess.run(cmd, capture_output=True, text=True)
        except OSError as e:
            raise Refused(f"generator {exe} cannot run ({e.strerror or e}); build it (make) or set JETBIAS_BIN")
        err = " ".join(p.stderr.split())
        if p.returncode < 0:
            raise Refused(f"generator {exe} killed by signal {-p.returncode}" + (f": {err}" if err else ""))
        if p.returncode != 0:
            raise Refused(err or f"generator {exe} exited with {p.returncode} and no message")
        gds = sorted(f for f in os.listdir(out) if f.endswith(".gds"))
        if len(gds) != 1:
            raise Refused(f"generator {exe} exited with 0 but wrote {len(gds)} GDS files")
        return os.path.join(out, gds[0]), gds[0][:-4]
    except Refused:
        shutil.rmtree(out, ignore_errors=True)
        raise


def refusal(cell):
    """The message of an error placeholder (a text on ERROR_LAYER), None for a generated cell."""
    ly = cell.layout()
    li = ly.find_layer(*ERROR_LAYER)
    if li is None:
        return None
    texts = [s.text_string for s in cell.shapes(li).each() if s.is_text() and s.text_string.startswith(ERROR_PREFIX)]
    return texts[0] if texts else None


class JetbiasCell(pya.PCellDeclarationHelper):
    family = None

    def __init__(self):
        super().__init__()
        for name, default, desc in FAMILIES[self.family]:
            self.param(name, self.TypeString, desc, default=default)

    def params(self):
        return [(n, str(getattr(self, n))) for n, _, _ in FAMILIES[self.family]]

    def title(self):
        return f"jb_{self.family}(" + ",".join(f"{n}={v}" for n, v in self.params()) + ")"

    def display_text_impl(self):
        t = self.title()
        return t + " ERROR" if t in REFUSED else t

    def produce_impl(self):
        params = self.params()
        try:
            gds, name = generate(self.family, params)
            try:
                src = pya.Layout()
                src.read(gds)
                sc = src.cell(name)
                if sc is None:
                    raise Refused(f"generated GDS {gds} holds no cell {name}")
            except RuntimeError as e:
                raise Refused(f"generated GDS {gds} unreadable: {' '.join(str(e).split())}")
            finally:
                shutil.rmtree(os.path.dirname(gds), ignore_errors=True)
        except Refused as e:
            self.placeholder(f"{self.title()}: {e}")
            return
        REFUSED.pop(self.title(), None)
        ly = self.layout
        for li in src.layer_indexes():
            info = src.get_info(li)
            dst = ly.layer(info.layer, info.datatype)
            self.cell.shapes(dst).insert(sc.shapes(li))

    def placeholder(self, msg):
        """The error placeholder (see the module's text): the cell keeps a valid name, the
        saved file reads back, and nothing in it looks like a generated cell."""
        msg = ERROR_PREFIX + msg
        REFUSED[self.title()] = msg
        pya.Logger.error(msg)
        ly = self.layout
        li = ly.layer(*ERROR_LAYER)
        self.cell.shapes(li).insert(ERROR_BOX)
        at = pya.Trans(ERROR_BOX.center())
        self.cell.shapes(li).insert(pya.Text(msg, at))
        self.cell.shapes(ly.error_layer()).insert(pya.Text(msg, at))


class JetbiasLib(pya.Library):
    def __init__(self):
        self.description = "jetbias body-biased cells for IHP SG13G2"
        for fam in FAMILIES:
            cls = type(f"Jb_{fam}", (JetbiasCell,), {"family": fam})
            self.layout().register_pcell(f"jb_{fam}", cls())
        self.technology = "sg13g2"
        self.register("jetbias")


JetbiasLib()
