# ----------------------------------------------------------------------------
# bench.py    run folder and corner of a command bench
# ----------------------------------------------------------------------------
import logging
import os
import resource
from pathlib import Path


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run_folder(name, folder=None):
    """The bench's run folder ($SIGNOFF_DIR unless given), logging to NAME.log."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set and no folder was given")
    work = Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)
    logging.basicConfig(filename=work / f"{name}.log", filemode="w", level=logging.INFO,
                        format="%(asctime)s %(levelname)s %(message)s")
    return work


def corner():
    """The corner header's text, the cells' netlist and the supply."""
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve(strict=True)
    return header, netlist, float(environment("SIGNOFF_VDD"))


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
