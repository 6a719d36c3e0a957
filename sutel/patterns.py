"""Comparator patterns for the encoder benches."""

from collections import namedtuple

COMPARATORS = 15
LINES = COMPARATORS + 1
INTERLOCKS = 3

LateChange = namedtuple("LateChange", "pattern comparator old_line new_line")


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


def allowed_patterns():
    return encoder_cases()


def decision(pattern, comparator):
    """t(k) for comparator k counted from 1, with the constants beyond either end."""
    if comparator < 1:
        return 1
    if comparator > COMPARATORS:
        return 0
    return pattern[comparator - 1]


def line_fires(pattern, line):
    """t(L) . /t(L+1) . /t(L+2) . (t(L-1) + t(L-2))"""
    t = lambda k: decision(pattern, k)  # noqa: E731
    return bool(t(line) and not t(line + 1) and not t(line + 2)
                and (t(line - 1) or t(line - 2)))


def select_lines(pattern):
    """Lines whose stack conducts for a static pattern, interlocks left out."""
    return [line for line in range(LINES) if line_fires(pattern, line)]


def late_changes():
    """Every 0 to 1 change of one comparator that leads from one allowed pattern to another
    and moves the selected line. A change that keeps the line (a comparator three above
    it, or one that fills a bubble under it) needs no interlock and is left out.
    """
    allowed = allowed_patterns()
    changes = []
    for pattern in allowed:
        for comparator in range(1, COMPARATORS + 1):
            if pattern[comparator - 1]:
                continue
            changed = list(pattern)
            changed[comparator - 1] = 1
            changed = tuple(changed)
            if changed not in allowed:
                continue
            (old_line,) = select_lines(pattern)
            (new_line,) = select_lines(changed)
            if new_line != old_line:
                changes.append(LateChange(pattern, comparator, old_line, new_line))
    return changes


def changed_pattern(change):
    changed = list(change.pattern)
    changed[change.comparator - 1] = 1
    return tuple(changed)


def change_class(change):
    """(new line - old line, changing comparator - old line)"""
    return (change.new_line - change.old_line, change.comparator - change.old_line)


def lines_after_late_change(change):
    """Lines low at EVAL end when the old line fired before the comparator turned to one.

    The old select node stays low on its keeper. A line that the new pattern selects is
    held off by a fallen select node among the three lines below it.
    """
    fired = [change.old_line]
    for line in select_lines(changed_pattern(change)):
        if line in fired:
            continue
        if any(0 < line - low <= INTERLOCKS for low in fired):
            continue
        fired.append(line)
    return sorted(fired)


def pattern_text(pattern):
    return "".join(str(bit) for bit in pattern)
