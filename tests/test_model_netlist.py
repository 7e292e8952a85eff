from pathlib import Path

import pytest

from kimtia import model_bench

CASES = Path(__file__).parent / "cases"


def test_extracted_front_end_is_counted():
    devices, wiring = model_bench.top_extraction(CASES / "frontend_extracted.spice")
    assert devices == 2
    assert wiring == pytest.approx(4.0)


def test_schematic_front_end_fails():
    with pytest.raises(model_bench.SimulationError, match="not extracted"):
        model_bench.top_extraction(CASES / "frontend_schematic.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(model_bench.SimulationError, match="cannot read"):
        model_bench.top_extraction(tmp_path / "cells.spice")
