"""Long form at every corner"""

import subprocess

from simdeltaclock.bench import corners


class Done:
    def __init__(self, code, out, err=""):
        self.returncode, self.stdout, self.stderr = code, out, err


def stand_in(outcomes):
    """A subprocess.run that answers each corner and phase from outcomes."""
    def run(command, **_):
        corner = command[command.index("--corner") + 1]
        phase = float(command[command.index("--phase") + 1])
        return outcomes[(corner, phase)]
    return run


def test_every_run_figures_and_the_corner_mean(monkeypatch, capsys):
    print("two corners, both phases each, all finished", flush=True)
    good = "current_ua = 360\nrerun = 0\nsndr_db = {}\n"
    outcomes = {("tt", 0.0): Done(0, good.format(68.0)), ("tt", 90.0): Done(0, good.format(70.0)),
                ("ss_hot", 0.0): Done(0, good.format(64.0)), ("ss_hot", 90.0): Done(0, good.format(66.5))}
    monkeypatch.setattr(subprocess, "run", stand_in(outcomes))
    assert corners.main(["--corners", "tt", "ss_hot", "--jobs", "2"]) == 0
    printed = capsys.readouterr().out
    assert "tt          mean    69.00" in printed and "ss_hot      mean    65.25" in printed


def test_a_failed_run_fails_the_command_and_drops_its_mean(monkeypatch, capsys):
    print("one phase of ss_hot gives no figure", flush=True)
    good = "current_ua = 360\nrerun = 1\nsndr_db = 67.0\n"
    outcomes = {("tt", 0.0): Done(0, good), ("tt", 90.0): Done(0, good),
                ("ss_hot", 0.0): Done(1, "", "error: both runs stopped with 'timestep too small'"), ("ss_hot", 90.0): Done(0, good)}
    monkeypatch.setattr(subprocess, "run", stand_in(outcomes))
    assert corners.main(["--corners", "tt", "ss_hot", "--jobs", "1"]) == 1
    printed = capsys.readouterr().out
    assert "failed: error: both runs stopped" in printed
    assert "tt          mean" in printed and "ss_hot      mean" not in printed


def test_exit_zero_without_a_figure_still_fails(monkeypatch):
    print("a run that exits 0 but prints no sndr_db", flush=True)
    outcomes = {("tt", 0.0): Done(0, "current_ua = 360\n"), ("tt", 90.0): Done(0, "current_ua = 360\nrerun = 0\nsndr_db = 67\n")}
    monkeypatch.setattr(subprocess, "run", stand_in(outcomes))
    assert corners.main(["--corners", "tt"]) == 1
