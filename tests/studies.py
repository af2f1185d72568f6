# ============================================================================
# studies.py: load a study script of benches/studies
# ============================================================================

import importlib.util
import os

STUDIES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "studies")


def load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(STUDIES, name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
