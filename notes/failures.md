# Design failures

Each failure met while designing dill-phasor: what was seen, its cause, and the fix. Newest last.
