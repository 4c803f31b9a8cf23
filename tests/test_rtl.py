import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import logic
from dll_model import Cycle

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


def test_replay_in_verilator(tmp_path):
    case = next(case for case in logic.cases() if case.name == "lock_500")
    logic.write_case(case, tmp_path / case.name)
    build = tmp_path / "logic_tb"
    run([tool("verilator"), "--binary", "--timing", "-Wno-fatal", "-j", "2", "--Mdir", str(build),
         "--top-module", "logic_tb", *sources, str(benches / "logic_tb.sv")], tmp_path)
    output = run([str(build / "Vlogic_tb"), f"+case={tmp_path / case.name}"], tmp_path)
    assert logic.figure(output, "cycles") == case.cycles, output
    assert logic.figure(output, "mismatches") == 0, output
    assert logic.figure(output, "protocol_errors") == 0, output


def test_synthesis(tmp_path):
    script = (f"read_slang {' '.join(sources)} --top rubato_logic; synth -top rubato_logic; "
              "check -assert; select -assert-none t:$_DLATCH*; stat")
    output = run([tool("yosys"), "-p", script], tmp_path)
    cells = re.findall(r"^\s+(\d+) cells$", output, re.MULTILINE)
    assert cells and int(cells[-1]) > 0, output


# the bench's own reading and packing

def test_figure_read():
    assert logic.figure("cycles = 12\nmismatches = 3\n", "mismatches") == 3
    assert logic.figure("mismatches = 30\n", "mismatches") == 30


@pytest.mark.parametrize("output", ["", "mismatches = x\n", "mismatches=3\n", "protocol_errors = 0\n"])
def test_figure_missing(output):
    with pytest.raises(logic.BenchError):
        logic.figure(output, "mismatches")


def test_pack_matches_the_bench_layout():
    cycle = Cycle(index=1, time_s=0.0, band=2, code_main=0x55, code_rep=0x2a, launch_req=True, lock=False,
                  lol=True, oor_hi=False, oor_lo=True, state=4, bias_en=True, rep_req=False)
    # oor_lo 26, oor_hi 25, lol 24, lock 23, bias_en 22, rep_req 21, launch_req 20, state 19:16,
    # band 15:14, code_rep 13:7, code_main 6:0
    expected = (1 << 26) | (1 << 24) | (1 << 22) | (1 << 20) | (4 << 16) | (2 << 14) | (0x2a << 7) | 0x55
    assert logic.pack(cycle) == expected
    swapped = Cycle(index=1, time_s=0.0, band=2, code_main=0x2a, code_rep=0x55, launch_req=True, lock=False,
                    lol=True, oor_hi=True, oor_lo=False, state=4, bias_en=True, rep_req=False)
    assert logic.pack(swapped) != logic.pack(cycle)
