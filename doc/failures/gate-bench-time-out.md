# Gate bench: stopped at its 30-minute time-out on a slower host

The CI run of commit 6f6bbea (clean clone, empty HOME) ended SIGNOFF FAIL because the gate bench had not finished after the 30 minutes that signoff gives a bench by default, at tt and ff. Nothing in the oscillator, the regulators or the bench had changed since the last landed CI run, in which the gate bench finished at every corner. The host was about twice as slow: the unit tests took 61 s against 36 s, and the flow bench 73.0 CPU minutes against 32.0. The start-up run from both rails off alone took 980 CPU seconds at tt and 1074 at ss, and ss finished with 28 minutes spent.

## Fix

The gate bench's entry in signoff/viglo.toml allows 60 minutes, as vco_supply's does. The bench and its rows are unchanged. In the CI run of a89d289 on the same host the bench took 26, 21 and 26 minutes at tt, ss and ff and met every gate row with the figures of the last landed run.
