"""The corner table every bench, report and test of jetbias reads, as the Liberty does: the kit's
model sections (cornerMOSlv.lib, cornerRES.lib, cornerCAP.lib), the temperature and the supply.

  tt    TT 1.20 V 27 C
  ss    SS 1.08 V 125 C (the kit's slow corner)
  ff    FF 1.32 V -40 C
  ss120 SS 1.20 V 125 C: the slow models at the typical supply, shown beside `ss` where a report
        names it, always labelled with its voltage

A temperature map runs each corner's models and supply at every temperature it lists.
"""
from collections import namedtuple

Corner = namedtuple("Corner", "name mos res cap temp vdd label")

CORNERS = {
    "tt": Corner("tt", "mos_tt", "res_typ", "cap_typ", 27.0, 1.20, "TT 1.20 V 27 C"),
    "ss": Corner("ss", "mos_ss", "res_wcs", "cap_wcs", 125.0, 1.08, "SS 1.08 V 125 C"),
    "ff": Corner("ff", "mos_ff", "res_bcs", "cap_bcs", -40.0, 1.32, "FF 1.32 V -40 C"),
    "ss120": Corner("ss120", "mos_ss", "res_wcs", "cap_wcs", 125.0, 1.20, "SS 1.20 V 125 C"),
}


def corner(name):
    """The row of `name`; an unknown name is a one-line error naming the known ones."""
    if name not in CORNERS:
        raise ValueError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})")
    return CORNERS[name]


def label(name, temp=None):
    """'TT 1.20 V 27 C', or with another temperature (a temperature map's row)."""
    c = corner(name)
    if temp is None or float(temp) == c.temp:
        return c.label
    return f"{c.mos[4:].upper()} {c.vdd:.2f} V {float(temp):g} C"
