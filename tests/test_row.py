import pathlib
import re

import pytest

from tlmap import row

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def template():
    return row.load()


def test_row_height_is_twelve_tracks(template):
    invariants, _, _ = template
    assert invariants["tracks"] == 12
    assert invariants["height_um"] == pytest.approx(invariants["tracks"] * invariants["track_um"])
    assert invariants["midline_um"] == pytest.approx(invariants["height_um"] / 2)


def test_pins_sit_on_the_site_grid(template):
    invariants, tracks, _ = template
    assert invariants["pin_dx_um"] == pytest.approx(invariants["site_width_um"])
    assert invariants["pin_x0_um"] == pytest.approx(invariants["pin_dx_um"] / 2)
    assert invariants["pin_y0_um"] == pytest.approx(invariants["pin_dy_um"] / 2)
    assert tracks["li1"] == pytest.approx([invariants["pin_dx_um"], invariants["pin_dy_um"]])


def test_weight_finger_has_a_model(template):
    invariants, _, _ = template
    assert invariants["finger_um"] >= invariants["nfet_model_min_um"]
    assert invariants["nfet_model_min_um"] > invariants["nfet_drawn_min_um"]
    assert invariants["unit_um"] == pytest.approx(2 * invariants["finger_um"])


def test_devices_and_supplies_follow_the_kit(template):
    invariants, _, supplies = template
    assert invariants["pull_up"] == "sky130_fd_pr__pfet_01v8_hvt"
    assert invariants["pull_down"] == "sky130_fd_pr__nfet_01v8"
    assert supplies == ["VGND", "VNB", "VPB", "VPWR"]


def test_site_lef_matches_the_template(template):
    invariants, _, _ = template
    lef = ROOT / "build" / "views" / "lef" / "flint12t_site.lef"
    text = lef.read_text()
    width, height = map(float, re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text).groups())
    assert f"SITE {invariants['site']}" in text
    assert width == pytest.approx(invariants["site_width_um"])
    assert height == pytest.approx(invariants["height_um"])


def test_missing_template_fails():
    with pytest.raises(FileNotFoundError):
        row.load(CASES / "template_missing.tcl")


def test_garbled_template_fails():
    with pytest.raises(ValueError, match="could not read"):
        row.load(CASES / "template_garbled.tcl")


def test_template_without_tracks_fails():
    with pytest.raises(ValueError, match="no row or no tracks"):
        row.load(CASES / "template_no_tracks.tcl")
