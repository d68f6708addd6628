import math
import os
import re
import sys

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NON_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)


def input_path(arguments, file_name, usage, what):
    """The file named on the command line, or file_name in signoff's run folder."""
    path = run_folder(arguments, usage, what)
    return path if arguments else os.path.join(path, file_name)


def run_folder(arguments, usage, what="folder"):
    """The path named on the command line, or signoff's run folder; exits with a message otherwise."""
    if len(arguments) > 1:
        print(f"usage: {usage}", file=sys.stderr)
        sys.exit(2)
    if arguments:
        return arguments[0]
    if os.environ.get("SIGNOFF_DIR"):
        return os.environ["SIGNOFF_DIR"]
    print(f"error: no {what} given and SIGNOFF_DIR is not set", file=sys.stderr)
    sys.exit(1)


def read_text(path, what, error):
    """The whole of a file the simulator wrote; raises error on a missing, empty or cut file."""
    if not os.path.isfile(path):
        raise error(f"missing {what} {path}")
    with open(path) as handle:
        text = handle.read()
    if not text.strip():
        raise error(f"empty {what} {path}")
    if not text.endswith("\n"):
        raise error(f"{path}: truncated, last line has no end")
    return text


def line_numbers(words, path, number, error):
    """The words of one line as floats; raises error on a garbled or non-finite word."""
    for word in words:
        if NON_FINITE.fullmatch(word):
            raise error(f"{path}: non-finite value {word} on line {number}")
        if not NUMBER.fullmatch(word):
            raise error(f"{path}: garbled line {number}: {word!r} is not a number")
    return [float(word) for word in words]


def read_codes(path, count, quantity, what, error):
    """One value of quantity a line for each of count codes, in code order; raises error on anything else."""
    text = read_text(path, what, error)
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) != 1:
            raise error(f"{path}: garbled line {number}, expected one {quantity}, found {len(words)} words")
        word = words[0]
        if NON_FINITE.fullmatch(word):
            raise error(f"{path}: non-finite {quantity} {word} at code {number - 1}")
        if not NUMBER.fullmatch(word):
            raise error(f"{path}: garbled line {number}: {word!r} is not a number")
        value = float(word)
        if not math.isfinite(value):
            raise error(f"{path}: non-finite {quantity} {word} at code {number - 1}")
        values.append(value)
    if len(values) < count:
        raise error(f"{path}: truncated, {len(values)} {quantity}s for {count} codes")
    if len(values) > count:
        raise error(f"{path}: garbled, {len(values)} {quantity}s for {count} codes")
    return values


def printed(text, name, source, error):
    """The one number printed as "name = value" in text; raises error on a missing, doubled or bad one."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise error(f"{source}: missing {name}")
    if len(found) > 1:
        raise error(f"{source}: garbled, {name} is printed {len(found)} times")
    word = found[0]
    if NON_FINITE.fullmatch(word):
        raise error(f"{source}: non-finite {name} = {word}")
    if not NUMBER.fullmatch(word):
        raise error(f"{source}: garbled {name} = {word!r}")
    return float(word)
