# tests/cases/rule_cases.py -- minimal layouts for the own rule checks and
# for the rules that the kit's older deck sky130A.lydrc codes wrongly
# (harness/klayout/lydrc_wrong.tcl).  Each case is drawn 'ok' (the
# documented rule just met: at its value, or a shape the rule allows) and
# 'bad' (one 5 nm grid step past the rule):
#
#   klayout -b -r tests/cases/rule_cases.py -rd case=NAME -rd variant=ok|bad -rd out=X.gds
#
# The top cell is named after the case.  Units: um.
import os
import klayout.db as db

L = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "poly_rs": (66, 13), "licon": (66, 44), "li": (67, 20),
    "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20),
    "urpm": (79, 20), "pnp": (82, 44), "capm": (89, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "npc": (95, 20), "hvntm": (125, 20), "met1_pin": (68, 16),
}
G = 0.005  # the manufacturing grid: one step past a rule


def fingers(box, e):
    """A 6 um wide diffusion crossed by five gates, every source/drain strip
    contacted by a licon column (as a multi-finger generator device), the
    diffusion running on 5.0 um (+ e) past the last licon column."""
    x = 0.0
    pitch = 0.5 + 0.55
    cols = []
    for i in range(6):
        cols.append(x + 0.19)
        x += pitch
    xe = cols[-1] + 0.17 + 5.0 + e
    box("diff", -0.1, 0.0, xe, 6.0)
    box("nsdm", -0.3, -0.2, xe + 0.2, 6.2)
    for i in range(5):
        gx = cols[i] + 0.17 + 0.19
        box("poly", gx, -0.3, gx + 0.5, 6.3)
    for c in cols:
        for k in range(10):
            y = 0.3 + k * 0.55
            box("licon", c, y, c + 0.17, y + 0.17)
        box("li", c - 0.02, 0.2, c + 0.19, 5.8)


def kit_cell(ly, name, as_name):
    """Copy cell 'name' of the kit GDS (PDK_ROOT, /opt/pdk when empty or
    unset, as in the Makefile) into ly under the name as_name."""
    root = os.environ.get("PDK_ROOT", "").strip() or "/opt/pdk"
    path = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_pr", "gds", "sky130_fd_pr.gds")
    if not os.path.isfile(path):
        raise SystemExit("rule_cases: kit GDS %s missing (the x.25 and kit.cells cases copy its BJT cells)" % path)
    kit = db.Layout()
    kit.read(path)
    if not kit.has_cell(name):
        raise SystemExit("rule_cases: kit GDS %s has no cell %s" % (path, name))
    if kit.dbu != ly.dbu:
        raise SystemExit("rule_cases: kit GDS dbu %g, the cases draw in %g" % (kit.dbu, ly.dbu))
    c = ly.create_cell(as_name)
    c.copy_tree(kit.cell(name))
    return c


