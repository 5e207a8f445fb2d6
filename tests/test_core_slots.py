import contextlib
import threading

from benches import pumpbench


def test_slots_are_distinct_and_a_further_run_waits(tmp_path):
    count = pumpbench.slot_count()
    taken = threading.Event()
    with contextlib.ExitStack() as stack:
        held = [stack.enter_context(pumpbench.core_slot(tmp_path)) for _ in range(count)]
        assert sorted(held) == list(range(count))

        def another():
            with pumpbench.core_slot(tmp_path):
                taken.set()

        waiting = threading.Thread(target=another)
        waiting.start()
        # every slot is held, so the further run cannot start
        assert not taken.wait(10 * pumpbench.SLOT_POLL_S)
    # the slots are free again
    assert taken.wait(60)
    waiting.join()


def test_a_slot_is_freed_when_its_run_fails(tmp_path):
    try:
        with pumpbench.core_slot(tmp_path) as index:
            raise pumpbench.BenchError("the run failed")
    except pumpbench.BenchError:
        pass
    with pumpbench.core_slot(tmp_path) as again:
        assert again == index == 0


def test_a_slot_for_every_core(monkeypatch):
    for cores, slots in ((8, 8), (2, 2), (1, 1), (7, 7)):
        monkeypatch.setattr(pumpbench.os, "sched_getaffinity", lambda pid, cores=cores: set(range(cores)))
        assert pumpbench.slot_count() == slots
