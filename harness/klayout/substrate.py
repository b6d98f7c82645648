# harness/klayout/substrate.py -- the substrate under an SCR as a small
# resistor network, by a finite-volume solve of the silicon (KLayout
# Python with numpy, run by harness/substrate.tcl):
#
#   klayout -b -r harness/klayout/substrate.py -rd mag=X_flat.mag -rd report=X.tsv \
#       -rd params="na 8e14 xj 1.1 wdep 1.0 ..."
#
# Why: the trigger node of each SCR (ptrig in scr_p, pw in scr_n) is the
# local p-substrate under a SUBCUT marker.  SUBCUT separates it in
# extraction and LVS only; in silicon the bulk under the n-well ring joins
# it to the VSS taps, and the vertical PNP injects its collector current
# into that bulk below its n-well.  No extractor sees it (Magic's extraction
# knows the p-well sheet only, which the n-well ring cuts).
#
# Geometry, from the flattened GDS read-back that Magic saved as .mag text
# (Magic's layers, 5 nm units):
#   trig   p+ taps (psubdiff) inside the SUBCUT region (isosubstrate): the
#          fixed PNP cells' p+ collector rings, the trigger tap;
#   vss    p+ taps outside it and outside every deep n-well (the guard
#          rings, the resistors' rings; a p+ ring inside a deep n-well is
#          an NPN base, isolated from the substrate);
#   c      the bottom of the depletion under each PNP n-well island (nbase):
#          where the vertical PNP's collector current enters the substrate
#          (all islands one terminal: the netlist has one PNP device, m=2).
# Silicon: p-type, N(z) = na + a p-well Gaussian (peak pw_pk at pw_z,
# width pw_s) outside the n-wells; each n-well (nwell, nbase) is cut out
# to xj + wdep deep (the junction and its zero-bias depletion into the
# background) and, sideways, by the depletion width of each layer's doping
# (wdep * sqrt(na / N(z)): 0.05 um in the p-well, wdep below it); each deep
# n-well likewise to dnw_z + wdep; hole mobility of
# Caughey-Thomas form at 300 K (mu_min 54.3, mu_max 470.5 cm^2/Vs, N_ref
# 2.35e17 cm^-3, alpha 0.88).  The caller scales the result with
# temperature.  Below depth 'depth' and at the sides of the window the
# silicon is cut (no current): the window is the SUBCUT region plus
# 'margin' on every side, taps beyond it are outside the solve (the guard
# ring is 3 um out; 'margin' reaches past it).
# Solve: cell-centred finite volumes on a grid of h (lateral) and z faces
# graded from dz0 at the surface to dz_max; taps fix the top cell layer;
# Jacobi-preconditioned conjugate gradients to a relative residual 1e-8
# (an iteration count bound, never a clock: 'maxit').  One solve per
# terminal other than vss at 1 V gives the 3 x 3 conductance matrix; the
# network is R_ij = -1/G_ij.
#
# Report (tsv): first line 'ok' or 'error', then key value lines:
#   r_trig_vss r_c_trig r_c_vss (ohm, 300 K), g matrix entries, the
#   iterations, cells, and each terminal's area.  A layout without a SUBCUT
#   region, without a trigger tap, without VSS taps or without a PNP island
#   writes 'error' with the reason, never a number.
import math
import os
import sys
import numpy as np
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rulelib import mag_rects  # noqa: E402 (shared with ring_check.py)

MAG_NM = 5  # Magic's internal unit of the read-back (magscale 1 2): 5 nm
Q = 1.602e-19

DEFAULTS = {
    "na": 8e14,        # cm^-3, background
    "pw_pk": 4e17,     # cm^-3, p-well peak
    "pw_z": 0.42,      # um, its depth
    "pw_s": 0.094,     # um, Gaussian sigma (4e17 -> 8e14 by 0.75 um)
    "xj": 1.1,         # um, n-well junction depth
    "dnw_z": 3.0,      # um, bottom of a deep n-well's junction
    "wdep": 1.0,       # um, zero-bias depletion into the p side
    "h": 0.25,         # um, lateral cell
    "dz0": 0.1,        # um, top cell layers (to 'zfine')
    "zfine": 2.4,      # um
    "grow": 1.3,       # cell growth below zfine
    "depth": 30.0,     # um
    "margin": 8.0,     # um around the SUBCUT region
    "maxit": 20000,    # CG iterations per solve at most
    "tol": 1e-8,
    "window": "auto",  # auto | all: the whole layout (test cases)
    "plane": 0,        # 1: taps fix their whole column (test cases)
    "plane_vss": 0,    # 1: the VSS taps alone fix their whole column
    "need_c": 1,       # 0: no collector terminal (test cases without a PNP)
}


