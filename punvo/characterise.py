"""Command benches of signoff/punvo.toml: python3 -m punvo.characterise BENCH."""

import argparse
import importlib
import pathlib
import resource
import sys

from punvo import spice

# one module a bench under punvo/benches
BENCHES = sorted(path.stem for path in (pathlib.Path(__file__).parent / "benches").glob("*.py")
                 if not path.stem.startswith("_"))
# longer runs outside CI: bench name, module, function
EXTRA = {"loop-full": ("loop", "full_run"), "pilot": ("loop", "pilot"),
         "bandstep-segments": ("bandstep", "segment_run")}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="punvo.characterise")
    parser.add_argument("bench", choices=BENCHES + sorted(EXTRA))
    parser.add_argument("--corner", choices=sorted(spice.CORNERS),
                        help="development run outside signoff, in --directory")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--directory", default="build/characterise")
    options = parser.parse_args(arguments)

    if options.corner:
        folder = f"{options.directory}/{options.bench}/{options.corner}"
        if options.temp is not None:
            folder += f"_{options.temp:g}"
        corner = spice.development(options.corner, folder, options.temp, options.vdd)
    else:
        corner = spice.from_environment()

    name, function = EXTRA.get(options.bench, (options.bench, "run"))
    module = importlib.import_module(f"punvo.benches.{name}")
    try:
        getattr(module, function)(corner)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"{options.bench} failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"# cpu {cpu_seconds():.1f} s", flush=True)
    return 0


def cpu_seconds():
    """CPU time of this bench and every simulation it ran, for the bench time table."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    sys.exit(main())
