# ------------------------------------------------------------------------------
# ngspice_stub.py: stand-in ngspice for runner tests
# ------------------------------------------------------------------------------
import sys


def fake_ngspice(folder, body):
    """An executable that runs body as Python in place of ngspice."""
    script = folder / "fake-ngspice"
    script.write_text(f"#!{sys.executable}\nimport os, sys\n{body}\n")
    script.chmod(0o755)
    return str(script)
