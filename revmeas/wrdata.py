def read_rows(path, error, columns, min_rows, what):
    """Rows of floats from a wrdata file. columns: exact count (int) or a minimum given as (n, None)."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as err:
        raise error(f"{path}: can't read ({err.strerror})") from err
    least, exact = (columns[0], False) if isinstance(columns, tuple) else (columns, True)
    rows = []
    for n, line in enumerate(lines, 1):
        parts = line.split()
        if not parts:
            continue
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            if rows or n > 1:       # only the first line may be a header of names
                raise error(f"{path}:{n}: not numbers: {line[:60]!r}") from None
            continue
        if len(vals) < least or exact and len(vals) != least:
            raise error(f"{path}:{n}: expected {what}")
        rows.append(vals)
    if len(rows) < min_rows:
        raise error(f"{path}: {len(rows)} points, at least {min_rows} needed")
    return rows
