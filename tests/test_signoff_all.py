import os
import stat

from whisar import signoff_all

FAKE_SIGNOFF = """#!/usr/bin/env bash
# Stand-in for the sign-off tool: the configuration's first line is its exit status
status=$(head -n 1 "$2")
echo "checks of $2"
if [ "$status" = 0 ]; then echo "SIGNOFF PASS"; else echo "SIGNOFF FAIL"; fi
exit "$status"
"""


def fake_tool(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    tool = tools / "signoff"
    tool.write_text(FAKE_SIGNOFF)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def configs(tmp_path, statuses):
    paths = []
    for index, status in enumerate(statuses):
        path = tmp_path / f"config{index}.toml"
        path.write_text(f"{status}\n")
        paths.append(str(path))
    return paths


def run(tmp_path, monkeypatch, statuses):
    fake_tool(tmp_path, monkeypatch)
    logs = tmp_path / "logs"
    return signoff_all.main(["--logs", str(logs), *configs(tmp_path, statuses)]), logs


def test_all_passing_exits_zero(tmp_path, monkeypatch, capsys):
    print("signoff_all: three passing configurations")
    status, logs = run(tmp_path, monkeypatch, [0, 0, 0])
    assert status == 0
    rows = (logs / "times.tsv").read_text().splitlines()
    assert len(rows) == 4 and all(row.endswith("SIGNOFF PASS") for row in rows[1:])


def test_failure_anywhere_fails(tmp_path, monkeypatch):
    print("signoff_all: a failure in the first, the middle and the last configuration")
    for case, statuses in enumerate(([1, 0, 0], [0, 1, 0], [0, 0, 1])):
        folder = tmp_path / f"case{case}"
        folder.mkdir()
        status, _ = run(folder, monkeypatch, statuses)
        assert status == 1, statuses


def test_missing_configuration_fails(tmp_path, monkeypatch):
    fake_tool(tmp_path, monkeypatch)
    assert signoff_all.main(["--logs", str(tmp_path / "logs"), str(tmp_path / "none.toml")]) == 1
