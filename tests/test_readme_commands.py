"""Every make command of the README, dry-run from a clean tree."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# recipe lines that draw and extract the clkout block, and those that simulate it
DRAWING = "layout/clkout.py"
EXTRACTION = "layout/fingers.py"
LOOP_CONFIGS = ("signoff/voltquietclock.toml", "crossings/crossings.toml", "crossings/crossings.mk")


def readme_targets(text):
    """make targets named in the README's code, in order of first mention."""
    code = re.findall(r"```(.*?)```", text, re.S) + re.findall(r"`([^`\n]+)`", text)
    targets = []
    for chunk in code:
        for match in re.finditer(r"(?:^|\s)make ((?:[A-Za-z0-9_.-]+ ?)+)", chunk):
            words = match.group(1).split()
            if "-f" in words or "-C" in words:
                continue
            for word in words:
                if "=" not in word and not word.startswith("-") and word not in targets:
                    targets.append(word)
    return targets


def simulates_loop(line):
    return ("signoff sim" in line or "signoff run" in line or "crossings.mk" in line) and any(
        config in line for config in LOOP_CONFIGS)


def order_problems(lines):
    """Recipe lines that simulate the loop's configuration before the block is drawn and extracted."""
    problems = []
    drawn = extracted = False
    for line in lines:
        drawn = drawn or DRAWING in line
        extracted = extracted or (drawn and EXTRACTION in line)
        if simulates_loop(line) and not extracted:
            problems.append(line.strip())
    return problems


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    tree = tmp_path_factory.mktemp("clean") / "voltquietclock"
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    return tree


def test_readme_names_the_first_commands():
    targets = readme_targets((ROOT / "README.md").read_text())
    assert targets[:2] == ["loop", "test"]
    assert {"extract", "layout", "crossings", "flow"} <= set(targets)


def test_targets_read_from_inline_and_block_code():
    text = "Run\n```\nmake loop\nmake test\n```\nthen `make flow` and `make -f crossings/crossings.mk loop LOOP_AT=x`."
    assert readme_targets(text) == ["loop", "test", "flow"]
    assert readme_targets("no commands here") == []


def test_order_check_finds_a_bench_before_extraction():
    bench = "signoff sim signoff/voltquietclock.toml loop --corner typ"
    extract = ["python3 layout/clkout.py", "signoff extract signoff/clkout.toml clkout",
               "python3 layout/fingers.py build/extracted/clkout.spice out.spice"]
    assert order_problems(extract + [bench]) == []
    assert order_problems([bench] + extract) == [bench]
    assert order_problems([extract[2], bench]) == [bench]
    assert order_problems(["signoff run signoff/clkout.toml"]) == []


@pytest.mark.parametrize("target", readme_targets((ROOT / "README.md").read_text()))
def test_readme_target_dry_runs_in_order(clean_tree, target):
    result = subprocess.run(["make", "-n", target], cwd=clean_tree, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin:/usr/local/bin", "HOME": str(clean_tree)})
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines, f"make -n {target} prints nothing"
    assert order_problems(lines) == []


def test_loop_target_draws_and_extracts_first(clean_tree):
    result = subprocess.run(["make", "-n", "loop"], cwd=clean_tree, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    assert any(simulates_loop(line) for line in lines)
    assert any(DRAWING in line for line in lines) and any(EXTRACTION in line for line in lines)
