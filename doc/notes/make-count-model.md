# make count on a fresh clone

On a fresh clone with an empty HOME, `make count` built the venv, the logic and both layouts, and then `signoff sim` stopped with "spice.osdi: there is no file build/model/hc_chain.osdi". The sign-off configuration loads the compiled chain model for every simulation, count included, since the model benches were added, but the count target did not depend on the model. CI never showed it, because `make test` builds the model before the sign-off.

The count target now depends on `model`. `make count` was run again on a fresh clone with an empty HOME and counted as before.
