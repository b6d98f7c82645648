# harness/klayout/own_rules.py -- own checks of documented SKY130 rules that
# no deck we run checks right (KLayout Python, run by harness/signoff.tcl):
#
#   klayout -b -r harness/klayout/own_rules.py -rd input=X.gds -rd top_cell=X -rd report=X.tsv
#       [-rd kit_gds=PATH]   (the kit GDS of x.25 and kit.cells, see below)
#
# Each rule is coded from the text of SkyWater's periphery rules (quoted
# beside it), on the flattened GDS read-back.  The report has one line per
# rule: rule, item count, the first item's box (um), the rule text; a rule
# that could not be checked has the count 'error' and the reason in the box
# column.
#  dnwell.4   neither deck we run checks it (sky130A_mr.drc has no such
#             rule; the older sky130A.lydrc codes it, FEOL only).
#  capm.10    the older deck flags every edge of those layers under capm,
#             also of shapes lying wholly under it; straddling is crossing
#             capm's edge.
#  licon.1    the older deck exempts licons in rpm only, not in urpm
#             (res_xhigh_po): every licon outside a precision resistor is
#             0.17 x 0.17, every licon inside one 0.19 x 2.0 (licon.1b/c),
#             judged on the merged licon layer (two overlapping or abutting
#             cuts are one cut of another size).
#  licon.2bcd the older deck codes them for rpm only: slotted licons (in a
#             precision resistor) 0.35 apart where both facing edges are
#             0.19 long, else 0.51, and 0.51 from square licons.
#  licon.4    "Licon1 must overlap li1 and (poly or diff or tap)": every
#             drawn licon cut overlaps (shares area with, touching is not
#             overlapping) li1 AND overlaps poly, diff or tap.  sky130A.lydrc
#             codes it as licon.not(li).not(poly or diff or tap), which flags
#             only a cut missing both, and sky130A_mr.drc's category named
#             "licon.4" is its licon-to-npc spacing; a licon left on field
#             oxide under li1 (the tap under it removed) passes both.  How
#             far li1, poly, diff or tap must enclose the cut is other rules'
#             (li.5, licon.5a-c, licon.7, licon.8): here any overlap is the
#             rule's edge, so a cut sharing one 5 nm step with li1 and with
#             tap passes and one abutting them fails.  Each cut is judged
#             alone (a cut on field oxide abutting a good one is not saved
#             by it); a cut failing both halves is one item.  Magic's GDS
#             read-back drops such a cut (harness/signoff.tcl, do_readback),
#             so Magic's DRC never sees it.
#  licon.7    the older deck applies it to every licon; it is a tap rule.
#  licon.9    no deck codes it: poly_licon (licon on poly) outside a
#             precision resistor keeps 0.11 from psdm, no overlap.  The
#             resistor heads' licons sit in psdm by construction (a p-doped
#             head is how a p-poly resistor is contacted); the rule text
#             exempts poly_licon inside rpm, and urpm is the same precision-
#             resistor marker for the xhrpoly devices (harness/klayout/
#             lydrc_wrong.tcl, 'exempt', with its case).
#  licon.12   a guideline (NC), met here: every source/drain region (diff
#             beside a gate, not under poly) lies within 5.7 um (Euclidean)
#             of its OWN licons; a region with no licon may be at most
#             5.7 um wide.  The older deck flags any diffusion wider than
#             5.7 um in every direction, contacted or not.
#  npsd.9     n/psd.9 (flag DE): "Diff and tap must be enclosed by their
#             corresponding implant layers".  A diffusion's doping is its
#             implant (nsdm n+, psdm p+), so every part of diff and tap lies
#             under nsdm or psdm, enclosure 0 being the rule's edge: an n+
#             diff butting a p+ tap, nsdm and psdm meeting at the butting
#             edge, passes; a part under neither fails, one 5 nm step of it
#             included.  Which implant goes over which region, and the two
#             overlapping, are n/psd.8's and n/psd.5a/b's.  The rule's
#             exemptions (diff in the advSeal_6um / cuPillarAdvSeal_6um seal
#             ring cells, diff rings around the die, gated_npn, areaid.zer)
#             name structures the tile does not draw: none is exempted, and a
#             layout that draws one fails here until its exemption is coded.
#             No deck we run codes it: sky130A.lydrc codes psd.5b as an
#             enclosure check, which ignores tap lying wholly outside the
#             implant, and Magic's GDS read-back drops tap without implant
#             (further than 0.5 um from implanted tap, with its contacts)
#             before its DRC, extraction and the ring check see it; this
#             script reads the GDS itself.
#  urpm.*     the rpm rules that the rule text applies to the xhrpoly
#             precision resistors (urpm, 79/20): body width one of the five
#             xhrpoly widths (rpm.1b-f), licons per terminal (rpm.1g-k),
#             enclosure of the body (poly and poly_rs in urpm) by urpm 0.2,
#             psdm 0.11 and npc 0.095 (rpm.3-5), urpm to nsdm 0.2 no
#             overlap (rpm.6), urpm to poly outside it 0.2 (rpm.7), poly
#             not straddling urpm (rpm.8), body to hvntm 0.185 no overlap
#             (rpm.9).  sky130A_mr.drc codes urpm.1a and urpm.2 only; the
#             older deck codes them for rpm only.
#  x.25       no deck codes it.  The rule text, "pnp.dg must be only
#             within cell name s8rf_pnp, s8rf_pnp5x or s8tesd_iref_pnp,
#             stk14ecx_*", names the foundry's fixed PNP layouts: the
#             vertical PNP is qualified only as drawn there, so a cell is
#             one of them by its name AND its shapes.  The open kit carries
#             those cells under other names (KIT_PNP below):
#               s8rf_pnp5x  sky130_fd_pr__rf_pnp_05v5_W3p40L3p40: emitter
#                 (diff) 3.40 x 3.40 um; its device's model card,
#                 sky130_fd_pr/spice/sky130_fd_pr__pnp_05v5_W3p40L3p40.
#                 model.spice, scales bf by dkbfpp5x, is by dkispp5x, nf by
#                 dknfpp5x and ise by dkisepp5x
#               s8rf_pnp    sky130_fd_pr__rf_pnp_05v5_W0p68L0p68: emitter
#                 0.68 x 0.68 um; its card, sky130_fd_pr__pnp_05v5_
#                 W0p68L0p68.model.spice, scales bf by dkbfpp, is by dkispp
#                 and nf by dknfpp
#             (the '5x' of the rule's name is the '5x' of that parameter
#             set, and 3.40 = 5 x 0.68).  s8tesd_iref_pnp and stk14ecx_*
#             have no cell in the open kit: nothing maps to them.  Magic's
#             generator device sky130_fd_pr__pnp_05v5_W3p40L3p40 (W0p68L0p68)
#             places the fixed cell of that name with rf_ (magic::gencell),
#             and Magic's 'gds write' copies the kit cell's bytes.
#             A marker is legal only in a cell of a mapped name whose
#             content (flattened, with its child cells) equals, layer by
#             layer, that kit cell, read at run time from the kit GDS
#             (sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds under
#             PDK_ROOT, /opt/pdk when that is empty or unset as in the
#             Makefile; '-rd kit_gds=PATH' overrides it): the XOR of the
#             polygons is empty and the labels are the same on every layer.
#             A cell placed only inside such cells is inside.  Items, boxes
#             in the top cell's coordinates (the cell's first placement
#             outside such cells): each marker shape of a cell that holds
#             pnp.dg itself and is not inside; each mapped-name cell holding
#             pnp.dg whose content differs from the kit's (its first
#             difference).  With pnp.dg in the layout and the kit GDS
#             missing, unreadable or without the mapped cells, the check
#             cannot run: the count is 'error', the box column says why, and
#             the sign-off fails the row (harness/signoff.tcl, do_own).  A
#             mapped-name cell without pnp.dg is outside this rule, and a
#             layout without pnp.dg needs no kit GDS.
#  kit.cells  x.25 made general: every cell whose name is the name of a
#             cell of the kit GDS (the same file, read at run time) equals
#             that kit cell, flattened with its children, on every layer:
#             the XOR of the polygons is empty and the labels are the same
#             (the kit's fixed BJT layouts the design places,
#             sky130_fd_pr__rf_npn_05v5_W1p00L2p00 and
#             sky130_fd_pr__rf_pnp_05v5_W3p40L3p40, and any other), and the
#             BJT device markers, npn.dg 82/20 (the layer the kit's NPN
#             cells carry) and pnp.dg 82/44, lie only in such cells (a cell
#             placed only inside them is inside).  Items, boxes in the top
#             cell's coordinates: each kit-named cell that differs (its
#             first difference, at the cell's first placement); each marker
#             shape of a cell that is not a kit cell nor inside one (the
#             kit's NPN under another name).  The report's text says which
#             kit cells were compared, how many times each is placed, and
#             which differ ('no kit cell' when there is none).  The kit GDS
#             is needed for every layout (only it says which names are the
#             kit's): missing, unreadable or without the kit's fixed BJT
#             cells (KIT_FIXED), the count is 'error' with the reason, and
#             the sign-off fails the row.
#  m1.3ab m2.3ab m3.3cd m4.5ab  the older deck splits a metal shape into
#             its huge and non-huge parts and reports the line where they
#             join, at zero distance, as a spacing.  Metal is read on every
#             datatype that carries it (drawing 20, pin 16, label 5).
import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rulelib import licon12  # noqa: E402 (shared with lydrc_filter.py)

