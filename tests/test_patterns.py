"""Line gating enumerated over the allowed patterns and their late changes."""

from collections import Counter

import pytest

from sutel.patterns import (
    COMPARATORS,
    allowed_patterns,
    bubble_patterns,
    change_class,
    changed_pattern,
    late_changes,
    line_fires,
    lines_after_late_change,
    select_lines,
    thermometer,
)


def test_pattern_counts():
    assert len(bubble_patterns()) == 40
    assert len(set(allowed_patterns())) == 56


@pytest.mark.parametrize("ones", range(COMPARATORS + 1))
def test_thermometer_selects_own_line(ones):
    assert select_lines(thermometer(ones)) == [ones]


@pytest.mark.parametrize("pattern", allowed_patterns())
def test_allowed_pattern_selects_one_line_near_count(pattern):
    lines = select_lines(pattern)
    assert len(lines) == 1
    assert abs(lines[0] - sum(pattern)) <= 1


def test_constants_beyond_either_end():
    zero = thermometer(0)
    assert line_fires(zero, 0)
    assert not line_fires(zero, 1)
    full = thermometer(COMPARATORS)
    assert line_fires(full, COMPARATORS)
    assert not line_fires(full, COMPARATORS - 1)


def reference_line_fires(pattern, line):
    # the reference ROM's [1, X, 1, 0, 0] search at lines L-2 to L+2
    t = lambda k: 1 if k < 1 else (0 if k > COMPARATORS else pattern[k - 1])  # noqa: E731
    return bool(t(line - 2) and t(line) and not t(line + 1) and not t(line + 2))


def test_bubble_two_under_top_one():
    # 1 1 0 1 1 0 0: no line for three thermometer literals, one line here
    pattern = (1, 1, 0, 1, 1) + (0,) * (COMPARATORS - 5)
    assert not any(reference_line_fires(pattern, line) for line in range(COMPARATORS + 1))
    assert select_lines(pattern) == [5]


def test_late_change_class_counts():
    counts = Counter(change_class(change) for change in late_changes())
    assert len(late_changes()) == 68
    assert counts == {(1, 1): 28, (2, 2): 14, (3, 1): 13, (3, 2): 13}


@pytest.mark.parametrize("pattern, comparator, old_line, new_line", [
    ((1, 1) + (0,) * 13, 4, 2, 4),
    ((1, 0, 0, 1) + (0,) * 11, 2, 1, 4),
    ((1, 0, 0, 1) + (0,) * 11, 3, 1, 4),
])
def test_late_change_examples(pattern, comparator, old_line, new_line):
    matches = [change for change in late_changes()
               if change.pattern == pattern and change.comparator == comparator]
    assert len(matches) == 1
    assert (matches[0].old_line, matches[0].new_line) == (old_line, new_line)


@pytest.mark.parametrize("change", late_changes())
def test_late_change_reads_one_line_near_either_reading(change):
    after = changed_pattern(change)
    assert after in allowed_patterns()
    assert 1 <= change.new_line - change.old_line <= 3
    lines = lines_after_late_change(change)
    assert lines == [change.old_line]
    nearest = min(abs(lines[0] - sum(change.pattern)), abs(lines[0] - sum(after)))
    assert nearest <= 1
    assert abs(change.new_line - sum(after)) <= 1


def test_neighbour_interlocks_would_select_two_lines():
    # with the line below alone as interlock, a change three lines up adds a second line
    change = next(change for change in late_changes() if change_class(change) == (3, 1))
    fired = [change.old_line] + [line for line in select_lines(changed_pattern(change))
                                 if line - change.old_line > 1]
    assert len(fired) == 2
