import os
import shutil
import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "check_tools"
KIT_FILES = ("libs.tech/combined/sky130.lib.spice", "libs.tech/magic/sky130A.tech")
TOOLS = ("ngspice", "magic", "klayout", "netgen", "signoff")
GOOD = {
    "ngspice": "******\n** ngspice-45 : Circuit level simulation program\n******",
    "magic": "8.3.629",
    "klayout": "KLayout 0.30.8",
    "netgen": "",
    "signoff": "",
}


def write_tool(folder, name, text, status=0):
    path = folder / name
    path.write_text(f"#!/bin/bash\ncat <<'END'\n{text}\nEND\nexit {status}\n")
    path.chmod(0o755)


@pytest.fixture
def machine(tmp_path):
    """A fake machine: fake tools and a fake kit, with only bash and timeout from the real one."""
    tools = tmp_path / "tools"
    system = tmp_path / "system"
    kit = tmp_path / "pdk" / "sky130A"
    tools.mkdir()
    system.mkdir()

    # The real KLayout sits in /usr/bin, so the system folder holds links, never /usr/bin itself.
    for name in ("bash", "cat", "timeout"):
        (system / name).symlink_to(shutil.which(name))

    for name, text in GOOD.items():
        write_tool(tools, name, text)
    for file in KIT_FILES:
        (kit / file).parent.mkdir(parents=True, exist_ok=True)
        (kit / file).write_text("* fake\n")

    env = {"PATH": f"{tools}:{system}", "PDK_ROOT": str(kit.parent)}
    return tools, kit, env


def run(env):
    result = subprocess.run(
        [str(SCRIPT)], env=env, capture_output=True, text=True, timeout=30
    )
    return result.returncode, result.stderr.splitlines(), result.stdout


def test_everything_present_passes(machine):
    _, _, env = machine
    status, problems, out = run(env)
    assert (status, problems) == (0, [])
    assert "ngspice 45" in out and "magic 8.3.629" in out


@pytest.mark.parametrize("tool", TOOLS)
def test_missing_tool_named(machine, tool):
    tools, _, env = machine
    (tools / tool).unlink()
    assert run(env)[:2] == (1, [f"check_tools: {tool} is not on PATH"])


@pytest.mark.parametrize(
    "banner, passes",
    [("ngspice-44", False), ("ngspice-46", False), ("ngspice-450", False),
     ("ngspice-45", True), ("ngspice-45.2", True)],
)
def test_ngspice_version(machine, banner, passes):
    tools, _, env = machine
    write_tool(tools, "ngspice", f"** {banner} : Circuit level simulation program")
    status, problems, _ = run(env)
    if passes:
        assert (status, problems) == (0, [])
    else:
        version = banner.removeprefix("ngspice-")
        assert (status, problems) == (
            1, [f"check_tools: ngspice {version} found, ngspice 45 is needed"]
        )


@pytest.mark.parametrize(
    "version, passes",
    [("8.2.100", False), ("8.4.1", False), ("18.3.1", False), ("8.3.0", True), ("8.3.629", True)],
)
def test_magic_version(machine, version, passes):
    tools, _, env = machine
    write_tool(tools, "magic", version)
    status, problems, _ = run(env)
    if passes:
        assert (status, problems) == (0, [])
    else:
        assert (status, problems) == (
            1, [f"check_tools: magic {version} found, Magic 8.3 is needed"]
        )


@pytest.mark.parametrize("tool", ["ngspice", "magic", "klayout"])
@pytest.mark.parametrize("text", ["", "Segmentation fault", "ngspice-x 8.3 KLayout"])
def test_garbled_version_fails(machine, tool, text):
    tools, _, env = machine
    write_tool(tools, tool, text)
    status, problems, _ = run(env)
    assert status == 1
    assert len(problems) == 1 and f"no {tool} version" in problems[0]


def test_crash_fails(machine):
    tools, _, env = machine
    write_tool(tools, "magic", "8.3.629", status=139)
    status, problems, _ = run(env)
    assert status == 1
    assert problems == ["check_tools: magic -dnull -noconsole --version failed with exit status 139"]


def test_time_out_fails(machine):
    tools, _, env = machine
    (tools / "ngspice").write_text(f"#!/bin/bash\nexec {shutil.which('sleep')} 30\n")
    env["CHECK_TOOLS_TIMEOUT"] = "1"
    status, problems, _ = run(env)
    assert status == 1
    assert problems == ["check_tools: ngspice --version did not finish within 1 s"]


def test_pdk_root_unset_fails(machine):
    _, _, env = machine
    del env["PDK_ROOT"]
    assert run(env)[:2] == (1, ["check_tools: PDK_ROOT is not set"])


@pytest.mark.parametrize("file", KIT_FILES)
def test_kit_file_missing_fails(machine, file):
    _, kit, env = machine
    (kit / file).unlink()
    expected = f"check_tools: sky130A is not installed under {kit.parent} (no sky130A/{file})"
    assert run(env)[:2] == (1, [expected])


def test_other_kit_fails(machine):
    _, kit, env = machine
    kit.rename(kit.parent / "nokit")
    status, problems, _ = run(env)
    assert status == 1
    assert len(problems) == 2 and all("sky130A is not installed" in line for line in problems)


def test_two_problems_both_reported(machine):
    tools, _, env = machine
    (tools / "ngspice").unlink()
    write_tool(tools, "magic", "8.2.100")
    assert run(env)[:2] == (1, [
        "check_tools: ngspice is not on PATH",
        "check_tools: magic 8.2.100 found, Magic 8.3 is needed",
    ])


def test_real_machine_passes():
    result = subprocess.run(
        [str(SCRIPT)], env=os.environ, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