RULES = [
    ("dnwell.4", "Dnwell can not overlap pnp:dg"),
    ("capm.10", "capm must not straddle nwell, diff, tap, poly, li1 and met1"),
    ("licon.1", "Min and max L and W of licon (exempt licons inside prec_resistor) 0.170; licon.1b/c: min and max width / length of licon inside prec_resistor 0.190 / 2.000"),
    ("licon.2bcd", "licon.2b/c/d: min spacing between two slotted_licon (both edges 0.19 long) 0.350, other slotted_licon pairs 0.510, slotted_licon to 0.17 square licon 0.510"),
    ("licon.4", "Licon1 must overlap li1 and (poly or diff or tap)"),
    ("licon.7", "Enclosure of licon by one of two adjacent edges of isolated tap 0.120"),
    ("licon.9", "Spacing, no overlap, between poly_licon and psdm 0.110 (poly_licon outside prec_resistor)"),
    ("licon.12", "Max SD width without licon 5.700"),
    ("npsd.9", "n/psd.9: Diff and tap must be enclosed by their corresponding implant layers"),
    ("urpm.1bf", "rpm.1b-f on urpm: min/max prec_resistor width of xhrpoly 0.35, 0.69, 1.41, 2.85, 5.73"),
    ("urpm.1gk", "rpm.1g-k on urpm: only 1 / 1 / 2 / 4 / 8 licons in an xhrpoly_0p35 / 0p69 / 1p41 / 2p85 / 5p73 prec_resistor_terminal"),
    ("urpm.3", "rpm.3 on urpm: urpm must enclose prec_resistor by 0.200"),
    ("urpm.4", "rpm.4 on urpm: prec_resistor must be enclosed by psdm by 0.110"),
    ("urpm.5", "rpm.5 on urpm: prec_resistor must be enclosed by npc by 0.095"),
    ("urpm.6", "rpm.6 on urpm: min spacing, no overlap, of urpm and nsdm 0.200"),
    ("urpm.7", "rpm.7 on urpm: min spacing between urpm and poly 0.200"),
    ("urpm.8", "rpm.8 on urpm: poly must not straddle urpm"),
    ("urpm.9", "rpm.9 on urpm: min space, no overlap, between prec_resistor and hvntm 0.185"),
    ("x.25", "pnp.dg must be only within cell name \"s8rf_pnp\", \"s8rf_pnp5x\" or \"s8tesd_iref_pnp\", \"stk14ecx_*\""),
    ("kit.cells", "every cell of a kit cell's name equals the kit's (sky130_fd_pr.gds: XOR on every layer, labels), and npn.dg 82/20 and pnp.dg 82/44 lie only in such cells"),
    ("m1.3ab", "Min. spacing of huge_met1 (and of features attached to it for 0.280) to metal1 0.280"),
    ("m2.3ab", "Min. spacing of huge_met2 (and of features attached to it for 0.280) to metal2 0.280"),
    ("m3.3cd", "Min. spacing of huge_met3 (and of features attached to it for 0.400) to metal3 0.400"),
    ("m4.5ab", "Min. spacing of huge_met4 (and of features attached to it for 0.400) to metal4 0.400"),
]

