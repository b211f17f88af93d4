"""At most one ngspice run a core on the machine, across every bench run at once.

signoff runs up to one bench a core side by side, and some benches run several decks at once
(pump's points, loop's two runs, osc's bands, gate's short decks): in ci-f11e that put up to 21
ngspice processes on 8 cores, and every run took two to four times its time alone (the README's
run times). Each ngspice run here first takes one of the machine's slots, one a core
(os.sched_getaffinity), by an exclusive lock on one of the files slot0 .. slotN-1 in
$TMPDIR/spiloc-ngspice-slots; the lock goes with the process that holds it, so a run that ends or
dies frees its slot. A run waits, polling every quarter second, while every slot is held. The
decks, their threads (one a run) and their time steps are unchanged: only when each starts.
"""
import contextlib
import fcntl
import os
import tempfile
import time

POLL_S = 0.25


def slots():
    return max(1, len(os.sched_getaffinity(0)))


@contextlib.contextmanager
def machine_slot():
    """Hold one of the machine's ngspice slots for the duration of the with-block."""
    folder = os.path.join(tempfile.gettempdir(), "spiloc-ngspice-slots")
    os.makedirs(folder, exist_ok=True)
    n = slots()
    start = os.getpid() % n          # spread the first tries over the slots
    while True:
        for k in range(n):
            path = os.path.join(folder, "slot%d" % ((start + k) % n))
            fd = os.open(path, os.O_RDWR | os.O_CREAT, 0o666)
            try:
                fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(fd)
                continue
            try:
                yield
            finally:
                fcntl.flock(fd, fcntl.LOCK_UN)
                os.close(fd)
            return
        time.sleep(POLL_S)
