# ----------------------------------------------------------------------------
# test_sim.py: the machine-wide ngspice slots
# ----------------------------------------------------------------------------
import threading
import time

import pytest

from lanepll import sim


def busy(folder, count, workers, hold=0.05):
    """Largest number of workers that held a slot at once."""
    lock, state = threading.Lock(), {"now": 0, "most": 0}

    def work():
        with sim.slot("deck", folder, count, first=[], poll=0.01):
            with lock:
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
            time.sleep(hold)
            with lock:
                state["now"] -= 1

    threads = [threading.Thread(target=work) for _ in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return state["most"]


def test_no_more_than_the_slots_at_once(tmp_path):
    assert busy(tmp_path, 2, 8) == 2


def test_one_slot_runs_one_at_a_time(tmp_path):
    assert busy(tmp_path, 1, 5) == 1


def test_every_waiter_gets_a_slot(tmp_path):
    # all eight finish, and with eight slots they run together
    assert busy(tmp_path, 8, 8, hold=0.3) == 8


def test_a_slot_is_free_after_its_holder_fails(tmp_path):
    with pytest.raises(ValueError):
        with sim.slot("deck", tmp_path, 1, first=[]):
            raise ValueError("run failed")
    with sim.slot("deck", tmp_path, 1, first=[], poll=0.01) as held:
        assert held is not None


def test_unset_means_no_limit(monkeypatch):
    monkeypatch.delenv("LANEPLL_SLOT_DIR", raising=False)
    monkeypatch.delenv("LANEPLL_SLOTS", raising=False)
    with sim.slot("deck") as held:
        assert held is None


@pytest.mark.parametrize("folder, count", [("set", None), (None, "4"), ("set", "0")])
def test_half_set_fails(monkeypatch, tmp_path, folder, count):
    monkeypatch.delenv("LANEPLL_SLOT_DIR", raising=False)
    monkeypatch.delenv("LANEPLL_SLOTS", raising=False)
    if folder:
        monkeypatch.setenv("LANEPLL_SLOT_DIR", str(tmp_path))
    if count:
        monkeypatch.setenv("LANEPLL_SLOTS", count)
    with pytest.raises(sim.SimError):
        with sim.slot("deck"):
            pass


def test_a_first_run_goes_before_the_waiting_plain_runs(tmp_path):
    """With the one slot taken, plain runs queue first and a first run after them;
    the first run still takes the slot when it comes free."""
    started, order = threading.Event(), []

    def run(name, hold):
        with sim.slot(name, tmp_path, 1, first=["settle"], poll=0.01):
            order.append(name)
            time.sleep(hold)

    holder = threading.Thread(target=run, args=("holder", 0.5))
    holder.start()
    time.sleep(0.1)
    plain = [threading.Thread(target=run, args=("vco", 0.01)) for _ in range(3)]
    for thread in plain:
        thread.start()
    time.sleep(0.1)
    ahead = threading.Thread(target=run, args=("settle", 0.01))
    ahead.start()
    for thread in [holder, *plain, ahead]:
        thread.join()
    assert order[:2] == ["holder", "settle"]
    assert sorted(order[2:]) == ["vco"] * 3