# xhrpoly body width (um) -> licons allowed per terminal (rpm.1b-k)
XHR = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}


def stop(msg):
    # one line and exit 1 (KLayout's batch mode exits 0, silently, on a
    # SystemExit that carries a message)
    sys.stderr.write(msg + "\n")
    sys.exit(1)


def um(v, dbu):
    return int(round(v / dbu))


# x.25: the open kit's name of each fixed PNP cell the rule lists -> the
# rule's name for it (sources in the header)
KIT_PNP = {
    "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40": "s8rf_pnp5x",
    "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68": "s8rf_pnp",
}
PNP_DG = (82, 44)
# kit.cells: the kit's fixed BJT layouts that the design (harness/magic/
# scr_core.tcl, npn_dev) and x.25 name: a kit GDS without them cannot be
# the kit; the device markers (npn.dg as the kit's NPN cells carry it)
KIT_NPN = ["sky130_fd_pr__rf_npn_05v5_W1p00L1p00", "sky130_fd_pr__rf_npn_05v5_W1p00L2p00"]
KIT_FIXED = KIT_NPN + sorted(KIT_PNP)
NPN_DG = (82, 20)
BJT_DG = [(NPN_DG, "npn.dg"), (PNP_DG, "pnp.dg")]


def kit_gds_path():
    # '-rd kit_gds=PATH' (a test's stand-in), else the kit under PDK_ROOT,
    # an empty or unset PDK_ROOT being /opt/pdk as in the Makefile
    if "kit_gds" in globals():
        return globals()["kit_gds"]
    root = os.environ.get("PDK_ROOT", "").strip() or "/opt/pdk"
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_pr", "gds", "sky130_fd_pr.gds")


