def flip_point(decide, low, high, resolution, above=True):
    """Point between low and high at which decide(x) changes, by bisection to within resolution.

    decide(x) gives `above` for x above the point and the other answer below it. Both answers
    must turn up during the search, so a point outside [low, high] fails."""
    if not high > low:
        raise ValueError(f"high {high} must be above low {low}")
    if not resolution > 0:
        raise ValueError(f"resolution {resolution} must be positive")
    seen = set()
    while high - low > resolution:
        middle = (low + high) / 2
        answer = bool(decide(middle))
        seen.add(answer)
        if answer == above:
            high = middle
        else:
            low = middle
    if len(seen) < 2:
        raise ValueError(f"decide gave only {seen.pop()} between {low:.6g} and {high:.6g}, no flip")
    return (low + high) / 2
