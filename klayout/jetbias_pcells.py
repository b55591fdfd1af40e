"""jetbias PCell library for KLayout (library "jetbias", technology sg13g2).

Each PCell is a thin declaration: its parameters are strings, exactly as the
generator's --param values, and produce() runs the Rust generator
(`jetbias gen <family> --param k=v ... -o <tmp>`) and copies the generated
cell's shapes in. Load it with `klayout -rm klayout/jetbias_pcells.py` or
import it from a script; set JETBIAS_BIN if the binary is not in
target/release of this repository.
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


def generate(family, params):
    """Run the generator; returns (path of GDS, cell name). Raises on error."""
    out = tempfile.mkdtemp(prefix="jb-pcell-")
    cmd = [jetbias_bin(), "gen", family]
    for k, v in params:
        cmd += ["--param", f"{k}={v}"]
    cmd += ["-o", out]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        shutil.rmtree(out, ignore_errors=True)
        raise RuntimeError(p.stderr.strip() or "jetbias failed")
    gds = [f for f in os.listdir(out) if f.endswith(".gds")][0]
    return os.path.join(out, gds), gds[:-4]


class JetbiasCell(pya.PCellDeclarationHelper):
    family = None

    def __init__(self):
        super().__init__()
        for name, default, desc in FAMILIES[self.family]:
            self.param(name, self.TypeString, desc, default=default)

    def display_text_impl(self):
        ps = ",".join(f"{n}={getattr(self, n)}" for n, _, _ in FAMILIES[self.family])
        return f"jb_{self.family}({ps})"

    def produce_impl(self):
        params = [(n, str(getattr(self, n))) for n, _, _ in FAMILIES[self.family]]
        gds, name = generate(self.family, params)
        src = pya.Layout()
        src.read(gds)
        shutil.rmtree(os.path.dirname(gds), ignore_errors=True)
        sc = src.cell(name)
        ly = self.layout
        for li in src.layer_indexes():
            info = src.get_info(li)
            dst = ly.layer(info.layer, info.datatype)
            self.cell.shapes(dst).insert(sc.shapes(li))


class JetbiasLib(pya.Library):
    def __init__(self):
        self.description = "jetbias body-biased cells for IHP SG13G2"
        for fam in FAMILIES:
            cls = type(f"Jb_{fam}", (JetbiasCell,), {"family": fam})
            self.layout().register_pcell(f"jb_{fam}", cls())
        self.technology = "sg13g2"
        self.register("jetbias")


JetbiasLib()