def draw(case, bad):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(case)

    def box(layer, x1, y1, x2, y2):
        li = ly.layer(*L[layer])
        top.shapes(li).insert(db.DBox(x1, y1, x2, y2))

    e = G if bad else 0.0
    if case in ("licon_urpm", "licon_urpm_short", "licon_urpm_wide", "licon_urpm_thin", "head_no_urpm"):
        # a res_xhigh_po stripe: 0.35 um poly in urpm, 0.19 x 2.0 slots at
        # both heads (licon.1b/c); 'bad' makes one slot 2.005 long
        # (head_no_urpm: the same without urpm, the licon.9 exemption's
        # counter-case)
        if case != "head_no_urpm":
            box("urpm", -0.6, -0.6, 0.95, 8.6)
        box("poly", 0.0, 0.0, 0.35, 8.0)
        box("poly_rs", 0.0, 2.6, 0.35, 5.4)
        box("npc", -0.1, -0.1, 0.45, 8.1)
        box("psdm", -0.2, -0.2, 0.55, 8.2)
        # (_short: the slot one step shorter; _wide / _thin: one step wider
        # or narrower than 0.19: both sides of licon.1b and licon.1c)
        dl = {"licon_urpm": e, "licon_urpm_short": -e}.get(case, 0.0)
        dw = {"licon_urpm_wide": e, "licon_urpm_thin": -e}.get(case, 0.0)
        box("licon", 0.08, 0.08, 0.27 + dw, 2.08 + dl)
        box("licon", 0.08, 5.92, 0.27, 7.92)
        box("li", 0.0, 0.0, 0.35, 2.2)
        box("li", 0.0, 5.8, 0.35, 8.0)
    elif case in ("licon_sq", "licon_sq_small"):
        # one poly contact: 0.17 x 0.17 outside any precision resistor
        box("poly", 0.0, 0.0, 0.5, 0.5)
        box("npc", -0.1, -0.1, 0.6, 0.6)
        # (_small: one step narrower: both sides of licon.1)
        box("licon", 0.165, 0.165, 0.335 + (e if case == "licon_sq" else -e), 0.335)
        box("li", 0.085, 0.085, 0.415, 0.415)
    elif case == "tap_licon":
        # an isolated tap square with a centred licon: 0.12 of tap on every
        # side; 'bad' shrinks the tap by one step on the right and the top
        box("tap", 0.0, 0.0, 0.41 - e, 0.41 - e)
        box("psdm", -0.13, -0.13, 0.54, 0.54)
        box("licon", 0.12, 0.12, 0.29, 0.29)
        box("li", 0.04, 0.04, 0.37, 0.37)
    elif case == "sd_contacted":
        # a 6 x 6 um diffusion crossed by five gates, every source/drain strip
        # contacted by a licon column (as a multi-finger generator device);
        # beyond the last gate the diffusion runs on 5.0 um past the last
        # licon column: every point within 5.7 um (Euclidean) of its own
        # region's licons, so the rule holds, and the older deck flags the
        # merged diffusion all the same ('bad' is not used: the rule's edges
        # are the cases sd_far and sd_uncontacted)
        fingers(box, e)
    elif case == "huge_arm":
        # on each metal: a 3.2 um square (huge) with a 0.5 um arm joined to
        # it, and a second shape at the rule's spacing ('bad': one step less)
        for i, (m, s) in enumerate((("met1", 0.28), ("met2", 0.28), ("met3", 0.4), ("met4", 0.4))):
            x0 = i * 10.0
            box(m, x0, 0.0, x0 + 3.2, 3.2)
            box(m, x0 + 3.2, 1.0, x0 + 5.2, 1.5)
            box(m, x0, 3.2 + s - e, x0 + 3.2, 3.2 + s - e + 1.0)
    elif case == "dnwell_pnp":
        # the pnp marker beside deep n-well ('bad': overlapping by one step)
        box("dnwell", 0.0, 0.0, 5.0, 5.0)
        box("pnp", 5.0 - e, 0.0, 8.0, 3.0)
    elif case == "capm_poly":
        # a poly strip wholly under capm ('bad': crossing capm's edge by one
        # step)
        box("met3", -0.5, -0.5, 5.5, 5.5)
        box("capm", 0.0, 0.0, 5.0, 5.0)
        box("met4", 0.1, 0.1, 4.9, 4.9)
        box("poly", 1.0, 0.0 - e, 1.5, 4.0)
    elif case in ("licon_pair", "licon_abut"):
        # two poly contacts side by side: 'ok' one step apart (two 0.17 cuts,
        # licon.1 holds, licon.2 is not this case's rule); 'bad' overlapping
        # by one step (licon_pair: one 0.335 x 0.17 cut on the mask) or
        # abutting (licon_abut: one 0.34 x 0.17 cut)
        g = (-G if case == "licon_pair" else 0.0) if bad else G
        box("poly", 0.0, 0.0, 0.8, 0.5)
        box("npc", -0.1, -0.1, 0.9, 0.6)
        box("licon", 0.165, 0.165, 0.335, 0.335)
        box("licon", 0.335 + g, 0.165, 0.505 + g, 0.335)
        box("li", 0.085, 0.085, 0.6, 0.415)
    elif case == "sd_far":
        # a source/drain region contacted at its gate end, running on as a
        # 0.17 um finger at the licon's height to 5.7 um past the licon
        # ('bad': 5.705); across the next gate, 0.56 um on, another region's
        # licon, which must not count for this region
        x1 = 0.23 + 5.7 + e
        box("diff", -0.5, 0.0, 0.5, 0.5)
        box("diff", 0.5, 0.165, x1, 0.335)
        box("diff", x1, 0.0, x1 + 1.0, 0.5)
        box("nsdm", -0.7, -0.2, x1 + 1.2, 0.7)
        box("poly", -0.5, -0.2, 0.0, 0.7)
        box("poly", x1, -0.2, x1 + 0.5, 0.7)
        box("licon", 0.06, 0.165, 0.23, 0.335)
        box("licon", x1 + 0.56, 0.165, x1 + 0.73, 0.335)
        box("li", 0.0, 0.085, 0.31, 0.415)
        box("li", x1 + 0.5, 0.085, x1 + 0.81, 0.415)
    elif case == "sd_uncontacted":
        # a source/drain region between two gates with no licon: 5.7 um
        # square ('bad': 5.705); the regions beyond the gates are 0.5 wide
        w = 5.7 + e
        box("diff", -1.0, 0.0, w + 1.0, w)
        box("nsdm", -1.2, -0.2, w + 1.2, w + 0.2)
        box("poly", -0.5, -0.2, 0.0, w + 0.2)
        box("poly", w, -0.2, w + 0.5, w + 0.2)
    elif case in ("npsd9_tap", "npsd9_diff"):
        # n/psd.9: a contacted tap under psdm (a diff under nsdm), the
        # implant enclosing it by 0.125 um on three sides and by 0 on the
        # fourth, the rule's edge ('bad': the implant one step short there,
        # a 5 nm strip of the region under no implant)
        reg, imp, side = ("tap", "psdm", "x") if case == "npsd9_tap" else ("diff", "nsdm", "y")
        box(reg, 0.0, 0.0, 1.0, 0.5)
        box("licon", 0.415, 0.165, 0.585, 0.335)
        box("li", 0.335, 0.085, 0.665, 0.415)
        if side == "x":
            box(imp, -0.125, -0.125, 1.0 - e, 0.625)
        else:
            box(imp, -0.125, -0.125, 1.125, 0.5 - e)
    elif case == "npsd9_butt":
        # n/psd.9 with both implants: an n+ diff butting a p+ tap (a butted
        # contact), nsdm over the diff and psdm over the tap meeting at the
        # butting edge ('bad': psdm starting one step past it, a 5 nm strip
        # of the tap under neither)
        box("diff", 0.0, 0.0, 1.0, 0.5)
        box("tap", 1.0, 0.0, 2.0, 0.5)
        box("nsdm", -0.125, -0.125, 1.0, 0.625)
        box("psdm", 1.0 + e, -0.125, 2.125, 0.625)
        box("licon", 0.415, 0.165, 0.585, 0.335)
        box("licon", 1.415, 0.165, 1.585, 0.335)
        box("li", 0.335, 0.085, 1.665, 0.415)
    elif case in ("licon4_tap", "licon4_diff", "licon4_poly", "licon4_li"):
        # licon.4: a 0.17 um licon that must overlap li1 and (poly or diff
        # or tap).  Any overlap meets it (how much is licon.5/licon.8/li.5's):
        # 'ok' shares one 5 nm step with its landing (licon4_tap/_diff/_poly)
        # or with li1 (licon4_li); 'bad' abuts it, overlapping nothing
        d = 0.0 if bad else G
        if case == "licon4_li":
            box("tap", 0.0, 0.0, 1.0, 0.5)
            box("psdm", -0.125, -0.125, 1.125, 0.625)
            box("licon", 0.415, 0.165, 0.585, 0.335)
            box("li", 0.585 - d, 0.085, 0.9, 0.415)
        else:
            land, imp = {"licon4_tap": ("tap", "psdm"), "licon4_diff": ("diff", "nsdm"), "licon4_poly": ("poly", "npc")}[case]
            box(land, 0.0, 0.0, 1.0, 0.5)
            box(imp, -0.125, -0.125, 1.125, 0.625)
            box("licon", 1.0 - d, 0.165, 1.17 - d, 0.335)
            box("li", 0.92 - d, 0.085, 1.25, 0.415)
    elif case == "rb_drop":
        # the read-back comparison (harness/klayout/readback.py): a
        # contacted tap; 'bad' is the same without its licon, as Magic
        # reads back a licon it drops
        box("tap", 0.0, 0.0, 1.0, 0.5)
        box("psdm", -0.125, -0.125, 1.125, 0.625)
        if not bad:
            box("licon", 0.415, 0.165, 0.585, 0.335)
        box("li", 0.335, 0.085, 0.665, 0.415)
    elif case == "licon9":
        # a gate contact (poly licon, no precision resistor) 0.11 um from
        # psdm ('bad': 0.105)
        box("poly", 0.0, 0.0, 0.5, 0.5)
        box("npc", -0.1, -0.1, 0.6, 0.6)
        box("licon", 0.165, 0.165, 0.335, 0.335)
        box("li", 0.085, 0.085, 0.415, 0.415)
        box("psdm", 0.335 + 0.11 - e, -0.5, 1.5, 1.0)
    elif case in ("slots_end", "slots_side", "slot_square"):
        # slotted licons in a precision resistor's head: end to end 0.35
        # apart (licon.2b), side by side 0.51 (licon.2c), slot to a square
        # licon 0.51 (licon.2d); 'bad' one step closer
        # (the square licon sits on poly outside urpm: a square licon inside
        # a precision resistor breaks licon.1)
        box("urpm", -1.0, -1.0, 0.7 if case == "slot_square" else 4.0, 6.0)
        box("poly", 0.0, 0.0, 3.0, 5.0)
        box("psdm", -0.5, -0.5, 3.5, 5.5)
        box("npc", -0.1, -0.1, 3.1, 5.1)
        box("licon", 0.2, 0.2, 0.39, 2.2)
        if case == "slots_end":
            box("licon", 0.2, 2.55 - e, 0.39, 4.55 - e)
        elif case == "slots_side":
            box("licon", 0.9 - e, 0.2, 1.09 - e, 2.2)
        else:
            box("licon", 0.9 - e, 0.2, 1.07 - e, 0.37)
    elif case.startswith("xhr_"):
        # an xhrpoly_0p35 resistor at every urpm rule at once (body 0.35 x
        # 3.4 um, one 0.19 x 2.0 slot per terminal); 'bad' draws one rule,
        # named by the case (xhr_3 -> urpm.3), one step past it
        # (xhr_1bf_n: the body one step narrower: both sides of rpm.1b)
        r = "urpm." + case[4:].split("_")[0]

        def past(rule):
            return G if bad and r == rule else 0.0
        w = 0.35 + (-past("urpm.1bf") if case.endswith("_n") else past("urpm.1bf"))
        box("poly", 0.0, 0.0, w, 8.0)
        box("poly_rs", 0.0, 2.3, w, 5.7)
        box("urpm", -0.2 + past("urpm.3"), -0.2, w + 0.2, 8.2)
        box("psdm", -0.11 + past("urpm.4"), -0.3, w + 0.3, 8.3)
        box("npc", -0.095 + past("urpm.5"), -0.095, w + 0.095, 8.095)
        box("licon", 0.08, 0.08, 0.27, 2.08)
        box("licon", 0.08, 5.92, 0.27, 7.92)
        if bad and r == "urpm.1gk":
            box("licon", 0.08, 2.1, 0.27, 2.25)
        box("li", 0.0, 0.0, w, 2.2)
        box("li", 0.0, 5.8, w, 8.0)
        box("nsdm", w + 0.4 - past("urpm.6"), 0.0, w + 1.5, 8.0)
        box("poly", -0.9, 0.0, -0.4 + past("urpm.7"), 8.0)
        box("poly", 0.0, 8.0, w, 8.2 + past("urpm.8"))
        box("hvntm", w + 0.185 - past("urpm.9"), 2.3, w + 1.0, 5.7)
    elif case == "huge_pin":
        # huge_arm on metal1 with the second shape drawn on the pin
        # datatype (68/16): the huge-metal rule reads it too
        box("met1", 0.0, 0.0, 3.2, 3.2)
        box("met1", 3.2, 1.0, 5.2, 1.5)
        box("met1_pin", 0.0, 3.2 + 0.28 - e, 3.2, 3.2 + 0.28 - e + 1.0)
    elif case in ("mix_licon1", "mix_licon7", "mix_licon12", "mix_huge"):
        # the deck's false positives of a rule beside one true violation of
        # the same rule ('ok' and 'bad' alike): the set-aside filter must
        # set the first aside and count the second
        if case in ("mix_licon1", "mix_licon7"):
            box("urpm", -0.6, -0.6, 0.95, 8.6)
            box("poly", 0.0, 0.0, 0.35, 8.0)
            box("poly_rs", 0.0, 2.6, 0.35, 5.4)
            box("npc", -0.1, -0.1, 0.45, 8.1)
            box("psdm", -0.2, -0.2, 0.55, 8.2)
            box("licon", 0.08, 0.08, 0.27, 2.08)
            box("licon", 0.08, 5.92, 0.27, 7.92)
            box("li", 0.0, 0.0, 0.35, 2.2)
            box("li", 0.0, 5.8, 0.35, 8.0)
        if case == "mix_licon1":
            # a 0.2 x 0.2 poly contact outside any precision resistor
            box("poly", 3.0, 0.0, 3.5, 0.5)
            box("npc", 2.9, -0.1, 3.6, 0.6)
            box("licon", 3.15, 0.15, 3.35, 0.35)
            box("li", 3.07, 0.07, 3.43, 0.43)
        elif case == "mix_licon7":
            # a licon on an isolated tap with 0.10 of tap on each side
            box("tap", 3.0, 0.0, 3.37, 0.37)
            box("psdm", 2.87, -0.13, 3.5, 0.5)
            box("licon", 3.1, 0.1, 3.27, 0.27)
            box("li", 3.02, 0.02, 3.35, 0.35)
        elif case == "mix_licon12":
            # the contacted multi-finger diffusion of sd_contacted, and 20 um
            # away a 6.2 x 6.2 um source/drain region between two gates with
            # no licon
            fingers(box, 0.0)
            box("diff", 30.0, 0.0, 38.2, 6.2)
            box("nsdm", 29.8, -0.2, 38.4, 6.4)
            box("poly", 30.5, -0.3, 31.0, 6.5)
            box("poly", 37.2, -0.3, 37.7, 6.5)
        else:
            # huge_arm on metal1 (a zero-distance join) and a second shape
            # 0.25 um from the huge plate (a true spacing violation); the
            # same on metal2..4
            for i, (m, s_) in enumerate((("met1", 0.28), ("met2", 0.28), ("met3", 0.4), ("met4", 0.4))):
                x0 = i * 10.0
                box(m, x0, 0.0, x0 + 3.2, 3.2)
                box(m, x0 + 3.2, 1.0, x0 + 5.2, 1.5)
                box(m, x0, 3.2 + s_ - 0.03, x0 + 3.2, 3.2 + s_ - 0.03 + 1.0)
    elif case in ("pnp_kit_cell", "pnp_kit_small", "pnp_renamed", "pnp_painted"):
        # x.25: the kit's fixed PNP cell, read at run time from the kit GDS
        # (nothing of it is kept in the repository), instanced in a top cell
        # that holds other shapes (a metal1 strap), as Magic's generator
        # places it: W3p40L3p40 in an nx 2 array on its 6.44 um pitch,
        # W0p68L0p68 once.  'ok' is the kit's cell as it is; 'bad':
        #   pnp_kit_cell   one licon of the cell one 5 nm step to the right
        #   pnp_kit_small  (W0p68L0p68) one licon of the cell removed
        #   pnp_renamed    the kit's shapes unchanged in a cell of another
        #                  name (pnp_own)
        #   pnp_painted    beside the kit's cell, a marker painted over an
        #                  n-well in an own child cell (pnp_own)
        name = "sky130_fd_pr__rf_pnp_05v5_W%s" % ("0p68L0p68" if case == "pnp_kit_small" else "3p40L3p40")
        pnp = kit_cell(ly, name, "pnp_own" if bad and case == "pnp_renamed" else name)
        li_licon = ly.layer(*L["licon"])
        if bad and case in ("pnp_kit_cell", "pnp_kit_small"):
            first = next(iter(pnp.shapes(li_licon).each()))
            if case == "pnp_kit_cell":
                first.transform(db.Trans(int(round(G / ly.dbu)), 0))
            else:
                first.delete()
        if case == "pnp_kit_small":
            top.insert(db.CellInstArray(pnp.cell_index(), db.Trans()))
        else:
            pitch = int(round(6.44 / ly.dbu))
            top.insert(db.CellInstArray(pnp.cell_index(), db.Trans(), db.Vector(pitch, 0), db.Vector(0, pitch), 2, 1))
        box("met1", 0.0, 15.0, 2.0, 17.0)
        if bad and case == "pnp_painted":
            own = ly.create_cell("pnp_own")
            own.shapes(ly.layer(*L["nwell"])).insert(db.DBox(20.0, 0.0, 25.0, 5.0))
            own.shapes(ly.layer(*L["pnp"])).insert(db.DBox(20.0, 0.0, 25.0, 5.0))
            top.insert(db.CellInstArray(own.cell_index(), db.Trans()))
    elif case in ("npn_kit_cell", "npn_tap_removed", "npn_renamed", "kit_two_cells"):
        # kit.cells: the kit's fixed NPN cell sky130_fd_pr__rf_npn_05v5_
        # W1p00L2p00, read at run time from the kit GDS, as a 2 x 2 array at
        # the generator's step (7.03 x 8.03 um), in a top cell with a
        # metal1 strap; kit_two_cells places the kit's PNP W3p40L3p40 (nx 2
        # on its 6.44 um pitch) beside it.  'ok' is the kit's cells as they
        # are; 'bad':
        #   npn_kit_cell     one licon of the NPN one 5 nm step to the right
        #   npn_tap_removed  one tap piece (a 65/44 shape) of the NPN removed
        #   npn_renamed      the NPN's shapes unchanged in a cell of another
        #                    name (npn_own)
        #   kit_two_cells    one licon of the PNP one 5 nm step to the
        #                    right, the NPN as the kit draws it
        nname = "sky130_fd_pr__rf_npn_05v5_W1p00L2p00"
        npn = kit_cell(ly, nname, "npn_own" if bad and case == "npn_renamed" else nname)
        if bad and case == "npn_kit_cell":
            next(iter(npn.shapes(ly.layer(*L["licon"])).each())).transform(db.Trans(int(round(G / ly.dbu)), 0))
        if bad and case == "npn_tap_removed":
            next(iter(npn.shapes(ly.layer(*L["tap"])).each())).delete()
        top.insert(db.CellInstArray(npn.cell_index(), db.Trans(), db.Vector(int(round(7.03 / ly.dbu)), 0),
                                    db.Vector(0, int(round(8.03 / ly.dbu))), 2, 2))
        box("met1", 0.0, 18.0, 2.0, 20.0)
        if case == "kit_two_cells":
            pnp = kit_cell(ly, "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40", "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40")
            if bad:
                next(iter(pnp.shapes(ly.layer(*L["licon"])).each())).transform(db.Trans(int(round(G / ly.dbu)), 0))
            pitch = int(round(6.44 / ly.dbu))
            top.insert(db.CellInstArray(pnp.cell_index(), db.Trans(int(round(20.0 / ly.dbu)), 0), db.Vector(pitch, 0), db.Vector(0, pitch), 2, 1))
    else:
        raise SystemExit("rule_cases: unknown case '%s'" % case)
    return ly


if variant not in ("ok", "bad"):  # noqa: F821 (-rd variables)
    raise SystemExit("rule_cases: variant is ok or bad, not '%s'" % variant)  # noqa: F821
draw(case, variant == "bad").write(out)  # noqa: F821
