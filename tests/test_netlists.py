import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_ref_dac_netlist_is_its_generators_output():
    spec = importlib.util.spec_from_file_location("ref_dac", ROOT / "netlist" / "ref_dac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "netlist" / "ref_dac.sp").read_text() == module.netlist()
