#!/usr/bin/env python3
# ==============================================================================
# slips.py  Unit tests against deliberate one-line slips
# ==============================================================================
import concurrent.futures
import os
import shutil
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SLIPS = os.path.join(ROOT, "tests", "cases", "measure_slips.txt")
MISSED = os.path.join(ROOT, "tests", "cases", "measure_slips_missed.txt")

# the tests import from every one of these folders, and doc/results.py reads signoff/
COPIED = ("measure", "tests", "doc", "layout", "benches", "signoff", "circuit")
WORKERS = 4
TIMEOUT = 120


class SlipError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Lists
# ------------------------------------------------------------------------------

def read_entries(path, keys):
    """Blocks of "key: value" lines, separated by blank lines; # starts a comment line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SlipError(f"{path} is not readable: {error}") from error
    entries, entry = [], {}
    for number, line in enumerate(lines + [""], start=1):
        if line.startswith("#"):
            continue
        if not line.strip():
            if entry:
                if set(entry) - {"line"} != set(keys):
                    raise SlipError(f"{path}:{entry['line']}: entry needs exactly the keys {', '.join(keys)}")
                entries.append(entry)
            entry = {}
            continue
        key, colon, value = line.partition(":")
        if not colon or key not in keys or key in entry or not value.strip():
            raise SlipError(f"{path}:{number}: unreadable line: {line}")
        entry.setdefault("line", number)
        entry[key] = value.strip()
    return entries


def slipped(text, slip):
    """The text with the slip applied; was must match exactly one stripped line."""
    lines = text.splitlines(keepends=True)
    matches = [index for index, line in enumerate(lines) if line.strip() == slip["was"]]
    if len(matches) != 1:
        raise SlipError(f"{SLIPS}:{slip['line']}: was occurs {len(matches)} times in {slip['file']}")
    index = matches[0]
    indent = lines[index][:len(lines[index]) - len(lines[index].lstrip())]
    lines[index] = indent + slip["now"] + "\n"
    text = "".join(lines)
    try:
        compile(text, slip["file"], "exec")
    except SyntaxError as error:
        raise SlipError(f"{SLIPS}:{slip['line']}: the slipped {slip['file']} does not compile: {error}") from error
    return text


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(slip=None):
    """True where the tests fail on a copy of the tree with the slip applied."""
    with tempfile.TemporaryDirectory(prefix="slip_") as folder:
        for name in COPIED:
            shutil.copytree(os.path.join(ROOT, name), os.path.join(folder, name),
                            ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache", "*.png"))
        if slip:
            path = os.path.join(folder, slip["file"])
            with open(path) as handle:
                text = slipped(handle.read(), slip)
            with open(path, "w") as handle:
                handle.write(text)
        environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
        environment["PYTHONDONTWRITEBYTECODE"] = "1"
        try:
            result = subprocess.run([sys.executable, "-m", "pytest", "-x", "-q", "-p", "no:cacheprovider", "tests"],
                                    cwd=folder, env=environment, capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            raise SlipError(f"pytest took more than {TIMEOUT} s on {describe(slip)}") from error

    # Only a failed test catches a slip. With -x, pytest exits with 1 on a
    # collection error too, so its summary line is read as well, and an error
    # there or any exit code but 0 and 1 stops the runner.
    lines = result.stdout.strip().splitlines()
    summary = lines[-1] if lines else ""
    if result.returncode == 0 and " passed" in summary and " error" not in summary:
        return False
    if result.returncode == 1 and " failed" in summary and " error" not in summary:
        return True
    tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
    raise SlipError(f"the tests did not run on {describe(slip)} (pytest exit {result.returncode}):\n{tail}")


def describe(slip):
    return "the unmodified copy" if slip is None else f"the slip at {SLIPS}:{slip['line']}"


def main():
    began = time.monotonic()
    try:
        slips = read_entries(SLIPS, ("file", "kind", "was", "now"))
        listed = read_entries(MISSED, ("file", "was", "why"))
        if not slips:
            raise SlipError(f"{SLIPS} lists no slip")
        for slip in slips:
            if [(other["file"], other["was"]) for other in slips].count((slip["file"], slip["was"])) > 1:
                raise SlipError(f"{SLIPS}:{slip['line']}: the same line is slipped twice")
            path = os.path.join(ROOT, slip["file"])
            if not os.path.isfile(path) or not slip["file"].startswith("measure/"):
                raise SlipError(f"{SLIPS}:{slip['line']}: {slip['file']} is not a file in measure/")
            with open(path) as handle:
                slipped(handle.read(), slip)

        if run():
            raise SlipError("the tests fail on the unmodified copy")
        print("passed  unmodified copy")

        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            caught = list(pool.map(run, slips))
    except SlipError as error:
        print(f"slips: error: {error}", file=sys.stderr)
        return 1

    for slip, found in zip(slips, caught):
        print(f"{'caught' if found else 'missed'}  {slip['file']:24s} {slip['kind']}")
    missed = [slip for slip, found in zip(slips, caught) if not found]
    print(f"{len(slips)} slips: {len(slips) - len(missed)} caught, {len(missed)} missed, "
          f"{time.monotonic() - began:.0f} s")
    for slip in missed:
        print(f"\nfile: {slip['file']}\nwas:  {slip['was']}")

    # the misses must be exactly those listed, each with its reason
    found = {(slip["file"], slip["was"]) for slip in missed}
    expected = {(entry["file"], entry["was"]) for entry in listed}
    if found != expected:
        for file, was in sorted(found - expected):
            print(f"slips: error: missed but not listed in {MISSED}: {file}: {was}", file=sys.stderr)
        for file, was in sorted(expected - found):
            print(f"slips: error: listed in {MISSED} but not missed: {file}: {was}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
