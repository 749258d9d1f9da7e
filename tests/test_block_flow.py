"""Block flow tests"""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = ["TECH_LEF", "SITE_LEF", "CELL_LEFS", "LIBERTY", "VERILOG", "OUT_DIR", "SEED", "TAP_DISTANCE"]


@pytest.mark.parametrize("missing", ["SEED", "TAP_DISTANCE"])
def test_flow_refuses_missing_setting(missing, tmp_path):
    environment = {key: value for key, value in os.environ.items() if key not in SETTINGS}
    environment.update({key: str(tmp_path / key) for key in SETTINGS if key != missing})
    print(f"running the flow without {missing}")
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "block/flow.tcl"],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert f"flow: {missing} is not set" in run.stdout + run.stderr
