# CI core split

With `make test` down to about 80 s, we first split the eight cores exactly: three benches of `signoff/kudra.toml` at once with two ngspice runs inside each command bench, one mismatch sample of `signoff/sampler_pair.toml` at a time, and one core for the tests. A clean-clone `.ci/run` of commit e096248 with that split was stopped after 57 minutes. Its three lane benches had taken 34 to 41 minutes (lane deck 3.4 to 4.3 s a simulated bit) and its three model benches 15 minutes, and the slice's sampler bench had just started. The sampler bench's 30 mismatch samples each take one core, so three slots kept only three cores busy for about 25 minutes, and the drawn pair's 30 samples on one core would have taken about 90 minutes. The flow and the slowest fault come after that, so the run would have passed two hours.

`.ci/run` now gives the slice five slots and the drawn pair two, beside the tests. The lane, model and pi benches still run two ngspice at once inside a slot, so while they run the machine is oversubscribed, and the deck benches fill the slots one core each. The flow gets four threads.

The next clean-clone run, of commit cf735cb, gave the slice five slots, the drawn pair two and the flow four threads. It had run for more than 110 minutes, with no failure so far, when this was written: the lane benches 33 to 39 minutes each, the slice's corner phase about 80 minutes with the flow beside its last part (31 minutes), and the fault that reruns the model bench at every corner about 27 minutes, since sign-off ran two of its corners at once and the third after them. `.ci/run` now gives the slice six slots and the flow six threads, the split of the earlier landing run that took 4703 s. This split has not yet been timed on the final benches.

The landing run of that split (commit 28debad) passed in 5829 s. The flow then came down to about 360 s on three threads and the logic bench to about 210 s with four cases at once, where they had taken 1880 s and 429 s, so `.ci/run` now gives the flow three threads and the logic bench four cases at a time, the split their allowances were timed on. Both start only once every corner run of the slice has started, when the lane benches still hold most of the cores.

The clean-clone run of commit 6b2ec95 with this split passed in 5589 s. The slice's corner phase took 3630 s, set by the lane benches (1659 to 1878 s), and its three faults 1932 s, of which the CTLE fault's model benches took 1927 s, two corners at once and the third after them. The flow (672 s) and the logic bench (470 s) ran beside the end of the corner phase and added nothing to the chain. What remains on the chain is the lane deck and the model bench's block simulations, whose allowances are missed (doc/notes/bench-time.md).
