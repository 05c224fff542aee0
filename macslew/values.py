import csv


def read_records(path, needed, error):
    """Records of a values.csv left by signoff, after checking its header."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as failure:
        raise error(f"{path}: cannot read ({failure.strerror})") from None
    if not records:
        raise error(f"{path}: no values")
    if not set(needed) <= set(records[0]):
        raise error(f"{path}: header lacks {', '.join(sorted(set(needed) - set(records[0])))}")
    return records
