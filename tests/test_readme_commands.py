# ==============================================================================
# test_readme_commands.py : README make commands build their own inputs
# ==============================================================================
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAKE_ROW = re.compile(r"^\| `(make(?: [^`]*)?)` \|", re.MULTILINE)
UPDATE = re.compile(r"^\S+:\d+: update target '([^']+)'")
ENTER = re.compile(r"^make(?:\[\d+\])?: Entering directory '([^']+)'")
LEAVE = re.compile(r"^make(?:\[\d+\])?: Leaving directory")
SIGNOFF_CALL = re.compile(r"\bsignoff (?:sim|run) (\S+\.toml)")
CONFIG_LOOP = re.compile(r"\bfor config in ([^;]+);")
ROOT_PATH = re.compile(r"\$ROOT/(build/\S+?)[\"'\]\s]")


# ------------------------------------------------------------------------------
# Fresh copy of the tracked tree
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The tracked files as a clean clone has them, with no build folder."""
    copy = tmp_path_factory.mktemp("clone")
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in listed.decode().split("\0"):
        if name and (ROOT / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    return copy


def readme_commands():
    commands = MAKE_ROW.findall((ROOT / "README.md").read_text())
    assert commands, "README lists no make command"
    return commands


# ------------------------------------------------------------------------------
# What a dry run would build, and what its sign-off calls read
# ------------------------------------------------------------------------------
def dry_run(tree, command):
    """Targets that `make -n` would update, and the sign-off configurations it calls."""
    arguments = command.replace('"..."', "dry-run").split()[1:]
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    environment.pop("MAKEFLAGS", None)
    # A recipe line that calls $(MAKE) runs even under -n, and the logic tests
    # then fail on the log that the dry run never wrote, so recipe errors are
    # ignored. A missing rule or Makefile still stops make.
    done = subprocess.run(["make", "-n", "-i", "-w", "--trace", "-C", str(tree)] + arguments, cwd=tree,
                          capture_output=True, text=True, env=environment)
    assert done.returncode == 0 and "No rule to make target" not in done.stderr, \
        f"make -n {' '.join(arguments)} failed:\n{done.stdout}{done.stderr}"
    updated, configs, folders = set(), set(), [Path(tree)]
    for line in done.stdout.splitlines():
        if match := ENTER.match(line):
            folders.append(Path(match.group(1)))
        elif LEAVE.match(line):
            folders.pop()
        elif match := UPDATE.match(line):
            target = (folders[-1] / match.group(1)).resolve()
            updated.add(os.path.relpath(target, Path(tree).resolve()))
        configs.update(SIGNOFF_CALL.findall(line))
        for loop in CONFIG_LOOP.findall(line):
            configs.update(word for word in loop.split() if word.endswith(".toml"))
    return updated, configs


def config_inputs(tree, config):
    """Every file under build/ that a configuration and its decks read."""
    text = (Path(tree) / config).read_text()
    data = tomllib.loads(text)
    needed = set()
    if "include" in data:
        needed |= config_inputs(tree, data["include"])
    library = data.get("library", {})
    own = {cell["name"]: cell for cell in data.get("cell", [])}
    for name in library.get("cells", []):
        for key in ("schematic", "layout", "extracted"):
            value = own.get(name, {}).get(key, library.get(key))
            if value:
                needed.add(value.replace("{cell}", name))
    needed.update(data.get("spice", {}).get("include", []))
    for bench in data.get("bench", []):
        if "deck" in bench:
            needed.update(ROOT_PATH.findall((Path(tree) / bench["deck"]).read_text()))
    return {path for path in needed if path.startswith("build/")}


def missing_inputs(tree, command):
    updated, configs = dry_run(tree, command)
    needed = set()
    for config in configs:
        needed |= config_inputs(tree, config)
    return sorted(needed - updated)


# ------------------------------------------------------------------------------
# Every README command, from a fresh clone
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("command", readme_commands())
def test_readme_command_builds_what_it_simulates(fresh, command):
    assert missing_inputs(fresh, command) == [], f"`{command}` simulates files that it never builds"


@pytest.mark.parametrize("command,expected", [
    ("make", {"signoff/paswo.toml"}),
    ("make test", {"signoff/paswo.toml", "signoff/paswo_core.toml"}),
    ("make crossings", {"crossings/paswo_crossings.toml"}),
    ('make plots SOURCE="..."', {"signoff/paswo.toml", "signoff/paswo_core.toml"}),
])
def test_dry_run_sees_each_configuration(fresh, command, expected):
    _, configs = dry_run(fresh, command)
    assert configs == expected


def test_readme_table_is_read():
    commands = readme_commands()
    assert "make" in commands and "make test" in commands and len(commands) >= 8


# ------------------------------------------------------------------------------
# The check itself, on a copy with a prerequisite dropped
# ------------------------------------------------------------------------------
def test_dropped_layout_prerequisite_is_caught(fresh, tmp_path):
    broken = tmp_path / "broken"
    shutil.copytree(fresh, broken)
    makefile = broken / "Makefile"
    text = makefile.read_text()
    assert "whole: netlists rtl layout\n" in text
    makefile.write_text(text.replace("whole: netlists rtl layout\n", "whole: netlists rtl\n"))
    missing = missing_inputs(broken, "make whole")
    assert "build/pex/osc_core.spice" in missing and "build/layout/osc_core.gds" in missing


def test_unreadable_configuration_fails(fresh, tmp_path):
    broken = tmp_path / "garbled"
    shutil.copytree(fresh, broken)
    (broken / "signoff/paswo.toml").write_text("include = \n")
    with pytest.raises(tomllib.TOMLDecodeError):
        missing_inputs(broken, "make whole")
