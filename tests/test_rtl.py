import os
import re
import shutil
import subprocess
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sources = [str(path) for path in sorted((root / "rtl").glob("*.sv"))]
benches = root / "tests" / "rtl"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run(command, folder):
    # abc inside yosys needs a writable temporary folder
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figure(output, name):
    match = re.search(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert match, f"no '{name}' in the output:\n{output}"
    return int(match.group(1))


def test_logic_bench_verilator(tmp_path):
    build = tmp_path / "logic_tb"
    run([tool("verilator"), "--binary", "--timing", "--timescale", "1ns/1ps", "--no-sched-zero-delay",
         "-j", "2", "--Mdir", str(build), "--top-module", "logic_tb",
         *sources, str(benches / "logic_tb.sv")], tmp_path)
    output = run([str(build / "Vlogic_tb")], tmp_path)
    assert figure(output, "failures") == 0, output


def test_synthesis(tmp_path):
    script = (f"read_slang {' '.join(sources)} --top rubato_logic; synth -top rubato_logic; "
              "check -assert; select -assert-none t:$_DLATCH*; stat")
    output = run([tool("yosys"), "-p", script], tmp_path)
    cells = re.findall(r"^\s+(\d+) cells$", output, re.MULTILINE)
    assert cells and int(cells[-1]) > 0, output
