from .. import EnsweakError

DUMMY = "dummy"


def interleave(counts):
    """Spread the units of each device evenly along a sequence."""
    total = sum(counts.values())
    placed = {key: 0 for key in counts}
    sequence = []
    for position in range(total):
        # the device furthest behind its even share goes next
        key = max(counts, key=lambda k: (counts[k] * (position + 1) / total - placed[k], counts[k]))
        sequence.append(key)
        placed[key] += 1
    return sequence


def common_centroid(counts, rows):
    """Rows of device names whose units share one centroid.

    One row is mirrored about its middle. With an even number of rows the lower
    half is the upper half turned by 180 degrees, so every device is
    point-symmetric about the array centre.
    """
    if rows == 1:
        odd = [key for key, count in counts.items() if count % 2]
        if len(odd) > 1:
            raise EnsweakError(f"one-row array: more than one device with an odd unit count ({', '.join(odd)})")
        half = interleave({key: count // 2 for key, count in counts.items() if count // 2})
        return [half + odd + half[::-1]]
    if rows % 2 == 0:
        odd = [key for key, count in counts.items() if count % 2]
        if odd:
            raise EnsweakError(f"{rows}-row array: odd unit count for {', '.join(odd)}")
        half = interleave({key: count // 2 for key, count in counts.items()})
        per_row, rest = divmod(len(half), rows // 2)
        if rest:
            raise EnsweakError(f"{rows}-row array: {2 * len(half)} units do not fill {rows} equal rows")
        upper = [half[start:start + per_row] for start in range(0, len(half), per_row)]
        return upper + [row[::-1] for row in upper[::-1]]
    raise EnsweakError(f"an array of {rows} rows: one row or an even number of rows")


def in_order(counts, rows=1):
    """One row of units, device by device in the order given, with no common centroid."""
    if rows != 1:
        raise EnsweakError(f"a sequence of {rows} rows: a sequence is one row")
    return [[key for key, count in counts.items() for _ in range(count)]]


def pattern_of(array, counts):
    """Rows of device names for an array, by its pattern."""
    kind = array.get("pattern", "centroid")
    rows = array.get("rows", 1)
    if kind == "sequence":
        return in_order(counts, rows)
    if kind == "centroid":
        return common_centroid(counts, rows)
    raise EnsweakError(f"array '{array['name']}': unknown pattern '{kind}' (centroid or sequence)")


def centroid(pattern, key):
    points = [(x, y) for y, row in enumerate(pattern) for x, name in enumerate(row) if name == key]
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def with_dummies(pattern, dummy_rows):
    """A dummy at each row end, and a row of dummies above and below if asked."""
    rows = [[DUMMY] + row + [DUMMY] for row in pattern]
    if dummy_rows:
        width = len(rows[0])
        rows = [[DUMMY] * width] + rows + [[DUMMY] * width]
    return rows
