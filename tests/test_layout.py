"""The layout script: it writes a GDS whose top cell labels every port on metal."""

import importlib.util
import pathlib

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PORTS = ["m", "code0", "code1", "code2", "code3", "code4", "cal", "q", "rclk", "ringdiv",
         "VDD", "VSS"]
METAL_LABELS = {(68, 5), (69, 5), (70, 5), (71, 5)}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("decoder_layout", ROOT / "layout" / "decoder.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    path = tmp_path_factory.mktemp("layout") / "decoder.gds"
    mod.build(str(path))
    return gdstk.read_gds(str(path))


def test_every_port_is_labelled_on_metal_in_the_top_cell(gds):
    top = [c for c in gds.top_level() if c.name == "decoder"]
    assert len(top) == 1
    labels = {lab.text for lab in top[0].labels if (lab.layer, lab.texttype) in METAL_LABELS}
    assert set(PORTS) <= labels, sorted(set(PORTS) - labels)


def test_bank_has_31_units_and_dummies_at_its_edges(gds):
    flat = [c for c in gds.top_level() if c.name == "decoder"][0].copy("flat")
    flat.flatten()
    caps = [p.bounding_box() for p in flat.polygons if (p.layer, p.datatype) == (89, 44)]
    # 31 units, the one empty slot of the eight rows of four columns, a dummy at each row's ends
    assert len(caps) == 31 + 1 + 2 * 8
    sizes = {(round(b[1][0] - b[0][0], 3), round(b[1][1] - b[0][1], 3)) for b in caps}
    assert sizes == {(2.88, 2.4)}
    left = min(b[0][0] for b in caps)
    right = max(b[1][0] for b in caps)
    for a in caps:
        for b in caps:
            if a is not b:
                gap = max(b[0][0] - a[1][0], a[0][0] - b[1][0], b[0][1] - a[1][1], a[0][1] - b[1][1])
                assert gap >= 0.84 - 1e-6
    assert sum(abs(b[0][0] - left) < 0.01 for b in caps) == 8
    assert sum(abs(b[1][0] - right) < 0.01 for b in caps) == 8
