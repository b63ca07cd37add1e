import os
from pathlib import Path

import pytest

from boltcell import liberty

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
TRANSITION, LOAD = 0.0966, 0.005  # ns and pF, the datasheet's point


def shorter_edge(library, cell, when=""):
    tables = liberty.arc_tables(library, cell, "X", "A", when)
    return min(tables["cell_rise"].at(TRANSITION, LOAD), tables["cell_fall"].at(TRANSITION, LOAD))


def area(library, cell):
    return float(library.one("cell", cell).attributes["area"])


@pytest.fixture(scope="module", params=CORNERS)
def libraries(request):
    path = KIT / f"sg13g2_stdcell_{request.param}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing: the kit's Liberty is needed under PDK_ROOT")
    return liberty.read(ROOT / "lib" / f"bolt_{request.param}.lib"), liberty.read(path)


def test_dlys4_1_has_more_delay_per_area_than_the_kits_densest_dlygate(libraries):
    # hold repair takes the buffer of most delay per area, so DLYS4_1 must lead sd3 at every corner
    ours, kit = libraries
    dlys4 = shorter_edge(ours, "DLYS4_1") / area(ours, "DLYS4_1")
    sd3 = shorter_edge(kit, "sg13g2_dlygate4sd3_1") / area(kit, "sg13g2_dlygate4sd3_1")
    assert dlys4 > sd3


def test_pdly2_1_late_tap_is_past_sd3(libraries):
    ours, kit = libraries
    assert shorter_edge(ours, "PDLY2_1", "S") > shorter_edge(kit, "sg13g2_dlygate4sd3_1")
