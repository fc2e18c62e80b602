# ----------------------------------------------------------------------------
# sides.py : slowest legal side state of an arc
# ----------------------------------------------------------------------------


class SideError(ValueError):
    pass


def slowest_states(values, tolerance):
    """Pick the side state that is slowest at the most points.

    values maps a state key to its delays at the same points. Returns the kept
    key and the keys that are slower than it by more than tolerance anywhere."""
    if not values:
        raise SideError("no side state was simulated")
    lengths = {len(v) for v in values.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise SideError("side states were simulated at different points")
    count = lengths.pop()
    wins = {key: 0 for key in values}
    for i in range(count):
        worst = max(values[key][i] for key in values)
        for key in values:
            if values[key][i] == worst:
                wins[key] += 1
    kept = max(values, key=lambda key: (wins[key], sum(values[key]), str(key)))
    extra = [key for key in values if key != kept and
             any(values[key][i] - values[kept][i] > tolerance for i in range(count))]
    return kept, extra
