def report(cell, failures, passed="ok"):
    """Print a FAIL line for each failure of a cell, or its passed line; True when it failed."""
    for failure in failures:
        print(f"{cell}: FAIL {failure}", flush=True)
    if not failures:
        print(f"{cell}: {passed}", flush=True)
    return bool(failures)
