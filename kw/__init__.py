import os


def cores():
    """The cores that this process may run on, which a container or taskset can make fewer than the
    machine's."""
    return len(os.sched_getaffinity(0))
