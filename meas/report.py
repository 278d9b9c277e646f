import math
import os
import sys
import traceback

from meas import MeasureError

_pending = None


def figure(name, value, digits=6):
    """Print `name = value`, or hold it until run() finishes when called inside run()."""
    if not name or any(character.isspace() or character == "=" for character in name):
        raise MeasureError(f"bad figure name {name!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is {number}")
    line = f"{name} = {number:.{digits}g}"
    if _pending is None:
        print(line)
    else:
        _pending.append(line)


def run(main):
    """Call main() and exit, with 1 on MeasureError and 2 on any other exception.

    Figures are printed only when main() returns, so a failed run prints none.
    """
    global _pending
    program = os.path.basename(sys.argv[0]) or "meas"
    _pending = []
    try:
        main()
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)
    except Exception:
        traceback.print_exc()
        print(f"{program}: internal error", file=sys.stderr)
        sys.exit(2)
    else:
        for line in _pending:
            print(line)
        sys.stdout.flush()
        sys.exit(0)
    finally:
        _pending = None
