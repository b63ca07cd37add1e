import itertools
from pathlib import Path

import pytest

from boltcell import build, cellsource, euler, layout, network, rules

ROOT = Path(__file__).resolve().parents[1]
TABLE = rules.load(ROOT / "rules" / "sg13g2.toml")


def networks(path):
    cell = cellsource.load(path, build.defaults(TABLE))
    nets = network.build(cell)
    return cell, nets, euler.search(nets)


# ROW ARITHMETIC
def test_contacted_end_and_gap_widths():
    assert layout.end_width(TABLE, 960) == 340  # Cnt.c + Cnt.a + Cnt.f
    assert layout.end_width(TABLE, 300) == 340
    assert layout.end_width(TABLE, 295) == 370  # a step Gat.d from the gate
    assert layout.gap_width(TABLE, 960, 960) == 380  # Cnt.f + Cnt.a + Cnt.f
    assert layout.gap_width(TABLE, 300, 960) == 380
    assert layout.gap_width(TABLE, 150, 960) == 410
    assert layout.gap_width(TABLE, 960, 150) == 410
    assert layout.gap_width(TABLE, 150, 295) == 440


def test_dlys2_1_row_length_matches_hand_value():
    # 0.11 + 0.37 end + 0.13 + 0.18 stack gap + 0.13 + 0.41 stepped gap + 0.13 + 0.34 end + 0.11
    _, nets, cover = networks(ROOT / "cells" / "DLYS2_1.toml")
    length = layout.row_length(TABLE, nets, cover.trails)
    assert length + 2 * TABLE.row_margin() == 1910
    assert layout.cell_sites(TABLE, length) == 4


def test_wide_first_stage_gives_the_architecture_arithmetic():
    # 0.11 + 0.34 + 0.13 + 0.18 + 0.13 + 0.38 + 0.13 + 0.34 + 0.11 = 1.85 um, 4 sites, 7.26 um2
    _, nets, cover = networks(ROOT / "tests" / "cases" / "sources" / "DLYS2_1_wide.toml")
    length = layout.row_length(TABLE, nets, cover.trails)
    assert length + 2 * TABLE.row_margin() == 1850
    assert layout.cell_sites(TABLE, length) * TABLE.t("site") * TABLE.t("height") == 7257600


def test_dlys4_1_row_length_matches_hand_value():
    # 0.11 + 0.37 end + 4 x 0.20 stack gates + 3 x 0.18 stack gaps + 0.41 stepped gap + 0.13
    # + 0.34 end + 0.11
    _, nets, cover = networks(ROOT / "cells" / "DLYS4_1.toml")
    length = layout.row_length(TABLE, nets, cover.trails)
    assert (cover.breaks, length + 2 * TABLE.row_margin()) == (0, 2810)
    assert layout.cell_sites(TABLE, length) == 6


def test_dlys4_1_with_a_wide_first_stage_gives_the_architecture_arithmetic():
    # 0.11 + 0.34 + 5 x 0.13 + 3 x 0.18 + 0.38 + 0.34 + 0.11 = 2.47 um, 6 sites, 10.89 um2
    _, nets, cover = networks(ROOT / "tests" / "cases" / "sources" / "DLYS4_1_wide.toml")
    length = layout.row_length(TABLE, nets, cover.trails)
    assert length + 2 * TABLE.row_margin() == 2470
    assert layout.cell_sites(TABLE, length) * TABLE.t("site") * TABLE.t("height") == 10886400


def test_pdly2_1_row_length_matches_hand_value():
    # trails [Z S] 1.32, AOI22 [S SN A T1] 0.34 + 4 x 0.13 + 3 x 0.38 + 0.34 = 2.34 and
    # [D1 A A] with T1 at L 0.50 and the stack at L 0.30: 0.34 + 0.50 + 0.41 + 2 x 0.30 + 0.18
    # + 0.37 = 2.40, with two breaks of 0.21: 6.48 um, and 6.70 um with the sides, 14 sites,
    # 25.40 um2
    _, nets, cover = networks(ROOT / "cells" / "PDLY2_1.toml")
    length = layout.row_length(TABLE, nets, cover.trails)
    assert (cover.breaks, length) == (2, 6480)
    assert layout.cell_sites(TABLE, length) * TABLE.t("site") * TABLE.t("height") == 25401600


def test_cell_grows_a_site_just_past_four():
    # pSD.c 0.18 less the band's 0.07 overhang keeps Activ 0.11 from each side, more than half of Act.b
    site = TABLE.t("site")
    assert TABLE.row_margin() == 110
    assert layout.cell_sites(TABLE, 4 * site - 220) == 4
    assert layout.cell_sites(TABLE, 4 * site - 220 + 5) == 5


