# =============================================================================
# test_shares.py      Tests of the mismatch shares runner
# =============================================================================

import subprocess

from lazref import mismatch, shares


def commands(monkeypatch, group):
    seen = []
    monkeypatch.setattr(subprocess, "run", lambda command, check: seen.append(command))
    shares.simulate("out", group, 20, 3)
    return seen


def test_group_runs_on_the_schematic_with_its_number(monkeypatch):
    [command] = commands(monkeypatch, "mirrors")
    assert "--schematic" in command
    number = mismatch.GROUP_NAMES.index("mirrors") + 1
    assert command[-2:] == ["--at", f"mismatch_group={number}"]
    assert command[command.index("--samples") + 1] == "20"
    assert command[command.index("--out") + 1].endswith("mirrors")


def test_all_groups_run_without_a_group(monkeypatch):
    [command] = commands(monkeypatch, "all")
    assert "--schematic" in command
    assert "--at" not in command
