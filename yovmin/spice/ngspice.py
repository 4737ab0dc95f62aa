"""One ngspice 45 batch session per deck; loud on any failure.

Decks report results as lines ``YOVMIN <name> <value>`` (``echo`` in the
``.control`` block, after ``meas``).  A failed ``meas`` leaves the value empty, which
is an error naming the deck and the measure: no default is ever substituted.
"""
from __future__ import annotations

import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from yovmin import guard
from yovmin.spice import cache

RUNS = 0  # ngspice processes started by this Python process (tests count them)

# ngspice 45 here is built with OpenMP.  One thread per process (a pool supplies the
# parallelism), and a passive wait policy: with more ngspice processes than cores (2-core CI)
# the default spin-wait made three copies of a 4 s deck finish nothing in 40 s on 2 cores;
# with PASSIVE all three finished (measured with taskset -c 0,1).
NGSPICE_ENV = {"OMP_NUM_THREADS": "1", "OMP_WAIT_POLICY": "PASSIVE"}

_RESULT = re.compile(r"^YOVMIN\s+(\S+)\s*(.*)$")
_FATAL = (
    re.compile(r"timestep too small", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"no such (?:vector|variable)", re.I),
    re.compile(r"^Error: measure", re.I | re.M),
    re.compile(r"failed!", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"unknown subckt", re.I),
)
_STEP_FAILED = re.compile(r"(?:gmin|source) stepping failed", re.I)
_STEP_DONE = re.compile(r"(?:gmin|source) stepping completed", re.I)
_PSEUDO_TRAN = re.compile(r"transient op started", re.I)


def op_failure(text: str) -> str | None:
    """The log line of an operating point that did not converge, else None.

    ngspice tries dynamic gmin, true gmin and source stepping in turn: a failed method followed by
    one that completes is a converged point.  If all fail it falls back to a pseudo-transient
    ("Transient op"), whose end state is not a DC solution when node time constants are long
    (measured: a -40 C nand2_1 chain sample read 282 mV that way against 205 mV converged), so
    that counts as a failure, as does a failed method with nothing after it.
    """
    pending = None
    for line in text.splitlines():
        if _STEP_FAILED.search(line):
            pending = pending or line.strip()
        elif _STEP_DONE.search(line):
            pending = None
        elif _PSEUDO_TRAN.search(line) and pending:
            return f"{pending}; fell back to a transient op"
    return pending


class SimulationError(RuntimeError):
    """A deck that failed: names the deck file, the measure (if any) and the log."""

    def __init__(self, deck: Path, log: Path, measure: str | None, why: str):
        self.deck, self.log, self.measure, self.why = deck, log, measure, why
        what = f" measure {measure!r}" if measure else ""
        super().__init__(f"ngspice deck {deck}:{what} {why} (log: {log})")

    def __reduce__(self):
        return (SimulationError, (self.deck, self.log, self.measure, self.why))


@dataclass
class Job:
    """A deck to run; ``expect`` lists the results that must come back."""
    name: str
    deck: str
    expect: tuple[str, ...] = ()
    label: str = ""


def _parse(log_text: str) -> tuple[dict, list[str]]:
    results, empty = {}, []
    for line in log_text.splitlines():
        m = _RESULT.match(line.strip())
        if not m:
            continue
        key, rest = m.group(1), m.group(2).split()
        try:
            vals = [float(x) for x in rest]
        except ValueError:
            vals = []
        if not vals:
            empty.append(key)
        else:
            results[key] = vals[0] if len(vals) == 1 else vals
    return results, empty


def run(job: Job) -> dict:
    """Run one deck (or return its cached results).

    No time limit decides anything here: a session that runs past the hung-process guard
    (``guard.HUNG_AFTER_S``) is an error naming the deck, with what it had written in the log."""
    global RUNS
    hit = cache.load(job.deck)
    if hit is not None:
        return hit
    d = cache.entry(job.deck)
    d.mkdir(parents=True, exist_ok=True)
    deck = d / f"{job.name}.sp"
    log = d / f"{job.name}.log"
    deck.write_text(job.deck)
    env = dict(os.environ, **NGSPICE_ENV)
    RUNS += 1
    t0 = time.perf_counter()
    try:
        proc = guard.run(["ngspice", "-b", deck.name], f"ngspice deck {deck.name}", cwd=d, env=env,
                         capture_output=True, text=True)
    except guard.Hung as e:
        log.write_text(e.output + f"\n{e}\n")
        raise SimulationError(deck, log, None, guard.hung_message("the session")) from None
    text = proc.stdout + proc.stderr
    log.write_text(text)
    wall = time.perf_counter() - t0
    results, empty = _parse(text)
    for m in empty:
        raise SimulationError(deck, log, m, "measurement failed (no value)")
    missing = [k for k in job.expect if k not in results]
    if proc.returncode != 0:
        raise SimulationError(deck, log, missing[0] if missing else None,
                              f"ngspice exited {proc.returncode}")
    for pat in _FATAL:
        m = pat.search(text)
        if m:
            line = next(l for l in text.splitlines() if pat.search(l))
            raise SimulationError(deck, log, missing[0] if missing else None, line.strip())
    why = op_failure(text)
    if why:
        raise SimulationError(deck, log, missing[0] if missing else None, why)
    if missing:
        raise SimulationError(deck, log, missing[0], f"{len(missing)} expected result(s) missing")
    if not results and not job.expect:
        raise SimulationError(deck, log, None, "deck reported no YOVMIN results")
    results["_wall_s"] = wall
    results["_analysis_s"] = _analysis_time(text)
    cache.store(job.deck, results)
    return results


def _analysis_time(text: str) -> float:
    m = re.findall(r"Total analysis time \(seconds\) =\s*([\d.eE+-]+)", text)
    return float(sum(float(x) for x in m)) if m else float("nan")


def _run_one(job: Job) -> dict:
    return run(job)


def run_many(jobs: list[Job], workers: int = 1, what: str = "decks",
             failures: dict | None = None) -> dict[str, dict]:
    """Run jobs over a process pool; progress (label, done/total) on stderr.

    Finished decks are cached as they complete, so an interrupted sweep resumes.
    The first failure is raised after the others have finished, unless ``failures`` is
    given: then each failed job's error is put there under the job's name and nothing is raised
    (for a caller that reruns some failures, e.g. the constraint bisection's smaller step).
    """
    out, errors = {}, []
    total = len(jobs)
    if workers <= 1 or total <= 1:
        for i, job in enumerate(jobs, 1):
            try:
                out[job.name] = run(job)
            except SimulationError as e:
                errors.append((job.name, e))
            _progress(what, job, i, total)
    else:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            futs = {pool.submit(_run_one, j): j for j in jobs}
            for i, f in enumerate(as_completed(futs), 1):
                job = futs[f]
                try:
                    out[job.name] = f.result()
                except SimulationError as e:
                    errors.append((job.name, e))
                _progress(what, job, i, total)
    if failures is not None:
        failures.update(errors)
    elif errors:
        raise errors[0][1]
    return out


def _progress(what: str, job: Job, done: int, total: int) -> None:
    print(f"[yovmin] {what}: {job.label or job.name} done {done}/{total}", file=sys.stderr, flush=True)
