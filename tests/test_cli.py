import argparse
import os
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from wucml import cli
from wucml.cells import catalogue

ROOT = Path(__file__).resolve().parents[1]
MARK = "<!-- wucml example -->"


# README
def example(text):
    """The Python block after the README's one example mark."""
    lines = text.splitlines()
    marks = [index for index, line in enumerate(lines) if line.strip() == MARK]
    if len(marks) != 1:
        raise ValueError(f"README.md must hold {MARK} once, not {len(marks)} times")
    start = marks[0] + 1
    if start >= len(lines) or lines[start] != "```python" or "```" not in lines[start + 1:]:
        raise ValueError(f"{MARK} must stand on the line before a ```python block")
    return "\n".join(lines[start + 1:lines.index("```", start + 1)]) + "\n"


def readme_commands():
    """Each wucml line of the README's code blocks, split into words without its comment."""
    lines = (ROOT / "README.md").read_text().splitlines()
    return [shlex.split(line.partition("#")[0]) for line in lines if line.startswith("    wucml ")]


def test_readme_example_runs_in_a_fresh_interpreter(tmp_path):
    code = example((ROOT / "README.md").read_text())
    assert "wucml.stick.to_layout(m, pitch=tpl)" in code
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=tmp_path,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("cml_and2 (0,")


@pytest.mark.parametrize("text", [
    "no mark\n```python\nprint(1)\n```\n",
    f"{MARK}\n```python\nprint(1)\n```\n{MARK}\n```python\nprint(2)\n```\n",
    f"{MARK}\n\n```python\nprint(1)\n```\n",
    f"{MARK}\n```python\nprint(1)\n",
    f"text\n{MARK}",
])
def test_missing_or_garbled_example_mark_fails(text):
    with pytest.raises(ValueError):
        example(text)


def test_example_mark_takes_the_block_after_it():
    assert example(f"```python\nprint(0)\n```\n{MARK}\n```python\nprint(1)\n```\n```python\n") == "print(1)\n"


def test_readme_commands_parse_and_name_known_cells():
    commands = readme_commands()
    assert commands and all(words[0] == "wucml" for words in commands)
    for words in commands:
        args = cli.parser().parse_args(words[1:])
        cell = getattr(args, "cell", "all")
        assert cell == "all" or cell in catalogue(), words


def test_readme_shows_every_command():
    shown = {words[1] for words in readme_commands()}
    subcommands = next(action for action in cli.parser()._actions if isinstance(action, argparse._SubParsersAction))
    assert shown == set(subcommands.choices)


def test_readme_says_how_the_command_is_reached():
    readme = " ".join((ROOT / "README.md").read_text().split())
    assert "`. .venv/bin/activate`" in readme and "`.venv/bin/wucml`" in readme


# HELP
def without_help(parser):
    """Every argument and command of parser, and of its commands, that has no help text."""
    missing = []
    for action in parser._actions:
        if not action.help or action.help == argparse.SUPPRESS:
            missing.append(f"{parser.prog} {action.dest}")
        if isinstance(action, argparse._SubParsersAction):
            listed = {choice.dest for choice in action._choices_actions if choice.help}
            for name, command in action.choices.items():
                if name not in listed:
                    missing.append(f"{parser.prog} {name}")
                missing += without_help(command)
    return missing


def test_every_argument_has_help():
    assert without_help(cli.parser()) == []


def test_argument_without_help_is_named():
    parser = argparse.ArgumentParser(prog="tool")
    parser.add_argument("--count", help="how many")
    commands = parser.add_subparsers(dest="command", help="a command")
    commands.add_parser("listed", help="shown").add_argument("name")
    commands.add_parser("hidden").add_argument("--out", help=argparse.SUPPRESS)
    assert without_help(parser) == ["tool listed name", "tool hidden", "tool hidden out"]


# COUNTS
@pytest.mark.parametrize("words", [["demo", "--threads"], ["char", "cml_buf", "--jobs"]])
@pytest.mark.parametrize("text, message", [("0", "must be at least 1, got 0"), ("-3", "must be at least 1, got -3"),
                                           ("1.5", "must be a whole number, got '1.5'"),
                                           ("x", "must be a whole number, got 'x'"),
                                           ("", "must be a whole number, got ''")])
def test_count_below_one_or_garbled_fails_in_one_line(tmp_path, capsys, words, text, message):
    assert cli.main([*words, text, "--out", str(tmp_path / "build")]) == 2
    assert capsys.readouterr().err == f"wucml {words[0]}: argument {words[-1]}: {message}\n"
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("words, name", [(["demo", "--threads"], "threads"),
                                         (["char", "cml_buf", "--jobs"], "jobs")])
def test_count_of_one_passes(words, name):
    assert getattr(cli.parser().parse_args([*words, "1"]), name) == 1


def test_usage_error_fails_in_one_line(capsys):
    assert cli.main(["nocommand"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("wucml: argument command: invalid choice: 'nocommand'") and error.count("\n") == 1


# CELLS
def test_cells_lists_every_cell_with_kind_sites_and_function(capsys):
    assert cli.main(["cells"]) == 0
    rows = [line.split(None, 3) for line in capsys.readouterr().out.splitlines()]
    assert rows[0] == ["cell", "kind", "sites", "function"]
    assert rows[1:] == [[spec.name, spec.kind, str(spec.sites), cli.function_of(spec)]
                        for spec in catalogue().values()]
    listed = {row[0]: row[1:] for row in rows[1:]}
    assert listed["cml_buf"] == ["logic", "19", "Y = A, Y_N = ~A"]
    assert listed["cml_bias"] == ["bias", "70", "VBN and VBP out"]
    assert listed["cml_tap"] == ["tap", "3", "-"]
