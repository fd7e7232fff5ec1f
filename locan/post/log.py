import os
from pathlib import Path

from locan.post.tc import CurveError

# ngspice only warns when a probe or a .nodeset names a net that the netlist lacks, so a post script
# reads the run's log for these words and fails on any of them.
LOG_FAULTS = ("non-existent node", "could not find a valid modelname", "unknown subckt", "error")


def check_log(path):
    """The text of an ngspice log, after checking that no line names one of LOG_FAULTS."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CurveError(f"{path}: cannot be read ({error.strerror or error})")
    for line in text.lower().splitlines():
        if any(fault in line for fault in LOG_FAULTS):
            raise CurveError(f"{path}: ngspice says {line.strip()!r}")
    return text


def run_files(file, log, default_name, file_flag="--file"):
    """The data file and the run log of a post script: each as given, or else in $SIGNOFF_DIR (the
    data file under default_name, the log as run.log); neither given nor SIGNOFF_DIR set fails."""
    folder = os.environ.get("SIGNOFF_DIR")
    if (file is None or log is None) and not folder:
        raise CurveError(f"give {file_flag} and --log, or set SIGNOFF_DIR")
    return (Path(file) if file else Path(folder) / default_name,
            Path(log) if log else Path(folder) / "run.log")
