import sys
from pathlib import Path

import pytest

from whisar import logic_bench, model
from whisar.blocks import BlockError
from whisar.logic_bench import NOMINAL, read_count, run_bench

CASES = Path(__file__).parent / "cases"
GARBLED = (CASES / "logic_figures_garbled.txt").read_text().splitlines()


def test_reads_the_count_among_failure_lines():
    text = (CASES / "logic_bench_three.log").read_text()
    print("logic_bench_three.log: failures = 3 after three failure lines")
    assert read_count(text, "failures") == 3


def test_reads_each_figure_by_its_own_name():
    text = (CASES / "reset_test_clean.log").read_text() + "failures = 7\n"
    assert read_count(text, "unknown_outputs") == 0
    assert read_count(text, "failures") == 7


def test_missing_figure_line_fails():
    text = (CASES / "logic_bench_unfinished.log").read_text()
    with pytest.raises(BlockError, match="no line failures"):
        read_count(text, "failures")
    with pytest.raises(BlockError, match="no line unknown_outputs"):
        read_count((CASES / "logic_bench_three.log").read_text(), "unknown_outputs")


def test_second_figure_line_fails():
    with pytest.raises(BlockError, match="2 lines"):
        read_count((CASES / "logic_bench_twice.log").read_text(), "failures")


@pytest.mark.parametrize("line", GARBLED)
def test_garbled_figure_line_fails(line):
    with pytest.raises(BlockError, match="garbled"):
        read_count(f"logic bench: 280 conversions checked\n{line}\n", "failures")


def test_run_returns_the_printed_count(tmp_path):
    count = run_bench(["cat", CASES / "logic_bench_three.log"], tmp_path / "three.log", "failures")
    assert count == 3


def test_run_without_figure_fails(tmp_path):
    with pytest.raises(BlockError, match="no line failures"):
        run_bench(["cat", CASES / "logic_bench_unfinished.log"], tmp_path / "unfinished.log", "failures")


def test_run_that_crashes_fails(tmp_path):
    # The figure line is printed, but the exit status still voids it
    command = [sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)"]
    with pytest.raises(BlockError, match="exited with 3"):
        run_bench(command, tmp_path / "crash.log", "failures")


def test_run_past_its_time_fails(tmp_path):
    with pytest.raises(BlockError, match="ran past"):
        run_bench(["sleep", "10"], tmp_path / "hang.log", "failures", timeout=0.5)


def test_nominal_set_gives_every_model_setting():
    print(f"nominal: {NOMINAL}")
    assert sorted(NOMINAL) == sorted(model.SETTINGS)


def test_benches_pass_on_the_nominal_set(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 0
    for top, _ in logic_bench.BENCHES:
        log = (tmp_path / f"{top}.log").read_text()
        assert "error" not in log.lower()


def test_benches_without_a_nominal_setting_fail(tmp_path):
    for top, figure in logic_bench.BENCHES:
        program = model.build(tmp_path, top)
        for name in NOMINAL:
            print(f"{top} without +{name}=")
            settings = [f"+{key}={value}" for key, value in NOMINAL.items() if key != name]
            log = tmp_path / f"{top}_without_{name}.log"
            with pytest.raises(BlockError, match="exited with 1"):
                run_bench(["vvp", "-n", program.name, *settings], log, figure, cwd=tmp_path)
            assert f"setting +{name}= is missing" in log.read_text()
