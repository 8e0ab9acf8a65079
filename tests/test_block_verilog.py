import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from isofeed import cell as cells
from isofeed.benches import block

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests/cases/block/block_bench.v"
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
TOOL_SECONDS = 120
# The bench checks the carry at each of its 11 steps and both sum bits and the check output at the last 10.
CHECKS = 41
VERDICT = re.compile(r"block: (PASS (\d+) checks|FAIL \d+ of \d+ checks)")


def models():
    """The committed models at Vref = 0 of every cell of the library."""
    return [cell.folder / f"{cell.name}.v" for cell in cells.library()]


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        pytest.fail(f"no kit file at {path}")
    return path


def run(command, folder):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    try:
        return subprocess.run([str(word) for word in command], cwd=folder, capture_output=True, text=True,
                              timeout=TOOL_SECONDS)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command[0]} ran past {TOOL_SECONDS} s")


def elaborate(sources, folder, top):
    """Icarus Verilog's compiled design of top; a failure fails the test with the compiler's errors."""
    # Only the hierarchy under top is elaborated, so the kit's flip-flops, which need the UDPs of
    # sg13g2_udp.v, are read and left alone. Icarus notes and leaves out the kit's edge paths under ifnone.
    compiled = folder / f"{top}.vvp"
    done = run(["iverilog", "-g2012", "-gspecify", "-s", top, "-o", compiled, *sources], folder)
    if done.returncode or not compiled.is_file():
        errors = [line for line in done.stderr.splitlines() if "error" in line]
        pytest.fail(f"iverilog cannot elaborate {top}, exit {done.returncode}: " + "\n".join(errors or [done.stderr]))
    return compiled


def simulate(compiled, folder):
    """The number of checks that the bench passed; a failed check, or a run without one verdict, fails the test."""
    done = run(["vvp", "-n", compiled], folder)
    verdicts = [VERDICT.fullmatch(line) for line in done.stdout.splitlines() if line.startswith("block: ")]
    if done.returncode or len(verdicts) != 1 or verdicts[0] is None:
        pytest.fail(f"vvp ended with exit {done.returncode} and no single verdict:\n{done.stdout}{done.stderr}")
    if verdicts[0].group(2) is None:
        pytest.fail(f"the block bench failed:\n{done.stdout}")
    return int(verdicts[0].group(2))


def hierarchy(sources, folder):
    """Yosys's hierarchy check of the block, with the kit's cells from its Liberty."""
    # Yosys cannot read the kit's Verilog. read_verilog stops at its conditional edge-sensitive specify
    # paths and read_slang at those under ifnone, so the kit's Liberty gives the kit's cells and their pins.
    liberty = kit_file(block.KIT_LIBERTY)
    script = [f"read_liberty -lib {liberty}", f"read_verilog {' '.join(str(source) for source in sources)}",
              f"hierarchy -check -top {block.TOP}"]
    done = run(["yosys", "-q", "-p", "; ".join(script)], folder)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if "ERROR" in line]
    if done.returncode or errors:
        pytest.fail(f"yosys hierarchy -check fails, exit {done.returncode}: " + "\n".join(errors or [done.stderr]))


def garbled(tmp_path, cell, *edits):
    """The models with one of them edited by (old, new) pairs, written into the test's folder."""
    sources = models()
    index = [source.name for source in sources].index(f"{cell}.v")
    text = sources[index].read_text()
    for old, new in edits:
        assert text.count(old) == 1
        text = text.replace(old, new)
    sources[index] = tmp_path / f"{cell}.v"
    sources[index].write_text(text)
    return sources


# the block with the committed models

def test_block_elaborates_in_icarus(tmp_path):
    elaborate([ROOT / block.VERILOG, *models(), kit_file(KIT_VERILOG)], tmp_path, block.TOP)


def test_block_passes_the_hierarchy_check_in_yosys(tmp_path):
    hierarchy([*models(), ROOT / block.VERILOG], tmp_path)