class Item:
    # an item given by its box only (a label, a difference)
    def __init__(self, box):
        self.box = box

    def bbox(self):
        return self.box


def content(ly, cell, scale):
    """A cell flattened with its children, per (layer, datatype): the merged
    polygons and the labels (text, x, y), in units of scale x ly.dbu."""
    t = db.ICplxTrans(scale)
    out = {}
    for li in ly.layer_indexes():
        if cell.begin_shapes_rec(li).at_end():
            continue
        info = ly.get_info(li)
        reg, labels = out.get((info.layer, info.datatype), (db.Region(), []))
        reg = (reg + db.Region(cell.begin_shapes_rec(li)).transformed(t)).merged()
        for tx in db.Texts(cell.begin_shapes_rec(li)).transformed(t).each():
            labels.append((tx.string, tx.trans.disp.x, tx.trans.disp.y))
        out[(info.layer, info.datatype)] = (reg, labels)
    return {k: (r, sorted(lb)) for k, (r, lb) in out.items()}


def first_difference(mine, kit):
    """The first layer whose polygons (XOR) or labels differ, and a box of
    the difference; None when the two are equal on every layer."""
    none = (db.Region(), [])
    for key in sorted(set(mine) | set(kit)):
        a, la = mine.get(key, none)
        b, lb = kit.get(key, none)
        x = a ^ b
        if not x.is_empty():
            box = min((p.bbox() for p in x.each()), key=lambda bx: (bx.left, bx.bottom, bx.right, bx.top))
            return "%d/%d" % key, box
        if la != lb:
            odd = sorted(set(la) ^ set(lb)) or sorted(la)
            s, lx, ly_ = odd[0]
            return "%d/%d label '%s'" % (key[0], key[1], s), db.Box(lx, ly_, lx, ly_)
    return None


KIT_READ = {}


