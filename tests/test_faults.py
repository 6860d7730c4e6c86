import sys

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tests"))

from faults.make_patches import patches  # noqa: E402


def test_fault_patches_match_the_current_layout():
    for name, text in patches().items():
        assert (ROOT / "tests" / "faults" / name).read_text() == text, f"rerun tests/faults/make_patches.py ({name})"


def test_fault_patches_say_they_are_deliberate_bugs():
    for name in patches():
        first = (ROOT / "tests" / "faults" / name).read_text().splitlines()[0]
        assert first.startswith("Deliberate test bug"), name
