from pathlib import Path


class RunLogError(RuntimeError):
    pass


# ngspice prints these on stderr, keeps the partial plot and may still exit 0.
# A transient operating point is not the dc point: it follows failed gmin and
# source stepping and leaves a latch or a bias loop wherever the ramp put it.
# A gmin stepping failure alone is not listed, because ngspice then tries the
# next method and a real dc point may still follow.
FAILURES = (
    "timestep too small",
    "transient op",
    "simulation(s) aborted",
    "dc solution failed",
    "could not be simulated successfully",
)


def problems(text):
    """Lines of an ngspice log that void its run."""
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith("error") or any(marker in lower for marker in FAILURES):
            found.append(stripped)
    return found


def check_log(path):
    """Raise RunLogError unless the log at ``path`` exists, holds text and reports no failed analysis."""
    path = Path(path)
    if not path.is_file():
        raise RunLogError(f"{path}: no log")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise RunLogError(f"{path}: empty log")
    found = problems(text)
    if found:
        more = f" (and {len(found) - 1} more)" if len(found) > 1 else ""
        raise RunLogError(f"{path}: {found[0]}{more}")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """Value of a SPICE number such as 6.25p, 400ns or 1meg; anything else raises RunLogError."""
    lower = text.lower()
    body = lower.rstrip("abcdefghijklmnopqrstuvwxyz")
    letters = lower[len(body):]
    try:
        value = float(body)
    except ValueError:
        raise RunLogError(f"{text!r} is not a number") from None
    for suffix in ("meg", *SCALE):
        if letters.startswith(suffix):
            return value * SCALE[suffix]
    if letters not in ("", "s", "v", "a", "hz"):
        raise RunLogError(f"{text!r} has an unknown scale")
    return value


def transient_stop(deck):
    """Stop time of the one transient analysis in the deck text ``deck``."""
    stops = set()
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() in ("tran", ".tran"):
            if len(words) < 3:
                raise RunLogError(f"transient line without a stop time: {line.strip()!r}")
            stops.add(spice_number(words[2]))
    if len(stops) != 1:
        raise RunLogError(f"{len(stops)} transient stop times in the deck, one expected")
    return stops.pop()


def check_reached(time, stop, name):
    """Raise RunLogError unless the last time point of ``name`` reaches ``stop``."""
    if len(time) == 0 or not time[-1] >= stop * (1 - 1e-9):
        last = time[-1] if len(time) else float("nan")
        raise RunLogError(f"{name} stopped at {last:.6g} s of {stop:.6g} s")
