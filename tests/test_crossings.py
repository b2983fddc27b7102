"""Crossed conditions and the crossings runner's reading of each bench's output."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402
import crossings  # noqa: E402


def test_crossing_changes_only_its_settings():
    hot = corner.condition("ff_105c_lv_rc115")
    base = corner.condition("ff_m20c")
    assert (hot["process"], hot["temp"], hot["vdd"]) == ("ff", 105, 0.665)
    assert hot["params"]["res_scale"] == 1.15 and hot["params"]["cap_scale"] == 1.15
    assert hot["params"]["wire_scale"] == base["params"]["wire_scale"]
    assert base["temp"] == -20 and base["params"]["res_scale"] == 0.85
    cold = corner.condition("ss_m20c_hv_rc085")
    assert (cold["process"], cold["temp"], cold["vdd"], cold["params"]["res_scale"]) == ("ss", -20, 0.735, 0.85)
    assert ".temp 105\n.param vdd=0.665\n" in corner.header("ff_105c_lv_rc115")


def test_no_crossing_is_a_locked_corner():
    assert not set(corner.CROSSINGS) & set(corner.corners())
    with pytest.raises(corner.CornerError):
        corner.condition("nokit_corner")


def test_signoff_blocks_run_at_the_base_corner_with_settings(tmp_path):
    line = crossings.command("ss_m20c_hv_rc085", "slicer", tmp_path)
    assert line[:4] == ["signoff", "sim", crossings.CONFIG, "slicer"]
    assert line[line.index("--corner") + 1] == "ss_m20c"
    settings = [line[i + 1] for i, word in enumerate(line) if word == "--at"]
    assert settings == ["vdd=0.735", "res_scale=0.85", "cap_scale=0.85"]
    own = crossings.command("ff_105c_lv_rc115", "fck_drv", tmp_path)
    assert own[own.index("--corner") + 1] == "ff_105c_lv_rc115"
    with pytest.raises(crossings.CrossingError):
        crossings.command("tt_25c", "slicer", tmp_path)


def test_rows_are_counted_met_and_missed():
    text = ("slicer ss_m20c: residual_offset_mv=4.1\n"
            "row slicer_residual_offset, met on the schematic: 4.1 mV (at most 10) at ss_m20c\n"
            "row slicer_trim_code_max, missed on the schematic: 27 (at most 24) at ss_m20c\n")
    said = crossings.verdict("slicer", 0, text)
    assert said.startswith("1 of 2 rows met")
    assert "slicer_trim_code_max missed" in said and "slicer_residual_offset" not in said
    assert crossings.verdict("model", 1, "error\n") == "no row judged (exit 1)"


def test_own_benches_need_their_output():
    assert crossings.verdict("transmitter", 0, 'ss_105c_rc085: pass {"a": 1}\n') == "ss_105c_rc085: pass"
    assert crossings.verdict("fck_drv", 0, "corner = x\nduty_pct = 49.5\n").endswith("duty_pct = 49.5")
    assert crossings.verdict("fck_drv", 2, "fck_drv failed: stopped\n").startswith("failed (exit 2)")
    for block in ("transmitter", "fck_drv", "hybrid"):
        with pytest.raises(crossings.CrossingError):
            crossings.verdict(block, 0, "garbled\n")
