"""Import graph of the layout modules: primitives at the leaf, no cycle."""

import ast
import sys
import unittest
from pathlib import Path

LAYOUT = Path(__file__).resolve().parent.parent / "layout"
ALLOWED = {
    "devices": set(),
    "wiring": {"devices"},
    "misquad_vdba_ota": {"devices", "wiring"},
    "misquad_vdba_cmfb": {"devices", "wiring"},
    "misquad_vdba": {"devices", "misquad_vdba_ota", "misquad_vdba_cmfb"},
}


def imports(path: Path) -> set[str]:
    """Top-level names of every module that the file imports."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found |= {alias.name.split(".")[0] for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                raise ValueError(f"{path.name}: relative import")
            found.add(node.module.split(".")[0])
    return found


def local_imports(path: Path) -> set[str]:
    return {name for name in imports(path) if (LAYOUT / f"{name}.py").exists()}


class Imports(unittest.TestCase):

    def test_each_module_imports_only_what_its_level_may(self):
        for name, allowed in ALLOWED.items():
            with self.subTest(module=name):
                self.assertLessEqual(local_imports(LAYOUT / f"{name}.py"), allowed)

    def test_every_layout_module_is_listed(self):
        scripts = {path.stem for path in LAYOUT.glob("*.py")} - {"misquad_vdba_png"}
        self.assertEqual(scripts, set(ALLOWED))

    def test_primitives_use_klayout_and_the_standard_library_only(self):
        outside = imports(LAYOUT / "devices.py") - set(sys.stdlib_module_names) - {"klayout"}
        self.assertEqual(outside, set())

    def test_garbled_module_is_refused(self):
        broken = Path(__file__).resolve().parent / "cases" / "layout" / "garbled_module.py"
        with self.assertRaises(SyntaxError):
            imports(broken)

    def test_missing_module_is_refused(self):
        with self.assertRaises(FileNotFoundError):
            imports(LAYOUT / "no_such_module.py")


if __name__ == "__main__":
    unittest.main()
