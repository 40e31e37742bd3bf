#!/usr/bin/env python3
"""Release run of one configuration, recorded beside its results (make release CONFIG=signoff/NAME.toml).

With --open (make release OPEN=1) the run is a plain `signoff run`, for a configuration whose
open items still stand in signoff/pending; its record names that command and its verdict."""
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD = "record.toml"


class RecordError(Exception):
    pass


def git(*words):
    result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def record_path(name, root=ROOT):
    return root / "build" / "signoff" / name / RECORD


def read_record(name, root=ROOT):
    """The record of the last release run of signoff/NAME.toml, or an error naming what is missing."""
    path = record_path(name, root)
    shown = f"build/signoff/{name}/{RECORD}"
    if not path.is_file():
        raise RecordError(f"{shown} is missing; make release CONFIG=signoff/{name}.toml writes it")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{shown}: {error}") from None
    for key, kind in (("command", str), ("commit", str), ("verdict", str), ("wall_s", int)):
        if not isinstance(record.get(key), kind):
            raise RecordError(f"{shown}: no {key}")
    if not record["verdict"].startswith("SIGNOFF "):
        raise RecordError(f"{shown}: {record['verdict']!r} is not a verdict")
    return record


def describe(record):
    return f"`{record['command']}` on {record['commit']}"


def write_record(name, command, commit, verdict, wall):
    # signoff empties build/signoff/NAME at every run, so a record there always belongs to the last run
    text = (f"# written by scripts/release.py when the run ended\n"
            f'command = "{command}"\ncommit = "{commit}"\nverdict = "{verdict}"\nwall_s = {wall}\n')
    record_path(name).write_text(text)


def main(argv):
    if len(argv) == 3 and argv[1] == "--describe":
        try:
            print(describe(read_record(argv[2])).replace("`", ""))
        except RecordError as error:
            print(f"release.py: {error}", file=sys.stderr)
            return 1
        return 0
    words = argv[1:]
    plain = bool(words) and words[0] == "--open"
    if plain:
        words = words[1:]
    if len(words) != 1 or not words[0].startswith("signoff/") or not words[0].endswith(".toml"):
        print("usage: release.py [--open] signoff/NAME.toml", file=sys.stderr)
        return 2
    config = words[0]
    name = Path(config).stem
    try:
        # Uncommitted changes would run under a commit that does not hold them.
        changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines() if line]
        if changed:
            raise RecordError("the work tree has uncommitted changes; commit them before a release run")
        commit = git("rev-parse", "--short=7", "HEAD")

        command = ["signoff", "run", config] if plain else ["signoff", "run", "--release", config]
        started = time.monotonic()
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        last = ""
        for line in process.stdout:
            sys.stdout.write(line)
            if line.strip():
                last = line.strip()
        status = process.wait()
        wall = round(time.monotonic() - started)

        if not last.startswith("SIGNOFF "):
            raise RecordError(f"{' '.join(command)} ended without a verdict (exit {status})")
        if not record_path(name).parent.is_dir():
            raise RecordError(f"{' '.join(command)} left no folder build/signoff/{name}")
        write_record(name, " ".join(command), commit, last, wall)
    except (RecordError, OSError) as error:
        print(f"release.py: {error}", file=sys.stderr)
        return 1
    print(f"release.py: recorded {' '.join(command)} on {commit}, {last}, {wall} s")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
