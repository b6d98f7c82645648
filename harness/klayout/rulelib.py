# harness/klayout/rulelib.py -- geometry shared by the own rule checks
# (own_rules.py) and the set-aside filter of the older deck (lydrc_filter.py),
# so that the filter judges licon.12 by the very rule the own check codes;
# and the reader of Magic's flattened read-back (.mag text) that the ring
# check (ring_check.py) and the substrate extraction (substrate.py) share.
# Imported by those scripts from their own folder.
import math
import klayout.db as db


def disc(r, n=256):
    """A polygon for a disc of radius r (dbu), vertices on the axes: the
    Minkowski sum with it is the Euclidean reach r (inside by < 0.5 nm)."""
    pts = [db.Point(int(round(r * math.cos(2 * math.pi * k / n))), int(round(r * math.sin(2 * math.pi * k / n)))) for k in range(n)]
    return db.Polygon(pts)


def licon12(diff, poly, licon, dbu):
    """licon.12 (max SD width without licon 5.7 um) per source/drain region
    (diff beside a gate, not under poly), from that region's OWN licons,
    Euclidean.  Returns a list of (region polygon, contacted, items): the
    items are the region's points farther than 5.7 um from its licons, or,
    for a region without licons, the region itself when it is wider than
    5.7 um (a 5.7 um square still fits in it past one grid step)."""
    r57 = int(round(5.7 / dbu))
    reach = disc(r57)
    gate = diff & poly
    out = []
    for p in (diff - poly).interacting(gate).each():
        reg = db.Region(p)
        own = licon & reg
        if own.is_empty():
            items = [p] if not reg.sized(-(r57 // 2)).is_empty() else []
            out.append((p, False, items))
        else:
            out.append((p, True, list((reg - own.minkowski_sum(reach)).each())))
    return out


def mag_rects(path, types):
    """The rectangles of each Magic layer in 'types' of a .mag text file,
    as one Region per layer (Magic's units: 5 nm in the read-back)."""
    out = {t: db.Region() for t in types}
    cur = None
    with open(path) as f:
        for line in f:
            if line.startswith("<< "):
                cur = line.split()[1]
                continue
            if cur in out and line.startswith("rect "):
                x1, y1, x2, y2 = (int(v) for v in line.split()[1:5])
                out[cur].insert(db.Box(x1, y1, x2, y2))
    return out
