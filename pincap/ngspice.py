"""Running ngspice in batch mode: one run folder a job, one thread a run."""

import contextlib
import functools
import hashlib
import multiprocessing
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import kit

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# lines that void a run; ngspice often exits 0 after them
_FATAL = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
    r"singular matrix|gmin stepping failed|source stepping failed|no such vector|"
    r"unknown (parameter|model|subckt)|could not find",
    re.IGNORECASE,
)


class NgspiceError(RuntimeError):
    pass


@functools.cache
def version() -> str:
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on the PATH") from None
    for line in done.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise NgspiceError(f"cannot read the ngspice version from {done.stdout!r}")


# .include FILE and .lib FILE SECTION; a .lib line with one word opens a section instead
_INCLUDE = re.compile(r'^\s*(?:\.(?:include|inc)\s+"?([^"\s]+)"?|\.lib\s+"?([^"\s]+)"?\s+\w+)', re.IGNORECASE | re.MULTILINE)


def model_files(root: Path) -> list[Path]:
    """Every file under the combined models and every file they include, followed to the end.

    The process sections include files of libs.ref (the corners' pm3 and mismatch files) by
    relative paths, so a digest of the combined folder alone would miss a change there.
    """
    found, todo = set(), [path for path in sorted(root.rglob("*")) if path.is_file()]
    while todo:
        path = todo.pop().resolve()
        if path in found:
            continue
        found.add(path)
        for match in _INCLUDE.findall(path.read_text(errors="replace")):
            name = match[0] or match[1]
            included = path.parent / name
            if included.is_file():
                todo.append(included)
            elif not included.exists():
                raise NgspiceError(f"{path} includes {name}, which does not exist")
    return sorted(found)


def model_files_digest() -> str:
    """SHA-256 over every model file, so a changed kit never reuses a result."""
    digest = hashlib.sha256()
    root = kit.models_dir()
    for path in model_files(root):
        digest.update(str(path).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


@functools.cache
def _models_digest_cached() -> str:
    return model_files_digest()


def deck_key(deck: str) -> str:
    digest = hashlib.sha256()
    digest.update(deck.encode())
    digest.update(_models_digest_cached().encode())
    digest.update(version().encode())
    return digest.hexdigest()


def fatal_lines(output: str) -> list[str]:
    return [line for line in output.splitlines() if _FATAL.search(line)]


def run(deck: str, folder: Path, *, allow: tuple[str, ...] = ()) -> str:
    """Run one deck in its own folder and return stdout. Any fatal line raises, unless it matches allow."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env, check=False
        )
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on the PATH") from None
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    bad = [line for line in fatal_lines(output) if not any(re.search(a, line, re.I) for a in allow)]
    if done.returncode != 0 or bad:
        shown = "\n".join(bad[:8]) or output[-2000:]
        raise NgspiceError(f"ngspice failed in {folder} (exit {done.returncode}):\n{shown}")
    return output


def workers() -> int:
    value = os.environ.get("PINCAP_JOBS")
    return max(1, int(value)) if value else max(1, os.cpu_count() or 1)


_shared = None


@contextlib.contextmanager
def shared_pool(count: int | None = None):
    """One process pool for every run_all inside, so that steps running side by side in threads
    share the workers. Its workers are spawned, not forked, because the threads are already running."""
    global _shared
    if _shared is not None:
        raise NgspiceError("a shared pool is already open")
    with ProcessPoolExecutor(max_workers=count or workers(), mp_context=multiprocessing.get_context("spawn")) as pool:
        _shared = pool
        try:
            yield pool
        finally:
            _shared = None


def run_all(function, jobs: list, count: int | None = None, label: str | None = None) -> list:
    """Map function over jobs in a process pool, in order. One ngspice process a worker.

    Inside shared_pool every job goes to that pool, even a single one, so that the steps running
    side by side in threads never start more ngspice processes than it has workers. A line goes to
    stderr as each job finishes, so a long step can be seen moving.
    """
    label = label or function.__name__.strip("_")
    count = min(count or workers(), max(1, len(jobs)))
    results = [None] * len(jobs)
    if count == 1 and _shared is None:
        for index, job in enumerate(jobs):
            results[index] = function(job)
            _progress(label, index + 1, len(jobs))
        return results
    with contextlib.ExitStack() as stack:
        pool = _shared or stack.enter_context(ProcessPoolExecutor(max_workers=count))
        futures = {pool.submit(function, job): index for index, job in enumerate(jobs)}
        for finished, future in enumerate(as_completed(futures), start=1):
            results[futures[future]] = future.result()
            _progress(label, finished, len(jobs))
    return results


def _progress(label: str, done: int, total: int) -> None:
    print(f"{label}: {done} of {total} jobs done", file=sys.stderr, flush=True)


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix (1e+06u, 0.42, 5f, 1meg)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([a-zA-Z]*)\s*", text)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    for name in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suffix.startswith(name):
            return value * scales[name]
    return value
