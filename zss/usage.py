"""CPU time of a bench"""

import resource


def cpu_seconds():
    """User and system CPU time of this process and of every child it has waited for, in seconds."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)
