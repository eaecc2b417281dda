# Documented commands

import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DOCUMENTS = [ROOT / "README.md", *sorted((ROOT / "docs").glob("*.md"))]
HELP_SECONDS = 120
TAIL_LINES = 15

# A module, then a subcommand if the next word is a bare lower-case word, or a file run as a script
COMMAND = re.compile(r"python3\s+(?:-m\s+(?P<module>[\w.]+)(?:\s+(?P<subcommand>[a-z][a-z0-9-]*)(?=\s|$))?"
                     r"|(?P<file>[\w./-]+\.py)\b)")
FENCE = re.compile(r"^```[^\n]*\n(.*?)^```[^\n]*$", re.MULTILINE | re.DOTALL)
SPAN = re.compile(r"`([^`\n]+)`")

KNOWN = {
    "python3 -m lerk_sizer tables",
    "python3 -m lerk_sizer limits",
    "python3 -m lerk_sizer size",
    "python3 -m lerk_sizer predict",
    "python3 -m lerk_sizer netlist",
    "python3 -m lerk_sizer layout",
    "python3 -m lerk_sizer lef",
    "python3 -m lerk_sizer check-ring",
    "python3 -m lerk_sizer kit-lvs",
    "python3 -m lerk_sizer operating-check",
    "python3 -m lerk_sizer bench-check",
    "python3 -m lerk_sizer.pair_sweep",
    "python3 -m lerk_sizer.plots",
    "python3 -m lerk_sizer.squarelaw_report",
    "python3 -m lerk_sizer.swing",
    "python3 -m lerk_sizer.compare_prediction",
    "python3 -m scripts.table_accuracy",
    "python3 -m scripts.benchmark_tables",
    "python3 -m scripts.extract_threshold_tables",
    "python3 -m pytest",
}


def code_texts(markdown):
    # Take the fenced blocks first, then the inline spans of the prose around them
    blocks = FENCE.findall(markdown)
    prose = FENCE.sub("", markdown)
    return blocks + SPAN.findall(prose)


def documented_commands(markdown):
    found = []
    for text in code_texts(markdown):
        for match in COMMAND.finditer(text):
            if match["file"]:
                command = f"python3 {match['file']}"
            else:
                command = " ".join(filter(None, ["python3 -m", match["module"], match["subcommand"]]))
            if command not in found:
                found.append(command)
    return found


def collect():
    # Keep the first document that names each command
    sources = {}
    for path in DOCUMENTS:
        for command in documented_commands(path.read_text(encoding="utf-8")):
            sources.setdefault(command, path.relative_to(ROOT).as_posix())
    return sources


def tail(text):
    return "\n".join(text.splitlines()[-TAIL_LINES:])


def help_failure(command):
    # Refuse the file form outright, since a script run by path can't import lerk_sizer from the root
    words = command.split()
    if words[1] != "-m":
        module = pathlib.PurePosixPath(words[1]).with_suffix("").as_posix().replace("/", ".")
        return f"{command} runs a file by path; document it as python3 -m {module}"

    # Start a fresh interpreter from the root, as a reader's new shell would
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    try:
        run = subprocess.run([sys.executable, *words[1:], "--help"], cwd=ROOT, env=environment,
                             capture_output=True, text=True, timeout=HELP_SECONDS)
    except subprocess.TimeoutExpired:
        return f"{command} --help ran past {HELP_SECONDS} s, so it seems to do its work instead of printing its usage"
    if run.returncode != 0:
        return f"{command} --help exited with {run.returncode}:\n{tail(run.stderr)}"
    if "usage:" not in run.stdout:
        return f"{command} --help exited with 0 but printed no usage:\n{tail(run.stdout + run.stderr)}"
    return None


DOCUMENTED = collect()


def test_collection_holds_the_known_commands():
    print(f"{len(DOCUMENTED)} commands found in {len(DOCUMENTS)} documents, checking the known ones are among them")
    assert DOCUMENTED, "no python3 command found in README.md or docs/*.md"
    missing = sorted(KNOWN - set(DOCUMENTED))
    assert not missing, f"documented commands the extractor did not find: {missing}"


@pytest.mark.parametrize("command", list(DOCUMENTED))
def test_documented_command_answers_help(command):
    print(f"{command} --help, named in {DOCUMENTED[command]}")
    failure = help_failure(command)
    assert failure is None, failure


# A made-up module, and a script run by its path, each with the words its failure must hold
BROKEN = [
    ("a module that does not exist", "Then run `python3 -m lerk_sizer.no_such_stage DESIGN` on the sizing.",
     "python3 -m lerk_sizer.no_such_stage", "No module named lerk_sizer.no_such_stage"),
    ("a script run by its path", "```sh\npython3 scripts/table_accuracy.py   # lookup errors\n```\n",
     "python3 scripts/table_accuracy.py", "python3 -m scripts.table_accuracy"),
]


@pytest.mark.parametrize("case, markdown, command, said", BROKEN, ids=[case[0] for case in BROKEN])
def test_broken_command_fails(case, markdown, command, said):
    print(f"a documented command naming {case}")
    assert documented_commands(markdown) == [command]
    failure = help_failure(command)
    assert failure is not None
    assert said in failure