def read_kit(path):
    """The kit GDS as a Layout, or (None, the reason it cannot be read); read
    once per run (x.25 and kit.cells share it)."""
    if path not in KIT_READ:
        if not os.path.isfile(path):
            KIT_READ[path] = (None, "the kit GDS %s is missing" % path)
        else:
            kit = db.Layout()
            try:
                kit.read(path)
                KIT_READ[path] = (kit, None)
            except Exception as e:
                KIT_READ[path] = (None, "the kit GDS %s is unreadable: %s" % (path, str(e).split("\n")[0]))
    return KIT_READ[path]


def load_kit(path):
    """The kit GDS as a Layout, or (None, the reason it cannot be used)."""
    kit, why = read_kit(path)
    if kit is None:
        return None, "the layout holds pnp.dg and " + why
    for name in sorted(KIT_PNP):
        if not kit.has_cell(name):
            return None, "the layout holds pnp.dg and the kit GDS %s has no cell %s" % (path, name)
    return kit, None


def first_placement(ly, top, ci, avoid=()):
    """Transformation of cell ci into the top cell at its first placement
    (depth first, each array at its first member) not inside a cell of
    avoid."""
    clean = set(avoid)

    def walk(c, t):
        if c.cell_index() == ci:
            return t
        for inst in c.each_inst():
            cc = inst.cell_index
            if cc in clean:
                continue
            r = walk(ly.cell(cc), t * inst.cplx_trans)
            if r is not None:
                return r
            clean.add(cc)
        return None
    return walk(top, db.ICplxTrans())


def x25(ly, top):
    """x.25 on the top cell's hierarchy: (items, None), or (None, the reason
    the check cannot run)."""
    li = ly.find_layer(*PNP_DG)
    tree = set(top.called_cells()) | {top.cell_index()}
    if li is None or all(ly.cell(ci).shapes(li).is_empty() for ci in tree):
        return [], None
    kit, why = load_kit(kit_gds_path())
    if kit is None:
        print("own_rules: x.25 not checked: %s" % why)
        return None, why
    # each mapped-name cell holding pnp.dg: equal to the kit's, or its
    # first difference
    scale = kit.dbu / ly.dbu
    good, items = {}, []
    for ci in sorted(tree, key=lambda i: ly.cell(i).name):
        c = ly.cell(ci)
        if c.name not in KIT_PNP or c.begin_shapes_rec(li).at_end():
            continue
        d = first_difference(content(ly, c, 1.0), content(kit, kit.cell(c.name), scale))
        good[ci] = d is None
        if d is not None:
            b = d[1].transformed(first_placement(ly, top, ci))
            print("own_rules: x.25: cell %s (the rule's %s) differs from the kit's on %s at (%.3f,%.3f;%.3f,%.3f)" % (
                c.name, KIT_PNP[c.name], d[0], b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu))
            items.append(Item(b))
    # a cell lies in a kit PNP cell when it is one, or when every cell that
    # places it does (the top cell has none)
    memo = {}

    def inside(ci):
        if ci in good:
            return good[ci]
        if ci not in memo:
            memo[ci] = False
            ps = [p for p in ly.cell(ci).each_parent_cell() if p in tree]
            memo[ci] = bool(ps) and all(inside(p) for p in ps)
        return memo[ci]
    for ci in sorted(tree, key=lambda i: ly.cell(i).name):
        c = ly.cell(ci)
        if c.shapes(li).is_empty() or inside(ci) or ci in good:
            continue
        t = first_placement(ly, top, ci, [g for g in good if good[g]])
        own = [Item(sh.bbox().transformed(t)) for sh in c.shapes(li).each()]
        print("own_rules: x.25: cell %s holds %d pnp.dg shape(s) outside the kit's PNP cells" % (c.name, len(own)))
        items += own
    return items, None


def placements(ly, top):
    """How many times each cell is placed in the top cell (an array counts
    member by member; the top cell once)."""
    n = {top.cell_index(): 1}
    for ci in ly.each_cell_top_down():
        k = n.get(ci, 0)
        if not k:
            continue
        for inst in ly.cell(ci).each_inst():
            n[inst.cell_index] = n.get(inst.cell_index, 0) + k * inst.cell_inst.size()
    return n


