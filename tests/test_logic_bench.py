"""Tests of the logic bench's reading of its two tests"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_bench
from logic_bench import BenchError

BENCH_END = """hoot_logic_model_tb: tt: 2209 clean samples, largest residue -1.965 in period 52
checks 2160
failures 3
- tests/logic/hoot_logic_model_tb.sv:531: Verilog $finish
"""

RESET_PASS = """hoot_reset_tb: right after reset: outputs known
unknown_outputs 0
6 passed, 0 failed
"""

RESET_UNKNOWN = """hoot_reset_tb: right after reset: 7 unknown output bits (d1 xxxxx)
unknown_outputs 7
5 passed, 1 failed
ERROR: hoot_reset_tb: unknown outputs
"""


def test_bench_output():
    assert logic_bench.read_bench_output(BENCH_END) == (2160, 3)


def test_bench_output_clean():
    assert logic_bench.read_bench_output("checks 17\nfailures 0\n") == (17, 0)


@pytest.mark.parametrize("text", [
    "",
    "checks 2160\n",
    "failures 0\n",
    "checks 2160\nfailures x\n",
    "checks 2160\nfailures -1\n",
    "checks 2160\nfailures 3\nfailures 0\n",
    "checks 0\nfailures 0\n",
    "checks 2\nfailures 3\n",
    "checks 2.5e3\nfailures 0\n",
])
def test_bench_output_garbled(text):
    with pytest.raises(BenchError):
        logic_bench.read_bench_output(text)


def test_reset_output_pass():
    assert logic_bench.read_reset_output(RESET_PASS, 0) == 0


def test_reset_output_unknown():
    # The test exits with an error, but the count is the figure
    assert logic_bench.read_reset_output(RESET_UNKNOWN, 1) == 7


@pytest.mark.parametrize("text, returncode", [
    ("", 0),
    ("6 passed, 0 failed\n", 0),
    ("unknown_outputs 0\n", 0),
    ("unknown_outputs z\n6 passed, 0 failed\n", 0),
    ("unknown_outputs 0\nunknown_outputs 0\n6 passed, 0 failed\n", 0),
    ("unknown_outputs 0\n0 passed, 0 failed\n", 0),
    # a failure that the count does not show
    ("unknown_outputs 0\n5 passed, 1 failed\n", 1),
    ("unknown_outputs 0\n6 passed, 0 failed\n", 1),
    ("unknown_outputs 3\n6 passed, 0 failed\n", 0),
])
def test_reset_output_garbled(text, returncode):
    with pytest.raises(BenchError):
        logic_bench.read_reset_output(text, returncode)


@pytest.mark.parametrize("results", [
    [("tt", 2160, 0), ("ss_cold", 2159, 5)],
    [("ss_cold", 2159, 5), ("tt", 2160, 0)],
])
def test_total_failures(results):
    assert logic_bench.total_failures(results) == 5


def test_total_failures_both():
    assert logic_bench.total_failures([("tt", 10, 2), ("ss_cold", 10, 3)]) == 5


def test_total_failures_none_ran():
    with pytest.raises(BenchError):
        logic_bench.total_failures([])


def fake_runs(monkeypatch, tmp_path, bench_text, bench_exit, reset_text, reset_exit):
    """Stand-in bench and reset test that print the given text and exit with the given code."""
    scripts = []
    for name, text, code in (("bench", bench_text, bench_exit), ("reset", reset_text, reset_exit)):
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        scripts.append(["sh", "-c", f'cat "{path}"; exit {code}'])
    monkeypatch.setattr(logic_bench, "MAKE", ["true"])
    monkeypatch.setattr(logic_bench, "commands",
                        lambda: ([("tt", scripts[0]), ("ss_cold", scripts[0])], scripts[1]))


def test_main_figures(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, tmp_path, "checks 40\nfailures 2\n", 0, RESET_UNKNOWN, 1)
    assert logic_bench.main(["--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 4" in lines
    assert "failures_tt = 2" in lines
    assert "unknown_outputs = 7" in lines


def test_main_bench_exit(tmp_path, monkeypatch):
    fake_runs(monkeypatch, tmp_path, "checks 40\nfailures 0\n", 1, RESET_PASS, 0)
    with pytest.raises(BenchError):
        logic_bench.main(["--out", str(tmp_path)])


def test_main_bench_cut_short(tmp_path, monkeypatch):
    fake_runs(monkeypatch, tmp_path, "hoot_logic_model_tb: tt: swept 5 to 250 ns\n", 0, RESET_PASS, 0)
    with pytest.raises(BenchError):
        logic_bench.main(["--out", str(tmp_path)])


def test_main_missing_bench(tmp_path, monkeypatch):
    # A bench binary that cannot start stops the bench before any figure
    monkeypatch.setattr(logic_bench, "MAKE", ["true"])
    monkeypatch.setattr(logic_bench, "BENCH", str(tmp_path / "no_such_bench"))
    with pytest.raises(BenchError):
        logic_bench.main(["--out", str(tmp_path)])


def test_main_build_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "MAKE", ["false"])
    with pytest.raises(BenchError):
        logic_bench.main(["--out", str(tmp_path)])


@pytest.fixture(scope="module")
def bench_binary():
    print("building the logic bench")
    subprocess.run(logic_bench.MAKE, cwd=logic_bench.ROOT, check=True)
    return os.path.join(logic_bench.ROOT, logic_bench.BENCH)


@pytest.mark.parametrize("text", [
    "f_slow1 abc\n",
    "f_slow1 1.9e7x\n",
    "f_slow1 1.9e7 3\n",
    "f_slow1\n",
    "no_such_parameter 1\n",
])
def test_bench_garbled_parameters(tmp_path, bench_binary, text):
    path = tmp_path / "parameters.txt"
    path.write_text("# ring 1\n" + text)
    result = subprocess.run([bench_binary, f"+params={path}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_bench_missing_parameters(tmp_path, bench_binary):
    result = subprocess.run([bench_binary, f"+params={tmp_path / 'none.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures" not in result.stdout
