# Start-up transient post script

import os
import sys
from pathlib import Path

# Put the project root on the path; the script runs as a plain file
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caelith.startup import measure_startup  # noqa: E402

DATA_NAME = "startup.dat"


def plain(text):
    # Keep '=' out of every line that is not a figure; the caller reads any
    # line holding '=' as one.
    return " ".join(str(text).replace("=", "-").split())


def main():
    print(f"startup_post: measuring {DATA_NAME}", flush=True)

    # Measure the run
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        figures, notes = measure_startup(Path(folder) / DATA_NAME)
    except ValueError as error:
        print(f"startup_post: error: {plain(error)}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"startup_post: internal error: {type(error).__name__}: {plain(error)}",
              file=sys.stderr)
        return 2

    # Print notes and figures
    for note in notes:
        print(f"startup_post: {plain(note)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
