# ------------------------------------------------------------------
# test_bench.py: CPU figures per cell from run.json
# ------------------------------------------------------------------
import json

from instateleak import bench

DECKS = [
    {"deck": "nokit_inv_1.leakage.nokit_corner", "cpu_seconds": 1.5, "transients": 2, "model_loads": 1},
    {"deck": "nokit_inv_1.delay.nokit_corner", "cpu_seconds": 4.5, "transients": 50, "model_loads": 1},
    {"deck": "nokit_buf_1.leakage.nokit_corner", "cpu_seconds": 2.0, "transients": 2, "model_loads": 1},
]


def folder_with(tmp_path, decks):
    (tmp_path / "run.json").write_text(json.dumps({"corner": {"name": "nokit_corner"}, "decks": decks}))
    return tmp_path


def test_rows_sum_every_deck_of_a_cell(tmp_path):
    corner, found = bench.rows(folder_with(tmp_path, DECKS))
    assert corner == "nokit_corner"
    assert found["nokit_inv_1"]["cpu"] == 6.0
    assert found["nokit_inv_1"]["transients"] == 52 and found["nokit_inv_1"]["loads"] == 2
    assert found["nokit_buf_1"]["families"] == ["leakage"]


def test_missing_folder_and_no_decks_fail(tmp_path, capsys):
    assert bench.main([str(tmp_path / "absent")]) == 2
    assert bench.main([str(folder_with(tmp_path, []))]) == 2
    assert bench.main([]) == 2
    assert "no run.json" in capsys.readouterr().err
