import json

import pytest

from model import plots


def test_record_without_its_waveform_raises(tmp_path):
    path = tmp_path / "record.json"
    path.write_text(json.dumps({"corner": "tt_025C_1v80", "samples": 32, "ui": 625e-12, "vddq": 1.8, "bits": [0, 1]}))
    with pytest.raises(ValueError):
        plots.load(path)
