"""CPU time of the ngspice process that runs this script through its shell command."""

import os
import sys
from pathlib import Path


def ancestor(name, pid=None):
    pid = os.getppid() if pid is None else pid
    while pid > 1:
        status = Path(f"/proc/{pid}/stat").read_text()
        command = status[status.index("(") + 1:status.rindex(")")]
        if command == name:
            return pid, status
        pid = int(status[status.rindex(")") + 2:].split()[1])
    raise LookupError(f"no {name} process above this one")


def cpu_seconds(status):
    """utime plus stime of a /proc/PID/stat line, in seconds."""
    fields = status[status.rindex(")") + 2:].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def main():
    try:
        _, status = ancestor("ngspice")
    except (LookupError, OSError, ValueError) as problem:
        print(f"cpu_time: {problem}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu_seconds(status):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
