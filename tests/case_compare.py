"""Committed cases against their generator"""

import math
import re
from pathlib import Path

# Let numbers differ by 1e-7 of the larger magnitude, or by 1e-18 near zero,
# because a generator's last digits can change from one CPU to another. Words,
# line order and the count of numbers must be equal.
RELATIVE = 1e-7
ABSOLUTE = 1e-18

# a decimal number with optional sign, fraction and exponent, not part of a name
NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?![\w.])")


class CaseMismatch(AssertionError):
    """A committed case differs from what its generator writes"""


def split(text):
    """The words between the numbers, and each number with its line"""
    words, numbers, start = [], [], 0
    for match in NUMBER.finditer(text):
        words.append(text[start:match.start()])
        numbers.append((match.group(), text.count("\n", 0, match.start()) + 1))
        start = match.end()
    words.append(text[start:])
    return words, numbers


def close(first, second, relative=RELATIVE, absolute=ABSOLUTE):
    """Whether two numbers agree within the stated tolerance"""
    if not (math.isfinite(first) and math.isfinite(second)):
        return False
    return abs(first - second) <= max(absolute, relative * max(abs(first), abs(second)))


def compare_text(committed, written, name="case", relative=RELATIVE, absolute=ABSOLUTE):
    """Raise CaseMismatch where the two texts differ beyond the tolerance"""
    committed_words, committed_numbers = split(committed)
    written_words, written_numbers = split(written)

    # name the first line whose words or count of numbers differ
    if committed_words != written_words or len(committed_numbers) != len(written_numbers):
        old_lines, new_lines = committed.splitlines(), written.splitlines()
        for number, (old, new) in enumerate(zip(old_lines, new_lines), start=1):
            old_words, old_numbers = split(old)
            new_words, new_numbers = split(new)
            if old_words != new_words or len(old_numbers) != len(new_numbers):
                raise CaseMismatch(f"{name}: line {number} differs in its words:"
                                   f" {old.strip()!r} committed, {new.strip()!r} written")
        raise CaseMismatch(f"{name}: {len(old_lines)} lines committed, {len(new_lines)} written")

    # name the first number outside the tolerance
    for (old, line), (new, _) in zip(committed_numbers, written_numbers):
        if not close(float(old), float(new), relative, absolute):
            raise CaseMismatch(f"{name}: line {line}: {old} committed, {new} written,"
                               f" beyond {relative:g} relative and {absolute:g} absolute")


def read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise CaseMismatch(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CaseMismatch(f"{path} cannot be read: {error}") from None


def compare_files(committed, written, relative=RELATIVE, absolute=ABSOLUTE):
    compare_text(read(committed), read(written), str(committed), relative, absolute)


def compare_trees(committed_root, written_root, paths):
    """Compare each relative path in the two folders; the caller checks that both hold the same paths"""
    paths = list(paths)
    print(f"comparing {len(paths)} files of {committed_root} with the generator's", flush=True)
    if not paths:
        raise CaseMismatch(f"{written_root}: the generator wrote no file")
    for path in paths:
        compare_files(Path(committed_root, path), Path(written_root, path))
