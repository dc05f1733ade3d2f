import concurrent.futures
import os

from tqdm import tqdm

from . import spice


def cores():
    return len(os.sched_getaffinity(0))


def run_all(decks, jobs=None, executor=None, label="ngspice"):
    # repeated decks run once
    unique = list(dict.fromkeys(decks))
    results = {}
    own = executor is None
    executor = executor or concurrent.futures.ProcessPoolExecutor(max_workers=jobs or cores())
    try:
        futures = {executor.submit(spice.run, item): item for item in unique}
        with tqdm(total=len(futures), desc=label, unit="run", disable=None, leave=False) as bar:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
                bar.update()
    finally:
        if own:
            executor.shutdown(cancel_futures=True)
    return [results[item] for item in decks]


def map_all(function, items, jobs=None, label="runs"):
    """function over items in a process pool, results in the order of items; function must be a module's own."""
    items = list(items)
    results = [None] * len(items)
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs or cores()) as executor:
        futures = {executor.submit(function, item): index for index, item in enumerate(items)}
        with tqdm(total=len(futures), desc=label, unit="run", disable=None, leave=False) as bar:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
                bar.update()
    return results
