# Lock plot copied from the wrong place

The `loop` make target copied `lock_transient.png` from the default sign-off
folder, while the loop testbench writes `loop_lock.png` in its own run folder,
so the target would have stopped on a missing file. The target now runs into
`build/loop-tt`, emptied first, and copies `loop_lock.png` from there.
