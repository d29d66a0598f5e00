"""A stand-in ngspice for tests of the benches' failure handling."""

import os
import stat


def fake_ngspice(folder, monkeypatch, log, errors="", status=0):
    """An ngspice on PATH that prints a given log and exits with a given status."""
    (folder / "out.txt").write_text(log)
    (folder / "err.txt").write_text(errors)
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\ncat {folder / 'out.txt'}\ncat {folder / 'err.txt'} >&2\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{script.parent}{os.pathsep}{os.environ['PATH']}")
