import re
from pathlib import Path

from wrdata import DataError


def replace_section(path, title, body):
    """rewrite the body of one section of a reStructuredText document, up to the next title of the same level"""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    match = re.search(rf"(?m)^{re.escape(title)}\n([-=~^])\1+\n", text)
    if not match:
        raise DataError(f"{path}: no section titled '{title}'")
    underline = match.group(1)
    following = re.search(rf"(?m)^[^\n]+\n{re.escape(underline)}{{3,}}\n", text[match.end():])
    end = match.end() + following.start() if following else len(text)
    path.write_text(text[:match.end()] + "\n" + body.rstrip() + "\n\n" + text[end:].lstrip("\n") if following
                    else text[:match.end()] + "\n" + body.rstrip() + "\n")
