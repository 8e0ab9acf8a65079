"""Generated files that the project commits: written on request, compared with the committed copy in a check."""

import sys
from pathlib import Path


def check_or_write(program, command, out, text, check):
    """Compares text with the committed file out where check is set, and writes it where it differs otherwise.
    Gives an exit code."""
    out = Path(out)
    if check:
        try:
            current = out.read_text()
        except OSError as error:
            print(f"{program}: cannot read {out}: {error.strerror}", file=sys.stderr)
            return 1
        if current != text:
            print(f"{program}: {out} is out of date; run python3 -m {command}", file=sys.stderr)
            return 1
        print(f"{program}: {out} is up to date")
        return 0

    if out.is_file() and out.read_text() == text:
        print(f"{program}: {out} is up to date")
        return 0
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{program}: wrote {out}")
    return 0