def mu_p(n):
    return 54.3 + (470.5 - 54.3) / (1.0 + (n / 2.35e17) ** 0.88)


def rects(path, types):
    out = mag_rects(path, types)
    for t in out:
        out[t].merge()
    return out


def raster(region, xs, ys):
    """Cells (cell centres xs, ys in Magic units) whose centre lies in region."""
    m = np.zeros((len(xs), len(ys)), dtype=bool)
    for p in region.each():
        b = p.bbox()
        i0, i1 = np.searchsorted(xs, [b.left, b.right])
        j0, j1 = np.searchsorted(ys, [b.bottom, b.top])
        if p.is_box():
            m[i0:i1, j0:j1] = True
            continue
        for i in range(i0, i1):
            for j in range(j0, j1):
                if p.inside(db.Point(int(xs[i]), int(ys[j]))):
                    m[i, j] = True
    return m


def dilate(m, d):
    """m grown by d cells (4-neighbour steps: a diamond)."""
    out = m.copy()
    for _ in range(d):
        g = out.copy()
        g[1:] |= out[:-1]; g[:-1] |= out[1:]
        g[:, 1:] |= out[:, :-1]; g[:, :-1] |= out[:, 1:]
        out = g
    return out


def zfaces(P):
    z = [0.0]
    while z[-1] < P["zfine"] - 1e-9:
        z.append(z[-1] + P["dz0"])
    dz = P["dz0"]
    while z[-1] < P["depth"] - 1e-9:
        dz *= P["grow"]
        z.append(min(P["depth"], z[-1] + dz))
    return np.array(z)


def cg(apply, b, prec, maxit, tol):
    x = np.zeros_like(b)
    r = b.copy()
    z = prec(r)
    p = z.copy()
    rz = float(np.dot(r, z))
    bn = float(np.linalg.norm(b))
    if bn == 0.0:
        return x, 0
    for it in range(1, maxit + 1):
        ap = apply(p)
        alpha = rz / float(np.dot(p, ap))
        x += alpha * p
        r -= alpha * ap
        if float(np.linalg.norm(r)) < tol * bn:
            return x, it
        z = prec(r)
        rz2 = float(np.dot(r, z))
        p = z + (rz2 / rz) * p
        rz = rz2
    raise RuntimeError("no convergence in %d iterations" % maxit)