# BUILT CELL
@pytest.fixture(scope="module")
def dlys2_1():
    return build.build(TABLE, ROOT / "cells" / "DLYS2_1.toml")


def test_dlys2_1_is_four_sites(dlys2_1):
    assert dlys2_1.placement.sites == 4
    assert dlys2_1.placement.width == 1920


def test_activ_keeps_the_row_margin_from_the_sides(dlys2_1):
    diffusion = [s.box for s in dlys2_1.placement.shapes if s.layer in ("ndiff", "pdiff")]
    assert min(b.x1 for b in diffusion) >= TABLE.row_margin()
    assert max(b.x2 for b in diffusion) <= dlys2_1.placement.width - TABLE.row_margin()


def test_devices_stay_in_their_row_windows(dlys2_1):
    nmos, pmos = TABLE.nmos_row(), TABLE.pmos_row()
    for shape in dlys2_1.placement.shapes:
        if shape.layer == "ndiff":
            assert nmos[0] <= shape.box.y1 and shape.box.y2 <= nmos[1]
        if shape.layer == "pdiff":
            assert pmos[0] <= shape.box.y1 and shape.box.y2 <= pmos[1]


def test_metal_of_different_nets_keeps_m1_b(dlys2_1):
    metal = dlys2_1.routed.metal
    for a, b in itertools.combinations(metal, 2):
        if a.net != b.net:
            assert a.box.separated(b.box, TABLE["M1.b"]), (a, b)


def test_metal_of_one_net_leaves_no_notch_or_thin_piece(dlys2_1):
    import klayout.db as db

    for net in {shape.net for shape in dlys2_1.routed.metal}:
        region = db.Region()
        for shape in dlys2_1.routed.metal:
            if shape.net == net:
                region.insert(db.Box(shape.box.x1, shape.box.y1, shape.box.x2, shape.box.y2))
        region.merge()
        assert region.notch_check(TABLE["M1.b"]).is_empty(), net
        assert region.width_check(TABLE["M1.a"]).is_empty(), net


def test_metal_keeps_half_a_space_from_the_sides(dlys2_1):
    for shape in dlys2_1.routed.metal:
        if shape.net in ("VDD", "VSS") and shape.box.x1 == 0 and shape.box.x2 == dlys2_1.placement.width:
            continue
        assert shape.box.x1 >= TABLE["M1.b"] // 2 and shape.box.x2 <= dlys2_1.placement.width - TABLE["M1.b"] // 2


def test_every_signal_pin_holds_two_track_points(dlys2_1):
    margin = TABLE.t("pin_margin")
    for net in ("A", "X"):
        points = dlys2_1.routed.pins[net]
        assert len(points) >= 2
        for x, y in points:
            assert x % TABLE.t("track_x") == 0 and y % TABLE.t("track_y") == 0
            assert margin <= x <= dlys2_1.placement.width - margin


def test_poly_contacts_keep_gat_b_between_signals(dlys2_1):
    pads = dlys2_1.routed.pads
    pad = TABLE["Cnt.a"] + 2 * TABLE["Cnt.d"]
    for a, b in itertools.combinations(pads, 2):
        if a.net != b.net:
            assert abs(a.x - b.x) - pad >= TABLE["Gat.b"]


def test_magic_script_names_its_source_and_the_boundary(dlys2_1):
    lines = dlys2_1.tcl.splitlines()
    assert lines[0].startswith("# Generated by boltcell from cells/DLYS2_1.toml")
    assert 'property FIXED_BBOX "0 0 1.920 3.780"' in lines
    assert "units microns" in lines



def test_notch_check_sees_a_u_shaped_notch():
    import klayout.db as db

    region = db.Region()
    for box in ((0, 0, 160, 500), (215, 0, 375, 500), (0, 0, 375, 160)):
        region.insert(db.Box(*box))
    region.merge()
    assert not region.notch_check(TABLE["M1.b"]).is_empty()


def test_stack_gap_between_unequal_widths_stops_the_layout():
    _, nets, cover = networks(ROOT / "cells" / "DLYS2_1.toml")
    for _, _, key, data in nets.nmos.edges(keys=True, data=True):
        if key == "MN1":
            data["w"] = 0.30
    with pytest.raises(layout.LayoutError, match="stack gap at D1_n0"):
        layout.row_length(TABLE, nets, cover.trails)
