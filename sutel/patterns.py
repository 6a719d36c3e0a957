"""Comparator patterns for the encoder benches."""

COMPARATORS = 15


def thermometer(ones):
    return tuple(1 if index < ones else 0 for index in range(COMPARATORS))


def bubble_patterns():
    """Every non-thermometer pattern confined to three adjacent comparators, once each."""
    found = []
    for low in range(COMPARATORS - 2):
        for window in ((0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 1)):
            pattern = list(thermometer(low))
            pattern[low:low + 3] = window
            pattern = tuple(pattern)
            if pattern not in found:
                found.append(pattern)
    return found


def encoder_cases():
    """The sixteen thermometer codes, then the forty bubble patterns."""
    return [thermometer(ones) for ones in range(COMPARATORS + 1)] + bubble_patterns()
