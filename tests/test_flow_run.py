import importlib.util
from pathlib import Path

import pytest

RUN = Path(__file__).resolve().parents[1] / "flow" / "orfs" / "run.py"


def load_flow():
    spec = importlib.util.spec_from_file_location("orfs_run", RUN)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load_flow()


def timing_log(path, setup, hold):
    path.write_text("Startpoint: start (input port clocked by clk)\n"
                    f"setup_slack_ns = {setup:.4f}\nhold_slack_ns = {hold:.4f}\n")
    return path


def corner_slack(tmp_path, views):
    slack = {}
    for index, (setup, hold) in enumerate(views):
        print(f"view {index}: setup {setup} ns, hold {hold} ns")
        figures = flow.view_slack(timing_log(tmp_path / f"timing_{index}.log", setup, hold))
        flow.keep_worse(slack, "slow", figures)
    return slack


@pytest.mark.parametrize("views, setup, hold", [
    ([(1.5, 0.40), (2.5, 0.60)], 1.5, 0.40),
    ([(2.5, 0.60), (1.5, 0.40)], 1.5, 0.40),
    ([(1.5, 0.60), (2.5, 0.40)], 1.5, 0.40),
    ([(2.5, 0.40), (1.5, 0.60)], 1.5, 0.40),
    ([(-0.3, 0.20), (0.7, -0.05)], -0.3, -0.05),
])
def test_each_figure_keeps_the_worse_view(tmp_path, views, setup, hold):
    slack = corner_slack(tmp_path, views)
    assert slack == {("setup", "slow"): pytest.approx(setup), ("hold", "slow"): pytest.approx(hold)}


def test_corners_are_kept_apart(tmp_path):
    slack = {}
    flow.keep_worse(slack, "slow", flow.view_slack(timing_log(tmp_path / "slow.log", 3.0, 0.5)))
    flow.keep_worse(slack, "fast", flow.view_slack(timing_log(tmp_path / "fast.log", 8.0, 0.2)))
    assert slack == {("setup", "slow"): 3.0, ("hold", "slow"): 0.5,
                     ("setup", "fast"): 8.0, ("hold", "fast"): 0.2}


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 1.0000\n",
    "setup_slack_ns = 1.0000\nhold_slack_ns = nan\n",
    "setup_slack_ns = 1.0000\nhold_slack_ns = 1e30\n",
    "setup_slack_ns = 1.0000\nhold_slack_ns = 0.2x\n",
    "",
])
def test_view_without_readable_slack_fails(tmp_path, text, capsys):
    log = tmp_path / "timing.log"
    log.write_text(text)
    with pytest.raises(SystemExit) as stop:
        flow.view_slack(log)
    assert stop.value.code == 1
    assert "flow: error:" in capsys.readouterr().err

