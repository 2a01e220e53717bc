"""Files that one stage writes and a later stage trusts.

Every such file is written whole under a temporary name in its own folder and then renamed, so a full disk or a
stopped run leaves the old file or none, never half of one. A cache entry also carries a checksum of its content, and
an entry whose content, checksum or form is wrong is reported with its path and never trusted.
"""
import hashlib
import json
import os
from pathlib import Path


class StoreError(Exception):
    """A file that a stage reads is missing, garbled or not what it says it is."""


def write_text(path, text):
    """Write text to path by a rename; a failed write leaves no temporary file behind."""
    path = Path(path)
    draft = path.with_name(f".{path.name}.{os.getpid()}.part")
    try:
        with open(draft, "w") as out:
            out.write(text)
            out.flush()
            os.fsync(out.fileno())
        os.replace(draft, path)
    except OSError as error:  # named by the file that was to be written, not by its draft
        draft.unlink(missing_ok=True)
        raise OSError(error.errno, error.strerror, str(path)) from None
    except BaseException:
        draft.unlink(missing_ok=True)
        raise


def read_json(path):
    """The JSON in path; a missing, empty or garbled file raises StoreError naming it."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise StoreError(f"{path}: no such file") from None
    if not text.strip():
        raise StoreError(f"{path}: the file is empty")
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise StoreError(f"{path}: not valid JSON ({error})") from None


# CHECKED ENTRIES

def checksum(content):
    return hashlib.sha256(json.dumps(content, sort_keys=True).encode()).hexdigest()


def write_checked(path, content):
    """Write content with its checksum, as {"sha256": ..., "content": ...}."""
    write_text(path, json.dumps({"sha256": checksum(content), "content": content}) + "\n")


def read_checked(path, needed=()):
    """The content of a checked entry. Raises StoreError for an entry that is missing, empty, garbled, of another
    form, without one of the needed keys, or whose content does not give its checksum."""
    entry = read_json(path)
    if not isinstance(entry, dict) or set(entry) != {"sha256", "content"}:
        raise StoreError(f"{path}: not a checked entry (it needs sha256 and content and nothing else)")
    content = entry["content"]
    if not isinstance(content, dict):
        raise StoreError(f"{path}: the content is not a table of named values")
    if checksum(content) != entry["sha256"]:
        raise StoreError(f"{path}: the content does not match its checksum")
    missing = [key for key in needed if key not in content]
    if missing:
        raise StoreError(f"{path}: the content has no {', '.join(missing)}")
    return content
