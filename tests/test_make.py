"""The all target builds every layout that a configuration simulates."""

import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG_GLOBS = ("signoff/*.toml", "benches/*.toml", "doc/plots/*.toml")


def named_layouts(root):
    """Every layout path that a configuration's [library] or [[cell]] entries name."""
    layouts = set()
    for pattern in CONFIG_GLOBS:
        for path in sorted(root.glob(pattern)):
            config = tomllib.loads(path.read_text())
            library = config.get("library", {})
            if "layout" in library:
                layouts |= {library["layout"].format(cell=cell) for cell in library["cells"]}
            layouts |= {cell["layout"] for cell in config.get("cell", []) if cell.get("layout")}
    return layouts


def built_by_all(makefile):
    """The GDS files that `make all` writes, from a dry run that takes every target as out of date."""
    done = subprocess.run(["make", "-n", "-B", "-f", str(makefile), "all"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"make -n all failed: {done.stderr.strip()}")
    return {f"build/layout/{cell}.gds" for cell in re.findall(r"layout/(\w+)\.tcl", done.stdout)}


def test_configurations_name_layouts():
    layouts = named_layouts(ROOT)
    assert "build/layout/dincap_switches.gds" in layouts
    assert all(layout.startswith("build/layout/") and layout.endswith(".gds") for layout in layouts)


def test_all_builds_every_named_layout():
    missing = named_layouts(ROOT) - built_by_all(ROOT / "Makefile")
    assert not missing, f"make all does not build {sorted(missing)}"


def test_all_without_layout_is_caught(tmp_path):
    makefile = tmp_path / "Makefile"
    text = (ROOT / "Makefile").read_text()
    assert "all: views layout\n" in text
    makefile.write_text(text.replace("all: views layout\n", "all: views\n"))
    assert named_layouts(ROOT) - built_by_all(makefile)
