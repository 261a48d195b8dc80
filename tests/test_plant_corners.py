import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import plant_corners  # noqa: E402
from model.plant import CORNER_NAMES, corner_parameters  # noqa: E402


def write_run(folder, commits=None):
    stored = corner_parameters()
    for short, corner in CORNER_NAMES.items():
        path = folder / "spec" / "model" / corner
        path.mkdir(parents=True)
        commit = (commits or {}).get(short, "0" * 40)
        (path / "model_record.json").write_text(json.dumps({"corner": corner, "commit": commit,
                                                            "params": stored[short]}))


def test_gather_takes_every_corner_of_one_commit(tmp_path):
    write_run(tmp_path)
    contents = plant_corners.gather(tmp_path, 3)
    assert contents["commit"] == "0" * 40
    assert contents["generator"].startswith("benches/plant_corners.py")
    assert set(contents["corners"]) == set(CORNER_NAMES)
    assert contents["corners"]["ss"]["corner"] == "ss_125C_1v71"
    out = tmp_path / "plant.json"
    assert plant_corners.main(["--gather", "--run", str(tmp_path), "--out", str(out)]) == 0
    assert corner_parameters(out)["ff"] == contents["corners"]["ff"]


def test_gather_refuses_mixed_commits(tmp_path):
    write_run(tmp_path, {"ff": "1" * 40})
    with pytest.raises(plant_corners.PlantFileError, match="different commits"):
        plant_corners.gather(tmp_path)


@pytest.mark.parametrize("garble", [
    lambda record: record.pop("commit"),
    lambda record: record["params"].pop("gate_ps"),
    lambda record: record.update(corner="tt_025C_1v80"),
    lambda record: record.update(params=[1, 2]),
])
def test_garbled_or_missing_records_fail(tmp_path, garble):
    write_run(tmp_path)
    path = tmp_path / "spec" / "model" / "ss_125C_1v71" / "model_record.json"
    record = json.loads(path.read_text())
    garble(record)
    path.write_text(json.dumps(record))
    with pytest.raises(plant_corners.PlantFileError):
        plant_corners.gather(tmp_path)
    path.write_text("{")
    with pytest.raises(plant_corners.PlantFileError):
        plant_corners.gather(tmp_path)
    path.unlink()
    out = tmp_path / "plant.json"
    assert plant_corners.main(["--gather", "--run", str(tmp_path), "--out", str(out)]) == 1
    assert not out.exists()
