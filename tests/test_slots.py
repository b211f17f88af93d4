"""Tests of the machine's ngspice slots (benches/spiloc_slots.py): with two slots, six threads that
each hold one for 0.2 s never hold more than two at once, all six get one, and a slot is free again
once its holder leaves the with-block (also when the block raises). No ngspice; the slot files go
in a temporary folder given as TMPDIR.

Run from the project root: python3 -m pytest -q tests/test_slots.py
"""
import os
import sys
import tempfile
import threading
import time

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import spiloc_slots  # noqa: E402


@pytest.fixture
def two_slots(monkeypatch, tmp_path):
    monkeypatch.setattr(spiloc_slots, "slots", lambda: 2)
    monkeypatch.setattr(spiloc_slots, "POLL_S", 0.01)
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    return tmp_path


def test_at_most_two_at_once(two_slots):
    lock, held, most, done = threading.Lock(), [0], [0], []

    def work(k):
        with spiloc_slots.machine_slot():
            with lock:
                held[0] += 1
                most[0] = max(most[0], held[0])
            time.sleep(0.2)
            with lock:
                held[0] -= 1
        done.append(k)

    threads = [threading.Thread(target=work, args=(k,)) for k in range(6)]
    for th in threads:
        th.start()
    for th in threads:
        th.join(10)
    assert sorted(done) == list(range(6))
    assert most[0] == 2
    assert os.path.isdir(os.path.join(str(two_slots), "spiloc-ngspice-slots"))


def test_slot_freed_after_an_error(two_slots):
    with pytest.raises(RuntimeError):
        with spiloc_slots.machine_slot():
            raise RuntimeError("a failed run")
    t0 = time.time()
    with spiloc_slots.machine_slot():
        with spiloc_slots.machine_slot():
            pass
    assert time.time() - t0 < 1.0
