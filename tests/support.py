"""Paths and loaders shared by the tests."""

import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name: str) -> str:
    """Path of a file in tests/cases."""
    return os.path.join(CASES, name)


def make_cases():
    """The case generator, tests/cases/make_cases.py, as a module."""
    spec = importlib.util.spec_from_file_location("make_cases", case("make_cases.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
