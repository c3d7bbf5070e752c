import concurrent.futures
import multiprocessing
import pathlib

_folder = None


class ReportError(RuntimeError):
    pass


def _claim(folders):
    global _folder
    _folder = folders.get()


def worker_folder():
    """The run folder that this worker claimed for all of its runs."""
    if _folder is None:
        raise RuntimeError("no worker folder claimed")
    return _folder


def run_points(function, points, root, workers, done=None):
    """function(*point) for every point, each worker in a folder of its own under root, in the order of the
    points; done(index, result) is called as each one finishes, so that a long run can record it at once."""
    folders = multiprocessing.Queue()
    for number in range(workers):
        folders.put(pathlib.Path(root) / f"worker_{number}")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, initializer=_claim,
                                                initargs=(folders,)) as pool:
        if done is None:
            return list(pool.map(function, *zip(*points)))
        futures = {pool.submit(function, *point): index for index, point in enumerate(points)}
        results = [None] * len(points)
        for future in concurrent.futures.as_completed(futures):
            index = futures[future]
            results[index] = future.result()
            done(index, results[index])
        return results


def claim_alone(folder):
    """The folder of a run made in this process, outside a pool."""
    folders = multiprocessing.Queue()
    folders.put(pathlib.Path(folder))
    _claim(folders)


def replace_table(readme, body, begin="<!-- table: begin -->", end="<!-- table: end -->"):
    readme = pathlib.Path(readme)
    text = readme.read_text()
    if begin not in text or end not in text:
        raise ReportError(f"{readme}: no table markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    readme.write_text(f"{head}{begin}\n{body}\n{end}{tail}")
