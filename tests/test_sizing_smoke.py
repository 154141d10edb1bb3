import subprocess
import sys

from cusplib.sizing import require
from cusplib.sizing.study import STUDY


def test_smoke_study_gives_every_trial_a_verdict(tmp_path):
    optuna = require("optuna", "the smoke study")
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    command = [sys.executable, "-m", "cusplib.sizing.study", "--trials", "3", "--corners", "tt_27,fs_m40", "--partial",
               "--samples", "8", "--storage", storage, "--folder", str(tmp_path / "runs")]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr[-2000:]
    assert "left out: pair_headroom (fs_125)" in result.stdout
    trials = optuna.load_study(study_name=STUDY, storage=storage).trials
    assert len(trials) == 3
    for trial in trials:
        verdict = trial.user_attrs.get("verdict")
        assert verdict in ("feasible", "infeasible"), trial
        if trial.state == optuna.trial.TrialState.COMPLETE:
            assert len(trial.values) == 2 and all(value > 0 for value in trial.values)
        else:
            assert trial.state == optuna.trial.TrialState.FAIL and verdict == "infeasible"
        if verdict == "infeasible":
            assert trial.user_attrs["reasons"]
        assert f"trial {trial.number}: " in result.stdout
