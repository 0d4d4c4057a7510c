import os
import sys
from pathlib import Path


class Refused(Exception):
    pass


def log_path(arguments):
    """The log a post step reads: its one argument, or run.log in signoff's run folder"""
    if len(arguments) > 1:
        raise Refused("takes at most one argument, the log to read")
    if arguments:
        return Path(arguments[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    raise Refused("no log given, and SIGNOFF_DIR is not set")


def log_text(log):
    try:
        return log.read_text(errors="replace")
    except OSError as error:
        raise Refused(f"cannot read {log}: {error.strerror or error}") from None


def serve(name, main):
    """Print the figures of MAIN, or the reason it refused and exit 1"""
    try:
        report = main(log_path(sys.argv[1:]))
    except Refused as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(report))
