import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gadrect import runlog  # noqa: E402


def main():
    try:
        runlog.check_log(Path(os.environ["SIGNOFF_DIR"]) / "run.log")
    except runlog.RunLogError as error:
        raise SystemExit(str(error)) from None


if __name__ == "__main__":
    main()
