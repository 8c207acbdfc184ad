import re

FIGURES = ("failures", "reset_unknowns")
LINE = re.compile(r"\s*(\w+)\s*=\s*(\S*)\s*")


class LogicError(ValueError):
    pass


# the bench's closing counts, each printed exactly once as a whole number
def parse(text):
    figures = {}
    for line in text.splitlines():
        match = LINE.fullmatch(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in figures:
            raise LogicError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{name} is not a count: {value!r}")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise LogicError(f"no {' or '.join(missing)} in the bench output")
    return figures


def failure_lines(text):
    return [line for line in text.splitlines() if line.startswith("fail:")]