def main(mag, report, params):
    P = dict(DEFAULTS)
    toks = params.split()
    for k, v in zip(toks[0::2], toks[1::2]):
        if k not in P:
            raise ValueError("unknown parameter '%s'" % k)
        P[k] = v if k == "window" else float(v)
    L = rects(mag, ["isosubstrate", "psubdiff", "nwell", "nbase", "dnwell"])
    iso, tap = L["isosubstrate"], L["psubdiff"]
    nw = (L["nwell"] + L["nbase"]).merged()
    if iso.is_empty():
        raise ValueError("no SUBCUT region (isosubstrate): no trigger node to extract")
    if P["need_c"] and L["nbase"].is_empty():
        raise ValueError("no PNP n-well island (nbase): no collector region")
    if (tap & iso).is_empty():
        raise ValueError("no p+ tap inside the SUBCUT region: no trigger tap")
    # window (Magic units)
    um = 1000.0 / MAG_NM
    if P["window"] == "all":
        bb = db.Box()
        for r in L.values():
            bb += r.bbox()
    else:
        bb = iso.bbox().enlarged(int(P["margin"] * um))
    h = P["h"] * um
    nx = int(math.ceil(bb.width() / h))
    ny = int(math.ceil(bb.height() / h))
    xs = bb.left + (np.arange(nx) + 0.5) * h
    ys = bb.bottom + (np.arange(ny) + 0.5) * h
    win = db.Region(db.Box(int(bb.left), int(bb.bottom), int(bb.left + nx * h), int(bb.bottom + ny * h)))
    dn = L["dnwell"]
    trig = raster(tap & iso, xs, ys)
    vss = raster((tap & win) - iso - dn, xs, ys)
    if not vss.any():
        raise ValueError("no VSS tap (p+ outside the SUBCUT region and the deep n-wells) in the window")
    nwm = raster(nw, xs, ys)
    dnm = raster(dn, xs, ys)
    isl = raster(L["nbase"], xs, ys)
    zf = zfaces(P)
    zc = 0.5 * (zf[:-1] + zf[1:])
    dz = np.diff(zf)
    nz = len(zc)
    # doping and conductivity (S/um) per cell
    npw = P["pw_pk"] * np.exp(-0.5 * ((zc - P["pw_z"]) / P["pw_s"]) ** 2)
    ncol_p = P["na"] + npw             # outside n-wells
    ncol_n = np.full(nz, P["na"])      # under an n-well (no p-well implant)
    sig = np.empty((nx, ny, nz))
    sp = Q * ncol_p * mu_p(ncol_p) * 1e-4   # S/cm -> S/um
    sn = Q * ncol_n * mu_p(ncol_n) * 1e-4
    sig[:] = sp[None, None, :]
    sig[nwm] = sn[None, :]
    # the n-type regions and their depletion: to xj (dnw_z) the well itself,
    # then wdep into the background below it; sideways, at each depth, the
    # depletion width of that layer's doping, w = wdep * sqrt(na / N(z))
    # (one-sided abrupt junction: w ~ N^-1/2), in whole cells
    cond = np.ones((nx, ny, nz), dtype=bool)
    wz = P["wdep"] * np.sqrt(P["na"] / ncol_p)
    for kz in range(nz):
        d = int(round(wz[kz] / P["h"])) if zc[kz] < P["xj"] else int(round(P["wdep"] / P["h"]))
        if zc[kz] < P["xj"] + P["wdep"]:
            cond[:, :, kz] &= ~dilate(nwm, d)
        if zc[kz] < P["dnw_z"] + P["wdep"]:
            cond[:, :, kz] &= ~dilate(dnm, d)
    # a p+ tap is a diffusion of 1e20: never depleted, always the contact
    cond[:, :, 0] |= trig | vss
    sig[~cond] = 0.0
    # terminals: 0 trig, 1 c, 2 vss (fixed cells)
    fixed = np.full((nx, ny, nz), -1, dtype=np.int8)
    for k, m in ((0, trig), (2, vss)):
        depth_t = nz if P["plane"] or (k == 2 and P["plane_vss"]) else 1
        for kz in range(depth_t):
            sl = fixed[:, :, kz]
            sl[m & cond[:, :, kz]] = k
    # collector: the first conducting layer under each island's cut-out
    if P["need_c"]:
        kc = int(np.searchsorted(zc, P["xj"] + P["wdep"]))
        if kc >= nz:
            raise ValueError("the n-well cut-out reaches the bottom of the solve")
        fixed[:, :, kc][isl] = 1
    areas = {}
    for k, name in ((0, "trig"), (1, "c"), (2, "vss")):
        if k == 1 and not P["need_c"]:
            continue
        n = int((fixed == k).sum())
        if n == 0:
            raise ValueError("terminal %s has no cell on the grid (h = %g um)" % (name, P["h"]))
        areas[name] = n
    # face conductances (S): between neighbours, harmonic mean
    hx = P["h"]
    ax = hx * dz[None, None, :]            # x faces: h * dz
    gx = np.zeros((nx - 1, ny, nz))
    s1, s2 = sig[:-1], sig[1:]
    with np.errstate(divide="ignore", invalid="ignore"):
        gx = np.where((s1 > 0) & (s2 > 0), ax / (0.5 * hx / np.where(s1 > 0, s1, 1) + 0.5 * hx / np.where(s2 > 0, s2, 1)), 0.0)
        s1, s2 = sig[:, :-1], sig[:, 1:]
        gy = np.where((s1 > 0) & (s2 > 0), ax / (0.5 * hx / np.where(s1 > 0, s1, 1) + 0.5 * hx / np.where(s2 > 0, s2, 1)), 0.0)
        az = hx * hx
        d1 = 0.5 * dz[:-1][None, None, :]
        d2 = 0.5 * dz[1:][None, None, :]
        s1, s2 = sig[:, :, :-1], sig[:, :, 1:]
        gz = np.where((s1 > 0) & (s2 > 0), az / (d1 / np.where(s1 > 0, s1, 1) + d2 / np.where(s2 > 0, s2, 1)), 0.0)
    diag = np.zeros((nx, ny, nz))
    diag[:-1] += gx; diag[1:] += gx
    diag[:, :-1] += gy; diag[:, 1:] += gy
    diag[:, :, :-1] += gz; diag[:, :, 1:] += gz
    free = (fixed < 0) & cond & (diag > 0)

    def lap(v):
        # (A v) = sum g (v_i - v_j) over the neighbours
        out = diag * v
        out[:-1] -= gx * v[1:]; out[1:] -= gx * v[:-1]
        out[:, :-1] -= gy * v[:, 1:]; out[:, 1:] -= gy * v[:, :-1]
        out[:, :, :-1] -= gz * v[:, :, 1:]; out[:, :, 1:] -= gz * v[:, :, :-1]
        return out

    fidx = np.nonzero(free.ravel())[0]
    full = np.zeros(nx * ny * nz)
    dg = diag.ravel()[fidx]

    def prec(rf):
        return rf / dg

    def apply(xf):
        full[:] = 0.0
        full[fidx] = xf
        return lap(full.reshape(nx, ny, nz)).ravel()[fidx]

    G = np.zeros((3, 3))
    iters = []
    for j in ((0, 1) if P["need_c"] else (0,)):
        vf = np.zeros((nx, ny, nz))
        vf[fixed == j] = 1.0
        b = -lap(vf).ravel()[fidx]
        x, it = cg(apply, b, prec, int(P["maxit"]), P["tol"])
        iters.append(it)
        v = vf.ravel().copy()
        v[fidx] = x
        cur = lap(v.reshape(nx, ny, nz))
        for k in range(3):
            G[k, j] = float(cur[fixed == k].sum())
    # vss column from Kirchhoff (rows and columns of G sum to zero)
    G[:, 2] = -G[:, 0] - G[:, 1]
    G[2, :] = -G[0, :] - G[1, :]
    G[2, 2] = -G[2, 0] - G[2, 1]
    asym = abs(G[0, 1] - G[1, 0]) / max(abs(G[0, 1]), 1e-30) if P["need_c"] else 0.0
    if asym > 1e-4:
        raise RuntimeError("conductance matrix not symmetric (%.2g): the solve did not converge" % asym)
    g01 = -0.5 * (G[0, 1] + G[1, 0]) if P["need_c"] else 0.0
    g02 = -G[0, 2]
    g12 = -G[1, 2]
    res = {
        "r_trig_vss": 1.0 / g02 if g02 > 0 else float("inf"),
        "r_c_trig": 1.0 / g01 if g01 > 0 else float("inf"),
        "r_c_vss": 1.0 / g12 if g12 > 0 else float("inf"),
        "g00": G[0, 0], "g01": G[0, 1], "g10": G[1, 0], "g11": G[1, 1],
        "iterations": max(iters), "cells": int(free.sum()),
        "grid": "%d x %d x %d" % (nx, ny, nz),
        "cells_trig": areas["trig"], "cells_c": areas.get("c", 0), "cells_vss": areas["vss"],
    }
    with open(report, "w") as f:
        f.write("ok\n")
        for k, v in res.items():
            f.write("%s\t%s\n" % (k, ("%.6g" % v) if isinstance(v, float) else v))


try:
    main(mag, report, globals().get("params", ""))  # noqa: F821 (-rd variables)
except (ValueError, RuntimeError, OSError) as e:
    with open(report, "w") as f:  # noqa: F821
        f.write("error\t%s\n" % e)
    print("substrate: %s" % e)
