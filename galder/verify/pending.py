"""The project's own rows of signoff/pending, kept on the terms that signoff keeps its own: a figure short of its
bar passes only while its row stands and states the figure reached, and a row whose figure is met must go."""
from pathlib import Path

PENDING = Path("signoff/pending")


class PendingError(Exception):
    pass


def rows(path=PENDING):
    """KEY to reason for every row of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: the pending list is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.partition(" ")
        if ":" not in key or not reason.strip():
            raise PendingError(f"{path}:{number}: a row is KEY and a reason, not '{text}'")
        found[key] = reason.strip()
    return found


def judge(key, met, reached, path=PENDING):
    """None where the figure stands as it should; else what is wrong, in one line.

    met says whether the bar is reached, and reached is the figure as the row must state it (such as '19 of 24')."""
    reason = rows(path).get(key)
    if met:
        return f"{key} stands on {path} but {reached} meets the bar: remove the row" if reason is not None else None
    if reason is None:
        return f"{reached} is short of the bar, and {path} has no row {key}"
    if reached not in reason:
        return f"the row {key} on {path} does not state the figure reached, {reached}"
    return None