def kit_cells(ly, top):
    """kit.cells on the top cell's hierarchy: (items, what was compared), or
    (None, the reason the check cannot run)."""
    path = kit_gds_path()
    kit, why = read_kit(path)
    if kit is None:
        return None, why
    for name in KIT_FIXED:
        if not kit.has_cell(name):
            return None, "the kit GDS %s has no cell %s" % (path, name)
    names = set(c.name for c in kit.each_cell())
    tree = set(top.called_cells()) | {top.cell_index()}
    times = placements(ly, top)
    scale = kit.dbu / ly.dbu
    items, equal, said = [], [], []
    kitc = sorted((ci for ci in tree if ly.cell(ci).name in names), key=lambda i: ly.cell(i).name)
    # each cell of a kit cell's name: flattened with its children, equal to
    # the kit's on every layer, or its first difference
    for ci in kitc:
        c = ly.cell(ci)
        d = first_difference(content(ly, c, 1.0), content(kit, kit.cell(c.name), scale))
        if d is None:
            equal.append("%s x%d" % (c.name, times.get(ci, 0)))
            continue
        b = d[1].transformed(first_placement(ly, top, ci))
        at = "(%.3f,%.3f;%.3f,%.3f)" % (b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu)
        print("own_rules: kit.cells: cell %s differs from the kit's on %s at %s" % (c.name, d[0], at))
        said.append("%s x%d differs from the kit's on %s at %s" % (c.name, times.get(ci, 0), d[0], at))
        items.append(Item(b))
    if equal:
        said.append("%s equal to the kit's on every layer" % ", ".join(equal))
    # a BJT marker drawn in a cell that is not a kit cell nor inside one (a
    # cell lies in a kit cell when every cell that places it does)
    memo = {}
    kitset = set(kitc)

    def inside(ci):
        if ci in kitset:
            return True
        if ci not in memo:
            memo[ci] = False
            ps = [p for p in ly.cell(ci).each_parent_cell() if p in tree]
            memo[ci] = bool(ps) and all(inside(p) for p in ps)
        return memo[ci]
    for ci in sorted(tree, key=lambda i: ly.cell(i).name):
        c = ly.cell(ci)
        if inside(ci):
            continue
        for ld, dg in BJT_DG:
            li = ly.find_layer(*ld)
            if li is None or c.shapes(li).is_empty():
                continue
            t = first_placement(ly, top, ci, kitc)
            own = [Item(sh.bbox().transformed(t)) for sh in c.shapes(li).each()]
            print("own_rules: kit.cells: cell %s holds %d %s shape(s) outside the kit's cells" % (c.name, len(own), dg))
            said.append("cell %s holds %d %s shape(s), not a kit cell nor inside one" % (c.name, len(own), dg))
            items += own
    if not said:
        said.append("no kit cell")
    return items, "; ".join(said)


