import json

import pytest

from allpin import sensitivity


def fake_runs(root, skip=None):
    corners = {corner: {"low_ohm": 0.05, "nominal_ohm": 0.2, "top_ohm": 0.5}
               for corner in sensitivity.CORNERS + ("ff_hot",)}
    (root / "rs.json").write_text(json.dumps({"diodes": {"diode_b": {"corners": corners}}}))
    for band in sensitivity.BANDS:
        for corner in sensitivity.CORNERS:
            for bench, text in (("tlp", "code = 3\ncal_error_a = 0.04\n" + "".join(
                    f"readout_{name}a_ua = {10 * index + 40}\n" for index, name in enumerate(sensitivity.READOUTS))),
                                ("risetime", "shift_pct = 1.5\nx_min_v = 0.8\nm1_vgs_max_v = 1.2\nwell_lag_v = 0.6\n")):
                folder = root / band / bench / corner
                folder.mkdir(parents=True)
                if (band, bench, corner) != skip:
                    (folder / "post.log").write_text(text)
        folder = root / band / "droop" / "ff_hot"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("droop_pct = 1.4\n")


def test_tables_name_every_band_and_corner(tmp_path):
    fake_runs(tmp_path)
    text = sensitivity.tables(tmp_path, tmp_path / "rs.json")
    assert "| nominal | tt_hot | 0.200 | 40.0 | 50.0 | 60.0 | 70.0 | 80.0 | 90.0 | 3 | 0.040 | 1.50 |" in text
    assert "| top | 0.500 | 1.40 |" in text
    assert text.count("| zero |") == 6


def test_missing_run_fails(tmp_path):
    fake_runs(tmp_path, skip=("top", "risetime", "ss"))
    with pytest.raises(sensitivity.SensitivityError, match="cannot read"):
        sensitivity.tables(tmp_path, tmp_path / "rs.json")


def test_missing_figure_and_garbled_log_fail(tmp_path):
    fake_runs(tmp_path)
    (tmp_path / "low/risetime/ff/post.log").write_text("shift_pct = 1.5\n")
    with pytest.raises(sensitivity.SensitivityError, match="no x_min_v"):
        sensitivity.tables(tmp_path, tmp_path / "rs.json")
    (tmp_path / "low/risetime/ff/post.log").write_text("shift_pct = 1.5q\n")
    with pytest.raises(sensitivity.SensitivityError, match="not a number"):
        sensitivity.tables(tmp_path, tmp_path / "rs.json")


def test_a_voided_run_is_named_and_an_absent_one_fails(tmp_path):
    fake_runs(tmp_path, skip=("top", "tlp", "ss"))
    (tmp_path / "top/tlp/ss/run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-07\n")
    text = sensitivity.tables(tmp_path, tmp_path / "rs.json")
    assert "| top | ss | 0.500 | voids | voids |" in text
    (tmp_path / "top/tlp/ss/run.log").write_text("all fine\n")
    with pytest.raises(sensitivity.SensitivityError, match="cannot read"):
        sensitivity.tables(tmp_path, tmp_path / "rs.json")
