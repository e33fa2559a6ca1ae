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
    caps = sorted(p.bounding_box()[0][0] for p in flat.polygons if (p.layer, p.datatype) == (89, 44))
    # 31 units, the five sixth slots of columns 2 to 6 and one dummy at each end of the bank
    assert len(caps) == 31 + 5 + 2
    pitch = {round(b - a, 3) for a, b in zip(caps, caps[1:])}
    assert min(pitch) >= 1.5 + 0.84 - 1e-6        # capm spacing holds between neighbours
