"""CPU time of a bench run"""

import atexit
import resource

_registered = False


def seconds():
    """User and system time of this process and of every simulation it has waited for, in s."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def report():
    print(f"cpu_s = {seconds():.0f}", flush=True)


def report_at_exit():
    """Print cpu_s as the bench's last figure, once, however it ends."""
    global _registered
    if not _registered:
        atexit.register(report)
        _registered = True
