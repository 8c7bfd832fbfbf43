"""Figure printing, error exits and signoff's environment, shared by the bench posts."""

import math
import os
import sys


class PostError(Exception):
    """A post could not produce its figures."""


def signoff_environment(keys, error=PostError):
    """The values of signoff's environment variables keys, with SIGNOFF_VDD as a number; error
    is raised when one is unset or the supply is not a number."""
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise error("not run by signoff: " + ", ".join(missing) + " not set")
    found = {key: os.environ[key] for key in keys}
    if "SIGNOFF_VDD" in found:
        try:
            found["SIGNOFF_VDD"] = float(found["SIGNOFF_VDD"])
        except ValueError:
            raise error(f"corner supply {found['SIGNOFF_VDD']!r} is not a number") from None
    return found


def format_value(value):
    if isinstance(value, (bool, int)):
        return str(int(value))
    return repr(float(value))


def print_figures(figures, stream=None):
    stream = sys.stdout if stream is None else stream
    for name, value in figures.items():
        if not isinstance(value, int) and not math.isfinite(value):
            raise PostError(f"figure {name} is not a finite number ({value})")
    lines = [f"{name} = {format_value(value)}" for name, value in figures.items()]
    stream.write("\n".join(lines) + "\n")
    stream.flush()


def fail(message, status=1):
    sys.stdout.flush()
    print(f"error: {message}", file=sys.stderr)
    raise SystemExit(status)


def run_post(main, argv=None):
    """Run a post's main, turning a PostError into a message and a non-zero exit."""
    try:
        figures = main(argv)
    except PostError as error:
        fail(str(error))
    except OSError as error:
        fail(f"{error.filename or ''}: {error.strerror or error}")
    try:
        print_figures(figures)
    except PostError as error:
        fail(str(error))
    return 0
