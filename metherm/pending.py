import re
from pathlib import Path

# Checks that bound accuracy: signoff's own (arcs, reference) and ours. None of them may stand on the pending list,
# where a miss would pass as open. A model that misses is left out of the library and listed as absent instead.
SIGNOFF_ACCURACY = ("arcs", "reference")
OWN_ACCURACY = ("unseen", "held_out", "whole_path", "kit_median", "constraints_direct", "energy_second", "accuracy")
ROW = re.compile(r"(\S+)\s+(\S.*)")
KEY = re.compile(r"[\w*-]+(:[\w./*-]+)+")


class PendingError(Exception):
    pass


def read(path):
    """[(key, reason)] of a pending file: one row a line, the key, blanks, then the reason."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(f"{path}: {error}") from None
    rows, seen = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = ROW.fullmatch(line.strip())
        if not match or not KEY.fullmatch(match[1]):
            raise PendingError(f"{path}:{number}: {line.strip()!r} is not a key (NAME:CHECK or NAME:CHECK:ITEM) and a reason")
        if match[1] in seen:
            raise PendingError(f"{path}:{number}: {match[1]} is listed twice")
        seen.add(match[1])
        rows.append((match[1], match[2]))
    return rows


def accuracy_rows(rows):
    """Keys of rows that hold an accuracy check.

    A row of signoff's own accuracy checks may stand where signoff cannot run it, with a reason that starts with
    'tool:'; an own check stands in for it and fails CI when missed. Our own accuracy checks never stand.
    """
    flagged = []
    for key, reason in rows:
        parts = key.lower().split(":")
        if any(word in part for part in parts for word in OWN_ACCURACY):
            flagged.append(key)
        elif parts[1] in SIGNOFF_ACCURACY and not reason.startswith("tool:"):
            flagged.append(key)
    return flagged


def left_out_key(cell, condition):
    """The row that lists a cell left out of the library at a condition, in signoff's own form."""
    return f"metherm:liberty:{cell}/{condition}/present"


def left_out(rows):
    return {key for key, _ in rows if re.fullmatch(r"metherm:liberty:[\w]+/\w+/present", key)}


def listing_problems(result, listed, path):
    """What is wrong between a check result and the left-out rows of the pending list: a miss that is not listed, or a
    row for a cell that passes."""
    row = left_out_key(result["cell"], result["condition"])
    if result["verdict"] == "left_out" and row not in listed:
        return [f"{result['cell']} misses at {result['condition']} and is left out of the library; list it in {path} as\n"
                f"  {row}  left out: {result['misses'][0]}"]
    if result["verdict"] == "pass" and row in listed:
        return [f"{result['cell']} passes at {result['condition']}: remove {row} from {path}"]
    return []
