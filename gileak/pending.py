"""The pending list: every unmet figure and unbuilt part, one row each."""

import sys
from pathlib import Path

# gates that never stand on the list once built
ACCURACY_GATES = ("kit-median", "estimator-unseen", "estimator-playback", "timed-paths")
NOT_BUILT = "not built yet"


class PendingError(Exception):
    pass


def read(path):
    """The rows of the list, checked by check(); every reader of the list goes through here."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list missing: {path}")
    rows = []
    for number, raw in enumerate(path.read_bytes().splitlines(), 1):
        try:
            line = raw.decode("utf-8")
        except UnicodeDecodeError as error:
            raise PendingError(f"{path}:{number}: not UTF-8 text ({error.reason} at byte {error.start} of the "
                               f"line)") from None
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or ":" not in parts[0]:
            raise PendingError(f"{path}:{number}: a row is a key and its reason: '{line}'")
        rows.append((parts[0], parts[1].strip()))
    try:
        check(rows)
    except PendingError as error:
        raise PendingError(f"{path}: {error}") from None
    return rows


def check(rows):
    """Raises when an accuracy gate stands on the list as unmet, or a key repeats."""
    seen = set()
    for key, reason in rows:
        if key in seen:
            raise PendingError(f"{key} stands twice")
        seen.add(key)
        gate = next((name for name in ACCURACY_GATES if name in key.lower()), None)
        if gate and not reason.startswith(NOT_BUILT):
            raise PendingError(f"{key}: the accuracy gate {gate} never stands on the pending list ({reason})")


def disagreements(rows, prefix, expected, judged, stale="nothing under it misses"):
    """Where a stage's misses and the list's rows under `prefix` disagree.

    expected maps each missing key to its reason; judged(key) tells whether this run decides a listed
    key, so that a row of a part the run did not touch stays."""
    listed = {key for key, _ in rows if key.startswith(prefix)}
    problems = [f"{key} misses and is not in the pending list: {reason}" for key, reason in expected.items()
                if key not in listed]
    problems += [f"{key} stands in the pending list but {stale}: remove the row"
                 for key in sorted(listed - set(expected)) if judged(key)]
    return problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        rows = read(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    print(f"{path}: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key:40s} {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
