"""rtl/twiga_ctrl.sv compiles with Icarus (-g2012) and synthesises with Yosys (read_slang) without latches."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "twiga_ctrl.sv"


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on the PATH")


def test_iverilog_compiles(tmp_path):
    need("iverilog")
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "ctrl.vvp"), str(RTL)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_yosys_synthesises_without_latches(tmp_path):
    need("yosys")
    script = f"read_slang {RTL}; synth -top twiga_ctrl; check -assert; stat"
    env = dict(os.environ, TMPDIR="/tmp")  # abc hangs under a long TMPDIR
    done = subprocess.run(["yosys", "-q", "-p", script, "-l", str(tmp_path / "yosys.log")],
                          capture_output=True, text=True, env=env, timeout=300)
    log = (tmp_path / "yosys.log").read_text()
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"\$_?DLATCH|\$dlatch|\$sr\b", log, re.I), "latch inferred"
    assert re.search(r"\$_DFF", log), "no flip-flops in the netlist"
