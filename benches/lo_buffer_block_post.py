import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gadrect import runlog, switch  # noqa: E402
from gadrect.wave import read_wrdata  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        runlog.check_log(folder / "run.log")
    except runlog.RunLogError as error:
        raise SystemExit(str(error)) from None
    waves = {run: read_wrdata(folder / f"lo_switch_{run}.txt", switch.vectors()) for run in ("base", "lop", "lon")}
    on, off, gate_shift = switch.mixer_switches(waves["base"], {"lop": waves["lop"], "lon": waves["lon"]})
    print(f"gate_shift_mv = {1e3 * gate_shift:.3f}")
    print(f"lo_on_ohm = {on:.2f}")
    print(f"lo_off_ohm = {off:.4g}")


if __name__ == "__main__":
    main()
