import os
import shutil
import subprocess

import pytest

CLEAN = 'echo "nssar_ns: no DRC errors in the full rules"; exit 0'
ERRORS = 'echo "nssar_ns: Magic finds 3 DRC errors" >&2; exit 1'
CRASH = 'kill -SEGV $$'


@pytest.fixture
def project(root, tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(root / "layout" / "check.sh", tmp_path / "layout" / "check.sh")
    (tmp_path / "build" / "layout").mkdir(parents=True)
    (tmp_path / "build" / "layout" / "nssar_ns.gds").write_bytes(b"gds")
    (tmp_path / "bin").mkdir()
    return tmp_path


def fake_magic(project, *runs):
    """A stand-in for magic that plays the given runs in turn and counts its calls."""
    cases = "\n".join(f"  {index}) {run} ;;" for index, run in enumerate(runs, 1))
    script = project / "bin" / "magic"
    script.write_text(f"""#!/usr/bin/env bash
count=$(( $(cat {project}/calls 2>/dev/null || echo 0) + 1 ))
echo $count > {project}/calls
case $count in
{cases}
  *) exit 3 ;;
esac
""")
    script.chmod(0o755)


def check(project):
    environment = dict(os.environ, PATH=f"{project / 'bin'}:/usr/bin:/bin")
    result = subprocess.run(["bash", "layout/check.sh", "magicrc", "nssar_ns"], cwd=project, env=environment,
                            capture_output=True, text=True)
    calls = int((project / "calls").read_text()) if (project / "calls").exists() else 0
    return result, calls, (project / "build" / "layout" / "nssar_ns.gds").exists()


def test_clean_run_passes(project):
    fake_magic(project, CLEAN)
    result, calls, kept = check(project)
    assert (result.returncode, calls, kept) == (0, 1, True)


def test_drc_errors_fail_at_once(project):
    fake_magic(project, ERRORS, CLEAN)
    result, calls, kept = check(project)
    assert (result.returncode, calls, kept) == (1, 1, False)


def test_a_crash_runs_again(project):
    fake_magic(project, CRASH, CRASH, CLEAN)
    result, calls, kept = check(project)
    assert (result.returncode, calls, kept) == (0, 3, True)
    assert result.stderr.count("Magic crashed in the DRC check") == 2


def test_a_crash_then_errors_fails(project):
    fake_magic(project, CRASH, ERRORS)
    result, calls, kept = check(project)
    assert (result.returncode, calls, kept) == (1, 2, False)


def test_a_crash_on_every_attempt_fails(project):
    fake_magic(project, *[CRASH] * 8, CLEAN)
    result, calls, kept = check(project)
    assert (result.returncode, calls, kept) == (2, 8, False)
    assert "crashed on every attempt" in result.stderr


def test_a_run_without_its_verdict_fails(project):
    fake_magic(project, "echo Loading DRC CIF style.; exit 0")
    result, calls, kept = check(project)
    assert (result.returncode, kept) == (1, False)


def test_missing_magic_fails(project):
    result, calls, kept = check(project)
    assert (result.returncode, calls, kept) == (1, 0, False)


def test_a_missing_cell_name_fails(project):
    fake_magic(project, CLEAN)
    environment = dict(os.environ, PATH=f"{project / 'bin'}:/usr/bin:/bin")
    result = subprocess.run(["bash", "layout/check.sh", "magicrc"], cwd=project, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (project / "calls").exists()


def test_the_verdict_of_another_cell_does_not_pass(project):
    (project / "build" / "layout" / "nssar_dac.gds").write_bytes(b"gds")
    fake_magic(project, CLEAN)
    environment = dict(os.environ, PATH=f"{project / 'bin'}:/usr/bin:/bin")
    result = subprocess.run(["bash", "layout/check.sh", "magicrc", "nssar_dac"], cwd=project, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (project / "build" / "layout" / "nssar_dac.gds").exists()
