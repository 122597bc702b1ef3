# ---------------------------------------------------------------------------
# test_logic.py   Logic testbench of the SAR control around the model
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
FILES = ["rtl/quacol_sar.sv", "model/quacol_model.sv", "benches/logic.sh",
         "benches/logic_tb.sv", "tests/sar_tb.sv", "tests/cases/sar_search.txt"]
FAULT = ROOT / "tests" / "faults" / "smpt_stops_at_cycle_3.patch"


def copy_project(tmp_path):
    """The files that the logic bench reads, copied to tmp_path."""
    for name in FILES:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return tmp_path


def run_bench(project):
    result = subprocess.run(["sh", "benches/logic.sh"], cwd=project, capture_output=True,
                            text=True, timeout=120, env={"PATH": "/usr/local/bin:/usr/bin:/bin",
                                                         "SIGNOFF_DIR": str(project / "run")})
    figures = {name: int(value) for name, value
               in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE)}
    return result, figures


def edit(path, old, new):
    source = path.read_text()
    assert source.count(old) == 1, old
    path.write_text(source.replace(old, new))


# ---------------------------------------------------------------------------
# Clean run
# ---------------------------------------------------------------------------

def test_bench_passes(tmp_path):
    result, figures = run_bench(copy_project(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 0, "reset_unknowns": 0}, result.stdout


def test_every_valid_code_is_checked(tmp_path):
    project = copy_project(tmp_path)
    run_bench(project)
    log = (project / "run" / "logic.log").read_text()
    assert int(re.search(r"^code_checks = (\d+)$", log, re.MULTILINE).group(1)) >= 90


# ---------------------------------------------------------------------------
# Slips in the SAR control that the bench must catch
# ---------------------------------------------------------------------------

def test_planted_fault_is_caught(tmp_path):
    project = copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=project, check=True)
    result, figures = run_bench(project)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0
    assert "SMPT fall" in result.stdout or "SMPT is" in result.stdout


@pytest.mark.parametrize("old, new", [
    # a tie at 1/1 read as 1
    ("if (cmp_p && !cmp_n) decision = 1'b1;", "if (cmp_p) decision = 1'b1;"),
    # valid one frame late
    ("valid   <= (frames >= COUNT_WIDTH'(WARMUP));", "valid   <= (frames > COUNT_WIDTH'(WARMUP));"),
    # LSB dropped from the code
    ("code    <= {trial[4:1], decision};", "code    <= {trial[4:1], 1'b0};"),
    # RST overlapping the next EVAL
    ("rst_fall    <= (cycle >= 3'd3) & (cycle <= 3'd6);",
     "rst_fall    <= (cycle >= 3'd3) & (cycle <= 3'd7);"),
    # one cycle less of reset after release
    ("cycle     <= 3'd3;", "cycle     <= 3'd4;"),
])
def test_slip_is_caught(tmp_path, old, new):
    project = copy_project(tmp_path)
    edit(project / "rtl" / "quacol_sar.sv", old, new)
    result, figures = run_bench(project)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0


def test_unknown_comparator_reaching_the_code_is_counted(tmp_path):
    project = copy_project(tmp_path)
    edit(project / "rtl" / "quacol_sar.sv",
         "if (cmp_p && !cmp_n) decision = 1'b1;", "decision = cmp_p & ~cmp_n;")
    result, figures = run_bench(project)
    assert figures["failures"] > 0
    assert figures["reset_unknowns"] > 0


# ---------------------------------------------------------------------------
# A bench that cannot run must fail
# ---------------------------------------------------------------------------

def test_missing_model_fails(tmp_path):
    project = copy_project(tmp_path)
    (project / "model" / "quacol_model.sv").unlink()
    result, figures = run_bench(project)
    assert result.returncode != 0
    assert figures == {}


def test_missing_figure_fails(tmp_path):
    project = copy_project(tmp_path)
    bench = project / "benches" / "logic_tb.sv"
    bench.write_text(bench.read_text().replace('$display("failures = %0d", failures);', ""))
    result, figures = run_bench(project)
    assert result.returncode != 0
    assert "failures" not in figures
