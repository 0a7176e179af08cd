import pathlib
import subprocess


ROOT = pathlib.Path(__file__).resolve().parent.parent


def dry_run(*arguments):
    result = subprocess.run(["make", "-n", *arguments], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_schematic_run_keeps_the_plain_name():
    commands = dry_run("tran", "CORNER=ss", "VDD=1.62", "TEMP=-40")
    assert "out/ss_m40.raw" in commands and "out/ss_m40.json" in commands
    assert "_sch" not in commands and "--view sch" in commands


def test_extracted_run_adds_its_view():
    commands = dry_run("tran", "CORNER=ss", "VDD=1.62", "TEMP=-40", "VIEW=pex")
    assert "out/ss_m40_pex.raw" in commands and "--view pex" in commands
    assert "out/ss_m40.raw" not in commands


def test_optics_reads_the_named_run():
    commands = dry_run("optics", "RAW=out/ss_m40.raw", "LENGTHS=980,520")
    assert "out/ss_m40.raw --lengths 980,520" in commands


def test_unknown_view_is_refused():
    result = subprocess.run(["make", "-n", "tran", "VIEW=layout"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "VIEW is sch or pex" in result.stderr
