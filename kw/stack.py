import math

from kw import kit

TRACK = 0.42
SITE = 0.48


def _r(x):
    return round(x, 3)


def rules_for(digibnd):
    """(value, rule name) by key. Under DigiBnd the NWell rules are those of the kit's layout
    rules, section 8.1 (NW.c1.dig, NW.d1.dig, NW.e1.dig, NW.f1.digibnd). The isolated-well rules
    (nmosi.b, nmosi.c, nmosi.d) hold either way."""
    r = {
        "wall": (kit.deck_value("nmosi.d"), "nmosi.d"),
        "nmosi_c": (kit.deck_value("nmosi.c"), "nmosi.c"),
        "nmosi_b": (kit.deck_value("nmosi.b"), "nmosi.b"),
        "act_b": (kit.rule("Act_b"), "Act.b"),
        "psd_c": (kit.rule("pSD_c"), "pSD.c"),
        "psd_c1": (kit.rule("pSD_c1"), "pSD.c1"),
        "psd_d": (kit.rule("pSD_d"), "pSD.d"),
        "psd_d1": (kit.rule("pSD_d1"), "pSD.d1"),
        "psd_i1": (kit.rule("pSD_i1"), "pSD.i1"),
        "psd_j1": (kit.rule("pSD_j1"), "pSD.j1"),
        "psd_b": (kit.rule("pSD_b"), "pSD.b"),
        "tgo_a": (kit.rule("TGO_a"), "TGO.a"),
        "cnt": (kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"), "Cnt.a + 2 Cnt.c"),
    }
    if digibnd:
        r["nw_c"] = (kit.deck_value("NW.c1.dig"), "NW.c1.dig")
        r["nw_d"] = (kit.deck_value("NW.d1.dig"), "NW.d1.dig")
        r["nw_e"] = (kit.deck_value("NW.e1.dig"), "NW.e1.dig")
        r["nw_f"] = (kit.rule("NW_f1_digibnd"), "NW.f1.digibnd")
    else:
        r["nw_c"] = (kit.rule("NW_c1"), "NW.c1")
        r["nw_d"] = (kit.rule("NW_d1"), "NW.d1")
        r["nw_e"] = (kit.rule("NW_e1"), "NW.e1")
        r["nw_f"] = (kit.rule("NW_f1"), "NW.f1")
    return r


def wall_gap(digibnd):
    """Space from a ring wall to the nearest iso-PWell Activ: NW.d1, nmosi.c and NW.f1, with the
    DigiBnd values where the template carries DigiBnd."""
    r = rules_for(digibnd)
    return max(r["nw_d"][0], r["nmosi_c"][0], r["nw_f"][0])


def _mx(*pairs):
    """Largest of (value, why) pairs; ties name every rule that binds."""
    top = max(v for v, _ in pairs)
    why = " = ".join(w for v, w in pairs if abs(v - top) < 1e-9)
    return top, why


def derive(digibnd, tie, tracks=None, p_share=0.6, bands=None):
    """The stack for one choice: every number of template/kw_template.toml with the rule that set
    it, so that doc/template.md can record both. With tracks None, the fewest tracks giving the
    reference device widths (NMOS 0.6 um, PMOS 0.9 um); the slack of a whole track goes to the
    device bands, p_share of it to the PMOS band.

    bands = (wn, wp) gives the device bands exactly instead, for a block whose height need not be
    whole tracks; the height is then the stack's own, on the kit's grid."""
    R = rules_for(digibnd)
    v = lambda k: R[k][0]
    out = {}

    def put(key, value, why):
        out[key] = (_r(value), why)
        return _r(value)

    wall = put("ring.wall", v("wall"), "nmosi.d (ring at least 0.62 um, unbroken)")
    wall_top = wall / 2
    tie_w = put("body.tie_width", v("cnt"), R["cnt"][1])
    if tie == "beside":
        g, why = _mx((v("nw_d"), R["nw_d"][1]), (v("nmosi_c"), "nmosi.c"), (v("nw_f"), R["nw_f"][1]))
        nb = wall_top + g
        why_nb = f"bottom wall (half of {wall}) + {why}"
    else:
        g, why = _mx((v("nw_f"), R["nw_f"][1]), (v("nmosi_c"), "nmosi.c"))
        tie_bottom = wall_top + g
        tie_top = tie_bottom + tie_w
        psd_top = tie_top + v("psd_c1")
        nb, why2 = _mx((tie_top + v("act_b"), "Act.b"), (psd_top + v("psd_d"), "pSD.d"),
                       (psd_top + v("psd_j1"), "pSD.j1"))
        why_nb = (f"P+ strip from {_r(tie_bottom)} (bottom wall + {why}) to {_r(tie_top)}, "
                  f"pSD over it by pSD.c1, then {why2}")
        out["strip.tie_bottom"] = (_r(tie_bottom), f"bottom wall + {why}")
    # Fixed parts of the height, with device widths wn and wp free.
    gap_nw, why_gap_nw = _mx((v("nw_d"), R["nw_d"][1]), (v("nmosi_c"), "nmosi.c"))
    # PMOS bottom above NMOS top: NWell edge then NW.c1, or pSD edge (pSD.j1 from the NFET gate)
    # then pSD.i1 around the PFET gate.
    gap_np, why_gap_np = _mx((gap_nw + v("nw_c"), f"{why_gap_nw} + {R['nw_c'][1]}"),
                             (v("psd_j1") + v("psd_i1"), "pSD.j1 + pSD.i1"))
    # Above the PMOS: pSD reaches pSD.i1 past the gate's end, and the N+ tie keeps pSD.d1 from it;
    # the gate's end cap (Gat.c) keeps Gat.d from the tie's Activ.
    top_gap, why_top = _mx((v("act_b"), "Act.b"), (v("psd_i1") + v("psd_d1"), "pSD.i1 + pSD.d1"),
                           (kit.rule("Gat_c") + kit.rule("Gat_d"), "Gat.c + Gat.d"))
    fixed = nb + gap_np + top_gap + tie_w / 2
    wn0, wp0 = bands if bands else (0.6, 0.9)
    need = fixed + wn0 + wp0
    if bands:
        h = math.ceil(need / 0.005 - 1e-6) * 0.005
        tracks = h / TRACK
    elif tracks is None:
        tracks = int(math.ceil(need / TRACK - 1e-9))
    if not bands:
        h = tracks * TRACK
    slack = h - need
    if slack < -1e-9:
        raise ValueError(f"{tracks} tracks ({h:.2f} um) cannot hold the reference devices ({need:.3f} um)")
    # grid of 5 nm for band edges
    sp = math.floor(slack * p_share / 0.005 + 1e-6) * 0.005
    sn = math.floor((slack - sp) / 0.005 + 1e-6) * 0.005
    wn, wp = wn0 + sn, wp0 + sp
    if bands:
        put("cell.height_tracks", tracks, f"the stack's own height, {_r(h)} um with NMOS {wn0} um and "
            f"PMOS {wp0} um (a block's, not whole tracks)")
    else:
        put("cell.height_tracks", tracks, f"whole tracks of {TRACK} um holding the stack ({_r(need)} um "
            f"with NMOS {wn0} um and PMOS {wp0} um)")
    put("bands.nmos_bottom", nb, why_nb)
    nt = put("bands.nmos_top", nb + wn, f"NMOS band of {_r(wn)} um ({wn0} um and {_r(sn)} um of slack)")
    put("bands.nwell_bottom", nt + gap_nw, f"NMOS top + {why_gap_nw}")
    put("bands.psd_bottom", nt + v("psd_j1"), "NMOS top + pSD.j1 (pSD space to NFET gate)")
    pb = put("bands.pmos_bottom", nt + gap_np, f"NMOS top + {why_gap_np}")
    put("bands.gate_y", (nt + pb) / 2, "midway between the bands (gate contacts; Cnt.e on each side)")
    pt = put("bands.pmos_top", pb + wp, f"PMOS band of {_r(wp)} um ({wp0} um and {_r(sp)} um of slack)")
    put("bands.psd_top", pt + v("psd_i1"), "PMOS top + pSD.i1 (pSD encloses the PFET gate)")
    put("bands.ntie_bottom", pt + top_gap, f"PMOS top + {why_top}")
    put("bands.nwell_top", h + tie_w / 2 + v("nw_e"),
        f"N+ tie centred on the VDD edge, enclosed by {R['nw_e'][1]} (merges with the row above)")
    lowest = out["strip.tie_bottom"][0] if tie == "strip" else nb  # lowest iso-PWell Activ
    put("ring.nbulay_bottom", min(-wall_top, lowest - v("nmosi_b")),
        "nmosi.b (nBuLay encloses iso-PWell Activ by 1.24 um) from the lowest iso-PWell Activ "
        f"({'the body tie strip' if tie == 'strip' else 'the NMOS band'}), below the VSS edge")
    put("ring.tgo_bottom", -wall_top, "the bottom wall's lower edge (no Activ below the NMOS band)")
    put("ring.tgo_top", h + tie_w / 2 + v("tgo_a"), "TGO.a over the N+ tie on the VDD edge")
    out["_h"] = (_r(h), "height")
    out["_fixed"] = (_r(fixed), "rule-set part of the height")
    return out
