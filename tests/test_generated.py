# ----------------------------------------------------------------------------
# test_generated.py   Committed generated netlists match their generators
# ----------------------------------------------------------------------------
import importlib.util
import os

ROOT = os.path.join(os.path.dirname(__file__), "..")


def load(path):
    spec = importlib.util.spec_from_file_location("generator", os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_trimdac_netlist_is_current():
    generator = load("design/fanrail_trimdac_gen.py")
    with open(os.path.join(ROOT, "design/fanrail_trimdac.spice")) as handle:
        assert handle.read() == generator.netlist()
