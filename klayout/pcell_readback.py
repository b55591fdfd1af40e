"""Read a layout written by klayout/test_pcells.py back without the jetbias PCell library
(as the kit's run_drc.py and run_lvs.py read it) and check it against its manifest.

    $PYTHON_EXE klayout/pcell_readback.py <layout.gds> [<manifest.json>]   (default <layout.gds>.json)

Checks: the file reads; no cell has an empty name; every cell of the manifest is there and
placed in the top cell; a generated cell has the same shapes per layer as when it was made and
nothing on the marker layer; an error placeholder has only marker-layer shapes and a marker
text holding every word the manifest lists (the refusal, the parameter named). Prints one line
per failure and `READBACK <n> cells (<r> refused), <f> failed`; exits 1 on any failure,
2 when the layout or the manifest cannot be read.
"""
import json
import sys

import klayout.db as db


def counts(ly, cell):
    return {f"{ly.get_info(li).layer}/{ly.get_info(li).datatype}": cell.shapes(li).size()
            for li in ly.layer_indexes() if cell.shapes(li).size()}


def texts(ly, cell, mark):
    return [s.text_string for li in ly.layer_indexes() if f"{ly.get_info(li).layer}/{ly.get_info(li).datatype}" == mark
            for s in cell.shapes(li).each() if s.is_text()]


def check(gds, manifest):
    with open(manifest) as f:
        man = json.load(f)
    ly = db.Layout()
    ly.read(gds)
    mark = man["marker"]
    fails = []
    cells = {c.name: c for c in ly.each_cell()}
    if "" in cells:
        fails.append("a cell with an empty name")
    top = ly.cell(man["top"])
    placed = set() if top is None else {ly.cell(i.cell_index).name for i in top.each_inst()}
    if top is None:
        fails.append(f"no top cell {man['top']}")
    for m in man["cells"]:
        name = m["cell"]
        c = cells.get(name)
        if c is None:
            fails.append(f"{name} ({m['what']}): not in the file")
            continue
        if name not in placed:
            fails.append(f"{name} ({m['what']}): not placed in {man['top']}")
        got = counts(ly, c)
        if "layers" in m:
            if got != m["layers"]:
                fails.append(f"{name} ({m['what']}): shapes {got}, made with {m['layers']}")
        else:
            msg = " ".join(texts(ly, c, mark))
            miss = [w for w in m["refused"] if w not in msg]
            if miss:
                fails.append(f"{name} ({m['what']}): marker text {msg!r} lacks {miss}")
            if set(got) != {mark}:
                fails.append(f"{name} ({m['what']}): shapes on {sorted(got)}, only {mark} allowed")
    return man, fails


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[3].strip())
        return 2
    gds = argv[1]
    manifest = argv[2] if len(argv) == 3 else gds + ".json"
    try:
        man, fails = check(gds, manifest)
    except Exception as e:   # unreadable layout or manifest: never a pass
        print(f"READBACK FAIL: {gds}: {' '.join(str(e).split())[:300]}")
        return 2
    for f in fails:
        print(f"FAIL {f}")
    n = len(man["cells"])
    r = sum(1 for m in man["cells"] if "refused" in m)
    print(f"READBACK {n} cells ({r} refused), {len(fails)} failed")
    return 1 if fails or n == 0 else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
