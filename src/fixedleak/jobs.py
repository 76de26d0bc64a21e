import os
import shutil
import subprocess
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from .decks import RAW_NAME

DECK_NAME = "deck.sp"
LOG_NAME = "ngspice.log"
FINISHED_NAME = "finished"


class JobError(Exception):
    pass


class ToolError(JobError):
    pass


@dataclass(frozen=True)
class Job:
    name: str
    folder: Path
    deck: str
    kit: object = None

    @property
    def log(self):
        return self.folder / LOG_NAME

    @property
    def raw(self):
        return self.folder / RAW_NAME


def require_tool(name):
    if shutil.which(name) is None:
        raise ToolError(f"{name} is not on PATH")


def is_finished(job):
    deck = job.folder / DECK_NAME
    return (job.folder / FINISHED_NAME).is_file() and deck.is_file() and deck.read_text() == job.deck and job.raw.is_file()


def run_job(job):
    if is_finished(job):
        return 0.0, True
    job.folder.mkdir(parents=True, exist_ok=True)
    for name in (FINISHED_NAME, RAW_NAME, LOG_NAME):
        (job.folder / name).unlink(missing_ok=True)
    (job.folder / DECK_NAME).write_text(job.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if job.kit is not None:
        environment.update(job.kit.environment)
        for source, name in job.kit.run_files():
            shutil.copyfile(source, job.folder / name)
    start = time.monotonic()
    with open(job.log, "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK_NAME], cwd=job.folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment)
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        raise JobError(f"job {job.name} failed with exit {result.returncode}; log {job.log}")
    if not job.raw.is_file():
        raise JobError(f"job {job.name} wrote no raw file; log {job.log}")
    (job.folder / FINISHED_NAME).write_text("0\n")
    return elapsed, False


def usable_cores():
    # the cores this process may run on, which taskset or a CI container can limit below os.cpu_count()
    return len(os.sched_getaffinity(0))


def run_jobs(jobs, workers=None):
    require_tool("ngspice")
    workers = workers or usable_cores()
    total = len(jobs)
    done = 0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job): job for job in jobs}
        pending = set(futures)
        while pending:
            finished, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for future in finished:
                job = futures[future]
                error = future.exception()
                if error is not None:
                    for other in pending:
                        other.cancel()
                    raise error
                elapsed, reused = future.result()
                done += 1
                note = "kept from an earlier run" if reused else f"{elapsed:.1f} s"
                print(f"[{done}/{total}] {job.name}: {note}", flush=True)
