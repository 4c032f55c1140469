import re
import subprocess

from conftest import ROOT


def dry_run(target):
    run = subprocess.run(["make", "--dry-run", "--always-make", target], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout.splitlines()


def test_signoff_leaves_the_committed_sizing_alone():
    commands = dry_run("signoff")
    assert any("size designs/da.yaml --out build/da.sized.yaml" in command for command in commands)
    touching = [command for command in commands if "designs/da.sized.yaml" in command]
    assert touching
    for command in touching:
        assert re.search(r"railda\.cli build designs/da\.sized\.yaml --out build/da$", command), command


def test_promotion_is_its_own_target():
    assert "cp build/da.sized.yaml designs/da.sized.yaml" in dry_run("size")
