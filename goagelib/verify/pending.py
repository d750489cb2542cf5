# Pending list gate

from pathlib import Path

from goagelib import project

PENDING = project.PENDING

# checks whose figures gate accuracy and may never stand on the list
ACCURACY_CHECKS = {"arcs", "reference", "path", "unseen", "scaled", "kit-power", "kit_power", "power"}
PROJECT = "goagelib"


class PendingError(ValueError):
    """A pending list that can't be read or names an accuracy check."""


def rows(path=PENDING):
    """Rows of the pending list as (key, reason), comments and blank lines left out."""
    path = Path(path)
    if not path.exists():
        raise PendingError(f"pending list {path} not found")
    result = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row '{text}' gives no reason")
        result.append((parts[0], parts[1].strip()))
    return result


def accuracy_rows(path=PENDING):
    """Rows that name an accuracy check of the project, which must never be pending."""
    found = []
    for key, reason in rows(path):
        fields = key.split(":")
        if fields[0].rstrip("*").startswith(PROJECT) and len(fields) > 1 and fields[1] in ACCURACY_CHECKS:
            found.append((key, reason))
    return found


def main(path=PENDING):
    """Print the pending list and fail where a row names an accuracy check."""
    listed = rows(path)
    print(f"signoff/pending holds {len(listed)} rows:")
    for key, reason in listed:
        print(f"  {key}  {reason}")
    offending = accuracy_rows(path)
    for key, _ in offending:
        print(f"FAIL pending row {key} names an accuracy check, which may never be pending")
    return 1 if offending else 0
