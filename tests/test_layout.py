# ==============================================================================
# test_layout.py      the decoder script's bank of units and dummies
# ==============================================================================

import importlib.util
import pathlib

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CAPM = (89, 44)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("decoder_layout", ROOT / "layout" / "decoder.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    path = tmp_path_factory.mktemp("layout") / "decoder.gds"
    mod.build(str(path))
    return gdstk.read_gds(str(path))


def test_bank_has_31_units_and_dummies_at_its_edges(gds):
    flat = [c for c in gds.top_level() if c.name == "decoder"][0].copy("flat")
    flat.flatten()
    caps = [p.bounding_box() for p in flat.polygons if (p.layer, p.datatype) == CAPM]

    # 31 units, a dummy in the one empty slot of the eight rows of four, a dummy at each row's ends
    assert len(caps) == 31 + 1 + 2 * 8
    sizes = {(round(b[1][0] - b[0][0], 3), round(b[1][1] - b[0][1], 3)) for b in caps}
    assert sizes == {(2.88, 2.4)}
    left = min(b[0][0] for b in caps)
    right = max(b[1][0] for b in caps)
    assert sum(abs(b[0][0] - left) < 0.01 for b in caps) == 8
    assert sum(abs(b[1][0] - right) < 0.01 for b in caps) == 8
