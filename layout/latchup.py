import sys

import pya

LIMIT = 20.0              # um, LU.b
STEP = 0.5                # um a sizing, as the kit's deck grows its ties
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def region(ly, cell, ld, need):
    i = ly.find_layer(pya.LayerInfo(*ld))
    if i is None:
        if need:
            raise ValueError("no layer %d/%d in %s" % (ld[0], ld[1], cell.name))
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(i)).merged()


def farthest(ly, cell, limit=LIMIT, step=STEP):
    """N+ Activ outside NWell against the substrate ties (P+ Activ outside NWell): um to its farthest
    part, rounded up to step, or None past limit; and the parts left there"""
    act = region(ly, cell, ACTIV, True)
    psd = region(ly, cell, PSD, False)
    nw = region(ly, cell, NWELL, False)
    nact = act - psd - nw
    if nact.is_empty():
        raise ValueError("no N+ Activ outside NWell in %s" % cell.name)
    grown = (act & psd) - nw
    dbu_step = round(step / ly.dbu)
    d = 0.0
    while d < limit - 1e-9:
        grown = grown.sized(dbu_step, dbu_step, 2)
        d += step
        far = nact - grown
        if far.is_empty():
            return d, far
    return None, far


def main():
    path = globals().get("gds")
    if not path:
        raise ValueError("usage: klayout -zz -r layout/latchup.py -rd gds=FILE [-rd cell=NAME]")
    ly = pya.Layout()
    ly.read(path)
    name = globals().get("cell")
    cell = ly.cell(name) if name else ly.top_cell()
    if cell is None:
        raise ValueError("no cell %s in %s" % (name, path))
    d, far = farthest(ly, cell)
    if d is not None:
        print("latch-up: every part of N+ Activ within %.1f um of a substrate tie (limit %g um)"
              % (d, LIMIT))
        return 0
    at = ["(%.2f, %.2f)" % (p.bbox().center().x * ly.dbu, p.bbox().center().y * ly.dbu)
          for p in far.each()]
    print("latch-up: %d part%s of N+ Activ over %g um from a substrate tie, at %s"
          % (len(at), "" if len(at) == 1 else "s", LIMIT, ", ".join(at)))
    return 1


if __name__ == "__main__":
    sys.exit(main())
