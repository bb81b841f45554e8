"""Logic bench runner."""

import shutil

import pytest

from mahlo import logic


def write_bench(folder, body):
    source = folder / "bench.sv"
    source.write_text(f"module bench;\n  initial begin\n{body}    $finish;\n  end\nendmodule\n")
    return [source]


# Name a missing Icarus
# The tests below then fail as well, since nothing here skips, and this one says why.

def test_icarus_is_installed():
    assert shutil.which("iverilog") is not None, "Icarus Verilog (iverilog) is not on PATH"
    assert shutil.which("vvp") is not None, "Icarus Verilog (vvp) is not on PATH"


# Read the figure of a bench that ran every case

def test_figure_is_read(tmp_path):
    sources = write_bench(tmp_path, '    $display("case 1");\n    $display("case 2");\n    $display("failures = 3");\n')
    assert logic.bench(tmp_path, "known", "failures", sources, 2) == 3


# Refuse short, silent or broken benches

def test_missing_case_fails(tmp_path):
    sources = write_bench(tmp_path, '    $display("case 1");\n    $display("failures = 0");\n')
    with pytest.raises(SystemExit):
        logic.bench(tmp_path, "short", "failures", sources, 2)


def test_missing_figure_fails(tmp_path):
    sources = write_bench(tmp_path, '    $display("case 1");\n')
    with pytest.raises(SystemExit):
        logic.bench(tmp_path, "silent", "failures", sources, 1)


def test_compile_error_fails(tmp_path):
    sources = write_bench(tmp_path, '    $display("case 1")\n')
    with pytest.raises(SystemExit):
        logic.bench(tmp_path, "broken", "failures", sources, 1)
