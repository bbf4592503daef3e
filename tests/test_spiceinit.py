"""The .spiceinit that every ngspice run reads from its folder"""

import threading

from benchtools import ngspice


def test_spiceinit_is_never_seen_cut_while_runs_share_a_folder(tmp_path):
    ngspice.write_spiceinit(tmp_path)
    path = tmp_path / ".spiceinit"
    whole = path.read_text()
    assert "set num_threads=1" in whole and whole.count("osdi ") == len(ngspice.OSDI_MODELS)

    # Writers in parallel threads, as the band runs of the model bench start, each over a stale
    # file, against a reader that must see the stale file or the new one, whole
    stale = "* stale\n" * 50
    seen = []
    done = threading.Event()

    def read():
        while not done.is_set():
            seen.append(path.read_text())

    def write():
        for _ in range(200):
            ngspice.write_spiceinit(tmp_path)

    path.write_text(stale)
    reader = threading.Thread(target=read)
    reader.start()
    writers = [threading.Thread(target=write) for _ in range(4)]
    for writer in writers:
        writer.start()
    for writer in writers:
        writer.join()
    done.set()
    reader.join()
    assert seen and set(seen) <= {stale, whole} and path.read_text() == whole
    assert [item.name for item in tmp_path.iterdir()] == [".spiceinit"]
