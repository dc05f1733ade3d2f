import concurrent.futures
import os

from tqdm import tqdm

from . import spice


def cores():
    return len(os.sched_getaffinity(0))


def run_all(decks, jobs=None, executor=None, label="ngspice"):
    # repeated decks run once
    unique = list(dict.fromkeys(decks))
    own = executor is None
    executor = executor or concurrent.futures.ProcessPoolExecutor(max_workers=jobs or cores())
    try:
        results = dict(zip(unique, gather(executor, spice.run, unique, label)))
    finally:
        if own:
            executor.shutdown(cancel_futures=True)
    return [results[item] for item in decks]


def map_all(function, items, jobs=None, label="runs"):
    """function over items in a process pool, results in the order of items; function must be a module's own."""
    executor = concurrent.futures.ProcessPoolExecutor(max_workers=jobs or cores())
    try:
        return gather(executor, function, list(items), label)
    finally:
        executor.shutdown(cancel_futures=True)


def gather(executor, function, items, label):
    """function over items on executor with a progress bar, results in the order of items; the first error is raised."""
    results = [None] * len(items)
    futures = {executor.submit(function, item): index for index, item in enumerate(items)}
    with tqdm(total=len(futures), desc=label, unit="run", disable=None, leave=False) as bar:
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
            bar.update()
    return results
