from pathlib import Path


class PendingError(Exception):
    pass


def read_pending(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PendingError(f"cannot read the pending list: {error}") from None
    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise PendingError(f"{path}:{number}: row {key} has no reason")
        if key in rows:
            raise PendingError(f"{path}:{number}: row {key} appears twice")
        rows[key] = reason.strip()
    return rows


def miss_key(check, cell, variant):
    return f"{check}:{cell}:{variant}"


def listing_problems(misses, judged, rows, checks):
    problems = []
    for key, problem in misses.items():
        if key not in rows:
            problems.append(f"{key} misses and has no row in the pending list: {problem}")
    for key in rows:
        if key.split(":")[0] in checks and key in judged and key not in misses:
            problems.append(f"{key} stands in the pending list, but nothing under it misses any more")
    return problems
