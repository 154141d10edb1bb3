"""One ngspice per corner, in a process of its own, that keeps each deck loaded and moves the sizes with alterparam."""

import multiprocessing
import os
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import SizingError, require
from .corners import Corner
from .decks import deck_text, figures, read_deck

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
FATAL = ("cannot recover", "awaits to be reset")
FAILED = ("timestep too small", "simulation(s) aborted", "run simulation interrupted", "fatal error")


@dataclass(frozen=True)
class Run:
    bench: str
    deck: str
    at: tuple = ()

    @property
    def key(self):
        return self.bench + "".join(f" {name}={value}" for name, value in self.at)


@dataclass
class Candidate:
    structure: str
    cells: str
    params: dict


@dataclass
class Job:
    runs: list
    candidates: list
    seeds: tuple = ()


@dataclass
class Outcome:
    figures: dict = field(default_factory=dict)
    error: str = ""
    load_s: float = 0.0
    reset_s: float = 0.0
    simulate_s: float = 0.0
    load_cpu: float = 0.0
    reset_cpu: float = 0.0
    simulate_cpu: float = 0.0


class _Spice:
    """The worker's side: ngspice in this process with one circuit at a time. ngspice keeps the internal deck that
    alterparam and reset need for the circuit loaded last only, so the worker runs a batch deck by deck, and loads
    each deck once for every structure in the batch."""

    def __init__(self, corner, folder):
        self.corner, self.folder = corner, Path(folder)
        self.shared = require("InSpice.Spice.NgSpice.Shared", "the sizing harness")
        self.ngspice = self.shared.NgSpiceShared.new_instance()
        # InSpice clears ngspice's command history every 10000 commands, which would cut an if block in two; the
        # worker clears it between decks instead.
        self.ngspice.NUMBER_OF_EXEC_CALLS_TO_RELEASE_MEMORY = 1 << 60
        self.loaded, self.decks = None, {}
        self.load_cpu = 0.0

    def command(self, line):
        output, error = "", ""
        try:
            output = self.ngspice.exec_command(line)
        except Exception as failure:
            error = f"{line.split()[0] if line.split() else line}: {failure}"
        text = "\n".join([output, self.ngspice.stderr])
        lowered = text.lower()
        if any(word in lowered for word in FATAL):
            raise SystemExit(f"ngspice stopped: {text.strip()[-300:]}")
        if not error:
            for word in FAILED:
                if word in lowered:
                    error = f"{line.split()[0]}: {word}"
                    break
        return output, error

    def clear(self):
        if self.loaded is not None:
            self.command("remcirc")
            self.loaded = None
        self.ngspice._number_of_exec_calls = 0
        self.ngspice._ngspice_shared.ngSpice_Command(self.shared.ffi.NULL)

    def deck(self, run):
        if run.deck not in self.decks:
            self.decks[run.deck] = read_deck(run.deck, run.bench)
        return self.decks[run.deck]

    def load(self, run, key, cells, seed=1, mismatch=False):
        """Sources the deck; the time and any error come back."""
        self.clear()
        (self.folder / "cells.spice").write_text(cells)
        text = deck_text(self.deck(run), self.corner, "cells.spice", dict(run.at), seed, mismatch)
        (self.folder / "deck.sp").write_text(text)
        began, cpu = time.perf_counter(), time.process_time()
        _, error = self.command("source deck.sp")
        self.loaded = key
        self.load_cpu = time.process_time() - cpu
        return time.perf_counter() - began, error

    def simulate(self, run, outcome):
        output = []
        began, cpu = time.perf_counter(), time.process_time()
        for line in self.deck(run).control:
            text, error = self.command(line)
            output += text.splitlines()
            if error:
                outcome.error = error
                break
        outcome.simulate_s = time.perf_counter() - began
        outcome.simulate_cpu = time.process_time() - cpu
        if not outcome.error:
            outcome.figures = figures(output)
        self.command("destroy all")

    def job(self, job):
        results = [{} for _ in job.candidates]
        order = sorted(range(len(job.candidates)), key=lambda index: job.candidates[index].structure)
        for run in job.runs:
            for index in order:
                candidate = job.candidates[index]
                outcome = results[index][run.key] = Outcome()
                key = (run.key, candidate.structure)
                if self.loaded != key:
                    outcome.load_s, outcome.error = self.load(run, key, candidate.cells)
                    outcome.load_cpu = self.load_cpu
                    if outcome.error:
                        self.clear()
                        continue
                began, reset_cpu = time.perf_counter(), time.process_time()
                for name, value in candidate.params.items():
                    _, error = self.command(f"alterparam {name}={value:g}")
                    outcome.error = outcome.error or error
                _, error = self.command("reset")
                outcome.error = outcome.error or error
                outcome.reset_s = time.perf_counter() - began
                outcome.reset_cpu = time.process_time() - reset_cpu
                if outcome.error:
                    self.clear()
                else:
                    self.simulate(run, outcome)
        return results

    def samples(self, job):
        """Mismatch samples of the first candidate, on its plain netlist: a fresh load for each seed."""
        results = [{}]
        cells = job.candidates[0].cells
        for run in job.runs:
            for seed in job.seeds:
                outcome = results[0][f"{run.key} sample={seed}"] = Outcome()
                outcome.load_s, outcome.error = self.load(run, ("sample", run.key, seed), cells, seed, mismatch=True)
                outcome.load_cpu = self.load_cpu
                if not outcome.error:
                    self.simulate(run, outcome)
                self.clear()
        return results


