"""Missed stretch rows against the open list"""

import json
import re
import sys
from pathlib import Path

NOTE = re.compile(r"^stretch row ([\w.+-]+), (not measured|measured|met|missed)( on the schematic)?: ")
LISTED = re.compile(r"^(unmet|unbuilt):stretch:([\w.+-]+)\s")


class StretchError(RuntimeError):
    """A report or the open list cannot be read"""


def statuses(folder):
    """Each stretch row's status word in one sign-off run, from the notes of its spec check"""
    path = Path(folder, "report.json")
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise StretchError(f"{path} is missing; run signoff first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise StretchError(f"{path} cannot be read: {error}") from None
    try:
        notes = report["checks"]["spec"]["notes"]
    except (KeyError, TypeError):
        raise StretchError(f"{path} has no notes of a spec check") from None

    found = {}
    for note in notes:
        if not isinstance(note, str) or not note.startswith("stretch row "):
            continue
        match = NOTE.match(note)
        if not match:
            raise StretchError(f"{path}: a stretch row's note is not understood: {note!r}")
        found[match[1]] = match[2]
    return found


def listed(pending):
    """The rows unmet:stretch:NAME and unbuilt:stretch:NAME of the open list, by kind"""
    try:
        lines = Path(pending).read_text().splitlines()
    except FileNotFoundError:
        raise StretchError(f"{pending} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StretchError(f"{pending} cannot be read: {error}") from None
    rows = {"unmet": set(), "unbuilt": set()}
    for line in lines:
        match = LISTED.match(line + " ")
        if match:
            rows[match[1]].add(match[2])
    return rows


def problems(runs, rows):
    """What the open list lacks or holds beyond the runs' stretch rows"""
    found = []
    missed = {name for statuses_of_run in runs.values() for name, word in statuses_of_run.items() if word == "missed"}
    unmeasured = {name for statuses_of_run in runs.values() for name, word in statuses_of_run.items()
                  if word == "not measured"}

    # every missed row stands open with its figure, and every unmeasured one as unbuilt or unmet
    for run, statuses_of_run in runs.items():
        for name, word in sorted(statuses_of_run.items()):
            if word == "missed" and name not in rows["unmet"]:
                found.append(f"stretch row {name} is missed in {run}, but the open list has no row unmet:stretch:{name}")
            if word == "not measured" and name not in rows["unmet"] | rows["unbuilt"]:
                found.append(f"stretch row {name} is not measured in {run}, but the open list has no row"
                             f" unbuilt:stretch:{name}")

    # a listed row must still be missed or unmeasured somewhere
    for name in sorted(rows["unmet"] - missed - unmeasured):
        found.append(f"the open list holds unmet:stretch:{name}, which no run misses")
    for name in sorted(rows["unbuilt"] - unmeasured):
        known = any(name in statuses_of_run for statuses_of_run in runs.values())
        if known:
            found.append(f"the open list holds unbuilt:stretch:{name}, which a run measures")
    return found


def main(argv):
    if len(argv) < 3:
        print("usage: stretch_pending.py signoff/pending build/signoff/NAME ...", file=sys.stderr)
        return 2
    pending, folders = argv[1], argv[2:]
    try:
        rows = listed(pending)
        runs = {Path(folder).name: statuses(folder) for folder in folders}
    except StretchError as error:
        print(f"stretch_pending: {error}", file=sys.stderr)
        return 1
    for run, statuses_of_run in runs.items():
        missed = sorted(name for name, word in statuses_of_run.items() if word == "missed")
        print(f"stretch_pending: {run} has {len(statuses_of_run)} stretch rows, missed: {', '.join(missed) or 'none'}")
    found = problems(runs, rows)
    for problem in found:
        print(f"stretch_pending: {problem}", file=sys.stderr)
    if found:
        return 1
    print(f"stretch_pending: every missed stretch row stands in {pending}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
