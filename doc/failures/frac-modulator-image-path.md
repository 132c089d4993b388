# Modulator image path left unresolved

The modulator subcircuit names its Icarus image under `$ROOT`, which signoff
replaces only in the decks that it runs itself. The fractional testbench
writes its own decks, so it places a copy of the subcircuit in its run folder
with the path written out. The first version replaced every `$ROOT`, and
stopped in run `frac-dev1-tt` because the subcircuit's comment names it as
well. It now replaces only the path in `sim_args` and fails unless it finds
exactly one.