def test_block_adds_its_operands(tmp_path):
    compiled = elaborate([BENCH, ROOT / block.VERILOG, *models(), kit_file(KIT_VERILOG)], tmp_path, "block_bench")
    assert simulate(compiled, tmp_path) == CHECKS


# what must fail

EDITS = {
    "port removed": ("ftl_hs_sum_odd", [(", VREF);", ");"), ("  inout VREF;\n", "")],
                     "port ``VREF'' is not a port of sum1", "does not have a port named 'VREF'"),
    "syntax error": ("ms_reg2", [("  output Q0, Q1, QN0, QN1;", "  output Q0, Q1, QN0, QN1")],
                     "ms_reg2.v:8: syntax error", "ms_reg2.v:8: ERROR: syntax error"),
}


@pytest.mark.parametrize("edit", EDITS)
def test_garbled_model_fails_in_icarus(edit, tmp_path):
    cell, edits, reason, _ = EDITS[edit]
    sources = garbled(tmp_path, cell, *edits)
    with pytest.raises(pytest.fail.Exception, match=f"iverilog cannot elaborate {block.TOP}(.|\n)*{re.escape(reason)}"):
        elaborate([ROOT / block.VERILOG, *sources, kit_file(KIT_VERILOG)], tmp_path, block.TOP)


@pytest.mark.parametrize("edit", EDITS)
def test_garbled_model_fails_in_yosys(edit, tmp_path):
    cell, edits, _, reason = EDITS[edit]
    sources = garbled(tmp_path, cell, *edits)
    with pytest.raises(pytest.fail.Exception, match=f"yosys hierarchy -check fails(.|\n)*{re.escape(reason)}"):
        hierarchy([*sources, ROOT / block.VERILOG], tmp_path)


def test_wrong_sum_fails_the_bench(tmp_path):
    sources = garbled(tmp_path, "ftl_hs_sum_even", ("(MAJN & (A | B | CI))", "(~MAJN & (A | B | CI))"))
    compiled = elaborate([BENCH, ROOT / block.VERILOG, *sources, kit_file(KIT_VERILOG)], tmp_path, "block_bench")
    with pytest.raises(pytest.fail.Exception, match="the block bench failed"):
        simulate(compiled, tmp_path)


@pytest.mark.parametrize("body", [
    "initial $finish;",
    'initial begin $display("block: PASS"); $finish; end',
    'initial begin $display("block: PASS 1 checks"); $display("block: PASS 1 checks"); end',
])
def test_bench_without_one_verdict_fails(body, tmp_path):
    bench = tmp_path / "silent.v"
    bench.write_text(f"module silent;\n  {body}\nendmodule\n")
    compiled = elaborate([bench], tmp_path, "silent")
    with pytest.raises(pytest.fail.Exception, match="no single verdict"):
        simulate(compiled, tmp_path)


@pytest.mark.parametrize("tool", ["iverilog", "vvp", "yosys"])
def test_missing_tool_fails(tool, tmp_path, monkeypatch):
    bench = tmp_path / "empty.v"
    bench.write_text("module empty;\nendmodule\n")
    compiled = elaborate([bench], tmp_path, "empty")
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(pytest.fail.Exception, match=f"{tool} is not on PATH"):
        if tool == "iverilog":
            elaborate([bench], tmp_path, "empty")
        elif tool == "vvp":
            simulate(compiled, tmp_path)
        else:
            hierarchy([*models(), ROOT / block.VERILOG], tmp_path)


@pytest.mark.parametrize("root", [None, "empty"])
def test_missing_kit_fails(root, tmp_path, monkeypatch):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
        message = "PDK_ROOT is not set"
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / root))
        message = "no kit file at"
    with pytest.raises(pytest.fail.Exception, match=message):
        kit_file(KIT_VERILOG)
    with pytest.raises(pytest.fail.Exception, match=message):
        hierarchy([*models(), ROOT / block.VERILOG], tmp_path)