def main(gds, top_name, report):
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:
        # not a stream, cut short, missing: no rule can be checked
        stop("own_rules: the input GDS %s is unreadable: %s" % (gds, str(e).split("\n")[0]))
    top = ly.cell(top_name)
    if top is None:
        stop("own_rules: no cell '%s' in %s" % (top_name, gds))
    dbu = ly.dbu

    def layer(l, d):
        li = ly.find_layer(l, d)
        if li is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(li)).merged()

    def raw(l, d):
        # unmerged: one polygon per drawn cut
        li = ly.find_layer(l, d)
        if li is None:
            return db.Region()
        r = db.Region(top.begin_shapes_rec(li))
        r.merged_semantics = False
        return r

    dnwell, nwell = layer(64, 18), layer(64, 20)
    diff, tap = layer(65, 20), layer(65, 44)
    poly, licon = layer(66, 20), layer(66, 44)
    li1 = layer(67, 20)

    def metal(l):
        # every datatype that carries the metal: drawing, pin, label shapes
        return (layer(l, 20) + layer(l, 16) + layer(l, 5)).merged()
    met1, met2, met3, met4 = metal(68), metal(69), metal(70), metal(71)
    pnp, capm = layer(82, 44), layer(89, 44)
    urpm, rpm = layer(79, 20), layer(86, 20)
    poly_rs, psdm, nsdm = layer(66, 13), layer(94, 20), layer(93, 44)
    npc, hvntm = layer(95, 20), layer(125, 20)
    found = {}

    # dnwell.4
    found["dnwell.4"] = list((dnwell & pnp).each())
    # capm.10: a shape straddles capm when it overlaps it and is not inside it
    items = []
    for lay in (nwell, diff, tap, poly, li1, met1):
        items += list(lay.overlapping(capm).not_inside(capm).each())
    found["capm.10"] = items
    # licon.1 / 1b / 1c: each cut of the merged licon layer (two drawn
    # cuts that overlap or abut are one cut on the mask)
    cuts = raw(66, 44)
    prec = (urpm + rpm).merged()
    items = []
    slotted, square = db.Region(), db.Region()
    for p in licon.each():
        b = p.bbox()
        w, h = sorted((b.width(), b.height()))
        rect = p.is_box()
        inside = (db.Region(p) - prec).is_empty()
        if inside:
            ok = rect and w == um(0.19, dbu) and h == um(2.0, dbu)
            slotted.insert(p)
        else:
            ok = rect and w == um(0.17, dbu) and h == um(0.17, dbu)
            square.insert(p)
        if not ok:
            items.append(p)
    found["licon.1"] = items
    # licon.2b/c/d: slotted licons 0.51 apart, 0.35 where both facing edges
    # are the 0.19 ends; 0.51 from square licons (Euclidean)
    items = []
    for ep in slotted.space_check(um(0.51, dbu)).each():
        ends = ep.first.length() == um(0.19, dbu) and ep.second.length() == um(0.19, dbu)
        if not ends or ep.distance() < um(0.35, dbu):
            items.append(ep)
    items += list(slotted.separation_check(square, um(0.51, dbu)).each())
    found["licon.2bcd"] = items
    # licon.7: tap not abutting diff is isolated; a licon on it needs 0.12
    # of tap on both sides along x or on both sides along y
    iso_tap = tap.not_interacting(diff)
    items = []
    e = um(0.12, dbu)
    for p in cuts.interacting(iso_tap).each():
        b = p.bbox()
        bx = db.Region(db.Box(b.left - e, b.bottom, b.right + e, b.top))
        by = db.Region(db.Box(b.left, b.bottom - e, b.right, b.top + e))
        if not (bx - iso_tap).is_empty() and not (by - iso_tap).is_empty():
            items.append(p)
    found["licon.7"] = items
    # licon.4: each drawn cut overlaps li1, and overlaps poly, diff or tap
    # (area shared; an abutting shape does not count)
    landing = (poly + diff + tap).merged()
    items = {}
    for p in list(cuts.not_overlapping(li1).each()) + list(cuts.not_overlapping(landing).each()):
        items.setdefault(p, p)
    found["licon.4"] = sorted(items.values(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    # npsd.9: every part of diff and tap under nsdm or psdm
    found["npsd.9"] = list(((diff + tap).merged() - (nsdm + psdm).merged()).each())
    # licon.9: poly_licon (licon on poly, not on diff or tap) outside a
    # precision resistor: no overlap with psdm and 0.11 from it
    pl = licon.interacting(poly).not_interacting(diff + tap).outside(prec)
    items = list((pl & psdm).each())
    items += list(pl.separation_check(psdm, um(0.11, dbu)).each())
    found["licon.9"] = items
    # licon.12: each source/drain region (diff beside a gate, not under
    # poly) from its own licons, Euclidean: a point farther than 5.7 um
    # from every licon of its region; a region without licons may be at
    # most 5.7 um wide (it fails if a 5.7 um square still fits in it past
    # one grid step)
    items = []
    for p, contacted, its in licon12(diff, poly, licon, dbu):
        items += its
    found["licon.12"] = items
    # urpm: the rpm rules of the xhrpoly precision resistors, on urpm.  The
    # prec_resistor is the resistor body (poly under poly_rs in urpm); its
    # terminals are the poly of the same resistor in urpm outside the body.
    body = (poly & poly_rs) & urpm
    heads = (poly & urpm) - poly_rs
    bad_w, bad_n = [], []
    for p in body.each():
        b = p.bbox()
        w = min(b.width(), b.height())
        n_ok = None
        for wv, n in XHR.items():
            if w == um(wv, dbu):
                n_ok = n
        if not p.is_box() or n_ok is None:
            bad_w.append(p)
            continue
        for hd in heads.interacting(db.Region(p)).each():
            if (licon & db.Region(hd)).count() > n_ok:
                bad_n.append(hd)
    found["urpm.1bf"] = bad_w
    found["urpm.1gk"] = bad_n
    items = list(body.not_inside(urpm).each())
    items += list(urpm.enclosing_check(body, um(0.2, dbu)).each())
    found["urpm.3"] = items
    items = list(body.not_inside(psdm).each())
    items += list(psdm.enclosing_check(body, um(0.11, dbu)).each())
    found["urpm.4"] = items
    items = list(body.not_inside(npc).each())
    items += list(npc.enclosing_check(body, um(0.095, dbu)).each())
    found["urpm.5"] = items
    found["urpm.6"] = list((urpm & nsdm).each()) + list(urpm.separation_check(nsdm, um(0.2, dbu)).each())
    found["urpm.7"] = list(urpm.separation_check(poly.outside(urpm), um(0.2, dbu)).each())
    found["urpm.8"] = list(poly.overlapping(urpm).not_inside(urpm).each())
    found["urpm.9"] = list((body & hvntm).each()) + list(body.separation_check(hvntm, um(0.185, dbu)).each())
    # x.25 (see the header): items, or the reason the check cannot run
    found["x.25"], x25_error = x25(ly, top)
    # kit.cells (see the header): items and what was compared, or the
    # reason the check cannot run
    found["kit.cells"], kit_said = kit_cells(ly, top)
    errors = {"x.25": x25_error, "kit.cells": None if found["kit.cells"] is not None else kit_said}
    # huge-metal spacing: a huge feature is metal wider than 3 um in every
    # direction; it and what is attached to it within d must keep d to the
    # metal around it (edges facing each other across a gap)
    for rule, m, d in (("m1.3ab", met1, 0.28), ("m2.3ab", met2, 0.28), ("m3.3cd", met3, 0.4), ("m4.5ab", met4, 0.4)):
        items = []
        huge_all = m.sized(-um(1.5, dbu)).sized(um(1.5, dbu))
        # one shape at a time, so that only what is attached to this huge
        # part (not another shape within d of it) counts as attached
        for poly in m.interacting(huge_all).each():
            shape = db.Region(poly)
            huge = shape.sized(-um(1.5, dbu)).sized(um(1.5, dbu)) & shape
            if huge.is_empty():
                continue
            near = (huge.sized(um(d, dbu)) & shape).merged()
            # to the other shapes, and across notches of its own outline; a
            # zero-distance pair is where 'near' was cut out of the shape,
            # not a spacing (two shapes of one layer are never 0 apart)
            ep = near.separation_check(m - shape, um(d, dbu)) + near.space_check(um(d, dbu))
            items += [e for e in ep.each() if e.distance() > 0]
        found[rule] = items
    with open(report, "w") as f:
        f.write("rule\tcount\tfirst\ttext\n")
        for rule, text in RULES:
            its = found[rule]
            if errors.get(rule):
                # not checked: no count, the reason in the box column
                f.write("%s\terror\t%s\t%s\n" % (rule, " ".join(errors[rule].split()), text))
                continue
            if rule == "kit.cells":
                # the rule and what it compared (each kit cell, how many
                # times it is placed)
                text = "%s: %s" % (text, " ".join(kit_said.split()))
            first = ""
            if its:
                b = its[0].bbox()
                first = "(%.3f,%.3f;%.3f,%.3f)" % (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)
            f.write("%s\t%d\t%s\t%s\n" % (rule, len(its), first, text))


main(input, top_cell, report)  # noqa: F821 (-rd variables)