def _serve(corner, folder, connection):
    os.environ["OMP_NUM_THREADS"] = "1"
    os.chdir(folder)
    try:
        spice = _Spice(corner, folder)
    except SizingError as error:
        connection.send(("error", str(error)))
        return
    connection.send(("ready", ""))
    while True:
        try:
            kind, job = connection.recv()
        except EOFError:
            return
        if kind == "stop":
            return
        try:
            results = spice.samples(job) if kind == "samples" else spice.job(job)
            connection.send(("done", results))
        except SystemExit as error:
            connection.send(("fatal", str(error)))
            return
        except Exception as error:
            connection.send(("fatal", f"{type(error).__name__}: {error}"))
            return


class Worker:
    """The parent's handle on one corner's process. ngspice was seen to end a worker without a word after some tens of
    loads and removals, so a worker is started afresh after LOADS loads, and a job whose worker dies is sent once
    more to a fresh one."""

    LOADS = 24

    def __init__(self, corner: Corner, folder):
        self.corner, self.folder = corner, Path(folder)
        self.process = None
        self.loads = 0
        self.start()

    def start(self):
        if self.process is not None:
            self.stop()
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        context = multiprocessing.get_context("spawn")
        self.connection, child = context.Pipe()
        self.process = context.Process(target=_serve, args=(self.corner, str(self.folder), child), daemon=True)
        os.environ["OMP_NUM_THREADS"] = "1"
        self.process.start()
        child.close()
        self.loads = 0
        kind, message = self._receive()
        if kind != "ready":
            raise SizingError(f"{self.corner.name}: the worker didn't start: {message}")

    def _receive(self):
        try:
            return self.connection.recv()
        except (EOFError, OSError):
            return "fatal", f"the worker of {self.corner.name} ended without a word"

    def send(self, kind, job):
        self.job = (kind, job)
        if self.loads >= self.LOADS:
            self.start()
        try:
            self.connection.send((kind, job))
        except (BrokenPipeError, OSError):
            self.start()
            self.connection.send((kind, job))

    def receive(self, job):
        """The job's outcomes. A worker that dies is started afresh and given the job once more; if it dies again,
        every run of the job gets the error."""
        for attempt in range(2):
            kind, payload = self._receive()
            if kind == "done":
                self.loads += sum(1 for outcomes in payload for outcome in outcomes.values() if outcome.load_s > 0)
                return payload
            self.start()
            if attempt == 0:
                self.connection.send(self.job)
        keys = [run.key for run in job.runs]
        if job.seeds:
            keys = [f"{key} sample={seed}" for key in keys for seed in job.seeds]
        count = 1 if job.seeds else len(job.candidates)
        return [{key: Outcome(error=f"{self.corner.name}, twice: {payload}") for key in keys} for _ in range(count)]

    def stop(self):
        if self.process and self.process.is_alive():
            try:
                self.connection.send(("stop", None))
            except (BrokenPipeError, OSError):
                pass
            self.process.join(timeout=None)


class Pool:
    """A worker for each corner; jobs go out to all of them at once and come back together."""

    def __init__(self, corners, folder, names=None):
        names = names or [corner.name for corner in corners]
        self.workers = {name: Worker(corner, Path(folder) / name) for name, corner in zip(names, corners)}

    def send(self, jobs, kind="job"):
        for name, job in jobs.items():
            self.workers[name].send(kind, job)

    def receive(self, jobs):
        return {name: self.workers[name].receive(job) for name, job in jobs.items()}

    def run(self, jobs, kind="job"):
        self.send(jobs, kind)
        return self.receive(jobs)

    def close(self):
        for worker in self.workers.values():
            worker.stop()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
