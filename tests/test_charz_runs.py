"""Characteriser runs that must refuse a wrong cell description"""

from pathlib import Path

import pytest

from charz import cells, corners, logic, measure
from charz.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "build" / "lef"


@pytest.fixture(scope="module")
def inverter():
    for path in (EXTRACTED / "crawl_inv_1.spice", LEF / "crawl_inv_1.lef"):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    return cells.load(["crawl_inv_1"], EXTRACTED, LEF)[0]


def test_leakage_refuses_a_wrong_function(inverter, tmp_path):
    # Describe the inverter as a buffer
    print("running the inverter's leakage with Y = A")
    inverter.outputs = {"Y": "A"}
    with pytest.raises(SimulationError, match="Y sits at 3.3 V, not at 0 V"):
        measure.leakage_states(inverter, corners.load()["tt"], tmp_path / "leakage")


def test_arc_refuses_a_wrong_sense(inverter, tmp_path):
    # Offer the inverter's arc as positive unate
    print("running the inverter's arc as positive unate")
    inverter.outputs = {"Y": "!A"}
    sides, _ = logic.sensitising(logic.Function("!A"), "A", inverter.inputs)
    with pytest.raises(SimulationError, match="starts at 3.3 V, where a positive unate arc starts at 0 V"):
        measure.measure_arc(inverter, corners.load()["tt"], "A", "Y", sides, "positive_unate",
                            tmp_path / "arc")
