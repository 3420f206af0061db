# A stale co-simulation library runs old logic without an error

Loop bench runs at the slow and fast corners, started with `signoff sim` in a working tree, gave a
top frequency 24% under the tuning fit at ss and 56% over it at ff, and the settling run then failed to
lock. The decks were the same as those of a clean clone's run, which locked. The difference was the
Verilated loop logic in build/cosim, which had been built three hours before the RTL last changed:
`signoff sim` links whatever library lies there, and the old logic drove another band and preset from
the same settings.

Fix: before it links a library into a run folder, the loop bench asks `make -q` whether the library is
older than its sources and stops with "run make build" if it is. `make loop` and `make test` build the
libraries first, so only a bench started by hand can meet this.
