import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_instances():
    spec = importlib.util.spec_from_file_location("instances", ROOT / "designs/primitives/instances.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def written(tmp_path_factory):
    """Every primitive test instance, written from source into a fresh folder."""
    folder = tmp_path_factory.mktemp("primitives")
    cells = load_instances().instances()
    for cell in cells:
        cell.write(folder)
    return folder, cells


def wider_than_slit_free(metal):
    """Metal wider than 30 um, found in the steps of the deck's Slt.c (acute limit is mode 3)."""
    return metal.sized(-3_000, 3).sized(-12_000, 3)
